Design review
=============

The faults R1 to R7 were found in the plan before any design work, with a failing case worked
by hand against the specification, the kit's model files and the sign-off command. Each has a
fix that the plan carries and a test or run that covers it. The rows L1 and L2 cover the drawn
core, M1 the real-number model, S1 the stretch row, and D4 to D7 the ripple-reduction loop,
whose plan was reviewed the same way before it was built. The same review found D1 to D3, D8 to
D10 and S2. D1, D2, D3, D9 and D10 are fixed, and D8 and S2 not yet. Their rows say so
and signoff/pending lists what is open.

The runs are ``make review-r1``, ``make review-r2``, ``make review-r6``, ``make review-r7``,
``make review-stress``, ``make review-fault_model``, ``make review-mismatch``, ``make
review-stretch``, ``make review-d4``, ``make review-d5``, ``make review-d6``, ``make
review-d7``, ``make review-states``, ``make review-overshoot``, ``make review-stopped`` and
``make review-coupling`` (the last on ``review/coupling.toml`` with the extracted core)
(``review/runs.py`` on ``review/review.toml``, schematics), ``make crossings`` (on the extracted
core), ``make ripple`` (the model), the pytest suite, ``signoff run signoff/firmchop.toml`` and
``signoff run signoff/core.toml``, all on 2026-12-23 and 2026-12-24. The review runs of R1, R2,
R5, R7 and D4 to D7 probe devices by their schematic names, so they run on the schematics. The
runs of R1, R2, R5, M1, S1, L1 and L2 and the loop-gain section were made before the ripple loop
was added and were not repeated with it. R4, R6 and R7 say what changed with it.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 20 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - R1
     - Cascode threshold mismatch is not chopped. With 20 um2 cascodes and gm1 over the
       folding-node conductance of 120, the worst of ten samples reaches about 30 uV.
     - high
     - NMOS cascodes of 800 um2 and PMOS cascodes of 160 um2, sinks 10 um long over a folding
       node raised to 0.41 V at tt.
     - ``make review-r1``: 1 mV in series with one NMOS, then one PMOS cascode gate, in a test
       copy of the input stage, on the offset bench at tt and ss_hot.
     - Met, after three changes (doc/design_notes.rst). NMOS cascode: 3.28 uV at tt and 3.39 uV
       at ss_hot against 4 uV (3.98 and 3.97 uV with the earlier 32 um chopper switches, 7.6 uV
       with 4 um sinks). PMOS cascode: 0.98 and 1.01 uV. Each NMOS cascode has 0.25 mV of
       threshold sigma, so the difference of the two has sqrt(2) x 0.25 = 0.35 mV and the term
       is about 1.2 uV a sigma.
   * - R2
     - A constant-gm bias raises every overdrive 1.4 to 1.8 times at the hot corners, so sinks
       and mirror at 0.2 V of overdrive enter triode at ff_hot.
     - high
     - Sinks, mirror and output PMOS near 0.15 V of overdrive at tt, cascode gates from replica
       stacks, folding and mirror nodes at vdsat plus about 0.15 V.
     - ``make review-r2``: operating point at the five corners and ff, 3.0 V, 125 C, and A1
       from the loop held in each phase.
     - Met. Smallest vds minus vdsat: mirror 0.096 V (ss_cold), PMOS cascode 0.125 V (ff_hot),
       NMOS cascode 0.170 V and sink 0.202 V (ff, 3.0 V, 125 C), tail 0.530 V (ss_cold). A1
       from 94.3 dB (ff, 3.0 V, 125 C) to 104.1 dB (ff_cold), equal in both phases. gp within
       27 mV of c1 (ss_hot). Gain error at most -0.020% (ff_hot).
   * - R3
     - A dead amplifier sits at mid-supply, so the offset bench prints 0 uV and a start-up bench
       that settles against the final value prints 0 us.
     - high
     - The offset bench ends with a 1 mV step that must give 100 mV within 10%; the start-up
       bench settles against ref plus 100 times the input; the slow ramp's bias current must
       reach the fast one's within 2%.
     - Offset step check and start-up target in ``measure``; their pytest cases with a flat
       output; the planted fault ``tests/faults/startup_gate_tied.patch``.
     - Met. A flat output gives no figure in the offset bench's tests, and a failing settle_us
       (the rest of the run after the ramp, a lower bound) in the start-up bench's. ``signoff
       run`` counts the planted fault as caught: with the start-up device's gate on vbn, in the
       schematic and in the drawn bias, the output has not settled when the bench ends 139 us
       after the ramp, at any of the five corners.
   * - R4
     - The model's ripple would use the nominal chopped offset, three orders of magnitude below
       that of real samples.
     - medium
     - Ripple per millivolt of chopped offset, and for the largest held offset among the samples.
     - ``make ripple``: the model's ripple for the largest held offset among the tt samples
       against that sample's transient, over the same 30 chop periods.
     - Met before the ripple loop. For tt sample 5 (held offset -1285 uV) the transistors gave
       39.41 mV peak to peak and 16.38 mV at 200 kHz, the model 39.11 mV and 16.62 mV, -0.8% and
       +1.5%. Per millivolt of held offset the model gives 24.0 (ss_hot) to 38.9 mV (ff_cold)
       peak to peak. The offset bench now runs with the ripple loop, whose residual ripple no
       longer follows the held offset, and the model carries no loop yet, so ``make ripple``
       gives the model's ripple with rrl low only and no longer compares it with the
       transistors. D7 covers the ripple with the loop running.
   * - R5
     - At 3.6 V the drivers, switches and output devices exceed the kit's 3.3 V gate rating, and
       short switches are outside it even at 3.3 V.
     - medium
     - Every device at or above 0.6 um (NMOS) and 0.5 um (PMOS). The 0.3 V of overstress at
       3.6 V is a recorded exception.
     - ``tests/test_netlist_rules.py`` reads every cell and fails on a shorter device or an
       m on a device; ``make review-stress`` prints the largest voltages at ff_hot.
     - Met for the lengths. Exception recorded: at ff_hot the drivers see 3.66 V, the fold
       switches 3.26 V, the load switches 3.62 V, the output devices 3.39 V of gate drive and
       3.57 V across them.
   * - R6
     - A 1 ms ramp with the clock running costs 300 CPU s a corner, TSTEP of 1 ns caps the step,
       and reltol 1e-3 allows 16.5 uV at the input.
     - medium
     - TSTEP of 20 ns, reltol 1e-4, the slow ramp with the clock held, faults on short benches.
     - ``make review-r6``: one offset sample at tt at reltol 1e-4 and 1e-5, with its CPU time.
       The wall time of a whole CI run.
     - Not met. With the whole amplifier drawn and extracted, ``.ci/run`` in a fresh clone with
       an empty HOME took 28 min 38 s of wall time and 203 CPU min (commit 2592fae), and 31 min
       18 s and 222 CPU min (5326f09), whose amplifier benches are the same and whose cell
       sign-off adds one bench of operating points, so the 30 minutes on 8 cores hold within the
       load of the host only. Not run on 2 cores, where 203 to 222 CPU min would take at least
       102 to 111 minutes, within the 120 of the firmchop architecture's Benches section and above
       the 100 of this row's fix (signoff/pending). The run at 9103254, with the core and the blocks drawn, took 31 min 52 s
       and 228 CPU min, over the budget, and missed its start-up fault, which patched the bias
       schematic alone. That fault is now planted in the drawn bias as well and rebuilds the
       extraction, which lengthens it, and the main, gain and offset benches average 10 periods
       that begin 24 periods after rrl instead of 30 from 16. That reads the offset closer to its
       settled value and makes those runs 25%, 25% and 20% shorter (design notes). The run at
       3d8a38c, with the top cell drawn, took 29 min 16 s and 206 CPU min. The earlier history
       follows. 1.06 CPU s per chop period at 1e-4 and 1.55 at
       1e-5 (schematics, before the loop), offset 0.284 uV against 0.294 uV. With the drawn core
       extracted and its fingers merged, the model bench and both circuit faults, the whole of
       ``.ci/run`` in a fresh clone took 11 min 39 s of wall time and 75 CPU min on 8 cores (at
       commit 1fef02b, with the earlier 32 um chopper switches). The extraction with one device a
       finger took 3.6 times the CPU time of the schematic on the main bench, which would have put
       CI past 30 minutes (doc/design_notes.rst). The ripple loop adds 101 devices to the 170 of the
       amplifier and its divider, and each time step costs about 1.6 times as much. With the loop,
       its three new benches and its fault, ``.ci/run`` in a fresh clone with an empty HOME took 29
       min 16 s and 199 CPU min (commit 3a84e87), 30 min 58 s and 216 CPU min (1a77dea) and 27 min
       53 s and 189 CPU min (41f9b9f), so it went over the budget once. The start-up fault was the
       longest of the three faults at 7 min 25 s, because the start-up bench ran 200 us after the
       ramp and then its two held-clock runs at 20 ns and 100 ns steps. That bench now runs 140 us
       after the ramp, which still holds the row's 100 us limit and five settled periods, and its
       held-clock runs, which have no edges to resolve, step at 100 ns and 1 us. settle_us is
       unchanged, bias_slow_pct moves by less than 0.00001 percentage points at all five corners,
       and a corner takes about 78 CPU s instead of 125. The offset bench reads held_uv from the
       first point of its transient, which is the same operating point (the same value to 15 digits
       in four draws), instead of solving it twice, and takes the step's gain after 6 periods
       instead of 10, so each draw runs 301 us instead of 321 us. Recomputed on the 50 records of
       the 41f9b9f run (10 draws at each of five corners), that gain is at most 1.0% lower, which
       raises vos_uv and held_uv by at most 1% of themselves. Of the 25 draws compared one by one
       with the 4b48dd4 run, the largest change is 0.017 uV (ss_cold, draw 8). With the start-up
       change alone (commit 1150b94) ``.ci/run`` in a fresh clone took 26 min 26 s and 195 CPU min,
       and with both (commit 4b48dd4) 26 min 16 s and 194 CPU min, of which the amplifier's sign-off
       took 21 min 28 s for its rows and 4 min 37 s for its faults. Three more runs, whose changes
       since 4b48dd4 are documents and review runs, took 28 min 16 s and 210 CPU min (071a826), 27
       min 27 s and 203 CPU min (566097c) and 27 min 03 s and 201 CPU min (5aac886), with an offset
       draw at 135 CPU s in the first of them against 119 s at 4b48dd4. The same bench took up to a
       fifth more CPU time in these runs than in the 41f9b9f run (the main bench 123 s against 101 s
       a corner), so the wall time of a run moves by 2 to 3 minutes on this machine with the load of
       the host, and the margin to 30 minutes is that size.
   * - R7
     - gm1 falls to about 267 uS at ss_hot with rppd at wcs, and small sinks add flicker at
       200 kHz, so the noise closes at 18 to 21 nV/rtHz.
     - medium
     - gm1 of about 345 uS at tt, at least 300 uS at ss_hot; sinks of 3465 um2.
     - The noise row at every corner; ``make review-r7`` prints each group's share at ss_hot.
     - Met. 20.4 nV/rtHz at ss_hot on the schematics and 20.5 nV/rtHz on the extracted core
       (limit 22), gm1 304 uS there. Sinks 12.2, input pair 12.1, input chopper 7.2 (8 um
       switches, 3.6 with the earlier 32 um), mirror 6.8, divider 4.9 nV/rtHz, the rest under 1.
       With the ripple loop in reset, as in the noise bench, the loop adds 1.55 nV/rtHz, almost
       all from the Gm4 pair, for a total of 20.43 nV/rtHz on the schematics, 0.06 nV/rtHz more
       than without it and within the 5 nV/rtHz in root sum of squares that the loop may add.
   * - M1
     - One unit dropped from the divider's series string, with its neighbour rewired to fb, gives
       a gain of 91. The model would hide it if its gain were a typed-in 100.
     - medium
     - The model takes the divider ratio from a simulation of the divider cell at each corner.
     - The planted fault ``tests/faults/divider_unit_dropped.patch`` on ``signoff run
       signoff/firmchop.toml``, and ``make review-fault_model`` for the model's figures.
     - Met. The fault fails row function at every corner and ``signoff`` counts it as caught.
       At tt on the schematics the model's gain moves from 99.992 to 90.993 and the transistors'
       from 100.01 to 91.014, so model_agreement holds at -0.022% and -0.023%.
   * - S1
     - The stretch row offset_stretch (at most 5 uV) was missed on the extracted core by one of 50
       values (10 draws at each of five corners), -5.42 uV at ss_cold, draw 2, with switches of 32
       um in every chopper. The offset there was a corner term (-0.84 uV at ss_cold to 1.75 uV at
       ff_hot, the same in every sample) plus a mismatch term of 2.2 uV sigma (from the same 10
       draws).
     - low (gates nothing)
     - Switches of 8 um in all three choppers (doc/design_notes.rst). The fold and load switches
       put their channel charge onto the cascode sources, where its mismatch is not chopped, and
       the input switches' charge set most of the corner term at ff_hot.
     - ``make review-mismatch``: ten samples at tt on the schematics with mismatch kept on one
       group of devices at a time (mm_ok=0 on the rest). ``make review-stretch``: three cascode
       sizings in test copies of the cells, ten samples each at ss_cold and ff_hot. The row
       offset_stretch in ``signoff run signoff/firmchop.toml``.
     - Met. With 32 um switches, at tt on the schematics: mismatch sigma 1.98 uV with all
       devices, cascodes 1.38, choppers 0.86, pair, tail, sinks and mirror 0.70, the other blocks
       0.07; the three cascode sizings (NMOS cascodes 8 um long, NMOS cascodes of four times the
       area, NMOS and PMOS cascodes of four times the area) cut the sigma by at most 18% and
       would each have needed the input stage redrawn, so none was drawn. Two scratch runs split
       the choppers' share into 0.22 uV for the input chopper and 0.66 uV for the fold and load
       choppers. In quadrature these make 0.70 uV, not the 0.86 uV of the run with all three, and
       the scratch runs were not kept, so the split is uncertain by that much. With 8 um switches the extracted core gives a sigma of 1.29 to 1.44 uV and
       corner means of -0.85 uV (ss_cold) to +0.17 uV (ff_hot), 10 draws at each of five
       corners, and the worst of the 50 values is -4.02 uV (ss_cold, draw 2).
   * - L1
     - A linear gradient of threshold or current factor across the core unbalances the matched
       pairs that chopping does not cover (sinks, cascodes and mirror) and the input pair's
       halves, and extraction shows no gradient.
     - high
     - Input quad ABBA ABBA ABBA ABBA in finger pairs along one row, a dummy at each end, in an
       n-well of its own on tail. Sinks in seven rows, f1 f2 f2 (both) f1 f1 f2 from the bottom,
       so the two centroids meet in both directions, with a dummy at each row end. NMOS and
       PMOS cascodes A2 B4 A4 ... B4 A2 and the mirror m1 m2 m2 m1, each symmetric about its
       centre. The chopper's four gates mirror-symmetric about the cell's axis, with equal wire
       from each input to its straight and crossed outputs.
     - ``tests/test_matching.py`` extracts the drawn GDS with KLayout and compares the gate
       centroids of each pair. The offset row on the extracted core under mismatch.
     - Met. The pair's two sides, the cascodes and the mirror have the same gate centroid to the
       nanometre, so a linear gradient in any direction cancels in them. The sinks' centroids meet
       in y and lie 0.165 um apart in x, because each side has an odd 63 fingers. A gradient of 1 mV
       of threshold per mm along x then leaves 0.17 uV between the sinks, against 0.12 mV of
       random threshold sigma for each sink, sqrt(2) x 0.12 = 0.17 mV for their difference. The
       chopper's four gates are mirror images about its axis. The offset row on the extracted top cell
       gave at most 2.93 uV (ss_hot, draw 8) over 10 draws at each of five corners (limit 25 uV),
       in the CI run at 2592fae. The test finds the planted quad fault (a 2.96 um centroid shift).
   * - L2
     - One drain strip of the input quad drawn to the other folding node gives two ga fingers on
       f2. DRC passes and the offset bench cannot tell it from mismatch.
     - medium
     - LVS of each drawn cell against its schematic.
     - The planted fault ``tests/faults/quad_drain_on_f2.patch`` on ``signoff run
       signoff/core.toml``.
     - Met. The fault fails lvs (8 PMOS in the layout against 7 in the schematic) and ``signoff``
       counts it as caught. DRC stays clean with it.
   * - D4
     - Every bench that runs the clock solves its operating point with the clock static, where the
       integrator has no dc solution and sits at a rail. Gm4 then starts saturated and needs 19
       to 48 periods to return, inside the averaging window. At power-up the sense capacitors
       must move 3.3 pC as out follows ref.
     - high
     - rrl low through every operating point and the first period, raised at 1.25 periods, and
       every averaging window at least 16 periods later (24 in the main, gain and offset benches). The integrator held in reset while the bias is
       down, and the clock-loss detectors preset to "lost" with it.
     - ``make review-d4``: the start-up bench with rrl tied to vdd on the schematics at the five
       corners, and a review copy that records vi and rst (tt, ss_cold, ss_hot). The row
       startup in ``signoff run signoff/firmchop.toml``, whose bench ties rrl to vdd. held_uv
       with rrl low.
     - Met. settle_us is 39.0 us at tt, 49.0 us at ss_cold, 44.0 us at ss_hot and 34.0 us at
       ff_cold and ff_hot, against 100 us (ss_cold from ``make review-d4``, the others from the
       sign-off run). vi sits within 6.2 mV of ref at the end of the ramp. The reset first let
       go at the first falling clock edge after the bias started, 1.5 us after the ramp, while
       the output was still 140 mV short of its target, and vi swung up to 0.26 to 0.32 V. The
       bias detector now charges the same hold node as the clip flags, so the reset lets go 20 us
       (tt) and 38 us (ss_cold) after the ramp, and vi moves at most 6.3 mV.
   * - D5
     - With the clock stopped, leakage walks vi out of Gm4's range and leaves about 4.8 mV at the
       input. With the output clipped, the integrator's own offset walks vi off within 0.2 to
       0.7 ms, and the release gives 19 to 48 periods of 68 to 172 mV of ripple. A fast ref step
       puts charge on one sense capacitor only.
     - medium
     - A clock-loss detector that resets the integrator after about four missing periods, preset
       to "lost" while the bias is down. Reset while the output clips, held about 20 us after the
       clipping ends. The second sense capacitor on ref.
     - ``make review-d5`` on the schematics: the clock held low for 20 periods and restarted
       (tt, ss_cold), a 0.5 ms overdrive of 50 mV and its release (tt, ff_cold), a 100 mV step of
       ref and the source in 100 ns (tt, ss_hot). The row stopped_clock in ``signoff run
       signoff/firmchop.toml``, and ``make review-stopped``: that row's bench at tt, ten draws,
       on the cells and on two wrong copies.
     - Met for the clock and the overdrive, partly met for the ref step. The reset comes 3.7
       periods after the last clock edge at tt and 4.3 at ss_cold, vi moves 0.6 and 0.8 mV before
       it, and after the restart the ripple is back at its own 0.22 and 0.13 mV within 40 us,
       with the output's period averages within 0.03 mV of 100 mV. The reset holds for the whole
       overdrive, vi stays within 0.015 mV of ref, and it releases 24 us (tt) and 32 us (ff_cold)
       after the input returns. The ripple after the release peaks at 51 and 65 mV, as large as
       with the loop off (65 mV at ff_cold), settles in 114 and 54 us, and leaves vi within
       6.5 mV of where it was. Before the hold the release came 1.4 to 4.2 us after the input
       returned and the ripple reached 110 mV at ff_cold. The ref step needs no reset and the
       output settles as without the loop, within 1 mV in 34 us (tt) and 44 us (ss_hot), but
       the output's own dip of 87 mV below ref reaches only the sense capacitor on out, kicks vi
       by 35 mV and leaves 13.4 (tt) and 10.5 mV (ss_hot) of ripple that settles in 134 and
       219 us, against 1.6 mV with the loop off. Any fast output step of that size does the
       same, and the datasheet says so. With the integrator's reset tied to vss in place of ref,
       which leaves Gm4's whole tail on one folding node as a walked-off integrator would, every
       draw fails stopped_clock, at 3.16 to 5.24 mV against 3 mV, while the cells as built give
       at most 1.18 mV. With no clock-loss reset at all every draw stays within 8 uV of the cells
       as built, because 1 ms holds no leakage walk, so the row does not show that reset
       (signoff/pending).
   * - D6
     - gm4 of 17 uS with 2 pF and 10 pF gives fu of 22.5 kHz, a correction of 0.7 to 0.9 a
       period, and settling that does not fit the window. The held path is negative in both
       phases and about as strong as the main loop.
     - medium
     - Csense 4 pF, Cint 10 pF and a Gm4 of about 2.9 uS, so fu is at most 12 kHz at every
       corner. Every bench that holds the clock holds rrl low. In reset vi and ref are tied
       together, so that Gm4's gates move alike and the held path carries nothing.
     - ``make review-d6``: a test copy of the cells with 0.3 uA from f1 to vss (about 1 mV of
       held offset), rrl at 1.25 periods, the decay of the period ripple fitted at every corner.
       The rows ripple_settle and step_overshoot at every corner, and the planted fault
       ``tests/faults/sense_chopper_swapped.patch``, which swaps the sense chopper's outputs so
       that the loop's sign is inverted.
     - Met. fu is 8.4 kHz at tt, 7.0 (ss_cold), 6.5 (ss_hot), 10.8 (ff_cold) and 9.9 kHz (ff_hot),
       from a ripple ratio of 0.77 a period at tt, 0.82 at ss_hot and 0.71 at ff_cold. The envelope
       falls from 27.6 mV to within 10% of its final 0.06 to 0.46 mV in 104 (ff_cold) to 204 us
       (ss_hot). With Gm4 2 um long, fu was 14.5 kHz at ff_cold and 13.5 kHz at ff_hot
       (doc/design_notes.rst). In the sign-off run ripple_settle is 28.8 to 48.8 us and the
       overshoot at most 0.0003%. With the planted fault the ripple runs away and ends at 84 to 222
       mV, so ripple_settle prints its lower bound of 234.75 us at every corner, and ``signoff``
       counts the fault as caught. The figure gives its lower bound for a ripple that ends above the
       ripple row's 2.5 mV. Without that rule the fault's records of the fresh-clone CI run at
       5aac886 settle at 98.7 us (ff_cold) to 183.7 us (ss_cold) and still grow at ss_hot, so the
       row would still fail at four of the five corners. The row step_overshoot catches none of the
       wrong circuits tried (``make review-overshoot``, schematics, tt): 0.0003% for the cells as
       built, 0.0024% with the sense chopper's outputs swapped, 0.00004% with Gm4 at four times its
       tail current and width, and 0.000004% with the Miller capacitors at a sixteenth of their
       area, whose phase margin is still 77.8 deg at a 294 kHz crossover. The per-period averages
       remove the main loop's own ringing, and the ripple loop does not act on a dc step, so no
       wrong circuit that the row would fail is known (signoff/pending).

   * - D7
     - With the loop the residual ripple is 2 Vos_int + dQ / Csense and does not follow the held
       offset, so a nominal model predicts no ripple while a draw with 0.3 mV of integrator offset
       shows 0.6 mV, and the draw with the largest held offset is not the one with the largest
       ripple.
     - medium
     - The integrator pair at 1600 um2 a side and its mirror as stacks of eight, for about
       0.14 mV of Vos_int sigma. Csense of 4 pF, so dQ / Csense stays small. The model's part
       of the fix comes with the model's ripple loop.
     - ``make review-d7`` on the schematics, ten draws at tt and at ss_hot: Vos_int from an
       operating point of a test copy in which reset leaves vi free (a follower), the open-loop
       drift of vi per period from a copy whose out-side sense capacitor returns to ref, and the
       ripple of the same draws from the offset bench. Each copy changes one node, and the held
       output of every draw matches the plain cells to every printed digit, so the draws are the
       same.
     - Met on transistors, model part pending. Vos_int has a sigma of about 0.14 mV and dQ stays
       within 0.25 fC. The largest prediction, |2 Vos_int + dQ / Csense|, is draw 8 at both
       corners, 0.59 mV at tt and 0.88 mV at ss_hot, and its ripple with the loop running is
       0.73 and 1.05 mV, the largest of the ten draws in both cases. Every draw lies 0.03 to
       0.25 mV above its prediction, about the chop spikes that the loop does not remove. The
       slope of the open-loop figure against Vos_int is 2.06 at tt and 2.03 at ss_hot, 2 as
       expected. The model carries no ripple loop yet (signoff/pending). These runs used Gm4 2 um
       long, before the common-mode diodes and the reset hold, which change neither Vos_int nor
       dQ.
   * - D1
     - opamp joins the three chopper instances to the input stage with ideal nets, so the extracted
       offset never sees the unmatched clock coupling onto f1 and f2, m1 and m2, ga and gb, up to
       3.8 uV per fF by hand.
     - high
     - The cell core drawn with each pair mirrored about its axis; the signed, sensitivity-weighted
       capacitance difference within 0.5 uV a pair.
     - ``tests/test_paired_nets.py`` on the extraction of core, with the weights of ``make
       review-coupling`` (1 fF from clk onto ga, f1, s1, m1 and t1 in a copy of the extracted
       core, draws 1 and 2 at tt and ss_hot) and the hand bound for every other net, and the
       planted ``tests/faults/fold_pair_unmatched.patch``; every row on the extracted core.
     - Met. The largest pair sum is 0.003 uV (f1 and f2, and m1 and m2, from the chopper cell's
       own 0.005 to 0.010 fF differences to phase1, phase2 and ck_buf), against 0.5 uV, and ga
       and gb, s1 and s2, t1 and t2 have no difference at all. The measured sensitivities are
       -1.57 uV per fF (tt) and -2.41 uV per fF (ss_hot) for f1, -2.0 and -3.2 for m1, -0.03
       and +0.17 for ga, and under 0.03 for s1 and t1, all within the hand bounds. The planted
       spur of f1 beside the clock gives 3.70 fF of difference and -8.9 uV, and the test fails
       on it. The core's own row core_function (closed-loop gain with the clock held
       high and low) gives 99.993 V/V at tt, and -0.017 V/V with the fold chopper's outputs
       swapped in a test copy of cells/core.spice (``signoff sim signoff/core.toml core_cell
       --corner tt --schematic``). In the drawn opamp, ``tests/test_matching_opamp.py`` repeats
       the pair sums on its extraction (largest 0.003 uV again) and holds the pairs that leave
       the core to equal clock capacitance: inp and inn differ by under 0.0001 fF, gp and gn by
       0.021 fF and c1 and c1n by 0.012 fF, against 0.1 fF, and clk crosses gp and c1 only over
       a vss plate. A planted clk run down the right channel beside gp
       (``tests/faults/opamp_clock_beside_gp.patch``) gives 65 fF and fails the test.
   * - D2
     - At ff_hot the clock drivers' phase nodes reach 3.66 V, above 3.3 V plus 10%.
     - medium
     - No device above 3.63 V at ff_hot; the datasheet's exception states the figure and its basis.
     - ``make review-stress`` for every device class.
     - Met on the schematics. ``make review-stress`` now records every node and takes the largest
       voltage between two terminals of each device. At ff_hot it gives 3.6242 V (an output
       NMOS of a chopper driver, drain to source), 3.6192 V on any PMOS, 3.6001 V on any MIM and
       3.6000 V on any rppd unit. The drivers' pre-drivers were made the narrowest devices, which
       brought the phase overshoot from 62 to 23 mV, and the ripple loop's runa and rst, which
       went 61 mV below vss and 43 mV above vdd, got gate capacitors (design notes).
   * - D3
     - Each ohm of wire in the divider's 1 kOhm leg is 0.1% of gain, and a C-only extraction cannot
       see it; the top cell's wiring is not drawn.
     - medium
     - firmchop drawn as the top cell, fb taken at the units' terminals, wide symmetric buses.
     - A test of that resistance from the layout; DRC and LVS of firmchop.
     - Met. The divider is drawn with the fb bus taken at the units' terminals and wide Metal2
       to Metal4 buses tapped at the middle, and firmchop is drawn as the top cell, with the
       divider's ref tab taken straight to the ref port on 10 um of Metal2 and Metal3 and fb read
       from the far end of its strap. ``tests/test_wires.py`` drives 1 A from the out port to the
       ref port at the kit's worst-case sheet and via resistances and reads fb at the opamp's
       inn: the 1 kOhm leg gains 0.306 Ohm of wire, and the whole wiring moves the gain by
       +0.0185%, 48.8 Ohm of it in series with the 99 kOhm leg. The test fails on the divider's
       ref bus narrowed to one Metal1 track (5.7 Ohm on the divider alone) and on the ref port
       drawn at the far end of the 1 um branch to the opamp's ref (43.8 Ohm). firmchop passes
       DRC and LVS in ``signoff run signoff/core.toml``.
   * - D8
     - model_agreement compares closed-loop dc gains, which the divider sets, so a model with gm1
       halved or Cc doubled still agrees; the model winds its gate up when the output clamps.
     - high
     - The whole 1 mV step compared period by period; gate limits and slew; residual-offset
       mechanisms from the chopper cell.
     - A test that a wrong model fails the figure; an overload and recovery run on model and
       transistors.
     - Not covered yet: the fix and its run are not built (signoff/pending).
   * - S2
     - The offset row's 50 values are 10 draws at each of five corners, so the stretch row's margin
       is not shown statistically.
     - medium
     - Documents say 10 draws at each of five corners; statistics from 100 draws at ss_cold with
       other seeds.
     - ``make mismatch-long``.
     - Partly covered: the README, the datasheet and this table give the draws of each mismatch
       figure; ``make mismatch-long`` is not built (signoff/pending).
   * - D9
     - The divider's units print r3_cmc vmax warnings in every log and no document says why.
     - low
     - The reason from the kit's model, or the cause removed.
     - The design notes; the warning count of one main run at ff_hot.
     - Met. The warnings come from the series units' inner nodes during ngspice's first direct
       Newton attempt at an operating point, before gmin stepping, and leave the converged
       operating point unchanged. One ``signoff sim signoff/firmchop.toml main --corner ff_hot``
       run printed 316 of them, and the same run at tt none (design notes).
   * - D10
     - The input pair's n-well on tail has no capacitance to substrate in the extraction and no
       guard ring.
     - low
     - A p+ guard ring around the quad's well and the well's capacitance in the extraction or an
       element for it.
     - LVS and the extraction of core; the offset row.
     - Met. The quad's well sits in a p+ ring tied to vss, and the chopper drivers face away
       from the stage. Magic's extraction gives no n-well capacitance, so ``layout/wells.py``
       adds 58.8 fF from tail to vss to the merged netlists of the input stage and core, from the
       drawn well (669 um2, 126 um) and the kit's n-well junction at 2.4 V. DRC and LVS of
       input_stage and core pass, and the offset row runs on the core with it.

Corner crossings
----------------

The specification's ranges allow corners beyond the five of the sign-off run: fast and hot at
low supply, and passives that are fast while the transistors are slow, or slow while they are
fast. ``make crossings`` runs every bench of a block's row once at each of them on the extracted
core (``review/crossings.toml``), the ripple loop's benches among them, with two fixed-seed
draws for the offset, the ripple and the stopped clock and the swing at 3.0 V. It ran on
2026-12-24 with the cells of the sign-off run in the README, and with the start-up and offset
benches as they were before commit 1150b94 shortened them. No crossing stopped a block or
missed a row, so none needed a change.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, passives, vdd, temperature
     - Gain (V/V)
     - Idd (uA)
     - Phase margin (deg)
     - Swing high, low at 3.0 V (mV)
     - Noise (nV/rtHz)
     - Start-up (us)
     - Offset, 2 draws (uV)
     - Ripple, rrl high, 2 draws (mV)
     - Ripple settling (us)
     - Step overshoot (%)
     - Stopped-clock offset, 2 draws (uV)
     - Chopper, A1 (V/V, dB)
   * - ff_hot_3v0
     - ff, bcs, 3.0 V, 125 C
     - 100.0
     - 269.6
     - 89.24
     - 32.6, 38.1
     - 18.4
     - 34
     - 0.06 and 0.60
     - 0.24 and 0.30
     - 23.8
     - 0.0003
     - -628 and 364
     - 1.000, 96.4
   * - ss_bcs_cold
     - ss, bcs, 3.0 V, -40 C
     - 99.98
     - 167.9
     - 89.21
     - 24.8, 22.0
     - 13.4
     - 34
     - -0.29 and 0.22
     - 0.21 and 0.33
     - 33.8
     - 0.0002
     - -724 and 472
     - 1.000, 101.7
   * - ss_bcs_hot
     - ss, bcs, 3.0 V, 125 C
     - 100.1
     - 277.1
     - 89.24
     - 37.9, 45.3
     - 19.0
     - 34
     - 0.02 and 0.69
     - 0.07 and 0.40
     - 23.8
     - 0.0003
     - -656 and 369
     - 1.000, 98.3
   * - ff_wcs_cold
     - ff, wcs, 3.6 V, -40 C
     - 99.99
     - 135.0
     - 89.36
     - 20.7, 17.6
     - 13.7
     - 44
     - -0.13 and -0.03
     - 0.34 and 0.71
     - 48.8
     - 0.0003
     - -699 and 474
     - 1.000, 114.5
   * - ff_wcs_hot
     - ff, wcs, 3.6 V, 125 C
     - 99.97
     - 217.4
     - 89.37
     - 31.9, 37.1
     - 19.4
     - 44
     - -0.08 and -0.06
     - 0.33 and 0.73
     - 58.8
     - 0.0003
     - -647 and 386
     - 1.000, 102.1

The supply current reaches 277.1 uA at ss_bcs_hot and 269.6 uA at ff_hot_3v0, above the 250 uA
that the specification sets at the typical corner only. The constant-gm bias raises its current
when the rppd units are at bcs and the transistors are hot, so a user who budgets the supply at
the hot end must allow about 280 uA.


Loop gain above the crossover
-----------------------------

The loop bench injects its test voltage between the divider tap fb and the amplifier's inverting
input. Above 2 MHz its loop gain rises again, to -12 dB at 100 MHz on the extracted core, because
the amplifier's input capacitance loads the injection point against the divider's source
impedance. ``signoff sim review/review.toml loop_buffered --corner tt --schematic`` breaks the loop
behind an ideal buffer at fb (``review/loop_buffered.sp``) and sweeps to 1 GHz. Its loop gain falls
steadily, -59.5 dB at 10 MHz and -150.0 dB at 1 GHz, with the same 89.3 degree margin at the
20 kHz crossover, so there is no second crossover. The sign-off bench keeps its injection, whose
margin agrees.
