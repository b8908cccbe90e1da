firmchop offset bench: input at the common mode, then a 1 mV step
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
* zero for 36 periods, then 1 mV in the middle of a half period
vsrc src ref pwl(0 0 181.25u 0 181.27u 1m)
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
save out ref src clkgen rrl

* The transient's first point is its operating point, with the clock low and rrl low, so
* held_uv is read from it and needs no operating point of its own. The run ends six periods
* of settling and five of averaging after the step.
tran 20n 241u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
wrdata offset.dat vout vin clk rrl
.endc
.end
