.subckt fingers d g s vss
X1 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X2 s g d vss sg13_lv_nmos ad=3p pd=12u as=5p ps=20u w=2u l=0.5u pre_layout=0
X3 d g s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=1u pre_layout=0
X4 d s g vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X5 d g s vss sg13_lv_pmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
Cw0 d vss 1f
.ends fingers
