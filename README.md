# firmchop

firmchop is a chopper-stabilized operational amplifier with a rail-to-rail class-AB output,
placed in a non-inverting gain of 100 by an on-chip rppd divider. It reads resistive bridges
and thermopiles on IHP SG13G2 with sg13_hv devices, from 3.0 to 3.6 V and -40 to 125 C. An
input chopper modulates the signal ahead of a PMOS-input folded cascode, and a fold chopper at
the low-impedance folding nodes, together with a load chopper across the PMOS cascode mirror,
returns it to DC before the second stage, so the offset and 1/f noise of the first stage move
to the 200 kHz chopping frequency.

The core, the chopper and the input stage, is drawn in klayout.db with the kit's PCells and
simulated from its extraction. The class-AB control, output stage, bias and divider stay
schematic. The real-number model and the datasheet are still to come (see Open items).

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

Every figure below comes from one run, `signoff run signoff/firmchop.toml` on 2026-12-23
(sign-off 1.6c, ngspice 45), with the chopper and the input stage simulated from their C-only
extraction and the other four blocks as schematics. The source column says "extracted core"
for that netlist. signoff labels such a run "on the schematic", because not every block is
drawn. The per-corner values are in build/signoff/firmchop/spec/values.csv after the run, and
`.ci/run` in a fresh clone gave the same values. The offset rows hold ten fixed-seed mismatch
samples at each corner.

| Row | Limit | Worst | At | Other corners | Source |
|---|---|---|---|---|---|
| function_typical, gain for 1 mV in | 98 to 102 V/V | 100.08 V/V | tt | | extracted core |
| function, gain for 1 mV in | 98 to 102 V/V | 100.20 V/V | ff_hot | 99.98 to 100.16 | extracted core |
| offset, residual, ten samples | -25 to 25 uV | -5.42 uV | ss_cold, sample 2 | -4.29 to 4.92 | extracted core |
| noise at 200 kHz (estimate from .noise) | at most 22 nV/rtHz | 19.52 nV/rtHz | ss_hot | 12.42 to 17.41 | extracted core |
| gain_error, chopping | -1 to 1 % | -0.023 % | ff_hot | -0.011 to -0.020 | extracted core |
| phase_margin, loop held in one phase | at least 55 deg | 89.24 deg | ff_cold | 89.26 to 89.39 | extracted core |
| startup, settling after the supply ramp | 0 to 100 us | 49.0 us | ss_cold, ss_hot | 29.0 to 39.0 | extracted core |
| swing_high at 3.0 V, into 10 kOhm | at most 150 mV | 37.0 mV | ss_hot | 21.2 to 32.6 | extracted core |
| swing_low at 3.0 V, into 10 kOhm | at most 150 mV | 44.1 mV | ss_hot | 17.9 to 38.1 | extracted core |
| supply_current, main bench | at most 250 uA | 179.2 uA | tt | | extracted core |
| model_agreement | -2 to 2 % | not built | | | model |
| offset_stretch (stretch, gates nothing) | -5 to 5 uV | -5.42 uV, missed | ss_cold, sample 2 | 49 of 50 samples within | extracted core |

The drawn cells are signed off alone by `signoff run signoff/core.toml` (same date), whose
verdict was SIGNOFF PASS: zero DRC errors, LVS matched, and both rows met at every corner.

| Row | Limit | Worst | At | Range | Source |
|---|---|---|---|---|---|
| chopper_function, transfer a, b to ya, yb | 0.99 to 1.01 V/V | 1.000 V/V | tt | 1.000 at every corner | extracted core |
| input_stage_function, first-stage DC gain | at least 80 dB | 97.3 dB | ff_hot | 97.3 to 105.4 dB | extracted core |

| Cell | Size | Area | Devices extracted | Devices simulated |
|---|---|---|---|---|
| chopper | 24.6 x 43.5 um | 1069 um2 | 50 fingers | 24 |
| input_stage | 214.2 x 85.1 um | 18228 um2 | 260 fingers, 22 of them dummies | 15 |

Magic extracts each finger as a device. The simulated netlist merges the parallel fingers of
that extraction into multi-finger devices and keeps every extracted capacitance
(`layout/fingers.py`, doc/design_notes.rst). Pictures of the two cells are doc/chopper.png and
doc/input_stage.png, written by `make layout-pictures`.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise bench runs `.noise` on the amplifier with the clocks held in
one phase and reads the input-referred density at 200 kHz, which chopping folds to the signal
band. The held offset (the offset with the clock stopped, from the operating point) reached
1.46 mV in the same samples (ff_hot, sample 5).

Design review runs and their results, the corner crossings among them, are in
doc/design_review.rst, and the failures met on the way in doc/design_notes.rst.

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

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, KLayout's
Python module (the interpreter in `$PYTHON_EXE`), GNU make, Python 3 with pip, and the sign-off
command `signoff`, which is not part of this repository. `signoff` runs DRC, LVS and extraction
on the drawn cells and judges every bench against the locked rows. Only a verdict of SIGNOFF
PASS is signed off. The amplifier's verdict is SIGNOFF OPEN today, because the items in
signoff/pending are still open.

On a fresh machine, this simulates the amplifier at the typical corner and prints its gain
and supply current:

    make typical

and this installs the Python packages, draws and extracts the core, and runs the tests, which
are the pytest suite and `signoff run` on every configuration in signoff/:

    make test

| Target | What it does |
|---|---|
| `make layout` | draws the core, build/gds/chopper.gds and build/gds/input_stage.gds |
| `make extract` | extracts the drawn cells with `signoff extract` and merges their fingers into build/merged/ |
| `make layout-pictures` | writes doc/chopper.png and doc/input_stage.png |
| `make bench BENCH=offset CORNER=ss_hot` | one bench at one corner |
| `make review-r1` (r2, r6, r7, stress) | a design review run on the schematics |
| `make crossings` | the corner crossings on the extracted core, outside CI |
| `make characterise` | the datasheet figures (input currents, common-mode range, CMRR, PSRR) on the extracted core, outside CI, into doc/generated/characterisation.rst |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file |
| layout/ | the klayout.db script of the drawn core, the finger merge and the extraction configuration |
| benches/ | ngspice decks of the sign-off rows and of the characterisation |
| measure/ | measurement scripts that the decks' post steps call, `python3 -m measure BENCH` |
| signoff/ | sign-off configurations of the amplifier and of the drawn core, their locked limits and the open items |
| review/ | design review decks, their configuration and `runs.py` |
| tests/ | pytest tests, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review table, design notes, pictures of the drawn cells and, in doc/generated/, the characterisation |

## Open items

signoff/pending lists what is not met or not built, one row each with its reason, and CI
prints it. Today that is the real-number model with its row model_agreement, the datasheet and
the second circuit fault, which must move a figure of the model. The stretch row offset_stretch
is missed by one sample of fifty, gates nothing, and is listed there too.
