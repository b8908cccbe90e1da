.subckt input_stage ga gb f1 f2 s1 s2 m1 m2 t1 t2 c1 c1n gp gn vbp vbn vcp vcn vdd vss

* tail on vbp
xtail tail vbp vdd vdd sg13_hv_pmos w=160u l=4u ng=16   ; 48 uA, l=4u for output resistance

* input pair as a common-centroid quad, bulk on the tail to drop body effect
xpa1 f1 ga tail tail sg13_hv_pmos w=80u l=1u ng=8        ; 24 uA a side, gm/id about 14, gm1 345 uS at tt
xpa2 f1 ga tail tail sg13_hv_pmos w=80u l=1u ng=8
xpb1 f2 gb tail tail sg13_hv_pmos w=80u l=1u ng=8
xpb2 f2 gb tail tail sg13_hv_pmos w=80u l=1u ng=8

* sinks on vbn
xsink1 f1 vbn vss vss sg13_hv_nmos w=346.5u l=10u ng=63 ; 12.6 units, l=10u for gds at the fold node, 3465 um2
xsink2 f2 vbn vss vss sg13_hv_nmos w=346.5u l=10u ng=63

* nmos cascodes after the fold chopper
xncas1 c1n vcn s1 vss sg13_hv_nmos w=200u l=4u ng=20     ; 800 um2 and high gm/id, vt mismatch is not chopped
xncas2 gn vcn s2 vss sg13_hv_nmos w=200u l=4u ng=20

* mirror, gate on the diode branch
xmir1 m1 c1 vdd vdd sg13_hv_pmos w=32u l=2u ng=4         ; 12 uA, output pmos density, l=2u for gds and matching
xmir2 m2 c1 vdd vdd sg13_hv_pmos w=32u l=2u ng=4

* pmos cascodes after the load chopper
xpcas1 c1 vcp t1 vdd sg13_hv_pmos w=80u l=2u ng=8        ; 160 um2, vt mismatch is not chopped
xpcas2 gp vcp t2 vdd sg13_hv_pmos w=80u l=2u ng=8
.ends input_stage
