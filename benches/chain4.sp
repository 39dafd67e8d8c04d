Ustab4 detecting a tone at f0 on transistors, both sections extracted
.include ../ip/ustab4.sp

* the chain bench's tolerance, which held the clear latch through the phase edges at every corner
.options reltol=1e-5 vntol=1e-7

.param period=5u release_request={7.75*period} tone_start={48.5*period} amplitude=0.1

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

* 40 quiet cycles after the clear opens, then the tone
vin_source vin_source 0 sin({vdd/2} {amplitude} {1/(20*period)} {tone_start})
rin vin_source vin 1k
vmark mark 0 pwl(0 0 {tone_start} 0 {tone_start+1n} 1)
rmark mark 0 1meg

* time in us, for the end of the run
vtimer timer 0 pwl(0 0 1 1e6)
rtimer timer 0 1meg

xdut vin vcm vth iref clk rst_n mid out hit vdd 0 ustab4
cmid mid 0 0.5p
cload out 0 0.5p

* at most 640 cycles of the tone
.tran 100n {688.5*period}
.save v(clk) v(xdut.clr) v(hit) v(mark) v(timer) v(vin) v(vth) v(mid) v(out) i(vdd)
.control

* run to the first hit after the tone starts
* A decision right at the trip point can flip hit for a few ns and back, so a rise of hit counts
* only if hit is still high 1 us later. The loop never resumes a finished run, because resume then
* starts a new one, whose vectors hide the loop's own (at ss_cold the loop went on that way for 29
* CPU-minutes).
let finish = 3.4425e-3 - 1n
stop when v(mark) > 0.5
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

* then two more cycles, and at least the 100 cycles of tone that power is read over
let now = time[length(time) - 1]
let target = 1e6 * (now + 10u)
let least = 1e6 * (48.5 * 5u + 100 * 5u + 1u)
if target < least
  let target = least
end
if now < finish
  delete all
  stop when v(timer) > $&target
  resume
end

rusage everything
set wr_singlescale
set wr_vecnames
wrdata chain4.txt v(clk) v(xdut.clr) v(hit) v(mark) v(vin) v(vth) v(mid) v(out) i(vdd)
.endc
.end
