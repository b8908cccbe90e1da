firmchop swing bench: clock held, input overdriven both ways, 10 kOhm to mid-supply
.include ../cells/firmchop.spice

.param vin=50m

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k
vclk clk 0 {vdd}
vrrl rrl 0 0

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let high = v(out)
set high_value = "$&high"
alterparam vin=-50m
reset
op
let low = v(out)
let supply = v(vdd)
set low_value = "$&low"
set supply_value = "$&supply"

* a plot of its own, so that vdd is a column and not the scale
setplot new
let point = 0
let vdd = $supply_value
let out_high = $high_value
let out_low = $low_value
wrdata swing.dat vdd out_high out_low
.endc
.end
