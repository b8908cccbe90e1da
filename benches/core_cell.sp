firmchop core cell: closed-loop dc gain at gain 100 with the clock held high and then low
.include ../cells/firmchop.spice

.param vin=0 clkhold={vdd}

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k
vclk clkgen 0 {clkhold}
rclk clkgen clk 100
vrrl rrl 0 0

* The amplifier from its blocks, as opamp joins them, so that the deck holds the core's own
* extraction rather than that of the drawn top cell.
.subckt blocks inp inn out ref clk rrl vdd vss
xbias vbp vbn vcp vcn vdd vss bias
xcore inp inn out ref gp gn c1 c1n clk rrl vbp vbn vcp vcn vdd vss core
xcontrol gp gn c1 c1n vbp vbn vdd vss class_ab_control
xoutput gp gn out vdd vss output_stage
.ends blocks

xamp inp fb out ref clk rrl vdd 0 blocks
xdivider out fb ref 0 divider

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
op
let out0 = v(out)
set out0 = "$&out0"
alterparam vin=1m
reset
op
let high = (v(out) - $out0) / 1m
set high = "$&high"

alterparam vin=0
alterparam clkhold=0
reset
op
let out0 = v(out)
set out0 = "$&out0"
alterparam vin=1m
reset
op
let low = (v(out) - $out0) / 1m
let high = $high
let gain = high * (high le low) + low * (high gt low)
echo "gain = $&gain"
echo "gain_high = $&high"
echo "gain_low = $&low"
.endc
.end
