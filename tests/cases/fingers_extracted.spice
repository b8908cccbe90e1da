* pair, extracted by Magic
.subckt pair d1 d2 g s b
X0 d1 g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
X1 s g d1 b sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.6u pre_layout=0
X2 d2 g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.6u pre_layout=0
X3 b b b b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.6u pre_layout=0
X4 b b b b sg13_hv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.6u pre_layout=0
X5 d1 g s b sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1.2u pre_layout=0
X6 d1 g s b sg13_hv_pmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.6u pre_layout=0
Cw0 d1 s 1.5e-16
.ends pair
