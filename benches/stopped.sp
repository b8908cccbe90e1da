firmchop stopped clock bench: the clock held high, then low, with the ripple loop enabled
.include ../cells/firmchop.spice

.param clkhold={vdd} vin=0

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k
* 1 pF of source and pin capacitance on inp: with the clock held, inp and the pair's gate
* form a node of tens of fF, and rrl's edge then stopped some draws with "timestep too small"
cinp inp 0 1p
vclk clk 0 {clkhold}

* The operating point with rrl high does not converge at the cold corners, so each case
* starts from the one with rrl low and reaches its own through 1 ms of transient. That
* time does not hold the leakage walk of a missing clock-loss reset, which the operating
* point would show as an integrator at a rail.
vrrl rrlgen 0 pwl(0 0 10u 0 10.005u {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save out ref rrl
tran 1u 1m
let out = v(out) - v(ref)
let last = out[length(out) - 1]
set held_high = "$&last"

alterparam clkhold=0
reset
tran 1u 1m
let out = v(out) - v(ref)
let last = out[length(out) - 1]
set held_low = "$&last"

* 1 mV in with the clock held low, so that a dead amplifier gives no figure
alterparam vin=1m
reset
tran 1u 1m
let out = v(out) - v(ref)
let last = out[length(out) - 1]
set stepped = "$&last"

* a plot of its own, so that the first figure is a column and not the scale
setplot new
let point = 0
let out_high = $held_high
let out_low = $held_low
let out_step = $stepped
wrdata stopped.dat out_high out_low out_step
.endc
.end
