firmchop open-loop gains: first stage A1 and output stage A2 at 0.1 Hz, loop held in each phase
.include ../cells/firmchop.spice

.param clkhold={vdd}

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
rsrc src inp 1k
vclk clk 0 {clkhold}
vrrl rrl 0 0

xamp inp fbin out ref clk rrl vdd 0 opamp
xdivider out fb ref 0 divider
vinj fbin fb dc 0 ac 1

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
ac lin 1 0.1 0.1
let a1 = db(v(xamp.gn) / v(fbin))
let a2 = db(v(out) / v(xamp.gn))
echo "a1_high_db = $&a1"
echo "a2_high_db = $&a2"

alterparam clkhold=0
reset
ac lin 1 0.1 0.1
let a1 = db(v(xamp.gn) / v(fbin))
let a2 = db(v(out) / v(xamp.gn))
echo "a1_low_db = $&a1"
echo "a2_low_db = $&a2"
.endc
.end
