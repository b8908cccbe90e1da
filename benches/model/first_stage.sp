firmchop model block: first stage transconductance and output conductance, clock held high
.include header.spice
.include cells.spice
.include operating.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vin src ref dc 0 ac 1
rsrc src inp 1k
vclk clk 0 {vdd}

* opamp without its output devices: gp and gn held at the amplifier's operating point
xbias vbp vbn vcp vcn vdd 0 bias
xchin inp ref gb ga clk vdd 0 chopper
xchfold f1 f2 s1 s2 clk vdd 0 chopper
xchload m1 m2 t1 t2 clk vdd 0 chopper
xstage ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd 0 input_stage
xcontrol gp gn c1 c1n vbp vbn vdd 0 class_ab_control
xripple ref ref f1 f2 gp gn clk 0 vbp vbn vcn vdd 0 ripple_loop
vgp gp 0 dc {vgp} ac 0
vgn gn 0 dc {vgn} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* current that the stage drives into gp and gn, per volt at the input
ac dec 5 1 10
let current = i(vgp) + i(vgn)
let transfer_re = real(current)
let transfer_im = imag(current)
wrdata gm1.dat transfer_re transfer_im

* current per volt on gp and gn together, input quiet
alter vin acmag=0
alter vgp acmag=1
alter vgn acmag=1
ac dec 5 1 10
let current = i(vgp) + i(vgn)
let transfer_re = real(current)
let transfer_im = imag(current)
wrdata go1.dat transfer_re transfer_im
.endc
.end
