.subckt sample a b vdd vss
xlong a b vss vss sg13_hv_nmos w=4u l=0.6u
xshort a b vss vss sg13_hv_nmos w=4u l=0.45u
xshortp a b vdd vdd sg13_hv_pmos w=4u
+ l=0.4u
xcopy a b vss vss sg13_hv_nmos w=4u l=1u m=2
.ends
