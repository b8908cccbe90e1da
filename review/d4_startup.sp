firmchop start-up with rrl tied high: integrator state through the supply ramp, clock running
.include ../cells/firmchop.spice

.param vin=1m period=5u ramp=1u

* supply ramp, reference at half of it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
eref ref 0 vdd 0 0.5
vsrc src ref {vin}
rsrc src inp 1k

vphase phase 0 pulse(0 1 0 5n 5n {period/2-5n} {period})
bclk clkgen 0 v = v(phase) * v(vdd)
rclk clkgen clk 100

xdut inp ref out clk vdd vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref clkgen vdd xdut.xamp.xcore.xripple.vi xdut.xamp.xcore.xripple.rst

tran 20n 200u
let vout = v(out) - v(ref)
let vi = v(xdut.xamp.xcore.xripple.vi) - v(ref)
let rst = v(xdut.xamp.xcore.xripple.rst)
let clk = v(clkgen)
let vdd = v(vdd)
wrdata d4_startup.dat vout vi rst clk vdd
.endc
.end
