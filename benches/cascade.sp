Ustab4 cascade after a short burst, for the second section's poles and the comparator on out
.include ../ip/ustab4.sp

* out's samples are a few mV, and reltol sets how well the fit reads them. trtol 200 stopped the run at
* ss_cold with a time step too small at iref once OTA1 had its 0.25 pF Miller capacitor; trtol 50
* read the fit as ngspice's own bound does (Q 49.3 against 48.9 at tt) in 0.64 of its CPU time.
.options reltol=1.25e-6 vntol=1.25e-8 trtol=50

* the supplies start at their full value with rst_n low, and the clear opens at 1.5 periods; the
* burst starts and ends in the middle of ph1, on zero crossings of the tone
* vth sits 5 mV above vcm. mid passes it in the burst's first f0 period and out some 60 to 100 cycles
* after the burst starts. A hit after the burst runs on to fit_end, the end of the cycles that the
* identification reads; a hit inside the burst cannot come from out, which is then under 2 mV, and
* ends the run two cycles later.
.param period=5u burst=0.3 threshold=0.005 release_request={0.75*period} burst_start={1.75*period}
+ burst_stop={41.75*period} fit_end={103*period} stop={200*period}

* supplies and references
vdd vdd 0 {vdd}
viref_supply iref_supply 0 {vdd}
iref iref_supply iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vth_source vth_source 0 {vdd/2+threshold}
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

* time in us, for the end of the run
vtimer timer 0 pwl(0 0 1 1e6)
rtimer timer 0 1meg

xdut vin vcm vth iref clk rst_n mid out hit vdd 0 ustab4

* start of the operating point
* The clear holds each amplifier's output at its offset. Started elsewhere, gmin and source stepping
* found no operating point at ss_cold once C_A was cleared through its resistor.
.nodeset v(mid)={vdd/2} v(out)={vdd/2} v(xdut.v1_first)={vdd/2} v(xdut.v1_second)={vdd/2}
cmid mid 0 0.5p
cload out 0 0.5p

.tran 100n {stop}
.save v(clk) v(xdut.clr) v(hit) v(vin_source) v(vcm) v(vth) v(mid) v(out) v(timer) i(vdd)
.control

* run to the first hit after the burst starts, or to the end
* A decision right at the trip point can flip hit for a few ns and back, so a rise of hit counts
* only if hit is still high 1 us later. The loop never resumes a finished run, because resume then
* starts a new one, whose vectors hide the loop's own (at ss_cold the loop went on that way for 29
* CPU-minutes).
let finish = 1e-3 - 1n
stop when v(timer) > 8.75
run
let latched = 0
let tries = 0
while latched < 0.5
  delete all
  stop when v(hit) > 0.5
  resume
  let rise = time[length(time) - 1]
  let tries = tries + 1
  if rise > finish
    let latched = 1
  else
    let check = 1e6 * (rise + 1u)
    delete all
    stop when v(timer) > $&check
    resume
    let latched = v(hit)[length(v(hit)) - 1] > 0.5
    if time[length(time) - 1] > finish
      let latched = 1
    end
  end
  if tries > 40
    let latched = 1
  end
end

* then two more cycles, and after a hit past the burst at least to fit_end
let now = time[length(time) - 1]
if now < finish
  let target = 1e6 * (now + 10u)
  let least = 1e6 * 103 * 5u
  if now > 41.75 * 5u
    if target < least
      let target = least
    end
  end
  delete all
  stop when v(timer) > $&target
  resume
end

rusage everything
set wr_singlescale
set wr_vecnames
wrdata cascade.txt v(clk) v(xdut.clr) v(hit) v(vin_source) v(vcm) v(vth) v(mid) v(out) i(vdd)
.endc
.end
