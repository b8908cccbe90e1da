firmchop noise contributions at 200 kHz, clock held high
.include ../cells/firmchop.spice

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
noise v(out,ref) vsrc lin 1 200k 200k 1
setplot noise1
print all > noise_devices.txt
.endc
.end
