firmchop class-AB control cell: output quiescent current with the bias, mirror and summing branches of the amplifier in ideal or replica form
.include ../cells/class_ab_control.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* bias gates from one source unit and one sink unit of the bias cell at 3 uA each
xbiasp vbp vbp vdd vdd sg13_hv_pmos w=10u l=4u
ibiasp vbp 0 3u
xbiasn vbn vbn 0 0 sg13_hv_nmos w=27.5u l=10u ng=5
ibiasn vdd vbn 3u

* diode branch: mirror diode on c1, nmos cascode current out of c1n
xdiode c1 c1 vdd vdd sg13_hv_pmos w=32u l=2u ng=4
ic1n c1n 0 12u

* output branch: mirror output into gp, nmos cascode current out of gn
xmirror gp c1 vdd vdd sg13_hv_pmos w=32u l=2u ng=4
ign gn 0 12u

* output devices with out held at mid-supply
* Their difference current is fed back into gn in place of the amplifier's loop, so that the
* operating point settles with the two currents equal.
xop out gp vdd vdd sg13_hv_pmos w=160u l=2u ng=20
xon drain gn 0 0 sg13_hv_nmos w=40u l=2u ng=10
vsense out drain 0
vout out mid 0
floop 0 gn vout 10

* replica of the output nmos on c1n, which the copy holds at gn
xreplica replica c1n 0 0 sg13_hv_nmos w=40u l=2u ng=10
vreplica mid replica 0

xdut gp gn c1 c1n vbp vbn vdd 0 class_ab_control

.control
set num_threads=1
op
let iq_gn_ua = 1e6 * i(vsense)
let iq_c1n_ua = 1e6 * i(vreplica)
let iq_ua = iq_gn_ua * (abs(iq_gn_ua - 60) ge abs(iq_c1n_ua - 60)) + iq_c1n_ua * (abs(iq_gn_ua - 60) lt abs(iq_c1n_ua - 60))
let imbalance_ua = 1e6 * i(vout)
let gp_c1_mv = 1000 * (v(gp) - v(c1))
let gn_c1n_mv = 1000 * (v(gn) - v(c1n))
echo "iq_ua = $&iq_ua"
echo "iq_gn_ua = $&iq_gn_ua"
echo "iq_c1n_ua = $&iq_c1n_ua"
echo "imbalance_ua = $&imbalance_ua"
echo "gp_c1_mv = $&gp_c1_mv"
echo "gn_c1n_mv = $&gn_c1n_mv"
.endc
.end
