firmchop chopper cell: 1 mV differential at mid-supply through 1 kOhm, clock held high then low
.include ../cells/chopper.spice

.param clkhold={vdd} vdiff=1m

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
va sa cm {vdiff/2}
vb sb cm {-vdiff/2}
rsa sa a 1k
rsb sb b 1k
vclk clkgen 0 {clkhold}
rclk clkgen ck 100

xdut a b ya yb ck vdd 0 chopper

* load: both sides of the input pair, its tail fed from the bench
xloadb fb ya tail tail sg13_hv_pmos w=160u l=1u ng=16
xloada fa yb tail tail sg13_hv_pmos w=160u l=1u ng=16
itail vdd tail 48u
vfa fa 0 0.4
vfb fb 0 0.4

.control
set num_threads=1
op
let straight = (v(ya) - v(yb)) / (v(a) - v(b))
set straight = "$&straight"
alterparam clkhold=0
reset
op
let crossed = -(v(ya) - v(yb)) / (v(a) - v(b))
let straight = $straight
let gain = straight * (straight le crossed) + crossed * (straight gt crossed)
echo "gain = $&gain"
echo "gain_high = $&straight"
echo "gain_low = $&crossed"
.endc
.end
