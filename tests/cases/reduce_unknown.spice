.subckt unknown a b vss
X1 a b vss nokit_res l=1u w=1u
.ends unknown
