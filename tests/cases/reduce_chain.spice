.subckt chain a b vss
X1 a n1 vss rsil l=30u w=0.5u
X2 n1 b vss rsil l=10u w=0.5u
Cw0 n1 vss 2f
Cw1 a b 0.5f
X3 b vss cap_cmim l=4.635u w=4.635u
.ends chain
