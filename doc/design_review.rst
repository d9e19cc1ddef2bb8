Design review
=============

We keep one row for every fault found in the up-mixer's plan (sibrf: architecture). R1 to R12
come from the first round of "Design review of the architecture". S1 to S3 are the cases of its
second round, which we ran with short probes (cases 1 to 3 below). V1 to V5 come from its section
"Review of the changed plan". P1 and P2 come from the sizing's own transistor-level runs, and D1 and D2 from the SKY130 schematic's
runs. Q1 to Q8 come from the pair's and mirror's test instances (doc/pair.md, doc/mirror.md), Q9 to Q13 from the resistors and rings (doc/resistors.md, doc/rings.md), Q14 to Q19 from the spirals (doc/spiral.md), Q20 from the finger study (doc/upmixer-sizing.md, "Fingers"), Q21 to Q24 from the first cells of the layout (doc/upmixer-sky130.md, "Layout of the converter and the load"), Q25 from the baseband common mode ("The up-mixer on SKY130", section "Benches"). M6, M7 and Y1 to Y5 are the plan's own review rows (sibrf: design review of the architecture) that the finger study answers. W1 to W8 come from one fresh reviewer who read the requirements, the plan and the changes that
the up-mixer sizing made to it (doc/upmixer-sizing.md, "Choices"). A row is fixed only when the
test or run in its fifth column exists and passes. The up-mixer on SKY130 has its schematic, its
benches, its configuration and the layout of the converter and the load (doc/upmixer-sky130.md),
but no core, so a row whose cover needs the extracted core is not fixed yet.

Severity A means that a signed-off figure or a gate would be wrong, or that CI would fail. B means
that a figure would be misread by a stated margin, and C marks a cost or a lesser figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 4 26 22 14

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
     - status
   * - R1
     - With the Q-path LO at +sin the output is cos(lo - bb). The tone lands on the image bin and
       every gain row reads about -30 dB.
     - A
     - Q-path LO is -sin (s = I cos - Q sin) and the wanted tone is flo + fbb. One convention in
       schematic, bench, CACE and fft.
     - fft tests on a synthetic I cos - Q sin record (tone on bin k+1) and its swapped twin. The
       first schematic conv run reads the tone on bin k+1.
     - fixed on SKY130's schematic: fft tests on the synthetic records pass (tests/test_fft.py); the schematic conv bench reads the wanted tone on bin k+1 at every corner (gains -0.50 to 5.06 dB, image 81 to 99 dBc below; doc/upmixer-sky130.md); SG13G2 not built
   * - R2
     - The SG13G2 LVS deck counts spiral turns as separate TopMetal2 pieces. A planar spiral
       extracts with nr_r = 1 and a d too large, so LVS fails on sizes.
     - A
     - The spiral takes the kit inductor2's geometry, and its model record the same w, s, d, nr.
     - The spiral-sg13g2 test instance passes LVS with the extracted w, s, d, nr_r equal to the
       record's.
     - fixed on the test instance: spiral_2n_sg13g2 is the SG13_dev PCell and passes lvs in
       primitives-sg13g2 ("1 devices and 3 ports match"); the kit's deck reads w 4, s 2.097, d 101.052,
       nr_r 3 against the record's 4, 2.1, 101, 3 (doc/spiral.md); the spiral check counts the
       TopMetal2 pieces as the deck does; the block is not built
   * - R3
     - A CACE template fails in every signoff run, and a plain deck gets none of CACE's
       conditions.
     - A
     - One bench body as an include, with two thin tops (signoff deck and CACE template).
     - A test that both tops include the same body. One CACE run and one signoff sim of the same
       bench agree at one point.
     - SKY130: the signoff and CACE tops of conv, conv264 and ac include the same body (tests/test_bench_bodies.py); no CACE run yet
   * - R4
     - ``|Z|`` at the wanted tones is 67 to 115 ohm, not 50, so a design sized by R_L alone sits
       2.5 to 7 dB high. Halving R_L drops Channel 1 by only 1.7 to 2.4 dB, so load_r cannot fail
       gain.
     - B
     - Size with ``|Z(f)|`` and a node-capacitance budget. The hand drop is recorded beside the
       margin, and load_r_flatness is added. A fault not caught stays in as a listed miss.
     - The sizing note's ``|Z|`` compared with the ac bench at one point. Both load_r entries run.
     - sizing: the note's ``|Z|`` budget and the .ac comparisons (1.4 and 2.0 %, tests/test_spiral_model.py, tests/test_upmixer_sizing.py); halving R_L now raises ``|Z|`` at Channel 1 (W2), so load_r is a predicted miss; the faults are not built
   * - R5
     - The ring fault deletes a ring with its label. The check finds nothing that needed a ring
       and exits 0.
     - A
     - The generator writes a ring manifest from the design's data. The check fails on a listed
       group without a closed ring and on a missing manifest.
     - Tests that delete a ring with its label and that remove the manifest. The ring fault is
       caught.
     - fixed for the primitives: every test instance's generator writes build/gds/CELL.rings.toml
       (sibrf.primitives.ring.write_manifest) from the devices it placed; ``python -m
       sibrf.checks.rings`` fails on a ring deleted with its label, a gap one rule wide, a wrong or
       unlabelled net, an uncontacted stretch, a broken strap, a wrong device count and a missing or
       garbled manifest or GDS (tests/test_rings.py); the [[fault]] ``ring`` of both primitives
       configurations deletes pair_ring's outer ring and is caught. The block's own ring fault comes
       with the block
   * - R6
     - signoff gives the switch_w fault 8 // 5 = 1 core. 40 samples at 100 s on SG13G2 take
       67 min, past the 60 min time-out, so CI fails on every landing.
     - A
     - T <= 45 s per conv run on both kits. CI passes ``signoff run`` a -j that leaves switch_w a
       quarter of the machine.
     - A whole CI run's fault timings, naming the run.
     - not built yet
   * - R7
     - The SG13G2 block needs the extracted netlist of a cell that is never configured. In a fault
       copy the old netlist no longer matches, and signoff reports an error, not a catch.
     - A
     - The core is a configured cell on both kits. A build step composes the block's netlist from
       the core's extraction, and every fault that changes layout reruns it.
     - A test that runs the composition on a patched copy.
     - not built yet
   * - R8
     - On SG13G2 the simulated netlist replaces the drawn spiral by a size-less model, so a DC
       resistance row compares the model with itself.
     - A
     - The spiral check measures DC resistance from the drawing against the model. No bench row
       claims it on SG13G2.
     - The spiral check's test with a spiral one width narrower failing on resistance.
     - fixed: tests/test_spiral_check.py draws each kit's spiral a tenth narrower and the check fails
       on resistance; primitives-sg13g2 has no resistance row (doc/spiral.md)
   * - R9
     - 89 conv runs per kit at 60 s (SKY130) and 100 s (SG13G2) are about 265 core-minutes. That
       is about 145 min on 8 cores and over 120 min on 2.
     - A
     - A budget per configuration from the run counts, with T <= 45 s, timed on 8 and on 2 cores.
     - The timed CI run on 8 and on 2 cores.
     - not built yet
   * - R10
     - An FFT of ngspice's uneven time points without resampling misreads without an error. Each
       tone also spends half its 25 ns settling. The 4.7 s reset cost it gave is wrong (case 3).
     - B
     - Models loaded once, tones by alter. About 1 ns of guard per tone, maximum step about 4 ps,
       resampling onto a uniform grid, compared once with a 0.5 ps fixed-step run.
     - fft tests with an uneven-step synthetic record. The comparison with the 0.5 ps run.
     - fixed: fft tests with an uneven-step record pass; on SKY130's schematic the 0.5 ps fixed-step run moves the gains by at most 0.011 dB and HD3 by 0.04 dB (doc/upmixer-sky130.md)
   * - R11
     - 500 samples at 60 + 100 s are about 22 core-hours, 11 h on 2 cores, so the pending row
       never closes in one session (12.5 core-hours at T = 45 s, V4).
     - C
     - Resumable chunks of 50 samples with distinct fixed seeds, pooled by a tested script, run on
       the 8-core machine.
     - The pooling script's tests (a chunk missing or garbled fails) and one pooled report.
     - not built yet
   * - R12
     - The bench cost is measured only once the SG13G2 block exists, after both kits have copied
       the bench structure.
     - C
     - The first up-mixer issue times the conv bench on both kits at the expected extracted size
       before layout, and sets the device count.
     - The timing record, naming its run.
     - sizing: timed on both kits at the expanded size (doc/timing.md): SKY130 23 s, SG13G2 186 s, over the 45 s (W1)
   * - S1
     - A converter with one pole at 250 MHz reads -2.8 dB at 88 MHz and passes gain_ch1. At
       264 MHz, the baseband edge, it reads -5.55 dB.
     - A
     - Bench conv264 at 3 x fbb in tone runs of its own. Rows gain_264, flatness_264 and hd3_264
       at the corners.
     - Case 1 below. The conv264 rows on both kits.
     - SKY130 schematic: conv264 runs its tones alone at 3 fbb; gain_264 -1.01 dB, flatness_264 0.99 dB and hd3_264 -35.26 dBc at their worst corners (doc/upmixer-sky130.md); open until the extracted core and SG13G2 run it
   * - S2
     - No load outside the block is stated. With 100 fF inside, the open output tilts 1.76 dB and
       passes. The driver's 100 fF input makes it 2.33 dB, past the 2 dB flatness limit.
     - B
     - A rated load per side in section 5.1 and the datasheet, attached in the conv and ac benches
       and counted in the node-capacitance budget.
     - Case 2 below. The benches and the sizing note's budget with the rated load.
     - SKY130 schematic: conv, conv264 and ac attach rated_load on both sides (tests/test_bench_bodies.py); ac reads abs Z at flo1 + fbb 79.39 against the budget's 79.7 ohm (doc/upmixer-sky130.md); SG13G2 not built
   * - S3
     - The plan both forbids and uses reset. In plain ngspice and CACE a reset draws a new die, so
       a 97 % die yield reads about 91 % against the 95 % row. The 9 s cost it gave is wrong.
     - B
     - Tones by alter of the LO sources only, with no reset and no alterparam.
     - Case 3 below. One mismatch run printing a quad switch's delvto, equal at every tone.
     - fixed on SKY130's schematic: the conv body changes tones by alter only (tests/test_bench_bodies.py); benches/sky130/conv_probe.sp in plain ngspice prints delvto 3.196575e-03 V at all three tones (doc/upmixer-sky130.md)
   * - V1
     - The budget counted core-minutes, but switch_w's 40 samples run as a serial chain. At
       T = 45 s both kits need about 97 min of simulation on 2 cores. T <= 45 s allows about 100
       extracted instances, and the quads alone hold 40 to 96.
     - A
     - Budget the wall-clock critical path per configuration. CI runs the two up-mixer
       configurations side by side. The sizing states N and T before layout.
     - The sizing note's N and T on both kits. The timed CI run on 8 and on 2 cores.
     - sizing: N and T stated on both kits (doc/upmixer-sizing.md, doc/timing.md); SG13G2 does not fit (W1)
   * - V2
     - conv264 had no rated load, so its flatness reads 0.6 dB too good (1.79 against 2.39 dB of
       load tilt).
     - B
     - One rated-load subcircuit in every bench that drives RFP and RFN, held there by a test.
       conv264 is in section 6.
     - The test on the bench bodies.
     - fixed on SKY130: every bench body holds one rated_load on RFP and one on RFN, and a body without one fails (tests/test_bench_bodies.py); SG13G2 not built
   * - V3
     - The 264 MHz rows were the project's own, and section 8 gave an unmet one no place on the
       pending list.
     - B
     - The rows are locked with explicit pending entries. Project rows stay under the locked
       NAME:* row while unmet.
     - The lock and its pending list.
     - not built yet (the locked specification holds the three rows and their pending entries on
       both kits)
   * - V4
     - The mc500 cost was given as 22 core-hours (it is 12.5 at T = 45 s). Chunk seeds 0 to 9
       could overlap if a sample's seed is K + i.
     - B
     - Seeds spaced by at least the chunk size. The pooling script fails on a repeated sample.
     - The pooling script's test with a repeated chunk.
     - not built yet
   * - V5
     - Sideband rejection falls at the baseband edge when the I and Q converters' poles differ
       (36.6 dBc at 88 MHz, 30.1 dBc at 264 MHz with 8 % pole mismatch). No sample sees it.
     - C
     - A hand figure of that fall in the sizing note. One 40-sample conv264 run in mc500.
     - The sizing note and the mc500 report.
     - sizing: the hand fall of sideband rejection from 88 to 264 MHz with 8 % pole mismatch (45.1 to 40.9 dBc SKY130, 42.9 to 33.8 dBc SG13G2, tt); the mc500 run is not built
   * - P1
     - On SG13G2 the converter settles over several ns from the first operating point (2.14 pF at X,
       a 0.69 GHz loop), so with the 1 ns guard carrier and image read 51 to 68 dBc with no
       mismatch, and would bias every mismatch sample.
     - B
     - A longer guard on SG13G2 (6 ns read 101 dBc), at about half again of T, or a converter that
       settles faster.
     - The tt run with a 6 ns guard (doc/upmixer-sizing.md).
     - open
   * - P2
     - The hand HD3 (quads' switching window and the converter's loop error) reads -54 to -90 dBc
       where the transistor-level runs read -30.5 to -46 dBc, so no hand figure bounds HD3.
     - B
     - The rows hd3 and hd3_264 are judged by the runs; the HD3 mechanism (-47 dBc with the LO
       held still on SKY130) is to be found on the schematic.
     - The sizing's conv and conv264 runs at three corners (doc/upmixer-sizing.md). The converter's
       own bench on the schematic reads 9.5 to 15.4 dB under the block, and ideal tails with M7's
       drain capacitance at S read the block's HD3 within 0.4 dB at tt, so the quads switching with
       that capacitance on their common source set it (doc/upmixer-sky130.md, "Where the block's
       HD3 comes from"). Extracted, the converter's own HD3 comes close to the block's (Q21).
     - mechanism found on the schematic at tt; the hand model still has no capacitance at S
   * - W1
     - CI misses its time. SG13G2's converter needs weak-inversion devices at 1.08 V, and at the
       model's 10 um fingers they give 775 to 1105 instances; one conv run of the expanded view
       takes 186 s against the 45 s allowed, about 99 min of simulation on 8 cores.
     - A
     - Count instances as the SG13G2 extraction really gives them (one per multi-finger device if
       it keeps ng), or change the converter; give switch_w at least 4 slots; rewrite the budget
       with the measured T. SKY130 fits (23 s at N = 236).
     - doc/timing.md, section "The committed sizing". The first SG13G2 extraction (quad_sg13g2,
       `signoff run signoff/primitives-sg13g2.toml`, doc/quad-sg13g2.md) gives one instance per
       finger, 48 of w = 1 um for 12 units of ng = 4, so the expanded view's count of 1105 stands.
     - open: SG13G2 over budget
   * - W2
     - With the tuned load, halving R_L raises ``|Z|`` at Channel 1 (by 0.5 to 1.6 dB by hand), so
       load_r cannot fail gain_ch1, and the hand flatness with R_L halved stays under 2 dB (at most
       1.96 dB), so load_r_flatness is not reliably caught.
     - A
     - Keep both as listed misses with the hand figures when the faults are added. Add a fault that
       the tuned design catches: the tuning MIM left out must fail spec:flatness.
     - The note, section "The load_r faults"; the faults when the block has them.
     - open: predicted misses, faults not built
   * - W3
     - If the M3 to M7 mirrors sat at minimum L in weak inversion on SG13G2, the carrier share
       would be 0.64 to 0.81.
     - A
     - Mirrors at L = 0.5 um and a carrier budget per part in the sizing (share 0.986 at tt by
       hand). A 40-sample schematic run before layout.
     - The note's mismatch table; a 40-sample conv run of the schematic (not run).
     - in part: the budget is in the sizing
   * - W4
     - SG13G2's supply current has little room: the tails run above k I1 because M7 sits at S and
       M3 at node A, and the LO common mode follows vdd.
     - B
     - Read idd at nominal supply for all three processes before layout; longer mirrors.
     - Runs at 1.2 V: 14.88 (tt), 14.41 (ss_hot), 15.48 mA (ff_cold) on the unit-level netlist (the
       note).
     - open: 0.52 mA of margin at ff_cold
   * - W5
     - The tuning MIM carries a calibration term fitted at tt on the schematic, and the bandwidth
       against the in-band peak is 5.5 to 6.0 GHz, under the 6 GHz stretch row.
     - B
     - Set the MIM from the ac bench on the extracted core of each kit; state the bandwidth's
       reference in the datasheet (the sizing uses the dc value).
     - The ac bench on the extracted core (not built).
     - open
   * - W6
     - The rated load is counted as the CS device's Cgs plus twice its Cgd only; the paper's
       common-drain device (Fig. 5) adds its gate, about 20 to 40 fF more (0.3 to 0.6 dB at Channel
       3).
     - C
     - Derive the rated load from an ac run of the driver's input stage (CS and CD gates) on both
       kits.
     - The driver's input bench (next release).
     - open
   * - W7
     - The SKY130 quad's Ron bench holds Vgs at 1.3 V, but with the gate at vdd the mixer's common
       source sits near vdd - 0.85 V, where the switch carries its tail in saturation; the bench
       reads Ron about 2 times lower than the switch sees.
     - C
     - Bias the bench at the block's operating point at the LO peak, or replace the Ron rows by an
       on-current or gm row at that point.
     - The quad's datasheet rows (not changed here). The SG13G2 quad's bench takes the same form,
       with the source at the sizing's S node at tt (doc/quad-sg13g2.md), so the point holds there
       too.
     - open
   * - W8
     - SG13G2's LO high level is 0.19 V above vdd, 1.51 V at ff_cold, past the 1.32 V the corners
       treat as maximum supply; mc500 at 120 s or more costs about 16.7 core-hours on SG13G2 alone.
     - C
     - Keep the LO high level at or below vdd and re-centre the common source, or check the kit's
       safe operating area; re-budget mc500.
     - A safe-operating-area check (not built). The SG13G2 quad's Ron bench puts its on-gate at
       the same level, 1.51 V at ff_cold (doc/quad-sg13g2.md).
     - open
   * - D1
     - The sizing's netlist has no diffusion terms, and the kit's xschem symbols add ad, as, pd, ps,
       nrd and nrs. On SKY130's schematic hd3_264 at ff_cold and 1.8 V read -30.11 dBc, 2.3 dB
       worse than the sizing's netlist and 0.11 dB inside the row.
     - B
     - The sizing generator writes the kit symbols' diffusion terms into its netlist, which now
       simulates as the schematic does. Modulation 0.45 and M1, M2 at L 0.5 um give -35.26 dBc at
       13.72 mA.
     - The schematic run of doc/upmixer-sky130.md and the same figure from the sizing's netlist;
       doc/probes/sky130_choices.py for the variants.
     - fixed on SKY130's schematic; 5.06 dB left on the expanded view
   * - D2
     - An ac bench with the LO at its zero crossing turns on all four switches of each quad, which
       bridge RFP and RFN. ``|Z|`` at 10 MHz then reads 53.6 instead of 62.7 ohm (tt, the sizing's
       netlist of the first choices), and the bandwidth changes with it.
     - B
     - The ac bench holds the LO at its peak on both paths, one switch of each pair on, and states
       its reference (``|Z|`` at 10 MHz).
     - The ac bench (benches/sky130/ac.sch) and its datasheet section in doc/upmixer-sky130.md.
     - fixed on SKY130's schematic
   * - Q1
     - One SKY130 finger of 31.25 um per unit (the sizing's M1, M2) extracts with each finger's
       source joined at one point, through 100 to 170 ohm of diffusion and one licon. The pair's
       extracted gm read 8.36 mS at tt and 7.64 mS at ss_hot against 11.11 and 9.81 mS by hand,
       and pair_gm failed.
     - A
     - pair_1_sky130 keeps the sizing's W, L and units but draws each unit as five fingers of
       6.25 um (10.80 and 9.59 mS extracted). The up-mixer's SKY130 sizing still has fingers of
       31.25 um (M1, M2), 19.82 um (M3, M4, M7, M8), 31.17 um (the bias NMOS MNB, MNP) and 30.77 um
       (the source and bias PMOS). The finger study (M6) found the source-side loss inside what the
       converter's rows allow (a conv run with the long finger's source resistance moved no row by
       more than 0.71 dB), but the gates' resistance as Magic extracts it not (Q20): M1 and M2 go to
       two fingers of 15.625 um, the rest keep theirs.
     - pair_gm and pair_gm_typ in primitives-sky130 (doc/pair.md). tests/test_pair_schematic.py
       holds the unit's W, not its finger, to the sizing. The sweep of doc/pair.md, "Finger width".
     - fixed for the test instance; decided for the up-mixer's sizing (M6), to be confirmed on the
       extracted core
   * - Q2
     - The same extraction gives a 19.82 um column of the SKY130 mirror about 97 ohm against 11
       ohm by hand. The extracted ratio error reads near 0 instead of about 0.25 %, and V(REF)
       33 mV above the schematic.
     - B
     - The mirror's hand figures carry a third view (as Magic extracts), and its rows hold both.
       The finger study keeps the sizing's finger (the ratio error moves both paths alike).
     - mirror_vref and mirror_ratio_err in primitives-sky130 (doc/mirror.md); the sweep of
       doc/mirror.md, "Finger width".
     - held by the rows
   * - Q3
     - The pair bench's dc sweep of vid cost 35 s a run on the extracted SKY130 pair (374 s for the
       43 runs of the configuration). Its first replacement, an unbounded servo, found a second
       operating point on the extracted SG13G2 pair with S 25 V up, held by gate tunnelling, and
       read vos -11179 mV.
     - B
     - A servo held within 50 mV (tanh), the body and drain reference following S only between
       0 V and vbb_cm, and one dc sweep of a 10 uA test current. Nothing prints unless the drain
       meters agree to 1e-3 of the test current. About 4 s a run.
     - The committed runs of both configurations. On the extracted SKY130 pair at tt the servo
       reads -0.0010635 mV and 10.798 mS, the vid sweep -0.0010635 mV and 10.797 mS.
     - fixed
   * - Q4
     - With one finger per unit the gate strip is too narrow to pass two stubs apart. In the
       pair's checkerboard a lower-row stub then climbs past the bus that the upper-row stub of the
       same column reaches, which shorts G1 to G2, and the generator refused the pair.
     - B
     - Where a pattern needs it, the stubs go beside the strip, each joined to it by a met1
       bridge (sibrf/primitives/array.py).
     - tests/test_pair.py and tests/test_quad.py (separate port nets with one finger on both
       kits); doc/probes/sweep.py pv1 and pv2 pass drc, lvs and pex on both kits.
     - fixed
   * - Q5
     - A pair in one row routes D2 and G2 to buses one pitch farther than D1 and G1, so the two
       drains carry unequal wiring.
     - C
     - Two rows by default, the S/D bus order of the upper row the lower's with D1 and D2
       swapped.
     - tests/test_pair.py: in two rows G1 and G2, and D1 and D2, carry equal metal on every layer.
     - fixed (one row stays available and is unequal)
   * - Q6
     - A mirror ratio with both unit counts odd (1:1, 3:5) has no row that centres both devices.
     - C
     - The counts are doubled unless a multiplier is given, and a given multiplier that leaves
       both odd raises before drawing.
     - tests/test_mirror.py and tests/test_place.py.
     - fixed
   * - Q7
     - The gm/Id table holds one finger of 5 um. The pair's and mirror's units carry 5 to 29 % more
       or less current per um at the same Vgs, and the mirror's hand ratio error lies 1.15 to 1.45
       times under the simulated one.
     - C
     - None yet. The ratio windows are widened by 60 % (SKY130) and 30 % (SG13G2) of the greatest
       hand figure, and each note states the difference.
     - doc/mirror.md and doc/pair.md, hand against simulated.
     - open: a table at the units' own finger width would tighten the windows
   * - Q8
     - At the crossing of ff with 85 C (outside CI) the SG13G2 mirror's V(REF) reads 0.322 V, under
       the mirror_vref window of 0.339 to 0.469 V, which was set by hand at the three corners only.
       The mirror works there (ratio error 13.3 % inside its window of 3.5 to 15.5 %).
     - C
     - None yet. A row at the crossings needs a hand V(REF) at 85 C on ff, which the gm/Id table
       (the three corners only) cannot give.
     - `signoff sim signoff/primitives-sg13g2.toml pair mirror --samples 0 --at temp=-40,85`
       (doc/mirror.md). Every other row held at the crossings of both kits, but for the typical
       gm windows, which are defined at 27 C.
     - listed miss
   * - Q9
     - The up-mixer's sizing (sibrf.sizing.upmixer) takes each resistor's corner value from the
       sheet resistance alone: no temperature coefficient, no width offset, and on SKY130 a head
       term divided by w and scaled with the sheet (its comment said w + 0.156, now corrected). Against the kits' model cards (``kit.res_ohm``,
       matched to ngspice within 15 ppm) the SG13G2 rsil units read +13.3 and +16.3 % at ss_hot and
       -23.3 and -20.8 % at ff_cold; the SKY130 units 2p85 and 5p73 +1.15 and +0.90 % at tt, -0.92
       and -0.91 % at ss_hot, +2.59 and +1.95 % at ff_cold.
     - B
     - None yet: the sizing's hand figures are off by these amounts at the corners, while every
       bench simulates the kits' models. The sizing should take ``kit.res_ohm``; on SG13G2, where
       the error is large, with the SG13G2 sizing (issue 21).
     - tests/test_kit_sky130.py and tests/test_kit_sg13g2.py hold ``res_ohm`` to ngspice at each
       locked corner
     - open
   * - Q10
     - signoff's DRC checks none of the SKY130 res_high_po head rules licon.1b, 1c and 2c (the
       0.19 by 2.0 um slots and their spacing), rpm.1g to 1k (slots per width) and npc.5: Magic
       derives the head contact from poly and markers and ignores the licons under rpm, and the
       KLayout deck has only the generic licon checks. A head drawn against them would pass.
     - B
     - The maker draws them by construction; no pending row can carry it, since signoff passes
       the cells.
     - tests/test_kit_sky130.py asserts slot size, count and spacing and the npc enclosure of each
       width
     - covered by the kit's own tests only
   * - Q11
     - The SKY130 resistor units share one psdm and one rpm only at exactly the maker's pitch
       (w + 480 nm); units 0 to 840 nm farther apart break psd.2 or rpm.2.
     - C
     - The array places units at the pitch alone and has no spacing parameter.
     - tests/test_kit_sky130.py (pitch exact, 5 nm closer, 5 nm farther)
     - fixed
   * - Q12
     - On SG13G2 the extracted view of an rsil reads 4.5 % (w = 2 um) to 4.8 % (w = 0.5 um) above
       the model: signoff writes postsim=1, which drops the model's heads, and Magic's Cont (15 ohm)
       and Via1 (9 ohm) take their place, at typical values at every corner and without temperature
       coefficient. Magic's corner values (Cont 8 to 20 ohm) would move the 50 ohm array by about
       2 %, which no row sees.
     - B
     - The 50 ohm test instances are sized on the extracted view (sibrf.sizing.resistors, view
       extracted); the up-mixer's SG13G2 resistors are not yet (issue 21).
     - rows res50_* of both primitives configurations; tests/test_resistors_hand.py holds the
       extracted hand figure to Magic's netlist within 0.3 %
     - open for the up-mixer
   * - Q13
     - In the rc netlist of the SKY130 resistor cells VSS reaches each res_high_po body terminal
       through 212 to 220 ohm, with 5158 ohm between two bodies. No DC current flows there; a bench
       at RF would see it as substrate resistance under the resistor.
     - C
     - None: it is Magic's extraction of the substrate terminal; the DC rows do not see it.
     - `signoff extract` of the resistor cells while the maker was built
     - listed
   * - Q14
     - The kit's LVS deck compares an inductor2's w, s and d within 5 %. A spiral drawn with its turns
       10 nm further apart than its record passes LVS (the deck reads s = 2.107 um against 2.1).
     - B
     - The spiral check holds w, s and d to 1 dbu on the flats and runs in `make spirals`; the
       fault spiral of primitives-sg13g2 plants that drawing.
     - fault spiral (primitives-sg13g2); lvs of the patched copy, run once (doc/spiral.md)
     - fixed
   * - Q15
     - On SG13G2 the cell's own extracted netlist holds the spiral metal's capacitance to the
       substrate as wiring (52.8 fF), and ``.subckt inductor2`` holds the same capacitance as its
       oxide capacitance (41.3 fF). A bench that uses both counts it twice and tunes the load low.
     - A for the SG13G2 block's benches
     - Not made here, where no bench uses the inductor2 cell. At the SG13G2 block one of the two
       goes: the composed netlist leaves the spirals' own metal out of its wiring, or the included
       model leaves out its oxide branch; the block's ac bench against the stated model decides.
     - none yet
     - open for the SG13G2 block
   * - Q16
     - Magic 8.3.629's resistance extraction segfaults on sky130_fd_pr__res_generic_m5, with or
       without the spiral's ring, so the SKY130 spiral is extracted with "c". Its met4 leads and via4
       (0.54 of 9.21 ohm) carry no resistance, and the winding's capacitance to SUB sits on the
       resistor's body node, which an AC bench on the extracted spiral would not see.
     - B
     - The spiral check measures the whole path from the drawing (9.239 ohm, +0.4 %). The row
       spiral_r_dc stays on signoff/pending with a 'tool:' reason. The block's benches take the
       spiral's model, not its extraction (plan section 4.3).
     - rows spiral_r_winding and spiral_r_dc; the rc runs of doc/spiral.md
     - open (tool)
   * - Q17
     - The SKY130 spiral model takes met5 at 0.0285 ohm/sq (the kit's typical r+c parameters), while
       the kit's res_generic_m5 card at tt reads 0.0275 ohm/sq over w - 0.09 um: the extracted winding
       reads 1.45 % under the model's.
     - C
     - None: within the 5 % that the plan gives the spiral's resistance.
     - row spiral_r_winding (primitives-sky130)
     - listed
   * - Q18
     - The SKY130 up-mixer schematic gives each spiral a res_generic_m5 of L = 1216 um, the model
       record's centre line of n closed turns. The drawn body is 1206 um (the pitch between the ends
       and the two pads left out), and Magic reads 1214 um.
     - C
     - For the block's LVS take the primitive's length (sibrf.primitives.spiral.body_length); the
       schematic's 1216 um lies 0.2 % from Magic's, inside the 1 % that lvs allows.
     - none yet (the block is not drawn)
     - open for the SKY130 block
   * - Q19
     - In the inductor2 cell Magic finds 17.35 fF, its area term alone: the PCell's nofill markers
       read as obstructions that hide every metal edge from Magic's fringe. Signoff's floor for the
       cell's own netlist, half of that, would pass a netlist with a sixth of the spiral's capacitance.
     - C
     - The own netlist's capacitance is held to a hand figure from the drawing in
       tests/test_inductor2.py; the floor is signoff's.
     - tests/test_inductor2.py
     - listed
   * - Q20
     - The finger sweep is DC, so it cannot see a finger's gate resistance. Magic lumps it at about
       28 ohm a square of gate on SKY130 (1158 ohm for a 19.82 um finger, 1705 ohm for 31.25 um at
       L = 0.5 um). On the expected view at the sizing's fingers of the time, every gate behind
       that resistance read hd3_264 -32.37 dBc at ff_cold (2.7 dB of its 5.06 dB margin spent),
       gain_264 -2.27 dB and gain_ch3 -1.98 dB at ss_hot (0.4 and 0.7 dB spent). The switches' gates
       cost the gain, the input devices' gates HD3; the mirror's gates at node X cost nothing.
     - B
     - A gate study on the expected view, group by group (doc/probes/gate_r.py,
       designs/upmixer/sky130/gate_r.csv), and sibrf.sizing.fingers.choose_gate, which lets the
       groups spend half of each row's margin together: switches in six fingers of 4.84 um, M1 and
       M2 in two of 15.625 um. With every gate's resistance the chosen view reads hd3_264 -33.76 dBc
       and gain_264 -1.78 dB. SG13G2's gates extract at 11 to 21 ohm a finger and were not studied.
     - doc/upmixer-sizing.md, "The gates"; tests/test_fingers.py; the converter's own bench on
       the extracted cell (input gates 908 ohm a finger, 0.6 dB of its HD3, Q21); the extracted
       core's runs
     - fixed on the expected view and in the extracted converter; to be confirmed on the extracted core
   * - M6
     - The SKY130 core at fingers of at most 6.25 um (all but the switches) holds N = 716 against
       212, and one conv run took 181.9 s against 36.5 s side by side, against T <= 45 s.
     - A
     - The finger is chosen per group from a sweep of the pair and the mirror at the sizing's units
       (sibrf.sizing.fingers on designs/upmixer/K/fingers.csv) and, on SKY130, from a gate study on
       the expected view (Q20), short only where a measured cost reaches what a row allows. SG13G2
       keeps every finger; SKY130 splits M1, M2 into two fingers and the switches into six. With
       one-finger dummies N is 254 (SKY130, 212 before) and 773 (SG13G2, 1105 before).
     - doc/pair.md and doc/mirror.md, "Finger width"; doc/upmixer-sizing.md, "Fingers";
       tests/test_fingers.py; T under CI's load in doc/timing.md
     - fixed on SKY130 (T under 45 s); open on SG13G2 (issue of the SG13G2 fit)
   * - M7
     - Magic 8.3.629 exits 139 in ``extract do resistance`` on the flattened spiral_2n_sky130, so no
       cell with a SKY130 spiral can be extracted with resistance.
     - B
     - Such cells take "c"; spiral_r_dc stays 'tool:' while spiral_r_winding and the spiral check
       stand in (Q16).
     - the primitives-sky130 run (spiral_r_winding met, spiral_r_dc open with its 'tool:' reason)
     - open (tool), as Q16
   * - Y1
     - Under CI's load one run is slower than on a quiet machine, so a T measured quietly can pass
       45 s while CI runs past its time.
     - A
     - T is measured with CI's own run beside it, with one conv run per core and with three
       (doc/timing.md, "Fingers under load"): SKY130 at the chosen fingers (N = 254) 21.1 to 22.6 s
       at up to one process per core and 85.3 s at three, so the up-mixer configurations run no
       more jobs than cores; SG13G2 at N = 773 97 to 114 s at 4 ps, 45.0 to 49.7 s at 10 ps.
     - doc/timing.md, "Fingers under load"
     - fixed on SKY130 at one job per core; open on SG13G2 (the SG13G2 fit issue)
   * - Y2
     - SG13G2 was to reach N of about 600 by fewer, wider fingers, which its 10 um finger limit bars;
       one-finger dummies alone leave N near 780.
     - B
     - The SG13G2 pair and mirror were swept (3.24 to 9.72 um): the error against the schematic is
       1.2 to 1.6% at every finger, so a shorter finger gains nothing and a longer one cannot be
       drawn. N = 773 at the chosen fingers; the remaining gap goes to the SG13G2 fit issue.
     - doc/pair.md and doc/mirror.md, "Finger width"; doc/timing.md
     - open for the SG13G2 fit issue
   * - Y3
     - A finger admitted by the pair's gm and offset alone can move ff_cold flatness by 0.2 dB, and
       load_r_flatness is caught by only 0.17 dB.
     - B
     - The finger is admitted by the up-mixer's rows, not the pair's. On SKY130's expected view the
       long finger's source resistance moved flatness_264 at ff_cold by +0.002 dB and flatness at
       ss_hot by +0.006 dB. The hand rule for HD3 does not give its sense (hd3_264 -0.23 dB, hd3 at
       ss_hot +0.71 dB against about +1.0 by hand), so the extracted core must still be run against
       the shortest finger, nominal and faulted.
     - doc/upmixer-sizing.md, "Fingers" (doc/probes/finger_rs.py)
     - open until the extracted core
   * - Y4
     - The spiral's resistance row is parked as 'tool:' although under "c" Magic still extracts
       res_generic_m5 with its w and l.
     - B
     - The row stays 'tool:'; spiral_r_winding is measured on the "c" view and the spiral check
       measures the whole path.
     - rows spiral_r_winding and spiral_r_dc (primitives-sky130); ``make spirals``
     - held by the rows
   * - Y5
     - SKY130's 31.25 um splits into 1, 2, 5 or 10 fingers on the 5 nm grid, so 10, 15 and 20 um
       points cannot be drawn, and a cap applied as ceil(W / cap) counts N from fingers the kit
       refuses.
     - C
     - The sweep takes the on-grid divisors of each unit's W; the sizing lays a unit out in nf
       fingers of W/nf on the 10 nm finger step, and the expander counts N from sizes.spice.
     - the sweep tables; tests/test_upmixer_sizing.py (sizes.spice equal to the generator)
     - fixed
   * - Q21
     - On the extracted converter HD3 rises from -54.0 to -42.1 dBc at tt (88 MHz) and to -36.9 dBc
       at ss_hot and 1.8 V, 0.9 dB inside its -36 dBc row. With the tail restored as the core will
       restore it, the tt run reads -31.6 dBc, near the block's own -40 dBc. The cost comes from the
       extracted resistance on node A and VSS (both of M3's terminals): shorting it reads -51.1 dBc.
       The gates' resistance costs 0.6 dB, the wiring's capacitance nothing. At the crossing of ss
       transistors with low passives (85 C, hd3 at 1.8 V) vi_hd3 reads -35.86 dBc, a miss by 0.14 dB
       that no locked corner reaches.
     - B
     - None in this layout. Shorter fingers gain 4 to 5 dB (mirrors 2 x 9.91 um: -46.7 dBc; and
       input 5 x 6.25 um: -47.3 dBc), and the sizing's finger study weighed the mirror's ratio, not
       M3's gm in the loop. The fingers are to be chosen again against the block's hd3 rows on the
       extracted core, beside a run at the shortest finger (plan section 5.4).
     - rows vi_hd3 and vi_hd3_264 (upmixer-sky130); doc/upmixer-sky130.md, "On the extracted
       converter" (doc/probes/family_r.py); the extracted core's hd3 and hd3_264
     - open until the extracted core
   * - Q22
     - The converter's own bench biases VBP from MPB drawn in the bench, not extracted, while MP1
       and MP2 extract with the lumped source resistance of their 30.77 um fingers. The tail reads
       17 to 23 % low, and gm at ss_hot meets its row by 0.03 dB.
     - C
     - None in the cell bench. In the core MPB is laid out like MP1 at the same current per finger,
       so their ratio holds there. A PMOS array of shorter fingers must carry n-tap strips inside
       its ring (LU.3 failed at 4 fingers of 15.385 um).
     - row vi_gm_88 (upmixer-sky130); the extracted core's supply_current and gain rows
     - open until the extracted core
   * - Q23
     - Wiring adds 161 fF to the 951 fF of devices at X, so the loop's pole falls 15 % (1118 MHz at
       ss_hot by hand), gm falls 0.52 dB from 88 to 264 MHz, and the loop settles to 0.1 % in
       1.95 ns at ss_hot. By hand the conv264 bench's start-up residue after the 1 ns guard reaches
       about -55 dBc per bin at ss_hot, the plan's floor.
     - B
     - The P side's channels on the left and the N side's on the right halved the channels'
       capacitance (186 fF at X with both nets on both sides). The guard is to be checked on the
       extracted core against five settling times (plan section 5.3).
     - rows vi_gm_fall_264; doc/upmixer-sky130.md, "Node capacitance"; the guard check of the
       extracted core
     - open until the extracted core
   * - Q24
     - The load's extracted RF node carries 39.1 and 35.6 fF against the sizing's 30 fF wiring
       estimate. 17.6 fF of it is met4 over met3 between the MIM's plates, and the sizing takes the
       MIM 8.4 fF below the model card (no dw). RFP's resistor track lies one level farther out
       than RFN's (3.2 fF).
     - B
     - The MIM is set again from the ac bench on the extracted core through the sizing generator
       (review W5). The tracks' levels stay until the resistor array can swap them at its axis.
     - rows c_mim_tt, c_mim_ss_hot, c_mim_ff_cold (primitives-sky130); the extracted core's ac
       bench and flatness rows
     - open until the extracted core
   * - Q25
     - Block HD3 with extracted converter and load (ss, 85 C, 1.8 V) is -29.2 dBc (row -30) at
       baseband common mode 1.175 V, -35.9 at 1.225 V.
     - B
     - Datasheet states the room.
     - issue 32's run
     - open with Q21

Section numbers in the table and below are those of the plan. The cases below were run before
anything of the up-mixer existed, so they use stand-in circuits. Each case that held became a rule
for the up-mixer's benches and rows, and those rows are on the pending list until they are built.

All runs used ngspice 45 in batch mode with one thread (``OMP_NUM_THREADS=1``, ``set
num_threads=1``) in a scratch folder RUNDIR. SKY130 runs take the models from
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` with the kit's ``spinit`` copied to
``RUNDIR/.spiceinit``. ngspice 45 expands ``$PDK_ROOT`` in a ``.lib`` line of the top deck, so
``PDK_ROOT`` must be exported. The probes are under ``doc/probes/`` and each says at its top how
it is run.

Case 1: the baseband is never tested above 88 MHz
-------------------------------------------------

**Case.** The baseband must reach 264 MHz, but every conversion figure of the plan and every
locked condition used fbb = 88 MHz. The ac bench sees only the output network. The VI converter's
local loop and mirrors set the baseband bandwidth. The mismatch rows push the mirrors to larger
area and more capacitance, and no row pushes back. A block can pass every row at 88 MHz and miss
the gain limit at the band edge.

**Runs.**

::

    cd RUNDIR && ngspice -b doc/probes/case1_pole.sp
    $PYTHON_EXE doc/probes/case1_bins.py

``case1_pole.sp`` is a one-pole stage with its pole at 250 MHz. It holds an ideal R and C and
stands in for a converter that is not built. ``case1_bins.py`` checks the tone arithmetic and
reads a synthetic record with numpy. It exits 1 if a check fails.

**Figures.**

- One pole at 250 MHz loses 0.507 dB at 88 MHz and 3.253 dB at 264 MHz, 2.746 dB more at the
  edge. A block that reads -2.8 dB at 88 MHz (and passes ``gain_ch1``) reads -5.55 dB at 264 MHz.
- 3432, 3960 and 4488 MHz are exactly 13, 15 and 17 times 264 MHz. One period of 264 MHz
  (3.788 ns) holds whole LO cycles, and every product lands on a bin.
- In a one-period record at 264 MHz the bins are as follows.

  ========  =======  ======  =====  ==========================
  channel   carrier  wanted  image  HD3 (flo - 3fbb, flo + 3fbb)
  ========  =======  ======  =====  ==========================
  Ch1       13       14      12     10, 16
  Ch2       15       16      14     12, 18
  Ch3       17       18      16     14, 20
  ========  =======  ======  =====  ==========================

  Within one tone no two products share a bin (LO +- k fbb and 3 LO +- k fbb for k <= 5, and the
  baseband harmonics). Each tone has its own record, so bins shared between channels never meet.
- A synthetic I cos - Q sin record at 264 MHz, with a cubic baseband distortion and a carrier
  leak, reads the wanted tone, HD3 and carrier exactly on bins 14, 10 and 13. The HD3 of this
  drive lies at flo - 3 fbb only, so the figure must take the larger of both sides, as the plan's
  hd3 does.
- 88 MHz and 264 MHz must not be driven at once. 3 x 88 MHz = 264 MHz, so the HD3 of the 88 MHz
  tone falls on the wanted and image bins of the 264 MHz tone.

Not run: no VI converter exists, so neither its real pole nor the growth of HD3 as its loop gain
falls was simulated.

**Verdict.** Held. The 0.5 dB, 3.2 dB and -5.5 dB figures hold, the LO tones are 13, 15 and 17
times 264 MHz, and the FFT method works at 264 MHz in tone runs of its own.

**Rule.** Besides the three 88 MHz tones, the conv bench body runs three tones with the baseband
at 3 x fbb = 264 MHz. The top deck derives it from the locked fbb and does not change a condition.
Each tone has its own guard and one 3.788 ns period, and is never mixed with the 88 MHz drive.
A bench ``conv264`` on the same body prints ``gain_min_db`` (least of the three channels),
``flatness_db`` and ``hd3_dbc`` with the locked definitions. The locked rows ``gain_264`` (min
-3 dB), ``flatness_264`` (max 2 dB) and ``hd3_264`` (max -30 dBc at nominal supply) read them at
the corners only, not in the 40 mismatch samples. Their runs enter the time budget (section 9).

Case 2: the load on RFP and RFN is not defined
----------------------------------------------

**Case.** The plan states the drive and the internal load (50 ohm in series with 2 nH to VDD per
side) but no load outside the block. With the output open the rows can pass. The planned
driver's input capacitance adds to the node and tilts the response, and a resistive load cuts the
gain.

**Runs.**

::

    cd RUNDIR && ngspice -b doc/probes/case2_load.sp > case2_load.log
    $PYTHON_EXE doc/probes/case2_formula.py RUNDIR/case2_load.log

``case2_load.sp`` drives 1 A ac into each variant of the load and reads ``|Z|`` at flo + 88 MHz
for Ch1 and Ch3 (3520 and 4576 MHz) and at flo + 264 MHz (3696 and 4752 MHz).
``case2_formula.py`` computes the plan's Z = (R_L + jwL)/(1 - w^2 LC + jwR_L C) and compares it
with the log. All 28 values agree within 1e-4.

**Figures.** ``|Z|`` is per side. Tilt is 20 log10 of ``|Z|`` at Ch3 over ``|Z|`` at Ch1.

================================  ==========  ==========  =========  ==================
node capacitance, outer load      3520 MHz    4576 MHz    tilt       tilt at flo + 264
================================  ==========  ==========  =========  ==================
none                              66.8 ohm    76.2 ohm    1.15 dB    1.15 dB
100 fF                            73.4 ohm    90.0 ohm    1.76 dB    1.79 dB
150 fF                            76.8 ohm    97.4 ohm    2.06 dB    2.11 dB
200 fF (100 fF + driver input)    80.0 ohm    104.6 ohm   2.33 dB    2.39 dB
300 fF                            85.5 ohm    114.9 ohm   2.56 dB    2.57 dB
none, 50 ohm to ac ground         30.5 ohm    33.0 ohm    0.68 dB    0.67 dB
100 fF, 50 ohm to ac ground       31.1 ohm    33.9 ohm    0.76 dB    0.75 dB
================================  ==========  ==========  =========  ==================

A 50 ohm load per side lowers ``|Z|`` at Ch1 by 6.80 dB with no node capacitance and by 7.47 dB
with 100 fF (Ch3 8.47 dB).

**Verdict.** Held. 73.45 and 89.97 ohm with a 1.76 dB tilt at 100 fF hold. With a 100 fF driver
input the tilt is 2.33 dB, past the 2 dB flatness limit unless the quads' roll-off offsets it.
The 6.8 dB cut of a 50 ohm load holds with no node capacitance and is 7.5 dB with the 100 fF
node. The plan's figures for no C, 150 fF and 300 fF agree to rounding (2.06 dB at 150 fF, not
2.0).

**Rule.** Section 5.1 and the datasheet state the rated load per side at RFP and RFN. It is the
planned driver's input capacitance and its coupling. The driver comes in the next release, so the
value is set by its planned input device and stated with its source. The conv and ac benches
attach that load on both sides in every run, and the sizing note's node-capacitance budget counts
it. The output is not rated for a 50 ohm load.

Case 3: reset between tones
---------------------------

**Case.** The first bullet of section 5.3 says the deck loads the models once and uses no
``reset`` between tones. Its last line runs the tones with "alterparam, reset, tran". In ngspice
a ``reset`` builds the circuit again and draws the random parameters again. In a mismatch run the
three tones could then come from three dies, while the locked rows ask whether one sample passes
at every tone. With three independent draws 0.97^3 = 0.913, under the 0.95 row. The case also
claimed that each reset loads the models again, about 9 s more per SKY130 run.

**Runs.** Plain ngspice for these five probes. The signoff run is given with its figure.

::

    cd RUNDIR && cp $PDK_ROOT/sky130A/libs.tech/combined/spinit .spiceinit
    ngspice -b doc/probes/case3_reset.sp
    ngspice -b doc/probes/case3_reset_optseed.sp
    ngspice -b doc/probes/case3_alter_lo.sp
    /usr/bin/time -f %e ngspice -D nres=N -b doc/probes/case3_time.sp      # N = 0, 2, 20
    /usr/bin/time -f %e ngspice -D nres=N -b doc/probes/case3_time100.sp   # N = 0, 2, 20

In these models mismatch is on in the ``*_mm`` sections (``tt_mm`` sets ``MC_MM_SWITCH=1`` and
``tt`` sets 0). Each ``sky130_fd_pr__nfet_01v8`` instance draws ``AGAUSS(0,1,1)`` for its own vth
shift (``swx_vth``, applied as ``delvto``) when the deck is parsed. The probes print ``delvto`` (0
in ``tt``, so here it is the draw) and ``vth`` of two devices (W = 1 um, L = 0.15 um) after each
op.

**Figures.**

- Seed set once (``setseed 7``, then one reset to draw from it) with no seed in the deck. After
  ``alter`` of a source delvto stays 25.92 mV and 37.47 mV. After ``reset`` it is 28.60 mV and
  11.32 mV, and after ``alterparam`` and ``reset`` -1.10 mV and 8.27 mV. Each reset draws a new
  sample, and the printout repeats from run to run.
- With ``.option seed=7`` in the deck, the option is read again at every parse, so every reset
  draws the same sample (25.92 mV and 37.47 mV in all four passes).
- ``set rndseed=7`` in ``.spiceinit``, and ``-D rndseed=7``, did not make the first sample repeat
  from run to run in this ngspice. These were scratch runs and are not kept as probes.
- The fix runs three LO tones in one deck by ``alter @vlo[sin]`` with the tones from
  ``.csparam`` and no reset. The waveform reads 3432.0, 3960.0 and 4488.0 MHz, and delvto is
  25.92 mV and 37.47 mV in all three tones.
- The whole run takes 3.4 to 6 s on the shared machine (load average about 1). In medians of four
  runs, 20 resets added about 0.6 s with one device (``tt``) and about 1.3 s with 100 mismatched
  devices (``tt_mm``). That is about 0.03 and 0.06 s a reset. The log says "Reset re-loads
  circuit". It rebuilds the circuit from the deck held in memory and does not read the model
  files again, so two resets cost well under a second here, not 9 s.
- Under signoff ("A run is one sample, and keeps its mismatch across alterparam and reset", from
  ``signoff help spec``) we ran ``doc/probes/case3_signoff_reset.sp`` as a bench of the quad's
  configuration with ``signoff sim signoff/primitives-sky130.toml resetprobe --schematic --corner
  tt --samples 2``. The delvto of one unit of M11 read -12.704 mV in sample 1 and -12.784 mV in
  sample 2, the same after op, alter, reset, and alterparam with reset.

After the model path in the probes became ``$PDK_ROOT``, the first three probes were run once more
and printed the same delvto and tone figures. The timing probes were also run once more, four
times each for N = 0 and 20, under a load average of 2 to 4. For one device the difference of
the medians was within the noise. For 100 devices it was 1.8 s, about 0.09 s a reset.

**Verdict.** Held in part. The contradiction in section 5.3 holds. In plain ngspice a reset
redraws the mismatch unless the deck itself carries the seed, and 0.97^3 = 0.913 holds for
independent draws. Under signoff a reset keeps the sample. The cost claim is wrong, because a
reset does not load the models again and costs a few hundredths of a second for these decks. The
cost grows with the device count, so the first up-mixer issue times the conv bench at the
extracted core's size. The same measurement contradicts the 4.7 s a reset of R10, whose fix (no
reset) still stands for the mismatch reason.

**Rule.** The conv bench body changes tones by ``alter`` of the LO sources, with the tones from
``{flo1}`` to ``{flo3}`` through ``.csparam``, or by continuous-phase steps in one tran. It uses no
``reset`` and no ``alterparam``, so the same sample serves every tone under signoff, CACE and
plain ngspice alike. Once, a mismatch run of the schematic bench prints the ``delvto`` of one quad
switch at each tone, and they must be equal.
