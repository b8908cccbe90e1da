firmchop headroom: vds minus vdsat of tail, sinks, mirror and cascodes, clock held high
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
op
let tail = abs(@n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xtail.nsg13_hv_pmos[vdss]
echo "margin_tail = $&tail"
let sink1 = abs(@n.xdut.xamp.xcore.xstage.xsink1.nsg13_hv_nmos[vds]) - @n.xdut.xamp.xcore.xstage.xsink1.nsg13_hv_nmos[vdss]
echo "margin_sink1 = $&sink1"
let sink2 = abs(@n.xdut.xamp.xcore.xstage.xsink2.nsg13_hv_nmos[vds]) - @n.xdut.xamp.xcore.xstage.xsink2.nsg13_hv_nmos[vdss]
echo "margin_sink2 = $&sink2"
let ncas1 = abs(@n.xdut.xamp.xcore.xstage.xncas1.nsg13_hv_nmos[vds]) - @n.xdut.xamp.xcore.xstage.xncas1.nsg13_hv_nmos[vdss]
echo "margin_ncas1 = $&ncas1"
let ncas2 = abs(@n.xdut.xamp.xcore.xstage.xncas2.nsg13_hv_nmos[vds]) - @n.xdut.xamp.xcore.xstage.xncas2.nsg13_hv_nmos[vdss]
echo "margin_ncas2 = $&ncas2"
let mir1 = abs(@n.xdut.xamp.xcore.xstage.xmir1.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xmir1.nsg13_hv_pmos[vdss]
echo "margin_mir1 = $&mir1"
let mir2 = abs(@n.xdut.xamp.xcore.xstage.xmir2.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xmir2.nsg13_hv_pmos[vdss]
echo "margin_mir2 = $&mir2"
let pcas1 = abs(@n.xdut.xamp.xcore.xstage.xpcas1.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xpcas1.nsg13_hv_pmos[vdss]
echo "margin_pcas1 = $&pcas1"
let pcas2 = abs(@n.xdut.xamp.xcore.xstage.xpcas2.nsg13_hv_pmos[vds]) - @n.xdut.xamp.xcore.xstage.xpcas2.nsg13_hv_pmos[vdss]
echo "margin_pcas2 = $&pcas2"
let balance_mv = (v(xdut.xamp.gp) - v(xdut.xamp.c1)) * 1e3
echo "gp_minus_c1_mv = $&balance_mv"
let balance_mv = (v(xdut.xamp.gn) - v(xdut.xamp.c1n)) * 1e3
echo "gn_minus_c1n_mv = $&balance_mv"
let gm1 = 2 * @n.xdut.xamp.xcore.xstage.xpa1.nsg13_hv_pmos[gm] * 1e6
echo "gm1_us = $&gm1"
let iq = abs(@n.xdut.xamp.xoutput.xon.nsg13_hv_nmos[ids]) * 1e6
echo "output_iq_ua = $&iq"
.endc
.end
