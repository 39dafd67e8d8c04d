.subckt garbled a b vss
X1 a b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
Cw0 a vss 1f
.ends garbled
