* coupling: sum2 is not in this netlist
.subckt biquad vin vcm out v1 vdd vss
X0 sum1 v1 cap_cmim l=4.635u w=4.635u
Cw0 out sum1 7e-17
Cw1 v1 vss 4e-15
.ends biquad
