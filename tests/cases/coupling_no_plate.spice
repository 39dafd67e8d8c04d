* coupling: the array's inner net alpha1_l is not in this netlist
.subckt biquad vin vcm out v1 vdd vss
X0 sum1 v1 cap_cmim l=4.635u w=4.635u
X1 sum2 out cap_cmim l=4.635u w=4.635u
Cw0 v1 sum2 1.2e-17
Cw1 out sum1 7e-17
.ends biquad
