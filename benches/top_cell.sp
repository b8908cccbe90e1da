firmchop top cells: closed-loop dc gain of firmchop, and of opamp with the divider, clock held high and then low
.include ../cells/firmchop.spice

.param vin=0 clkhold={vdd}

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
vclk clkgen 0 {clkhold}
rclk clkgen clk 100
vrrl rrl 0 0

* firmchop as delivered
rsrc1 src inp1 1k
xtop inp1 ref out1 clk rrl vdd 0 firmchop
rload1 out1 ref 10k

* opamp and divider as the loop bench joins them
rsrc2 src inp2 1k
xamp inp2 fb2 out2 ref clk rrl vdd 0 opamp
xdivider out2 fb2 ref 0 divider
rload2 out2 ref 10k

.control
set num_threads=1
op
let top0 = v(out1)
let amp0 = v(out2)
set top0 = "$&top0"
set amp0 = "$&amp0"
alterparam vin=1m
reset
op
let top_high = (v(out1) - $top0) / 1m
let amp_high = (v(out2) - $amp0) / 1m
set top_high = "$&top_high"
set amp_high = "$&amp_high"

alterparam vin=0
alterparam clkhold=0
reset
op
let top0 = v(out1)
let amp0 = v(out2)
set top0 = "$&top0"
set amp0 = "$&amp0"
alterparam vin=1m
reset
op
let top_low = (v(out1) - $top0) / 1m
let amp_low = (v(out2) - $amp0) / 1m
let top_high = $top_high
let amp_high = $amp_high
let firmchop_gain = top_high * (top_high le top_low) + top_low * (top_high gt top_low)
let opamp_gain = amp_high * (amp_high le amp_low) + amp_low * (amp_high gt amp_low)
echo "firmchop_gain = $&firmchop_gain"
echo "opamp_gain = $&opamp_gain"
.endc
.end
