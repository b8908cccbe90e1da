firmchop ref step: ref and the source rise 100 mV in 100 ns with the ripple loop settled, 1 mV in
.include ../cells/firmchop.spice

.param vin=1m period=5u

vdd vdd 0 {vdd}
* step in the middle of a clock high half, 25 periods after rrl
vref ref 0 pwl(0 {vdd/2} 126.25u {vdd/2} 126.35u {vdd/2+0.1})
vsrc src ref {vin}
rsrc src inp 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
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
save out ref src clkgen rrl xdut.xamp.xcore.xripple.vi xdut.xamp.xcore.xripple.rst xdut.xamp.xcore.xripple.ib
tran 20n 426.25u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let level = v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let vi = v(xdut.xamp.xcore.xripple.vi) - v(ref)
let rst = v(xdut.xamp.xcore.xripple.rst)
let ib = v(xdut.xamp.xcore.xripple.ib) - v(ref)
wrdata d5_ref_step.dat vout vin level clk rrl vi rst ib
.endc
.end
