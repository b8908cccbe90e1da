firmchop model block: divider ratio, 100 mV across it
.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vout out ref 0.1
xdivider out fb ref 0 divider

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
op
let beta = (v(fb) - v(ref)) / (v(out) - v(ref))
wrdata divider.dat beta
.endc
.end
