Ustab rejecting a tone of equal amplitude at f0/2, released from its clear at the tone's peak
.include ../ip/ustab.sp

* ngspice's own truncation bound (trtol 7): on the extracted core a looser one (50) let the run stop
* with a time step too small at iref, or flip the clear latch on a phase edge, at ss_cold. With OTA1 on
* its 0.25 pF Miller capacitor the configuration's reltol of 1e-4 did both (ss_cold and ff_hot), so
* reject runs at the chain's 1e-5.
.options reltol=1e-5 vntol=1e-7

* the clear opens on the falling clk edge at 8.5 periods (42.5 us), where the 5 kHz tone peaks
.param period=5u release_request={7.75*period} amplitude=0.1 peak_phase=13.5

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

* tone present from the start, then 150 cycles after the release
vin_source vin_source 0 sin({vdd/2} {amplitude} {1/(40*period)} 0 0 {peak_phase})
rin vin_source vin 1k

xdut vin vcm vth iref clk rst_n out hit vdd 0 ustab
cload out 0 0.5p

.tran 100n {159*period}
.save v(clk) v(xdut.clr) v(hit) v(out) v(vin_source)
.control
run
set wr_singlescale
set wr_vecnames
wrdata reject.txt v(clk) v(xdut.clr) v(hit) v(out) v(vin_source)
.endc
.end
