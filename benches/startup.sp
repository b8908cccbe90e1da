firmchop start-up bench: supply ramps from zero with the clock running, then with the clock held
.include ../cells/firmchop.spice

.param vin=1m period=5u ramp=1u running=1

* supply ramp, reference at half of it
vdd vdd 0 pwl(0 0 {ramp} {vdd})
eref ref 0 vdd 0 0.5
vsrc src ref {vin}
rsrc src inp 1k

* clock at the supply's level; held low when running=0
vphase phase 0 pulse(0 {running} 0 5n 5n {period/2-5n} {period})
bclk clkgen 0 v = v(phase) * v(vdd)
rclk clkgen clk 100

* ripple loop enabled from the start of the ramp
xdut inp ref out clk vdd vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref src clkgen vdd vdd#branch

* the row's 100 us limit plus five settled periods fit, so a settle time at the limit still reads
tran 20n 140u
let vout = v(out) - v(ref)
let vin = v(src) - v(ref)
let clk = v(clkgen)
let vdd = v(vdd)
wrdata startup.dat vout vin clk vdd

alterparam running=0
reset
* clock held: no edges to resolve, so the step may be longer
tran 100n 60u
let idd = -i(vdd)
wrdata bias_fast.dat idd

alterparam ramp=1m
reset
* With the drawn core, steps of 1 and 2 us stopped at ff_cold near 1.4 V of supply with
* "timestep too small" at inp; 0.2 us runs at every corner.
tran 0.2u 1.06m
let idd = -i(vdd)
wrdata bias_slow.dat idd
.endc
.end
