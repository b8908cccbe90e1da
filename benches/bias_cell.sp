firmchop bias cell: unit sink copy after a supply ramp from zero, cascode gates from an operating point
.include ../cells/bias.spice

* the operating point takes the dc value, the transient the ramp
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})

xdut vbp vbn vcp vcn vdd 0 bias

* unit sink copy on vbn, drain held at 0.4 V
xsink sink vbn 0 0 sg13_hv_nmos w=27.5u l=10u ng=5
vsink sink 0 0.4

* unit source copy on vbp, drain held 0.4 V below vdd
xsource source vbp vdd vdd sg13_hv_pmos w=10u l=4u
vsource source vdd -0.4

.control
set num_threads=1
op
let vcp_drop = v(vdd) - v(vcp)
let source_ua = i(vsource) * 1e6
echo "vcn = $&v(vcn)"
echo "vcp_drop = $&vcp_drop"
echo "source_ua = $&source_ua"

* The start-up has to tip the core out of its dead state, which the operating point can skip.
tran 50n 20u
let sink_ua = -i(vsink) * 1e6
meas tran unit_ua find sink_ua at=20u
.endc
.end
