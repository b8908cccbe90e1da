firmchop supply ripple bench: 20 mV at 1 kHz on the supply, 1 mV from the bridge source, chopping
.include ../cells/firmchop.spice

.param vin=1m period=5u ripple=20m

vdd vdd 0 sin({vdd} {ripple} 1k)
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* ripple loop held in reset through the operating point and the first period
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref src clkgen rrl vdd

* 20 chop periods to settle, then one whole period of the ripple
tran 20n 1.102m
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let supply = v(vdd)
wrdata psrr_sine.dat vout vin clk supply rrl
.endc
.end
