Design review
=============

Each fault below was found in the plan before any design work, with a failing case worked by
hand against the specification, the kit's model files and the sign-off command. Each has a
fix that the plan carries and a test or run that covers it. Results are from schematic runs on
2026-12-23. The runs are ``make review-r1``, ``make review-r2``, ``make review-r6``,
``make review-r7`` and ``make review-stress`` (``review/runs.py`` on ``review/review.toml``),
the pytest suite, and ``signoff run signoff/firmchop.toml``.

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
     - Met, after three changes (doc/design_notes.rst). NMOS cascode: 3.98 uV at tt and 3.97 uV
       at ss_hot against 4 uV (7.6 uV with 4 um sinks). PMOS cascode: 1.2 uV at both. With
       the NMOS cascodes' 0.25 mV of threshold sigma the term is about 1 uV a sigma.
   * - R2
     - A constant-gm bias raises every overdrive 1.4 to 1.8 times at the hot corners, so sinks
       and mirror at 0.2 V of overdrive enter triode at ff_hot.
     - high
     - Sinks, mirror and output PMOS near 0.15 V of overdrive at tt, cascode gates from replica
       stacks, folding and mirror nodes at vdsat plus about 0.15 V.
     - ``make review-r2``: operating point at the five corners and ff, 3.0 V, 125 C, and A1
       from the loop held in each phase.
     - Met. Smallest vds minus vdsat: mirror 0.102 V (ss_cold), PMOS cascode 0.125 V (ff_hot),
       NMOS cascode 0.170 V and sink 0.207 V (ff, 3.0 V, 125 C), tail 0.530 V (ss_cold). A1
       from 94.7 dB (ff, 3.0 V, 125 C) to 104.2 dB (ff_cold), equal in both phases. gp within
       27 mV of c1 (ss_hot). Gain error at most -0.024% (ff_hot).
   * - R3
     - A dead amplifier sits at mid-supply, so the offset bench prints 0 uV and a start-up bench
       that settles against the final value prints 0 us.
     - high
     - The offset bench ends with a 1 mV step that must give 100 mV within 10%; the start-up
       bench settles against ref plus 100 times the input; the slow ramp's bias current must
       reach the fast one's within 2%.
     - Offset step check and start-up target in ``measure``; their pytest cases with a flat
       output; the planted fault ``tests/faults/startup_gate_tied.patch``.
     - Met. A flat output gives no figure in every bench's tests. The planted fault makes the
       output never settle at tt (``tests/test_startup_fault.py``). ``signoff run`` cannot count
       it as caught, because a row without a figure is an error there; listed in
       signoff/pending with the reason.
   * - R4
     - The model's ripple would use the nominal chopped offset, three orders of magnitude below
       that of real samples.
     - medium
     - Ripple per millivolt of chopped offset, and for the largest held offset among the samples.
     - The model's ripple against one sample's transient at tt.
     - Not run: the model is not built yet (signoff/pending). For scale, the transistor offset
       bench gave 37 mV peak to peak of output ripple for a held offset of 1.18 mV (tt,
       sample 1).
   * - R5
     - At 3.6 V the drivers, switches and output devices exceed the kit's 3.3 V gate rating, and
       short switches are outside it even at 3.3 V.
     - medium
     - Every device at or above 0.6 um (NMOS) and 0.5 um (PMOS). The 0.3 V of overstress at
       3.6 V is a recorded exception.
     - ``tests/test_netlist_rules.py`` reads every cell and fails on a shorter device or an
       m on a device; ``make review-stress`` prints the largest voltages at ff_hot.
     - Met for the lengths. Exception recorded: at ff_hot the drivers see 3.63 V, the fold
       switches 3.27 V, the load switches 3.61 V, the output devices 3.39 V of gate drive and
       3.58 V across them.
   * - R6
     - A 1 ms ramp with the clock running costs 300 CPU s a corner, TSTEP of 1 ns caps the step,
       and reltol 1e-3 allows 16.5 uV at the input.
     - medium
     - TSTEP of 20 ns, reltol 1e-4, the slow ramp with the clock held, faults on short benches.
     - ``make review-r6``: one offset sample at tt at reltol 1e-4 and 1e-5, with its CPU time.
       The wall time of a whole CI run.
     - Met. 1.04 CPU s per chop period at 1e-4 and 1.66 at 1e-5; offset 0.933 uV against
       0.932 uV. The whole of ``.ci/run`` in a fresh clone took 12 min 13 s of wall time and
       80 CPU min on 8 cores, of which ``signoff run`` was about 10 min.
   * - R7
     - gm1 falls to about 267 uS at ss_hot with rppd at wcs, and small sinks add flicker at
       200 kHz, so the noise closes at 18 to 21 nV/rtHz.
     - medium
     - gm1 of about 345 uS at tt, at least 300 uS at ss_hot; sinks of 3465 um2.
     - The noise row at every corner; ``make review-r7`` prints each group's share at ss_hot.
     - Met. 19.5 nV/rtHz at ss_hot (limit 22), gm1 304 uS there. Sinks 12.2, input pair 12.1,
       mirror 6.8, divider 4.9, input chopper 3.6 nV/rtHz, the rest under 1.
