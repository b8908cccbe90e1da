firmchop input stage cell: first-stage dc gain in the closed amplifier, clock held high
.include ../cells/firmchop.spice

.param vin=0

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k
vclk clkgen 0 {vdd}
rclk clkgen clk 100
vrrl rrl 0 0

* The amplifier from its blocks, as opamp and core join them, so that the deck holds the input
* stage's own extraction rather than the core's.
.subckt blocks inp inn out ref clk rrl vdd vss
xbias vbp vbn vcp vcn vdd vss bias
xchin inp inn gb ga clk vdd vss chopper
xchfold f1 f2 s1 s2 clk vdd vss chopper
xchload m1 m2 t1 t2 clk vdd vss chopper
xstage ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd vss input_stage
xripple out ref f1 f2 gp gn clk rrl vbp vbn vcn vdd vss ripple_loop
xcontrol gp gn c1 c1n vbp vbn vdd vss class_ab_control
xoutput gp gn out vdd vss output_stage
.ends blocks

xamp inp fb out ref clk rrl vdd 0 blocks
xdivider out fb ref 0 divider

rload out ref 10k
cload out ref 50p

.control
set num_threads=1

* The input of the first stage moves by tens of nV, so the operating points are
* solved far below the transient tolerances.
option reltol=1e-6 vntol=1e-8 abstol=1e-12
op
let gp0 = v(xamp.gp)
let input0 = v(xamp.ga) - v(xamp.gb)
set gp0 = "$&gp0"
set input0 = "$&input0"
alterparam vin=1m
reset
op
let delta_gp = v(xamp.gp) - $gp0
let delta_input = v(xamp.ga) - v(xamp.gb) - $input0
let gain_db = db(abs(delta_gp / delta_input))
echo "gain_db = $&gain_db"
let delta_input_uv = delta_input * 1e6
echo "delta_input_uv = $&delta_input_uv"
.endc
.end
