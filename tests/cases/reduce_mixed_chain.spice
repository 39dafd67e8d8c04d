.subckt mixed a b c vss
X1 a n1 vss rhigh l=60u w=0.5u b=0
X2 n1 n2 vss rhigh l=60u w=0.5u b=0
X3 n2 b vss rhigh l=60u w=0.5u b=0
X4 b n3 vss rsil l=20u w=0.5u b=0
X5 n3 c vss rhigh l=60u w=0.5u b=0
Cw0 n1 vss 1f
Cw1 n2 vss 3f
.ends mixed
