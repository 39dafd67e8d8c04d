* coupling known answer: v1 to sum2 is 12 + 30 + 0.5 aF, out to sum1 is 70 aF, alpha1's driven plate to sum1 is 25 aF
.subckt biquad vin vcm out v1 vdd vss
X0 sum1 v1 cap_cmim l=4.635u w=4.635u
X1 sum2 out cap_cmim l=4.635u w=4.635u
Cw0 v1 sum2 1.2e-17
Cw1 sum2 v1 0.03f
Cw2 V1 SUM2 0.5a
Cw3 out sum1 7e-17
Cw4 v1 vss 4e-15
Cw5 sum2 vcm 2e-15
Cw6 out xarray_sum1 9e-15
Cw7 sum1 xarray_out 8e-15
Cw9 xarray_alpha1_l sum1 25e-18
Cw10 xarray_alpha1_l out 2e-15
Cw8 sum1
+ vss 3e-15
.ends biquad
