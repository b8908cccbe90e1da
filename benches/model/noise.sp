firmchop model block: input noise density with the clock held high, white and flicker
.include header.spice
.include cells.spice
.include parents.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref dc 0 ac 1
rsrc src inp 1k noisy=0
vclk clk 0 {vdd}
vrrl rrl 0 0

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
noise v(out,ref) vsrc dec 10 1 1meg
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
