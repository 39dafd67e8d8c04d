.include biquad.sp
.include bias.sp
.include phase_generator.sp
.include comparator.sp

.subckt ustab vin vcm vth iref clk rst_n out hit vdd vss
xbias iref vdd vss bias
xphase clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd vss phase_generator
xcore vin vcm iref ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb out v1 vdd vss biquad
xcomparator out vth phc hit vdd vss comparator

.ends ustab
