firmchop ripple envelope: ripple loop released at 1.25 periods against a held offset, 1 mV in
.include ../cells/firmchop.spice
* The held offset is a current source in the cells that review/runs.py d6 copies to build/review/d6_cells;
* with the plain cells there is no envelope to fit and the figures fail.

.param vin=1m period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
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
save out ref clkgen rrl
tran 20n 311.25u
let vout = v(out) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
wrdata d6_envelope.dat vout clk rrl
.endc
.end
