.subckt bias vbp vbn vcp vcn vdd vss
* junction areas are left at 0, so the models compute them from w and ng

* beta multiplier
xmp1 core core vdd vdd sg13_hv_pmos w=40u l=1u ng=4 ; length and density of the input pair at 6 uA
xmp2 vbn core degen degen sg13_hv_pmos w=160u l=1u ng=16 ; four times xmp1, own well
xrcore vdd degen vss rppd w=1u l=55u b=0 ; one unit, sets gm of xmp1
xmn1 core vbn vss vss sg13_hv_nmos w=55u l=10u ng=10 ; two sink units
xmn2 vbn vbn vss vss sg13_hv_nmos w=55u l=10u ng=10 ; two sink units

* pmos source gate
xmn3 vbp vbn vss vss sg13_hv_nmos w=55u l=10u ng=10 ; two sink units, 6 uA
xmp3 vbp vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ; two source units

* nmos cascode gate
* I*R alone rises too fast with temperature for a cascode drain as low as 0.7 V at
* 125 C, so the xrdiode chain mixes in part of the diode voltage, which falls with it.
xmp4 vcn vbp vdd vdd sg13_hv_pmos w=10u l=4u ; one source unit, 3 uA
xmn4 vcn vcn fold vss sg13_hv_nmos w=50u l=4u ng=10 ; current density of the cascodes
xrfold1 fold fold1 vss rppd w=1u l=55u b=0 ; six units, fold near 0.41 V at tt
xrfold2 fold1 fold2 vss rppd w=1u l=55u b=0
xrfold3 fold2 fold3 vss rppd w=1u l=55u b=0
xrfold4 fold3 fold4 vss rppd w=1u l=55u b=0
xrfold5 fold4 fold5 vss rppd w=1u l=55u b=0
xrfold6 fold5 vss vss rppd w=1u l=55u b=0
xmp6 diode vbp vdd vdd sg13_hv_pmos w=20u l=4u ng=2 ; two source units
xmn6 diode diode vss vss sg13_hv_nmos w=55u l=10u ng=10 ; two sink units
xrdiode1 diode diode1 vss rppd w=1u l=55u b=0 ; ten units, diode share about 0.38
xrdiode2 diode1 diode2 vss rppd w=1u l=55u b=0
xrdiode3 diode2 diode3 vss rppd w=1u l=55u b=0
xrdiode4 diode3 diode4 vss rppd w=1u l=55u b=0
xrdiode5 diode4 diode5 vss rppd w=1u l=55u b=0
xrdiode6 diode5 diode6 vss rppd w=1u l=55u b=0
xrdiode7 diode6 diode7 vss rppd w=1u l=55u b=0
xrdiode8 diode7 diode8 vss rppd w=1u l=55u b=0
xrdiode9 diode8 diode9 vss rppd w=1u l=55u b=0
xrdiode10 diode9 fold vss rppd w=1u l=55u b=0

* pmos cascode gate
xmn5 vcp vbn vss vss sg13_hv_nmos w=27.5u l=10u ng=5 ; one sink unit, 3 uA
xmp5 vcp vcp mirror vdd sg13_hv_pmos w=20u l=2u ng=2 ; current density of the cascodes, well at vdd as theirs
xrmirror1 vdd mirror1 vss rppd w=1u l=55u b=0 ; eight units, mirror near vdd - 0.35 V at tt
xrmirror2 mirror1 mirror2 vss rppd w=1u l=55u b=0
xrmirror3 mirror2 mirror3 vss rppd w=1u l=55u b=0
xrmirror4 mirror3 mirror4 vss rppd w=1u l=55u b=0
xrmirror5 mirror4 mirror5 vss rppd w=1u l=55u b=0
xrmirror6 mirror5 mirror6 vss rppd w=1u l=55u b=0
xrmirror7 mirror6 mirror7 vss rppd w=1u l=55u b=0
xrmirror8 mirror7 mirror vss rppd w=1u l=55u b=0

* start-up
* The pull-up stays on and draws 0.1 to 0.4 uA. A latch in its place can be set by
* leakage early in a slow supply ramp at 125 C, and then it never injects.
xmpull1 pull1 vcn vdd vdd sg13_hv_pmos w=0.3u l=10u ; weak, six in series
xmpull2 pull2 vcn pull1 vdd sg13_hv_pmos w=0.3u l=10u
xmpull3 pull3 vcn pull2 vdd sg13_hv_pmos w=0.3u l=10u
xmpull4 pull4 vcn pull3 vdd sg13_hv_pmos w=0.3u l=10u
xmpull5 pull5 vcn pull4 vdd sg13_hv_pmos w=0.3u l=10u
xmpull6 kick vcn pull5 vdd sg13_hv_pmos w=0.3u l=10u
xmsense kick vbn vss vss sg13_hv_nmos w=55u l=10u ng=10 ; two sink units, far above the pull-up
xmstart core kick vbn vss sg13_hv_nmos w=2u l=1u ; only has to tip the core

* decoupling
xcvbn vbn vss cap_cmim w=36u l=36u ; 1.9 pF
xcvcn vcn vss cap_cmim w=52u l=52u ; 4 pF against the cascode gate-source charge
xcvbp vbp vdd cap_cmim w=36u l=36u ; 1.9 pF
xcvcp vcp vdd cap_cmim w=52u l=52u ; 4 pF against the cascode gate-source charge

.ends bias
