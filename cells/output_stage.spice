.subckt output_stage gp gn out vdd vss

xop out gp vdd vdd sg13_hv_pmos w=160u l=2u ng=20        ; 60 uA quiescent at mirror density, sources 150 uA at 150 mV
xon out gn vss vss sg13_hv_nmos w=40u l=2u ng=10         ; 60 uA quiescent, vgt about 0.3 V lifts gn for the cascode above the fold node

* miller capacitors, top plate on the gate nodes
* Each is drawn as four equal units, because the kit allows at most 5625 um2 of MIM in one device.
xccp1 gp out cap_cmim w=44.7u l=44.7u                    ; 12 pF in four units, gbw 2 MHz with gp and gn together
xccp2 gp out cap_cmim w=44.7u l=44.7u
xccp3 gp out cap_cmim w=44.7u l=44.7u
xccp4 gp out cap_cmim w=44.7u l=44.7u
xccn1 gn out cap_cmim w=44.7u l=44.7u                    ; 12 pF in four units
xccn2 gn out cap_cmim w=44.7u l=44.7u
xccn3 gn out cap_cmim w=44.7u l=44.7u
xccn4 gn out cap_cmim w=44.7u l=44.7u
.ends output_stage
