firmchop
========

firmchop is a chopper-stabilized operational amplifier with a rail-to-rail class-AB output,
placed in a non-inverting gain of 100 by an on-chip rppd divider. It reads resistive bridges and
thermopiles on IHP SG13G2 with sg13_hv devices, from 3.0 to 3.6 V and -40 to 125 C. Its
untrimmed residual input offset stays within 25 uV over corners and 10 mismatch draws at each of
five corners, and its input noise density within 22 nV/rtHz over corners.

An input chopper modulates the bridge signal ahead of a PMOS-input folded cascode. A fold chopper
at the low-impedance folding nodes and a load chopper across the PMOS cascode mirror return the
signal to DC before the second stage. The offset and 1/f noise of the input pair, the current
sinks and the mirror are modulated to the 200 kHz chopping frequency instead, and the Miller
integrator of the output stage averages them to a small triangular ripple at the output. The
output stage is a Miller-compensated class-AB stage with a floating control that sets its
quiescent current, and a constant-gm beta multiplier with its own start-up biases every block.

Block diagram
-------------

::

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
   out ---+-- 99 kOhm --- fb --- 1 kOhm --- ref                       [divider]

   out, ref --> 4 pF each --> [chopper sense] --> integrator, vi --> Gm4 --> f1, f2
                                   clk, rrl        [ripple loop]

The divider is 20 identical 9 kOhm rppd units, 11 in series from out to fb and 9 in parallel
from fb to ref, so the end resistance of the units and its temperature coefficient cancel in the
ratio.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 8 10 50

   * - Pin
     - Direction
     - Function
   * - inp
     - input
     - Non-inverting input, from the bridge
   * - ref
     - input
     - Reference of the divider and of the output, mid-supply
   * - out
     - output
     - Output, ref plus 100 times the input
   * - clk
     - input
     - Chopping clock, vdd-level CMOS, 200 kHz, 50% duty
   * - rrl
     - input
     - Ripple loop enable, vdd-level CMOS, high runs the loop
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - Ground and substrate

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 20 20 40

   * - Parameter
     - Range
     - Note
   * - Supply vdd
     - 3.0 to 3.6 V
     - Above 3.3 V the gates are overstressed (see Exceptions)
   * - Temperature
     - -40 to 125 C
     -
   * - Clock frequency
     - 200 kHz
     - The loop crosses over at 20 kHz, a tenth of it
   * - Clock duty
     - 50%, within 1 ns
     - A duty error d leaves 2d times the held offset as residual offset
   * - Clock edges
     - 5 ns, through 100 Ohm
     - Each chopper has its own clock driver
   * - Source resistance
     - up to 1 kOhm
     - The bridge
   * - Input common mode
     - 0.2 V to vdd - 1.1 V
     - Every figure is taken at mid-supply
   * - ref
     - vdd/2
     - Low impedance, it carries the divider and load currents, and it is the ripple loop's
       balance point
   * - rrl
     - vdd or vss
     - Held low through power-up or raised with the supply (see Application notes)
   * - Load
     - 10 kOhm and 50 pF to ref
     - Phase margin and swing rows hold into this load

Electrical characteristics
--------------------------

The rows below are the specification's, followed by five rows of the project's own for the
ripple loop. Every figure comes from ``signoff run signoff/firmchop.toml``, with the whole
amplifier simulated from the C-only extraction of the drawn top cell firmchop (the loop bench
from those of opamp and the divider). The benches that run the clock raise rrl after the first
period, and those that hold it keep rrl low. The noise row is an
estimate from ``.noise`` of the amplifier with the clock held in one phase, because ngspice has no
periodic noise analysis and its devices are silent in transient.

.. include:: generated/characteristics.rst
   :start-line: 5

Input currents, CMRR and PSRR
-----------------------------

These figures come from ``make characterise``, which runs the benches of
``review/characterise.toml`` once at each of the five corners on transistors, with the chopper and
the input stage extracted. Every transient bench is the standard one (1 kOhm source at mid-supply,
the clock through 100 Ohm with 5 ns edges, 10 kOhm and 50 pF to ref) and averages over 30 whole
chop periods after 15. These figures were made before the ripple loop was added, with no rrl,
and were not repeated with it.

.. include:: generated/characterisation.rst

Input bias and offset current
   The opamp and the divider are placed separately, with a zero-volt source in series with inp
   and with inn, and 1 mV at the input. Current into a pin is positive. Each pin current is
   integrated in the deck and averaged as charge over the window, because the clock edges carry
   spikes of tens of microamperes that the trapezoid of the saved points misses by several times
   the average. At 27 C and below the bias current is only the solver's shunt (rshunt of 1 TOhm
   on every node, 5 pA a pin), and at 125 C it is the junction leakage of the input switches,
   flowing out of the pins. The offset current is the charge that the input chopper carries
   between inn and inp in every period, so it grows with the capacitance at the pins.

Common-mode range
   ref and the source were swept together with the clock held high, on the schematics because the
   check reads saturation margins by device name. A level works when the tail and both halves of
   the pair keep 50 mV above saturation and the output follows within 100 uV. The tail sets the
   upper end and the output, which follows ref, the lower. Over the five corners, rounded inwards,
   the range is 0.2 V to vdd - 1.1 V.

CMRR and DC PSRR
   The offset is taken as the offset bench takes it, divided by the gain of a final 1 mV step,
   which must be 100 within 10%. For the CMRR, ref and the source's common mode move together to
   0.2 V, vdd/2 and vdd - 1.1 V, and the worse of the two adjacent pairs counts. For the DC PSRR,
   vdd moves by 0.1 V towards the inside of 3.0 to 3.6 V with ref held. An offset change under
   1 uV is below the resolution of the offset bench (Design review, R6), so such a ratio is given
   as a lower bound (≥), 100 dB for 0.1 V of supply.

PSRR at 1 kHz
   An .ac from a source in series with vdd to out, with the clock held high and then low, is
   referred to the input by the closed-loop gain at 1 kHz. The worse phase is given, as an estimate
   from the loop held in one phase. At tt a chopped transient with 20 mV at 1 kHz on vdd gives the
   same figure within 0.1 dB, so chopping does not improve the supply rejection at 1 kHz.

Supply current and held offset
------------------------------

.. include:: generated/quiescent.rst
   :start-line: 5

Output ripple
-------------

The held offset of the input pair, the sinks and the mirror reaches the output as a triangle at
200 kHz, because the Miller integrator ramps up and down with it in alternate half periods. With
rrl low its amplitude follows the held offset, 24 to 39 mV peak to peak per millivolt of it. The
ripple loop senses the triangle through 4 pF from out, demodulates it with a fourth chopper,
integrates it on 10 pF and feeds a correcting current into the folding nodes through Gm4, ahead
of the fold chopper, so it cancels the held offset before it is modulated. The loop's unity-gain
frequency lies between 6.5 and 10.8 kHz over the corners. Its settling follows the held offset
that it must cancel: with about 1 mV, it takes 104 to 204 us to come within 10% of its final
ripple (design review, D6, schematics), beyond the 100 us of row ripple_settle, which is taken
without mismatch. With rrl high the ripple that remains follows the integrator's own offset and
the sense chopper's charge mismatch, 2 Vos_int + dQ / Csense, and no longer the held offset.

The table gives the largest ripple of 10 draws at each corner with rrl low and with rrl high,
from ``make review-states`` on the schematics, in which each draw runs 31 periods with rrl low
and 26 with it high. These runs used Gm4 2 um long, before the common-mode diodes and the reset
hold, none of which changes the integrator's offset or the sense chopper's charge. The ripple
with rrl high in the electrical characteristics comes from the sign-off run, over the 10 periods
that end 35 periods after rrl rises in each draw, with every block extracted.

.. list-table:: Output ripple, largest of 10 draws, mV peak to peak, schematics
   :header-rows: 1

   * - Corner
     - rrl low
     - rrl high
   * - tt
     - 35.56 (draw 1)
     - 0.73 (draw 8)
   * - ss_cold
     - 29.35 (draw 1)
     - 0.85 (draw 8)
   * - ss_hot
     - 27.96 (draw 1)
     - 1.05 (draw 8)
   * - ff_cold
     - 45.46 (draw 1)
     - 0.70 (draw 5)
   * - ff_hot
     - 42.98 (draw 1)
     - 0.66 (draw 8)

.. include:: generated/ripple_loop.rst
   :start-line: 5

``make ripple`` runs the real-number model over 1000 chop periods with the parameters of each
corner from the last sign-off run. The model carries no ripple loop yet, so its figures hold for
rrl low only.

.. include:: generated/ripple.rst

Typical curves
--------------

.. figure:: loop.png

   Loop gain at gain 100 with the clock held high and low, tt and ff_cold, into 10 kOhm and
   50 pF. Transistors with the extracted opamp and divider, loop bench of ``signoff run
   signoff/firmchop.toml``. Above 2 MHz the curve shows the loading of the injection point at
   fb, not a second crossover (see Exceptions).

.. figure:: noise.png

   Input noise density with the clock held high at every corner, an estimate from ``.noise``.
   Transistors with the extracted top cell, noise bench of ``signoff run signoff/firmchop.toml``.

.. figure:: offset.png

   Residual input offset of 10 mismatch draws at each of five corners (the same 10 draws at every
   corner). Transistors with the
   extracted top cell, offset bench of ``signoff run signoff/firmchop.toml``.

.. figure:: startup.png

   Output after a 1 us supply ramp with the clock running and 1 mV at the input, tt and the
   slowest corner. Transistors with the extracted top cell, startup bench of ``signoff run
   signoff/firmchop.toml``.

.. figure:: spectra.png

   Output noise of the real-number model at tt, referred to the input, with chopping on and off,
   over 16 s (``make spectra``). The dotted line is the transistors' ``.noise`` with the clock
   held, from the model bench. Above about 20 kHz the closed loop and the whole-period averaging
   of the record roll the output off.

.. figure:: ripple.png

   Output at tt for the draw with the largest ripple with rrl low, four periods before rrl rises
   and four periods at the end of the run, transistors on the schematics (``make
   review-states``).

.. include:: generated/spectra.rst

Real-number model
-----------------

model/firmchop.sv is a SystemVerilog real-number model of the amplifier, one module a block. The
input chopper modulates inp minus fb. The input stage turns it, with its held offset and its
noise, into a current gm1 times the input, and the fold and load demodulation multiply that
current by the clock's sign again. The current drives the first-stage output node (gp and gn
together) with its conductance go1 and the Miller capacitance Cc to the output. The output stage
has the gain a2 and the pole f2 that it shows into 10 kOhm and 50 pF with its gates held, and
clamps at its output limits. The divider returns beta times the output to fb. The noise source
adds white noise and a flicker power law, from a seeded xorshift generator that Icarus and
Verilator draw alike.

The model bench of ``signoff run signoff/firmchop.toml`` takes every parameter from a block
simulation at the corner (``model/blocks.py``, decks in benches/model), runs the model and the
whole amplifier on transistors with 1 mV at the input, and prints their gains and the difference
as row model_agreement.

.. include:: generated/model.rst
   :start-line: 5

Application notes
-----------------

Bridge connection
   The bridge's output goes to inp and its common mode should sit at mid-supply, where every
   figure of this datasheet is taken. ref must be driven from a low-impedance mid-supply
   reference, because the divider's 1 kOhm leg and the load return to it. Every figure is taken
   with an ideal ref, and its source resistance adds to the 1 kOhm leg, lowering the gain by
   about 0.1% an ohm. A bridge of up to 1 kOhm adds its own thermal noise to the figures above,
   which exclude the source.

Clock
   The clock must be a vdd-level CMOS clock of 200 kHz with 50% duty. A duty error d leaves 2d
   times the held offset as residual offset, so 1 ns of duty error with a 1.5 mV held offset
   gives 0.6 uV. A clock that stops leaves the held offset at the input, whether rrl is high or
   low, because the ripple loop resets itself after about four missing periods (see Ripple
   loop). Row stopped_clock gives it with rrl high as at most 1.50 mV over 10 draws at each of
   five corners (-1497 uV at ff_hot, draw 5). The clock runs
   while the supply ramps up, and the output settles within 100 us of the ramp's end.

Ripple loop
   rrl is a vdd-level CMOS input. High runs the ripple loop, low holds its integrator in reset
   with Gm4 at its balance point, where the amplifier behaves as one without the loop and Gm4
   still draws its bias and adds its noise. rrl may be tied to vdd. The integrator stays in
   reset while the bias is starting, so the loop starts by itself after power-up once the output
   has left the rails. With about 1 mV of held offset to cancel, it then takes 104 to 204 us to
   come within 10% of its final ripple (design review, D6, schematics). It also stays in reset
   while the clock has stopped for more than about four periods and while the output clips, so
   neither a lost clock nor an overload winds it up, and it acquires again from the balance
   point afterwards. The loop's balance point is ref, so ref must sit at mid-supply while rrl is
   high. With the clock held for a test, rrl should be low, because the loop then has no dc
   operating point of its own; the clock-loss reset covers a clock held with rrl high.

Ripple filtering
   With rrl high the output carries at most 1.65 mV peak to peak of chop ripple at 200 kHz (the
   sign-off run, ff_cold, draw 2). With rrl low it carries up to 57 mV peak to peak for the
   largest held offset of the draws (56.7 mV from the model for 1526 uV, ff_hot, draw 1). An ADC whose decimation filter
   averages over whole chop periods (a sinc filter with a notch at 200 kHz) removes either.
   Otherwise a first-order RC filter at 2 kHz reduces it by 40 dB. Sampling the output at a fixed
   phase of the clock turns the ripple into an offset of up to half its peak to peak, so it must
   be avoided. A fast output step of about 100 mV, from the input or from ref, disturbs the loop
   and leaves 10 to 13 mV of ripple that decays within about 220 us (design review, D5).

Layout
------

Every block is drawn by the scripts under layout/ with the kit's PCells, one module a cell, and
so are opamp and the delivered top cell firmchop. The input pair is a common-centroid quad ABBA ABBA ABBA ABBA
with dummies in an n-well of its own on tail, inside a p+ guard ring on vss, the sinks are
interdigitated in seven rows, and the chopper is mirror-symmetric. The cell core places the input
chopper and the load chopper above the stage and the fold chopper to its left, each centred on the
pair that it serves with its clock driver facing away from the stage, and the ripple loop below
with its axis between the f1 and f2 trunks. ga and gb, f1 and f2, s1 and s2, m1 and m2 and t1 and
t2 are drawn as mirror images with the same layers and length, and clk runs on the drivers' side
of every chopper. The core's extraction gives each pair at most 0.003 uV of clock coupling by the
test of the design review (D1). In the output stage each Miller capacitor is
four cap_cmim units of 44.7 x 44.7 um, and the two arrays are mirror images about the cell's axis,
where their bottom plates join out. The output devices stand below them in their own guard
rings, an n+ ring on vdd around the PMOS and a p+ ring on vss around the NMOS. out, vdd and vss
run on buses 13 um wide, 1 mA/um for 1 mA of load and up to 12 mA of short-circuit current, half
the kit's rating for Metal2 to Metal5. The divider's 20 units stand in one row with a dummy at
each end, the series and parallel units interleaved, with fb taken at the units' terminals. The
ripple loop's capacitors are arrays of equal units, mirrored about its axis. In the class-AB
control the floating pair, its copy and the diode-connected stack device of each loop stand in
one row of single-finger diffusions, NMOS below and PMOS above, in the order stack, pair, copy,
copy, pair, stack with the right half mirrored, so that all three share one centroid. gp and gn
leave at the top edge and c1 and c1n at the bottom edge.

opamp places the bias above the core and the class-AB control and the output stage below it,
both mirrored so that c1 and c1n face the core and gp, gn and out face each other. The bias nets
come down the left channel, gp and c1 down the right one, where they cross clk once at right
angles over a plate on vss, and vdd and vss run on 13 um spines at the two edges. The pairs that
leave the core see equal clock capacitance to within 0.021 fF (``tests/test_matching_opamp.py``).
firmchop places the divider beside the opamp's inputs, takes its ref tab straight to the ref pin
on 10 um of Metal2 and Metal3 and reads fb at the far end of the divider's strap. At the kit's
worst-case sheet and via resistances its wiring adds 0.306 Ohm to the 1 kOhm leg and moves the
gain by +0.0185% (``tests/test_wires.py``). ``signoff run signoff/core.toml`` signs every drawn
cell off alone, with zero DRC errors and an LVS match, and the blocks with their function rows
at every corner.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - chopper
     - 24.6 x 39.5 um
     - 970 um2
   * - input_stage
     - 214.2 x 87.7 um
     - 18784 um2
   * - output_stage
     - 229.0 x 139.5 um
     - 31946 um2
   * - divider
     - 57.6 x 49.8 um
     - 2867 um2
   * - ripple_loop
     - 207.6 x 243.0 um
     - 55446 um2
   * - core
     - 338.3 x 410.3 um
     - 138800 um2
   * - class_ab_control
     - 131.4 x 40.4 um
     - 5307 um2
   * - bias
     - 504.6 x 77.7 um
     - 39207 um2
   * - opamp
     - 534.9 x 707.7 um
     - 378549 um2
   * - firmchop
     - 601.9 x 707.7 um
     - 425965 um2

.. figure:: input_stage.png

   The input stage as drawn (``make layout-pictures``).

.. figure:: chopper.png

   The chopper as drawn (``make layout-pictures``).

.. figure:: output_stage.png

   The output stage as drawn (``make layout-pictures``).

.. figure:: core.png

   The core as drawn, with the three choppers, the input stage and the ripple loop
   (``make layout-pictures``).

.. figure:: class_ab_control.png

   The class-AB control as drawn (``make layout-pictures``).

.. figure:: firmchop.png

   firmchop as drawn, with the divider at the opamp's inputs (``make layout-pictures``).

Exceptions
----------

* The specification's 3.6 V exceeds the kit's 3.3 V supply for the thick oxide of sg13_hv, for
  which the kit's process specification states no maximum. At ff_hot the largest voltage between
  two terminals of any device is 3.6242 V (the drain of a clock driver's output NMOS, when its
  phase overshoots the rail by 24 mV), at most 3.3 V plus 10% (3.63 V). The largest on any PMOS
  is 3.6192 V, on any MIM 3.6001 V and on any rppd unit 3.6000 V (``make review-stress``,
  schematics, every node recorded). Every device keeps the lengths at which the kit states its
  rating, 0.6 um for NMOS and 0.5 um for PMOS.
* The supply current is bounded at tt only. With the ripple loop it reaches 277.5 uA at ff_hot
  (268.2 uA before the loop), so a supply budget for the hot end must allow about 280 uA.
* Above 2 MHz the loop gain of the loop bench rises again, to -12 dB at 100 MHz, because the
  amplifier's input capacitance loads the injection point at fb. With the loop broken behind an
  ideal buffer at fb (``signoff sim review/review.toml loop_buffered --corner tt --schematic``)
  the loop gain falls steadily to -150 dB at 1 GHz with the same 89.3 degree margin at 20 kHz, so
  there is no second crossover.
