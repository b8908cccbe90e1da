# firmchop

firmchop is a chopper-stabilized operational amplifier with a rail-to-rail class-AB output,
placed in a non-inverting gain of 100 by an on-chip rppd divider. It reads resistive bridges
and thermopiles on IHP SG13G2 with sg13_hv devices, from 3.0 to 3.6 V and -40 to 125 C. An
input chopper modulates the signal ahead of a PMOS-input folded cascode, and a fold chopper at
the low-impedance folding nodes, together with a load chopper across the PMOS cascode mirror,
returns it to DC before the second stage, so the offset and 1/f noise of the first stage move
to the 200 kHz chopping frequency.

The amplifier is a first cut on transistors, simulated as schematics. The core is not drawn
yet, and the real-number model and the datasheet are still to come (see Open items).

## Block diagram

```
  clk ----------+----------------------+----------------------+
                |                      |                      |
         [chopper input]         [chopper fold]         [chopper load]
                |                      |                      |
  inp ---+--> ga, gb --> PMOS pair --> f1, f2 --> s1, s2 --> NMOS cascodes --> c1n, gn
         |                  ^  tail       ^ sinks                              |
  fb  ---+                  |             |                     [class-AB control]
         |               [bias: beta multiplier, start-up,          |  and its copy
         |                cascode replicas]                        |
         |            PMOS mirror --> m1, m2 --> t1, t2 --> PMOS cascodes --> c1, gp
         |                                                          |
         |                                  gp, gn --> [output stage] --> out
         |                                        Miller caps from out to gp and gn
  out ---+-- 99 kOhm --- fb --- 1 kOhm --- ref (mid-supply)        [divider]
```

## Results

Every figure comes from the schematic (no layout is extracted yet) and from one run,
`signoff run signoff/firmchop.toml` on 2026-12-23 (sign-off 1.6c, ngspice 45), whose
per-corner values are in build/signoff/firmchop/spec/values.csv after the run. The offset
row holds ten fixed-seed mismatch samples at each corner.

| Row | Limit | Worst | At | Other corners | Source |
|---|---|---|---|---|---|
| function_typical, gain for 1 mV in | 98 to 102 V/V | 100.08 V/V | tt | | schematic |
| function, gain for 1 mV in | 98 to 102 V/V | 100.16 V/V | ff_hot | 99.99 to 100.13 | schematic |
| offset, residual, ten samples | -25 to 25 uV | 5.84 uV | ff_cold, sample 1 | -2.73 to 4.64 | schematic |
| noise at 200 kHz (estimate from .noise) | at most 22 nV/rtHz | 19.46 nV/rtHz | ss_hot | 12.39 to 17.34 | schematic |
| gain_error, chopping | -1 to 1 % | -0.024 % | ff_hot | -0.011 to -0.020 | schematic |
| phase_margin, loop held in one phase | at least 55 deg | 89.25 deg | ff_cold | 89.26 to 89.39 | schematic |
| startup, settling after the supply ramp | 0 to 100 us | 49.0 us | ss_cold, ss_hot | 29.0 to 39.0 | schematic |
| swing_high at 3.0 V, into 10 kOhm | at most 150 mV | 37.0 mV | ss_hot | 21.2 to 32.6 | schematic |
| swing_low at 3.0 V, into 10 kOhm | at most 150 mV | 44.1 mV | ss_hot | 17.9 to 38.1 | schematic |
| supply_current, main bench | at most 250 uA | 179.4 uA | tt | | schematic |
| model_agreement | -2 to 2 % | not built | | | model |
| offset_stretch (stretch, gates nothing) | -5 to 5 uV | 5.84 uV, missed | ff_cold, sample 1 | 49 of 50 samples within | schematic |

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench runs `.noise` on the amplifier with the clocks held in
one phase and reads the input-referred density at 200 kHz, which chopping folds to the signal
band. The held offset (the offset with the clock stopped, from the operating point) reached
1.19 mV in the same samples. The output ripple is about 31 mV peak to peak for each
millivolt of held offset (tt, samples 1 and 4 of the same run: 37 mV for 1.18 mV).

Design review runs and their results are in doc/design_review.rst, and the failures met on
the way in doc/design_notes.rst.

## Ports

| Cell | Ports | Contents |
|---|---|---|
| firmchop | inp ref out clk vdd vss | opamp with the divider, the delivered IP |
| opamp | inp inn out clk vdd vss | the amplifier alone |
| chopper | a b ya yb ck vdd vss | ck high: a to ya, b to yb; ck low: crossed; own clock driver |
| input_stage | ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd vss | pair, tail, sinks, cascodes, mirror |
| class_ab_control | gp gn c1 c1n vbp vbn vdd vss | floating class-AB pair, its reference stacks and its copy |
| output_stage | gp gn out vdd vss | output devices and Miller capacitors on cap_cmim |
| bias | vbp vbn vcp vcn vdd vss | constant-gm beta multiplier, start-up, cascode references |
| divider | out fb ref vss | 20 identical rppd units, 99 kOhm over 1 kOhm |

clk is a vdd-level CMOS clock of exactly 50% duty at 200 kHz. ref is a mid-supply reference
that the application provides, and the benches load out with 10 kOhm and 50 pF to it.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, GNU make,
Python 3 with pip, and the sign-off command `signoff`, which is not part of this repository.
`signoff` judges every bench against the locked rows; only a verdict of SIGNOFF PASS is signed
off. The verdict is SIGNOFF OPEN today, because the items in signoff/pending are still open.

On a fresh machine, this simulates the amplifier at the typical corner and prints its gain
and supply current:

    make typical

and this installs the Python packages and runs the tests, which are the pytest suite and
`signoff run` on every configuration in signoff/:

    make test

`make bench BENCH=offset CORNER=ss_hot` runs one bench at one corner, and `make review-r1`
(also r2, r6, r7, stress) runs a design review run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| benches/ | ngspice decks of the sign-off rows |
| measure/ | measurement scripts that the decks' post steps call, `python3 -m measure BENCH` |
| signoff/ | sign-off configuration, its locked limits and the open items |
| review/ | design review decks, their configuration and `runs.py` |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review table and design notes |

## Open items

signoff/pending lists what is not met or not built, one row each with its reason, and CI
prints it. Today that is the drawn core, the real-number model with its row model_agreement,
the datasheet, the second circuit fault and the layout fault. The planted start-up fault is
listed too: it makes the output never settle, so the start-up bench prints no figure, which
`signoff` counts as an error and not as a caught fault. tests/test_startup_fault.py shows the
fault at tt in its place.
