.subckt class_ab_control gp gn c1 c1n vbp vbn vdd vss

* floating pair between gp and gn
* The pair, its copy and xrn2 and xrp2 have two fingers each, so that they can be drawn
* interleaved about one centroid.
xcn gp vrn gn vss sg13_hv_nmos w=4u l=1u ng=2            ; 6 uA, matches xrn2
xcp gn vrp gp vdd sg13_hv_pmos w=10u l=1u ng=2           ; 6 uA, matches xrp2

* copy between c1 and c1n, keeps the diode branch at gp and gn
xcn_copy c1 vrn c1n vss sg13_hv_nmos w=4u l=1u ng=2
xcp_copy c1n vrp c1 vdd sg13_hv_pmos w=10u l=1u ng=2

* nmos stack: vgs(out n) + vgs(xcn) = vgs(xrn1) + vgs(xrn2)
xsrcn vrn vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2       ; 6 uA, 2 units
xrn2 vrn vrn xn vss sg13_hv_nmos w=4u l=1u ng=2
xrn1 xn xn vss vss sg13_hv_nmos w=4u l=2u                ; one finger of the output nmos, iq ratio 10

* pmos stack: vsg(out p) + vsg(xcp) = vsg(xrp1) + vsg(xrp2)
xsrcp vrp vbn vss vss sg13_hv_nmos w=55u l=10u ng=10       ; 6 uA, 2 units
xrp2 vrp vrp xp vdd sg13_hv_pmos w=10u l=1u ng=2
xrp1 xp xp vdd vdd sg13_hv_pmos w=16u l=2u ng=2          ; two fingers of the output pmos, iq ratio 10
.ends class_ab_control
