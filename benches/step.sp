firmchop step bench: 1 mV step with the ripple loop running, chopping at 200 kHz
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
* zero until 18 periods, 17 of them with the loop running, then 1 mV in the middle of a half period
vsrc src ref pwl(0 0 91.25u 0 91.27u 1m)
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
tran 20n 246u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
wrdata step.dat vout vin clk rrl
.endc
.end
