firmchop model block: output stage gain, pole, miller capacitance and limits into 10 kOhm and 50 pF
.include header.spice
.include cells.spice
.include operating.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}

* gain and pole: gp and gn driven together from the operating point
vgp gp 0 dc {vgp} ac 1
vgn gn 0 dc {vgn} ac 1
xgain gp gn out vdd 0 output_stage
rload out ref 10k
cload out ref 50p

* miller capacitance: the output driven, gp and gn held
vcgp cgp 0 {vgp}
vcgn cgn 0 {vgn}
vcout cout 0 dc {vdd/2} ac 1
xmiller cgp cgn cout vdd 0 output_stage

* limits: gates at either rail
xhigh 0 0 outhigh vdd 0 output_stage
rhigh outhigh ref 10k
xlow vdd vdd outlow vdd 0 output_stage
rlow outlow ref 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

op
let out_high = v(outhigh)
let out_low = v(outlow)
wrdata limits.dat out_high out_low

ac dec 20 10 100meg
let gain_re = real(v(out))
let gain_im = imag(v(out))
let miller_im = imag(i(vcgp) + i(vcgn))
wrdata output_stage.dat gain_re gain_im miller_im
.endc
.end
