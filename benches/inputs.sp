firmchop input currents: 1 mV from a 1 kOhm bridge source, zero-volt sources in series with inp and inn
.include ../cells/firmchop.spice

.param vin=1m period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src pin 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* ripple loop held in reset through the operating point and the first period
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd})
rrrl rrlgen rrl 100

* current into each pin is positive
vinp pin inp 0
vinn fb inn 0
xamp inp inn out ref clk rrl vdd 0 opamp
xdivider out fb ref 0 divider
cw_fb fb 0 30f ; estimated wire load, as in firmchop

* The pin currents are integrated here, 1 V per pC. The clock edges carry spikes of tens
* of uA that the saved points do not resolve, and their trapezoid missed the average by
* several times. The integrators start from 0 V, because the operating point would leave
* them at the pin current times rshunt, and rshunt would then drain that current.
fqinp 0 qinp vinp 1
cqinp qinp 0 1p
fqinn 0 qinn vinn 1
cqinn qinn 0 1p
.ic v(qinp)=0 v(qinn)=0

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref src clkgen rrl qinp qinn
tran 20n 241u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let qinp = v(qinp) * 1e-12
let qinn = v(qinn) * 1e-12
wrdata inputs.dat vout vin clk qinp qinn rrl
.endc
.end
