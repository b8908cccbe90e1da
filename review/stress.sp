firmchop device stress: largest voltage across any device, and the gate and drain voltages of drivers, switches and output devices
.include ../cells/firmchop.spice

.param vin=30m period=5u

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k

vclk clkgen 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clkgen clk 100
* ripple loop held in reset through the operating point and the first period
vrrl rrlgen 0 pwl(0 0 {1.25*period} 0 {1.25*period+5n} {vdd})
rrrl rrlgen rrl 100

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 15u
wrdata stress_high.dat all
let driver = vecmax(v(xdut.xamp.xcore.xchfold.phase1))
let fold_switch = vecmax(v(xdut.xamp.xcore.xchfold.phase1) - v(xdut.xamp.xcore.f1))
let load_switch = vecmax(v(vdd) - v(xdut.xamp.xcore.xchload.phase2))
let input_switch = vecmax(v(xdut.xamp.xcore.xchin.phase1) - v(inp))
let out_n_gate = vecmax(v(xdut.xamp.gn))
let out_p_gate = vecmax(v(vdd) - v(xdut.xamp.gp))
let out_n_drain_high = vecmax(v(out))
echo "vgs_driver = $&driver"
echo "vgs_fold_switch = $&fold_switch"
echo "vsg_load_switch = $&load_switch"
echo "vgs_input_switch = $&input_switch"
echo "vgs_output_n_high = $&out_n_gate"
echo "vsg_output_p_high = $&out_p_gate"
echo "vds_output_n_high = $&out_n_drain_high"

alterparam vin=-30m
reset
tran 20n 15u
wrdata stress_low.dat all
let out_n_gate = vecmax(v(xdut.xamp.gn))
let out_p_gate = vecmax(v(vdd) - v(xdut.xamp.gp))
let out_p_drain_high = vecmax(v(vdd) - v(out))
echo "vgs_output_n_low = $&out_n_gate"
echo "vsg_output_p_low = $&out_p_gate"
echo "vsd_output_p_high = $&out_p_drain_high"
.endc
.end
