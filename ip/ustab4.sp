.include biquad.sp
.include bias4.sp
.include phase_generator.sp
.include comparator.sp

.subckt ustab4 vin vcm vth iref clk rst_n mid out hit vdd vss
xbias iref vdd vss bias4
xphase clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd vss phase_generator

* two sections of the same drawn core, synchronously tuned
* mid is read by the second section at the end of ph2, where the first holds it settled
xcore1 vin vcm iref ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb mid v1_first vdd vss biquad
xcore2 mid vcm iref ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb out v1_second vdd vss biquad

xcomparator out vth phc hit vdd vss comparator
.ends ustab4
