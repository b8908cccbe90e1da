firmchop clock loss: clock held low from period 20 to 40 with the ripple loop running, 1 mV in
.include ../cells/firmchop.spice

.param vin=1m period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k

* twenty periods, then none until the second source starts at period 40
vclk clkgen clkrestart pulse(0 {vdd} 0 5n 5n {period/2-5n} {period} 20)
vclkrestart clkrestart 0 pulse(0 {vdd} {40*period} 5n 5n {period/2-5n} {period})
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
save out ref src clkgen rrl xdut.xamp.xcore.xripple.vi xdut.xamp.xcore.xripple.rst
tran 20n 381.25u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let vi = v(xdut.xamp.xcore.xripple.vi) - v(ref)
let rst = v(xdut.xamp.xcore.xripple.rst)
wrdata d5_clock.dat vout vin clk rrl vi rst
.endc
.end
