firmchop model block: operating point with the clock held high, then low
.include header.spice
.include cells.spice
.include parents.spice

.param clkhold={vdd}

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
rsrc ref inp 1k
vclk clk 0 {clkhold}
vrrl rrl 0 0

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

op
let vout = v(out) - v(ref)
let vgp = v(xdut.xamp.gp)
let vgn = v(xdut.xamp.gn)
wrdata held_high.dat vout vgp vgn

alterparam clkhold=0
reset
op
let vout = v(out) - v(ref)
wrdata held_low.dat vout
.endc
.end
