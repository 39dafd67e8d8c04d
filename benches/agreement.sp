Ustab short ring-down of the biquad with its bias, phases and comparator load, for the model agreement
.include ../ip/biquad.sp
.include ../ip/bias.sp
.include ../ip/phase_generator.sp
.include ../ip/comparator.sp

* A burst of two f0 periods at 0.3 V rings the filter up about twenty times as far as the ring-down
* bench's one-cycle kick, so the same relative accuracy comes at a looser tolerance. trtol stays at
* ngspice's default, because at trtol 200 the clear latch was set again 61 ns after a falling clk edge
* near the end of the run at tt.
.options reltol=5e-6 vntol=5e-8

* the supplies start at their full value with rst_n low, and the clear opens at 1.5 periods; the
* burst starts and ends in the middle of ph1, on zero crossings of the tone
.param period=5u burst=0.3 release_request={0.75*period} burst_start={1.75*period}
+ burst_stop={41.75*period} stop={83*period}

* supplies and references
vdd vdd 0 {vdd}
viref_supply iref_supply 0 {vdd}
iref iref_supply iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vth_source vth_source 0 {vdd/2+0.03}
rth vth_source vth 10k

* clock and reset
vclk clk_source 0 pulse(0 {vdd} 0 5n 5n {period/2-5n} {period})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 {release_request} 0 {release_request+5n} {vdd})
rrst rst_source rst_n 1k

* burst
* the second source cancels the first from burst_stop on, a whole number of periods later
vburst_on burst_on 0 sin({vdd/2} {burst} {1/(20*period)} {burst_start})
vburst_off vin_source burst_on sin(0 {-burst} {1/(20*period)} {burst_stop})
rin vin_source vin 1k

* circuit
xbias iref vdd 0 bias
xphase clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd 0 phase_generator
xcore vin vcm iref ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb clr clrb clrd clrdb out v1 vdd 0 biquad
xcomparator out vth phc hit vdd 0 comparator
cload out 0 0.5p

.tran 100n {stop}
.save v(clk) v(clr) v(vin_source) v(out) v(v1)
.control
run
set wr_singlescale
set wr_vecnames
wrdata agreement.txt v(clk) v(clr) v(vin_source) v(out) v(v1)
.endc
.end
