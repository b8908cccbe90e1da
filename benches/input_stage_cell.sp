firmchop input stage cell: first-stage dc gain in the closed amplifier, clock held high
.include ../cells/firmchop.spice

.param vin=0

vdd vdd 0 {vdd}
vref ref 0 {vdd/2}
vsrc src ref {vin}
rsrc src inp 1k
vclk clkgen 0 {vdd}
rclk clkgen clk 100
vrrl rrl 0 0

xdut inp ref out clk rrl vdd 0 firmchop

rload out ref 10k
cload out ref 50p

.control
set num_threads=1

* The input of the first stage moves by tens of nV, so the operating points are
* solved far below the transient tolerances.
option reltol=1e-6 vntol=1e-8 abstol=1e-12
op
let gp0 = v(xdut.xamp.gp)
let input0 = v(xdut.xamp.xcore.ga) - v(xdut.xamp.xcore.gb)
set gp0 = "$&gp0"
set input0 = "$&input0"
alterparam vin=1m
reset
op
let delta_gp = v(xdut.xamp.gp) - $gp0
let delta_input = v(xdut.xamp.xcore.ga) - v(xdut.xamp.xcore.gb) - $input0
let gain_db = db(abs(delta_gp / delta_input))
echo "gain_db = $&gain_db"
let delta_input_uv = delta_input * 1e6
echo "delta_input_uv = $&delta_input_uv"
.endc
.end
