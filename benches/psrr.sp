firmchop psrr bench: supply to output at 1 kHz with the clock held high then low, offset at two supplies
.include ../cells/firmchop.spice

.param period=5u held=1 acin=0 moved=0
.param shift={vdd > 3.45 ? -0.1 : 0.1} supply={vdd + moved*shift}

* supply moved by 0.1 V towards the inside of 3.0 to 3.6 V, reference kept at the corner's
vdd vdd 0 dc {supply} ac {1-acin}
vref ref 0 {vdd/2}
* zero for 48 periods, then 1 mV in the middle of a half period
vsrc src ref dc 0 ac {acin} pwl(0 0 241.25u 0 241.27u 1m)
rsrc src inp 1k

* clock held at the supply's level for the ac runs, running for the transients
vhold hold 0 {held*supply}
vclk clkgen hold pulse(0 {supply} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* ripple loop held in reset through the operating point and the first period
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {supply})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* output for 1 V at the supply, then at the input, clock high
ac lin 1 1k 1k
let gain = mag(v(out))
set supply_high = "$&gain"
alterparam acin=1
reset
ac lin 1 1k 1k
let gain = mag(v(out))
set input_high = "$&gain"

* the same, clock low
alterparam held=0
alterparam acin=0
reset
ac lin 1 1k 1k
let gain = mag(v(out))
set supply_low = "$&gain"
alterparam acin=1
reset
ac lin 1 1k 1k
let gain = mag(v(out))
set input_low = "$&gain"

* a plot of its own, so that the first gain is a column and not the scale
setplot new
let point = 0
let supply_high = $supply_high
let input_high = $input_high
let supply_low = $supply_low
let input_low = $input_low
wrdata psrr_ac.dat supply_high input_high supply_low input_low

* chopped offset at the corner's supply, then at the moved one
alterparam acin=0
reset
save out ref src clkgen rrl vdd
tran 20n 321u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let supply = v(vdd)
wrdata psrr_base.dat vout vin clk supply rrl

alterparam moved=1
reset
tran 20n 321u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let rrl = v(rrl)
let supply = v(vdd)
wrdata psrr_moved.dat vout vin clk supply rrl
.endc
.end
