firmchop ripple loop running from rrl's edge, integrator output recorded
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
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
save out ref clkgen rrl xdut.xamp.xcore.xripple.vi xdut.xamp.xcore.xripple.rst

tran 20n 100u
let vout = v(out) - v(ref)
let vi = v(xdut.xamp.xcore.xripple.vi) - v(ref)
let rst = v(xdut.xamp.xcore.xripple.rst)
let clk = v(clkgen)
wrdata d7_drift.dat vout vi rst clk
.endc
.end
