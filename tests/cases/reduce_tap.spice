.subckt tap a b g vss
X1 a n1 vss rsil l=30u w=0.5u
X2 n1 b vss rsil l=10u w=0.5u
X3 n1 g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.5u
Cw0 n1 vss 2f
.ends tap
