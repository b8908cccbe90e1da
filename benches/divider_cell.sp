firmchop divider cell: gain from out to fb over ref, out 1 V above ref at mid-supply, fb unloaded
.include ../cells/divider.spice

vref ref 0 {vdd/2}
vout out ref 1

xdut out fb ref 0 divider

.control
set num_threads=1
op
let gain = (v(out) - v(ref)) / (v(fb) - v(ref))
echo "gain = $&gain"
let error_ppm = (gain - 100) * 1e4
echo "error_ppm = $&error_ppm"
.endc
.end
