firmchop cmrr bench: reference and source common mode at the low end, mid-supply and the high end of the range
.include ../cells/firmchop.spice

* input common-mode range from 0.2 V to vdd - 1.1 V
.param period=5u level=0 low=0.2 high={vdd-1.1}
.param vcm={level < 0.5 ? low : (level < 1.5 ? vdd/2 : high)}

vdd vdd 0 {vdd}
vref ref 0 {vcm}
* zero for 48 periods, then 1 mV in the middle of a half period
vsrc src ref pwl(0 0 241.25u 0 241.27u 1m)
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

tran 20n 321u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let vcm = v(ref)
wrdata cmrr_low.dat vout vin clk vcm rrl

alterparam level=1
reset
tran 20n 321u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let vcm = v(ref)
wrdata cmrr_mid.dat vout vin clk vcm rrl

alterparam level=2
reset
tran 20n 321u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let vcm = v(ref)
wrdata cmrr_high.dat vout vin clk vcm rrl
.endc
.end
