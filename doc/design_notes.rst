Design notes
============

Failures met while designing, each with its cause and fix. Figures are from
schematic runs with ``signoff sim`` unless a note says otherwise.

Folded branch short of its current
----------------------------------

With 12 units in each sink, the folded branches carried 10.3 uA instead of 12 uA, and gp sat
39 mV away from c1 at tt. The sinks sit at 0.33 V, where they carry about 4% less than the
vbn unit, whose drain is at its gate. The sinks now have 12.6 units (63 fingers of 5.5 um
against 5 in a unit), which brings the branch to 11.8 uA and the imbalance under 15 mV at
every corner.

NMOS unit fingers wider than the model's range
----------------------------------------------

The vbn unit was one 11 um finger, above the 10 um per finger over which the kit models
sg13_hv_nmos. The model gave no warning. Every vbn unit and sink is now drawn in 5.5 um
fingers, so the mirror ratio stays exact.

PMOS cascode out of saturation at ff_hot
----------------------------------------

The headroom run gave 0.08 V of vds minus vdsat on the diode-side PMOS cascode at ff_hot. The
mirror's source-gate voltage falls with temperature while the replica drop I*R rises with it,
and the cascode sits between the two. The mirror and the output PMOS now run at a higher
current density and a length of 2 um, and the replica drop is 8 rppd units, which leaves at
least 0.13 V on the cascodes and 0.10 V on the mirror at every corner.

Residual offset of one mismatch sample
--------------------------------------

The first offset runs gave -24.3 uV at tt and -25.7 uV at ss_cold for mismatch sample 6, and
under 9 uV for the other nine. Zeroing the mismatch of one group of devices at a time in that
sample (``alter`` of delvto and factuo before the run) moved it to -7.4 uV without the mirror's
mismatch, -17.2 uV without the sinks' and -19.3 uV without the NMOS cascodes', and left it
unchanged without the choppers'. A 2 mV offset placed on the input pair alone gave no
residual.

The chopped current error of the mirror and the sinks sets a different cascode source voltage
in each phase, so the mirror and folding nodes step at every clock edge. Their conductance and
capacitance turn the step into a current that is not chopped. The sinks had 2.8 uS of output
conductance at 0.15 V above saturation with L = 4 um, so gm1 over the folding-node conductance
was 114 instead of the planned 250. The sinks were made 8 um long, the mirror 2 um, and the NMOS
cascodes 800 um2 with a higher gm/Id. The worst of ten samples at tt fell to 3.6 uV.

NMOS cascode sensitivity over its budget
----------------------------------------

The cascode sensitivity run (1 mV in series with one NMOS cascode gate) gave 7.6 uV at the
input with 4 um sinks, against 4 uV. The sinks' output conductance set it almost alone, so
three changes went at it in turn:

#. Sinks 8 um long and NMOS cascodes of 800 um2: 5.5 uV at tt, 6.3 uV at ss_hot.
#. Folding node raised from 0.33 V to 0.41 V at tt (six rppd units in the replica in place of
   four), with the output NMOS 2 um long so that gn, the NMOS cascode's drain, rises with it:
   4.3 uV at tt.
#. Sinks 10 um long, the longest the model covers: 3.98 uV at tt and 3.97 uV at ss_hot.

The last step leaves gm1 over the folding-node conductance near 250 and every saturation
margin at 0.10 V or more.

Timestep too small at the cold corners
--------------------------------------

Offset samples at ff_cold stopped with 'timestep too small' at a clock edge, two or three of
ten in each run, first at node inp and, once that was eased, at a folding node. The point of
failure moved with any change to the netlist or the options, and trapezoidal integration
failed the same way. Each setting that was tried cured the samples it was tried on, and the
next run failed on others: a shunt of 1 TOhm at every node (``rshunt=1e12``), a current
tolerance of 10 pA (``abstol=1e-11``) and a voltage tolerance of 10 uV (``vntol=1e-5``).
Adding a minimum conductance of 10 pS (``gmin=1e-11``) let all twenty samples at ff_cold and
ss_cold run. The input nets also carry 100 fF each of estimated wire load now. None of these
moves a figure: each adds or allows currents of tens of pA at most, and 10 pA at the output of
the input pair is 0.03 uV at its input, while the reltol of 1e-4 already allows 100 uV on a
node near 1 V.

NMOS cascode reference over temperature
---------------------------------------

A plain I*R drop under the NMOS cascode replica rises 1.79 times from ss_cold to ff_hot, and
the folding node has room for only 1.73 times between the sink's saturation and the cascode's,
whose drain (gn) is the output NMOS gate at about 0.7 V. The reference mixes in part of a
diode voltage, which falls with temperature, through a second resistor chain.

Start-up held off by leakage
----------------------------

A start-up latch that draws no current was set by leakage early in the 1 ms supply ramp at
ff_hot, and never injected. The start-up now has a weak pull-up of six long PMOS devices in
series, which draws 0.1 to 0.4 uA for good.

Chopper phases skewed by the parity inverter
--------------------------------------------

The extra inverter that makes the second phase delayed it against the first, so the overlap of
the fold and load switches differed between the two clock edges by 0.36 ns at tt and 0.63 ns
at ss_hot, most of the 1 ns duty budget. A weak cross-coupled latch between the
two pre-driver outputs holds them in step, and the duty error is now within 0.21 ns at every
corner.

Operating point lost on the extracted input stage
-------------------------------------------------

Magic extracts every finger as a device of its own, so the input stage came back as 260
devices, 126 of them sink fingers on f1 and f2. With that netlist ngspice found no operating
point. Gmin and source stepping failed at every corner, the transient operating point ended in
NaN at every node, and the loop, swing and offset benches gave no figure. Replacing only the
extracted sinks by the two schematic devices cured it. Splitting the schematic's sinks into 18
devices a side, with no layout at all, was already enough to make gmin stepping fail, so the
count of parallel devices on one node sets it. The same netlist also took 3.6 times the CPU time
of the schematic (main bench at tt, 150 s against 42 s).

The amplifier is now simulated from Magic's C-only extraction with each group of parallel fingers
(same gate, bulk, source and drain nets, model and length) merged into one device of ng fingers,
their widths, junction areas and perimeters summed per net (``layout/fingers.py``). That is the
reduction that LVS makes before it compares. Every extracted capacitance is kept, and the
operating point and the CPU time are those of the schematic again.

KLU in place of the default solver was tried for the CPU time as well, and its transient
operating point failed on the extracted netlist at tt.

Wider sink fingers were tried first to cut the device count (36 fingers of 9.63 um a side). They
carry more current per width than the 5.5 um vbn unit in the bias, which moved gp 26 mV (tt) and
41 mV (ss_hot) away from c1 against 13 mV and 27 mV before, so the sinks keep their 5.5 um
fingers.

Folding-node capacitance of the interdigitated sinks
----------------------------------------------------

The first drawing interdigitated the two sinks finger by finger inside every row, which ran the
f1 and f2 drain buses side by side over the whole array. The extraction gave 191 fF on each
folding node, 90 fF of it between f1 and f2. The sinks are now drawn one drain net a row, in
seven rows (f1, f2, f2, a shared centre row, f1, f1, f2 from the bottom), which keeps their
centroids together and brings each folding node to 104 fF, 9 fF of it to the other.

First-stage gain from operating points
--------------------------------------

The input stage bench takes A1 from two operating points 1 mV apart at the amplifier input, where
the first stage's own input moves by about 0.11 uV. At the simulator tolerances of the other
benches that step is lost in the convergence error, so the bench solves its operating points at
reltol 1e-6, vntol 10 nV and abstol 1 pA. With abstol at 10 fA the second operating point failed
at ss_cold. The result at tt was 101.35 dB at all three tolerance sets that were tried.

Flicker of the model from a 1/f fit
-----------------------------------

The model bench first fitted en^2 (1 + fc/f) to the input noise density of ``.noise`` from 10 Hz
to 10 kHz. The fit gave a negative white level at tt, because the kit's flicker noise falls as
f^-1.14 and not as 1/f, so the low-frequency points pull the fit's 1/f term above the data near
the corner. The white level is now the density at 200 kHz, and a power law is fitted to the
excess over it from 1 Hz to 1 kHz, which gives the exponent and the corner (1.144 and 11.0 kHz at
tt). The model's noise source makes that power law, and its unchopped spectrum follows the
transistors' ``.noise`` within the scatter of the record (doc/spectra.png).

Model noise silent in Verilator
-------------------------------

The first noise source drew its numbers with ``$dist_normal``. Icarus ran it as intended, but the
same model built with Verilator 5.046 gave an output without noise and with no warning. A second
build of the model showed the cause: Verilator makes the seed variable local to the process that
draws and starts it afresh at every step, unless it is built with -fno-localize. The source now
draws from its own xorshift64* generator through a Box-Muller transform, and both simulators give
the same record to the last digit for the same seed. Icarus runs the model bench. With the noise on
it ran about 5000 steps a second, so a 16 s spectrum record of 64 million steps would take more
than three hours, and ``make spectra`` builds the model with Verilator, which ran both records in
85 s.

Chopper switches against the offset stretch row
-----------------------------------------------

With switches of 32 um (four fingers of 8 um, 300 Ohm at ss_hot) the stretch row offset_stretch
was missed on the extracted core by one of 50 values (10 draws at each of five corners), -5.42 uV
at ss_cold, with a mismatch sigma of about 2.2 uV from those draws and corner means from -0.84 uV
(ss_cold) to +1.75 uV (ff_hot). Mismatch kept on one group of devices at a time (``make review-
mismatch``, tt, schematics, ten samples) gave 1.38 uV sigma for the cascodes, 0.86 uV for the
three choppers and 0.70 uV for the pair, tail, sinks and mirror. Three cascode sizings of up to
four times the area cut the sigma by at most 18% on the schematics (design review, S1).

Two further ten-sample runs at tt split the chopper share, each with mismatch kept only on the
input chopper or only on the fold and load choppers, through a scratch copy of the cells in
which the input chopper was a renamed copy of the cell (not a make target): 0.22 uV sigma for the
input chopper and 0.66 uV for the fold and load choppers. These add in quadrature to 0.70 uV, not
the 0.86 uV of the run with all three, and the scratch runs were not kept, so the split is
uncertain by that much. At every edge each fold and load
switch puts its channel charge onto a cascode source, a low-impedance node whose current goes
straight up the cascode, so the switches' threshold mismatch becomes a charge mismatch that no
chopper turns back. The nominal offset without mismatch, on the schematics, showed where the
corner means came from: with the input chopper alone cut to 8 um it fell from 1.93 to 1.28 uV at
ff_hot and moved from -0.03 to -0.23 uV at ss_cold.

The switches of all three choppers are now 8 um (two fingers of 4 um, 1.15 kOhm with the PMOS at
mid-supply and ss_hot). The fold and load switches carry 12 uA, so their drop is 14 mV, and their
noise voltage drives a current only through the folding node's conductance, about 1/280 of
gm1. The input switches add their thermal noise, and the noise estimate at ss_hot rose
from 19.46 to 20.42 nV/rtHz on the schematics (limit 22). On the schematics, ten samples at each
of the five corners gave corner means of 0.13 to 0.58 uV and a sigma of 1.77 to 2.03 uV. On the
extracted core (``signoff sim signoff/firmchop.toml offset --samples 10`` at each corner) the
sigma fell to 1.29 to 1.44 uV and the worst of the 50 values (10 draws at each of five corners)
is -4.02 uV (ss_cold, draw 2), which meets the stretch row.

Ripple loop with the wrong sign
-------------------------------

The first ripple loop had the gate of Gm4 on f1 driven by vi. With 0.3 uA of offset current
forced into f1 in a test copy of opamp, the ripple grew from 47 mV to 160 mV peak to peak within
25 periods at tt, and vi ran to the integrator's rail. Gm4's gates were swapped, so that vi now
drives the device on f2, and the same test settles to 0.3 mV.

Bias detector that never released
---------------------------------

The bias detector first had two 0.3 um by 10 um PMOS devices in series with their gates on vss
as its pull-up, against one 5.5 um sink finger on vbn. The pull-up carried more than the
finger, so dead stayed high with the bias running and the integrator never left reset. The
pull-up is now six such devices in series with their gates on vcn, as the bias start-up's, and
the sense device is 10 um wide and 1 um long, far stronger once vbn is up.

Sense chopper charge at the balance point
-----------------------------------------

The balance point was first a replica of the integrator's mirror diode, near 1.35 V at tt. The
sense chopper then worked where its NMOS switches carry twice the channel charge of its PMOS
switches, and with out and ref held equal the integrator drifted by 581 uV a period at ff_cold,
so the loop settled at 1.64 mV of residual ripple with no mismatch at all. The balance point is
now ref, at mid-supply, where the two charges nearly cancel, and the sense capacitors are 4 pF
instead of 2 pF, because the residual is the charge over Csense. With Gm4 narrowed to keep fu,
the nominal residual fell to 0.46 mV at ff_cold and 0.26 mV at tt.

Ripple loop open during a start-up with the clock held
------------------------------------------------------

The 1 ms supply ramp of the start-up bench, with the clock held and rrl tied to vdd, stopped at
345 us with "timestep too small" at tt. The clock-loss detectors charge from the bias, so while
the bias was down they read a held clock as a running one, and for about 20 us after the bias
started the integrator ran with no clock and no dc operating point. Both detectors are now set
to "lost" while the bias detector reads the bias as down, and the ramp completes at every
corner.

rrl edge on a clock edge
------------------------

With rrl raised at exactly one period, its edge fell on the clock's rising edge, and the main
bench stopped with "timestep too small" at tt as the reset switches released. Every bench now
raises rrl at 1.25 periods, in the middle of the clock's high half.

Six-input nor at the rrl edge
-----------------------------

With the six flags in one nor, whose PMOS stack was six devices high, four of thirty offset
samples at tt and ff_cold stopped with "timestep too small" 2 ns into rrl's edge, and the others
ran about twice as slowly as before. Reproduced on the saved deck of ff_cold sample 4, a larger
wire load on rrl or a longer rrl inverter also passed, and a 1 pF load failed again, so the stack
was the weak point and not the edge. The flags now go through a three-input and a two-input nor
into a nand, and the same four samples run through.

Stopped-clock operating point at the cold corners
-------------------------------------------------

The stopped-clock bench first took its figure from operating points with the clock held and rrl
high. At ss_cold and ff_cold 19 of 20 draws failed to converge (gmin and source stepping both
failed, and the transient operating point stopped). With rrl low the same operating points
converge, because reset then ties the integrator's inputs from the first iteration, while with
rrl high the reset depends on the clock-loss detector and the inputs float in between. Nodesets
on the loop's nodes and more gmin or source steps did not help. The bench now starts from the
operating point with rrl low and raises rrl with the clock held, and reads the output after 1 ms.
That time does not hold the leakage walk that the clock-loss reset prevents, so the row shows the
offset with the clock stopped and the reset working, and D5 shows the reset itself.

Ripple loop released while the output still slewed
--------------------------------------------------

After a 0.5 ms overdrive the reset released 1.4 to 4.2 us after gp and gn left the rails, while
the output was still at the rail with 1.5 V to travel. The sense capacitor carried that swing
into the integrator, and at ff_cold the ripple after the release reached 110 mV against 65 mV
with the loop off. The clip flags now charge a 0.3 pF hold node that a 40 nA sink discharges, so
the reset outlasts the clipping by about 20 us.

Loop too fast at the fast corners
---------------------------------

The envelope runs of D6 gave fu of 14.5 kHz at ff_cold and 13.5 kHz at ff_hot, above 12 kHz, with
Gm4 at 1.2 um by 2 um. The fast corners have the smallest cap_cmim, and fu goes as Csense over
Cc Cint. Gm4 is now 3.6 um long, which cuts its gm by about a quarter.

Integrator inputs with no dc path
---------------------------------

While the loop runs, only capacitors and gates hold the integrator's inputs, so their common
mode follows the leakage of the junctions on ib. In the overdrive and ref step runs of D5 ib
moved 6 to 11 mV/ms at ss_hot and ff_hot, about 0.1 to 0.2 nA on 16 pF, which would take the
input pair out of its range within tens of milliseconds. Two diode-connected PMOS devices in
anti-parallel now join ib to ref. At ff_hot they carry 0.2 nA at 0.1 V and 1.1 nA at 0.2 V, at
ss_hot 0.05 and 0.23 nA, so the common mode settles within about 0.15 V of ref, and near zero
volts they are open for the loop's 10 kHz. Their hold has not been run over the tens of
milliseconds that the walk would take.

Ripple loop released before the output settled after power-up
-------------------------------------------------------------

The start-up run of D4 showed the reset letting go at the first falling clock edge after the
bias started, 1.5 us after the ramp, while the output was still 140 mV short of its target. The
sense capacitor carried the rest of the output's rise into the integrator, and vi swung to 0.26
to 0.32 V before it returned in 60 to 100 us. The bias detector now charges the clip flags' hold
node as well, so the reset lets go 20 us (tt) to 38 us (ss_cold) after the ramp, and vi moves at
most 6.3 mV.

CI over its 30 minutes with the ripple loop
-------------------------------------------

With the ripple loop, three runs of ``.ci/run`` in a fresh clone took 29 min 16 s, 30 min 58 s
and 27 min 53 s on 8 cores. The loop's 101 devices make each time step about 1.6 times as
costly, and the start-up fault, whose bench ran 200 us after the ramp and its held-clock runs at
20 ns and 100 ns steps, took 7 min 25 s while the other two faults took about 4 minutes. The
start-up bench now ends 140 us after the ramp and steps its held-clock runs at 100 ns and 1 us,
and the offset bench takes held_uv from its transient's first point and the step's gain after
6 periods, so a draw runs 301 us. Three runs then took 26 min 26 s, 26 min 16 s and 28 min 16 s,
on a day when the same bench took up to a fifth more CPU time (design review, R6).

Three cheaper settings of the simulator failed or gave little, on copies of offset draws of the
sign-off run. A largest step of 50 or 100 ns instead of 20 ns saved about 20% at tt but stopped
at ff_cold with "timestep too small" at inp, and a trtol of 14 or 30 stopped the same way at tt.
The KLU solver saved 4%, because the devices' evaluation dominates. About 45% of an offset
draw's steps fall on the clock edges, about 110 an edge. None of these settings is used.

Overshoot row that no wrong circuit fails
-----------------------------------------

The row step_overshoot was meant to show a loop that rings after a chopped step. On test copies
at tt (``make review-overshoot``, schematics), the sense chopper swapped, Gm4 at four times its
current and width, and the Miller capacitors at a sixteenth of their area all stay under 0.003%
against 5%. The ripple loop demodulates the chopped ripple and does not act on a dc step, and the
per-period averages remove the main loop's own ringing near 300 kHz, whose phase margin stays at
77.8 deg even with the small Miller capacitors at gain 100. No fix is built: the row stays, and
signoff/pending says that it catches no known wrong circuit.

Clock phases above the rail at ff_hot
-------------------------------------

At ff_hot the phase nodes of every chopper driver rose 62 mV above vdd, to 3.66 V, at the
falling edge of a phase (``make review-stress``, schematics). drive1 rose by about 2 V in
0.3 ns, because the latch regenerates once the pre-driver tips it, and the edge coupled
through the output inverter's gate-drain capacitance onto phase1 while its PMOS still held
the node high. The pre-drivers are now the narrowest devices (0.3/0.9 um) and the latch keeps
its size, so it slows the flip. Pre-drivers of 0.5/1.5 um gave 38 to 44 mV, 0.3/0.9 um with a
latch of the same size 27 mV, and the kept design 23 mV (3.623 V). The phases then cross at
1.44 to 1.60 V at ss_cold and about 1.50 V at ff_hot, inside the window in which both the fold
switches (NMOS on f1 and f2 near 0.41 V) and the load switches (PMOS on m1 and m2 near vdd
minus 0.3 V) conduct.

The stress run now writes every node of the amplifier and takes the largest difference between
two nodes at any time point, which bounds the voltage across every device. That run found the
ripple loop's logic outside the rail as well: rst at 3.643 V at rrl's edge and runa at -61 mV at
the first clock edge, so 3.673 V between two nodes. Both are small nodes whose inputs' edges
couple through the gate-drain capacitance. A PMOS gate capacitor of 12/4 um on runa and an NMOS
one of 4/4 um on rst hold them within 20 mV of the rail (a 4/4 um PMOS on runa left -32 mV). The
run then gives 3.6242 V across the worst device, an output NMOS of a chopper driver.

vmax warnings of the divider's units
------------------------------------

Every log carried r3_cmc warnings that V(i1,c) or V(i2,c) is greater than specified by vmax.
They come from the 11 series units only, at the string's inner nodes n1 to n10, never at out,
fb or ref. The kit's rppd card sets no vmax, so r3_cmc's default of 9.9e9 V applies, and the
warnings appear only while ngspice's first direct Newton attempt at an operating point fails,
before gmin stepping takes over. A copy of the model that printed the voltages showed the string
nodes at 1e11 to 1.4e12 V in those iterations. Once a node is far enough above vss, the unit's
depletion term pinches it off and leaves the node with only gmin and rshunt, so the next step
throws it further out. out and fb are held by transistors and ref by a source, so they stay
bounded. The converged operating point is not affected. One ``signoff sim
signoff/firmchop.toml main --corner ff_hot`` run printed 316 such warnings, all before the gmin
stepping of the transient's initial point, and the same run at tt none. ``.option noopiter``
removed them with the same operating point, but it would change the solver path of every bench,
so it is not used.

Core wiring and its clock coupling
----------------------------------

The first core floor plan ran the clock's return under the stage parallel to s2 for about 110 um,
3.5 um away, which gave 1.84 fF from clk to s2 and none to s1. The clock now reaches the ripple
loop down the right side of the core and under the loop, and the fold chopper by its own branch
on Metal4 on the drivers' side, so no clock track runs beside a paired net. The measured
sensitivities (``make review-coupling``) are larger than the plan's: 1 fF from clk onto f1 moves
the offset by -1.57 uV at tt and -2.41 uV at ss_hot, and onto m1 by -2.0 and -3.2 uV, against
-0.52 and -1.0 uV at tt in the plan's run, which had no ripple loop. They stay within the hand
bound of 3.8 to 4.0 uV per fF.

The core leaves gp, gn, vbn, vcn and vbp in two pieces each, one from the stage and one from the
ripple loop, declared as joined ports. Its own LVS and extraction take each pair of pieces as one
net, and opamp's netlist joins them until opamp is drawn.

Input pair's n-well without capacitance
---------------------------------------

Magic's extraction for the kit gives no n-well to substrate capacitance, and the kit has no device
for a plain n-well, so the quad's well on tail added nothing to the tail node. ``layout/wells.py``
now adds a capacitor from tail to vss to the merged netlists of the input stage and the core,
58.8 fF from the drawn well (669 um2 and 126 um) and the kit's n-well to substrate junction (the
outer diode of its isolbox model) at 2.4 V of reverse bias, the tail's voltage at tt.

Class-AB copy faults unseen by the output current
-------------------------------------------------

The first class_ab_control_cell bench drove c1 from a mirror diode and gp from its mirror output,
and judged only the output NMOS current. A missing xcp_copy left that current at 62.8 uA at tt,
the nominal value, because the copy carries the diode branch alone and moves only c1n, here by
64 mV. The bench now adds a replica of the output NMOS with its gate on c1n, which the copy holds
at gn within 10 mV, and the figure is the one of the two currents further from 60 uA. On test
copies of the schematic at every corner, each missing or miswired device of the pair, the copy
or the stacks, and either bias gate tied off, gives under 43 uA or over 140 uA, against 61.4 to
68.8 uA for the cell as drawn and a band of 50 to 80 uA.

Thick-oxide and implant slivers between class-AB rows
-----------------------------------------------------

The first drawing of the class-AB control had four kinds of DRC error: a 0.14 um gap in pSD
between the PMOS pair row and xrp1 beside it (pSD.b), a 0.86 um notch in the thick-gate oxide
where the PMOS source row meets xrp1 (TGO.f), the small Metal2 pads of the bias-gate vias
(M2.d), and, once one thick-oxide region covered the whole cell, an n-well enclosure of 0.35 um
around the PMOS taps where 0.62 um is needed inside thick oxide (NW.e1). The gap is now filled
with pSD, the thick oxide is drawn in one piece over every row, the vias have 0.3 by 0.6 um of
Metal2, and the well starts 0.62 um below the tap.

Divider's string links
----------------------

The first drawing of the divider joined each series unit to the next with two Via1 at each end,
which gave 262 Ohm in the out path, 0.26% of gain. Landings of 15 vias and links 1.4 um wide
brought it to 33 Ohm, 0.033%. The first wire-resistance solve tied terminals with large
conductances and read 94 Ohm for the same path, because the system was ill-conditioned. Tied
cells are now merged into one node, and the tied edges get cells of 1 nm so that a strip is not
read half a cell short.

A unit dropped in the schematic alone now fails LVS, because signoff compares the summed length
of series resistors, so the planted fault drops the unit in the schematic and shorts it in the
drawing, which keeps LVS matched and leaves the function row to catch it (gain 91.0).

Bias mirrors and start-up
-------------------------

Fingers that share a drain come in pairs, so the five vbn mirror devices, with five pairs each,
could not share a centroid by mirror symmetry alone. xmn5's odd fifth finger now stands alone in
the middle of the row, 1.5 pitches from its neighbours, which brings all five centroids together.
The first drawing left the three vbp gates open, because the jog from the drain track landed
beyond the gate bar's Metal1, and shorted kick to vdd where the pull-up stack's vdd riser
overlapped its riser. A bench of operating points alone passed with the start-up device's gate
tied to vss, because the operating point lands in the running state anyway, so the bias bench
reads the unit current after a supply ramp from zero.

Parallel builds of the kit's PCells
-----------------------------------

The kit's PCell library writes its preprocessed modules under fixed names in /tmp and deletes
them, so two layout builds at once, as in parallel fault runs, failed at random. layout/draw.py
now loads the library from a temporary folder of each process's own.

Sign-off runs that lost their footing with the drawn core
---------------------------------------------------------

Three checks broke when the core was drawn and its flat extraction replaced the choppers, the
input stage and the ripple loop in the amplifier. The row input_stage_function lost its cell,
because its bench instantiated firmchop and so held the core's extraction but no input_stage;
the bench now builds the amplifier from the blocks as opamp and core join them and holds the
input stage's own extraction (101.9 dB at tt). The model bench's command was given no core, so
its held.sp found no subcircuit; the core is now among its cells. The start-up bench's slow
supply ramp stopped at ff_cold near 1.4 V of supply with "timestep too small" at inp, with the
largest step at 1 us and at 2 us; at 0.2 us it runs at every corner (34.0 to 49.0 us of
settling, bias_slow under 0.002%).

The planted start-up fault still patched the bias schematic alone, so once the amplifier ran on
the drawn bias, signoff refused every start-up run of the faulty copy as "not an extraction of
this cell" and the fault counted as not caught. The patch now moves the gate riser of the
start-up device from kick's channel track to vbn's as well, and the fault rebuilds the extraction.
With the gate on its own source, the output has not settled when the start-up bench ends, 139 us
after the ramp, at any of the five corners (the fault runs of ``signoff run signoff/firmchop.toml
--only faults``), against 34 to 49 us as built and the row's 100 us.

Offset window on the settling tail
----------------------------------

After rrl rises, the residual offset of every draw falls within a few periods to a few microvolts
and then creeps to its final value with a time constant of about six periods (ss_hot, draw 9:
3.92 uV at period 14, 2.99 uV at period 24, 2.65 uV from period 40). The 30-period window that
began 16 periods after rrl averaged part of that tail. On the 50 offset records of the sign-off
run at 9103254 it read up to 0.186 uV away from the mean of the last 10 periods before the step,
which stands in for the settled value. A 10-period window that begins 24 periods after rrl reads
within 0.112 uV of it, and lets the offset bench step 12 periods earlier. The main, gain and
offset benches use that window, and their runs are 25%, 25% and 20% shorter, which CI needed to
stay within its 30 minutes once the start-up fault ran on the drawn bias. The main bench at tt
gave the same gain and supply current to five digits.

Top cells
---------

gp and c1 leave the core at its top edge and the class-AB control sits below it, so their route
must cross either clk, which leaves at the right edge, or inp and inn, which leave at the left.
They go down the right channel and cross clk once at right angles, with a Metal4 plate on vss
between the two, and the extraction of opamp gives gp and gn 0.021 fF of clock capacitance
difference and inp and inn none. rrl runs in the bottom channel between the vbn and ref tracks
and couples 5.6 fF to vbn and 5.9 fF to ref. It switches once after start-up, so that coupling
does not reach the chopped offset.

The first DRC of opamp found one Metal3 and one Metal4 pad under the 0.144 um2 minimum area,
where a via stack passes through a layer without a wire on it (the vss tie of the clock plate
and the core's out drop onto the Metal5 bus). Every such stack now puts 0.4 um pads on its
middle layers. In firmchop the Via2 array of the ref strap overlapped the divider's own array in
the ref tab, and 21 merged cuts failed V2.a. The strap's array now stops 0.5 um short of the
divider's edge.

Listing opamp and firmchop in signoff/core.toml for their DRC and LVS took the core away from
core_cell, which instantiated firmchop and so held only the flat extraction of the top cell
("the row is about core, and bench core_cell holds only firmchop"). The bench now builds the
amplifier from its blocks as opamp joins them, as input_stage_cell does. In the model bench the
extracted opamp and firmchop came with the run's netlist, while parents.spice defined them a
second time from the schematics, and held.sp probed xdut.xamp.gp, which the flat extraction
names xamp_gp. The bench now leaves out the parents that the netlist defines and reads the
flat name.

The schematic of opamp no longer holds estimated wire loads, because LVS refuses ideal elements
and the extraction now holds the drawn wiring. Those on inp, clk, ref and rrl stood for wiring
outside the delivered cell and were dropped, not moved into the benches, which drive inp through
1 kOhm, clk and rrl through 100 Ohm and ref from an ideal source.

With the whole top cell extracted, the first transient of the stopped-clock bench stopped at tt,
draw 8, with "timestep too small" at inp at the 5 ns edge of rrl, 10 us into the run. With the
clock held, inp and the pair's gate behind the closed switch form a node of tens of fF, since
opamp no longer carries the 100 fF of estimated wire load on inp. An edge of 100 ns cured that
draw and stopped two at ff_cold in the next CI run, an edge of 1 us stopped three others at
ff_cold, a step held at 20 ns for 2 us after the edge and 100 fF on inp each failed one of the
six draws concerned. The bench now gives the bridge source 1 pF of source and pin capacitance on
inp, with the 5 ns edge, and all 50 draws run (``signoff sim signoff/firmchop.toml stopped``).
Where draws ran both ways they end within 1.2 uV of each other, because the row reads the output
1 ms later.

opamp and firmchop got function rows of their own in signoff/core.toml, from one bench that
holds both (closed-loop gain at gain 100 with the clock held high and low). At tt both give
99.993 V/V, and a copy of the firmchop schematic with the divider's ref terminal on vss gives
-0.003 V/V (``signoff sim signoff/core.toml top_cell --corner tt``, extracted and, for the
copy, ``--schematic``).
