firmchop loop check: loop broken at fb behind a buffer, clock held high then low
.include ../cells/firmchop.spice

.param clkhold={vdd}

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
rsrc src inp 1k
vclk clk 0 {clkhold}
vrrl rrl 0 0

* the divider tap drives the amplifier's inverting input through the injection source
xamp inp fbin out ref clk rrl vdd 0 opamp
xdivider out fb ref 0 divider
efb fbx 0 fb 0 1
vinj fbin fbx dc 0 ac 1

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

ac dec 20 10 1g
let loopgain = -v(fb)/v(fbin)
let mag = mag(loopgain)
let phase = cph(loopgain)*180/pi
wrdata loop_high.dat mag phase

alterparam clkhold=0
reset
ac dec 20 10 1g
let loopgain = -v(fb)/v(fbin)
let mag = mag(loopgain)
let phase = cph(loopgain)*180/pi
wrdata loop_low.dat mag phase
.endc
.end
