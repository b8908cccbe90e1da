firmchop common-mode range: reference and source swept together, clock held high, saturation margins
.include ../cells/firmchop.spice

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
rsrc src inp 1k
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
save out ref vdd
save @n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vds] @n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vdss]
save @n.xdut.xamp.xcore.xstage.xpa1.nsg13_hv_pmos[vds] @n.xdut.xamp.xcore.xstage.xpa1.nsg13_hv_pmos[vdss]
save @n.xdut.xamp.xcore.xstage.xpb1.nsg13_hv_pmos[vds] @n.xdut.xamp.xcore.xstage.xpb1.nsg13_hv_pmos[vdss]
op
let top = v(vdd)
dc vref 0 $&top 0.02
let vcm = v(ref)
let tail = abs(@n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vdss]
let pair_a = abs(@n.xdut.xamp.xcore.xstage.xpa1.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xpa1.nsg13_hv_pmos[vdss]
let pair_b = abs(@n.xdut.xamp.xcore.xstage.xpb1.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xpb1.nsg13_hv_pmos[vdss]
let vout = v(out) - v(ref)
wrdata common_mode.dat vcm vdd tail pair_a pair_b vout
.endc
.end
