.include ota.sp
.include sc_array.sp

.subckt biquad vin vcm vbn ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb out v1 vdd vss

* first integrator, onto c_a
xota1 vcm sum1 v1 vbn vdd vss ota1

* second integrator, onto c_b
xota2 vcm sum2 out vbn vdd vss ota

xarray vin vcm v1 out sum1 sum2 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb vdd vss sc_array
.ends biquad
