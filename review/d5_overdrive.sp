firmchop overdrive: 50 mV in for 0.5 ms, which clips the output, between spans of 1 mV
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
* steps in the middle of a clock high half
vsrc src ref pwl(0 1m 101.25u 1m 101.27u 50m 601.25u 50m 601.27u 1m)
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
save out ref src vdd clkgen rrl xdut.xamp.xcore.xripple.vi xdut.xamp.xcore.xripple.rst xdut.xamp.xcore.xripple.ib
tran 20n 901.25u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let headroom = v(vdd) - v(out)
let clk = v(clkgen)
let rrl = v(rrl)
let vi = v(xdut.xamp.xcore.xripple.vi) - v(ref)
let rst = v(xdut.xamp.xcore.xripple.rst)
let ib = v(xdut.xamp.xcore.xripple.ib) - v(ref)
wrdata d5_overdrive.dat vout vin headroom clk rrl vi rst ib
.endc
.end
