firmchop ripple loop in reset: output and integrator at the operating point, clock held low, rrl low
.include ../cells/firmchop.spice

.param period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref 0
rsrc src inp 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
op
* held_uv over the nominal gain, where the offset bench divides by the measured step gain
let held = (v(out) - v(ref)) / 100 * 1e6
echo "held_uv = $&held"
let vos = (v(xdut.xamp.xcore.xripple.vi) - v(ref)) * 1e6
echo "vos_int_uv = $&vos"
let pair = (@n.xdut.xamp.xcore.xripple.xia.nsg13_hv_pmos[vth] - @n.xdut.xamp.xcore.xripple.xib.nsg13_hv_pmos[vth]) * 1e6
echo "pair_vth_uv = $&pair"
let shift = (@n.xdut.xamp.xcore.xripple.xia.nsg13_hv_pmos[delvto] - @n.xdut.xamp.xcore.xripple.xib.nsg13_hv_pmos[delvto]) * 1e6
echo "pair_delvto_uv = $&shift"
let rst = v(xdut.xamp.xcore.xripple.rst)
echo "rst_v = $&rst"
.endc
.end
