.subckt long a b vss
X1 n2 n1 vss rsil l=50u w=0.5u
X2 a n1 vss rsil l=50u w=0.5u
X3 n2 n3 vss rsil l=50u w=0.5u
X4 b n3 vss rsil l=50u w=0.5u
Cw0 n1 vss 1f
Cw1 n2 vss 2f
Cw2 n3 vss 4f
Cw3 n1 n3 8f
Rfloat0 body 0 1e15
Cw4 body n2 16f
.ends long
