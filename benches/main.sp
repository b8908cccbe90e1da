firmchop main bench: 1 mV from a 1 kOhm bridge source, chopping at 200 kHz
.include ../cells/firmchop.spice

.param vin=1m period=5u

* supply, mid-supply reference, bridge source
vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k

* clock through 100 Ohm with 5 ns edges, exactly 50% duty at mid-swing
vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* ripple loop held in reset through the operating point and the first period
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

* load to mid-supply
rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref src clkgen rrl vdd#branch
tran 20n 181u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let idd = -i(vdd)
wrdata main.dat vout vin clk idd rrl
.endc
.end
