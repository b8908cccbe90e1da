firmchop ripple with the loop held in reset for 31 periods, then running
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
rsrc src inp 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* rrl rises in the middle of the clock-high half of period 31
vrrl rrlgen 0 pwl(0 0 {31.25*period} 0 {31.25*period+5n} {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref clkgen rrl

* The run ends just past the rising edge of period 57, so that the last whole period is in the record.
tran 20n 285.04u
let vout = v(out) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
wrdata ripple_states.dat vout clk rrl
.endc
.end
