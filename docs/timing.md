# Timings

Each figure names the run that made it. Machine: the project's 8-core machine (24 GiB); two cores
by `taskset -c 0,1` on the same machine. All on 2026-12-22.

| what | command | 8 cores | 2 cores |
|---|---|---|---|
| build of quad_sky130 | `make gds` (from clean build/gds) | 0.26 s, 80 MB | not run |
| `signoff run` whole (lock, drc, lvs, pex, spec with 20 samples, the fault quad_switch_w) | `signoff run signoff/primitives-sky130.toml` | 6.4 s wall, 15.4 s CPU, 411 MB | 9.7 s wall, 13.4 s CPU |
| CI on a fresh clone, empty HOME | `git clone` to /tmp, `HOME=<empty> CI=true bash .ci/run` | 27.2 s wall (venv install, 70 tests, signoff, pending) | 27.7 s wall (`taskset -c 0,1 bash .ci/run`) |

Budget in core-minutes (architecture, section 9): primitives-sky130 takes about 0.3 core-minutes of
`signoff run` (15.4 s of CPU), far inside the CI budget of 60 minutes on 8 cores and 120 minutes on 2.
The up-mixer's budget (T, one conv run of the extracted core, at most 45 s) is not measured yet: the
first up-mixer issue times the conv bench on both kits before layout (review finding R12).
