.subckt output_stage gp gn out vdd vss

xop out gp vdd vdd sg13_hv_pmos w=160u l=2u ng=20        ; 60 uA quiescent at mirror density, sources 150 uA at 150 mV
xon out gn vss vss sg13_hv_nmos w=40u l=2u ng=10         ; 60 uA quiescent, vgt about 0.3 V lifts gn for the cascode above the fold node

* miller capacitors, top plate on the gate nodes
xccp gp out cap_cmim w=89.4u l=89.4u                     ; 12 pF, gbw 2 MHz with gp and gn together
xccn gn out cap_cmim w=89.4u l=89.4u                     ; 12 pF

* estimated wire loads
cw_out out vss 100f
.ends output_stage
