# Guard rings and the ring check

`sibrf.primitives.ring` draws closed tap rings; `sibrf.checks.rings` checks a GDS against the ring
manifest that the generator wrote beside it. Plan: sibrf: architecture, sections 4.2, 4.4 and 5.4;
design review R5.

![pair_ring_sky130](pair_ring_sky130.png)

*pair_ring_sky130: the pair xABx/xBAx (two units of two 1 um fingers, L 0.15 um) inside a p+ ring
on VSS and an n+ ring in n-well on VDD (`make views`).*

## The rings

A ring is four tap strips of the kit (`kit.tap`), contacted along their length, with li and met1
(SKY130) or Metal1 (SG13G2) over them, joined at the corners in every metal the strips carry. The
tap diffusion of the ring surrounds the box that the caller gives at distance 0, so the caller keeps
its own spacing inside the box (the unit array keeps 400 nm from its buses and straps; the resistor
array keeps the resistor's `keep`, which already holds the tap implant's spacing).

`ring.nest(kit, cell, inner, kinds)` draws rings from inside out. A ptap ring is p+ tap on the
substrate; an ntap ring is n+ tap in an n-well band drawn as wide as the kit asks. Between a ptap
and an ntap ring the gap is the largest of the tap spacing, the ptap's spacing to the n-well plus
the well's enclosure of the ntap, and the two implants' terms:

| kit | gap between the taps | rules | n-well past the ntap | rule |
|---|---|---|---|---|
| SKY130 | 310 nm | difftap.11 (130) + difftap.10 (180) | 250 nm, so the well is 840 nm wide | nwell.1 |
| SG13G2 | 480 nm | NW.f (240) + NW.e (240) | 240 nm | NW.e |

Each figure is asserted on the drawn GDS by tests/test_rings.py. Drawing either 5 nm tighter fails
signoff's DRC on each kit; these runs were made once with throwaway configurations while the ring
was built, and are not kept.

The unit array (quad, pair, mirror) takes `rings` from its parameter file, inside out; the inner
ring must be the p+ ring on VSS, since it ties the dummies. The pair_ring instances are the pair
with `rings = [{kind = "ptap", net = "VSS"}, {kind = "ntap", net = "VDD"}]`.

## The manifest

Each generator writes build/gds/CELL.rings.toml from its own data, the devices that it placed,
and never from the rings it drew:

    kit = "sky130"
    cell = "pair_ring_sky130"

    [[group]]
    name = "pair"
    box_um = [-0.125, -0.130, 5.855, 5.130]
    devices = "mos"
    count = 16
    rings = [{kind = "ptap", net = "VSS"}, {kind = "ntap", net = "VDD"}]

`box_um` is the extent of the placed units, dummies included. `count` is how many gates (poly over
diffusion; for `res`, resistor bodies: poly under the resistor marker) lie in it. `rings` lists the
rings from inside out.

## The check

    python -m sibrf.checks.rings build/gds/CELL.gds --manifest build/gds/CELL.rings.toml
    make rings     # on every test instance; `make test` runs it before signoff

For each group of the manifest the check:

1. counts the gates or resistor bodies in `box_um`; another count fails, since the group is then
   not found where the manifest puts it;
2. finds the closed rings around the box: a polygon of the merged tap region of one kind whose
   hull holds the box while the polygon itself does not touch it. A ring with a gap has no hole and
   is not found. Sorted inside out, the first rings must be of the manifest's kinds in its order;
3. fails a ring on which a point lies farther than 1.0 um from a contact (`MAX_GAP_UM`: the
   strips put a contact every 0.34 um);
4. extracts the nets of the contacts and metals (klayout.db's LayoutToNetlist, named by the top
   cell's labels): every contact of the ring must lie on one net, else the strap is broken, and
   that net must carry the manifest's label.

It prints one line per group and a count, and exits 1 on a failed group. A missing or garbled
manifest or GDS, a manifest with no group or with a wrong key, an unknown kit or ring kind, and a
top cell of another name exit 2.

What the check does not look at: the spacing between a ring and the devices in it (DRC judges
that), and devices outside every group's box (the manifest comes from the generator, which knows
its groups).

## The planted fault

Both primitives configurations hold a `[[fault]]` named `ring`. Its build deletes the outer (n+,
VDD) ring of pair_ring_K from the built GDS, with its label (tests/faults/delete_ring.py, a
deliberate test bug), and keeps the manifest. Its command is the ring check, which must print
`ring 2 of 2 (ntap on VDD): no closed ring found`. RC extraction cannot see a missing ring (the
substrate and well are not extracted), so this check is what catches it.
