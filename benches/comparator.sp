comparator trip point and resolve time, clocked by the phase generator
.include ../ip/comparator.sp
.include ../ip/phase_generator.sp

.param offset=0 step=0 release_at=0.25u
.csparam half={vdd/2}

* supplies
vgenerator vddgenerator 0 {vdd}
vcomparator vddcomparator 0 {vdd}
vsignal signal 0 {vdd/2}

* clock and reset
* phc first rises near 3.1 us after a full ph1 of precharge, and the clear opens at 3.0 us
vclock clocksource 0 pulse(0 {vdd} 0.5u 5n 5n 2.495u 5u)
rclock clocksource clk 1k
vreset resetsource 0 pwl(0 0 {release_at} 0 {release_at+5n} {vdd})
rreset resetsource rst_n 1k

xgenerator clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vddgenerator 0 phase_generator

* line loads of the switch array
* Each line carries the gates of its switches in ip/sc_array.sp, drawn here as one device of the
* same total width with its channel at vcm, and the array's 10 fF wire estimate.
xgatesph1 signal ph1 signal 0 sg13_lv_nmos w=2u l=0.5u ng=4
xgatesph2 signal ph2 signal 0 sg13_lv_nmos w=2u l=0.5u ng=4
xgatesph1e signal ph1e signal 0 sg13_lv_nmos w=2u l=0.5u ng=4
xgatesph2e signal ph2e signal 0 sg13_lv_nmos w=2u l=0.5u ng=4
xgatesph1b signal ph1b signal vddgenerator sg13_lv_pmos w=4u l=0.5u ng=4
xgatesph2b signal ph2b signal vddgenerator sg13_lv_pmos w=4u l=0.5u ng=4
xgatesph1eb signal ph1eb signal signal sg13_lv_pmos w=2.2u l=0.5u ng=4
xgatesph2eb signal ph2eb signal signal sg13_lv_pmos w=2.2u l=0.5u ng=4
xgatesclrn signal clr signal 0 sg13_lv_nmos w=2u l=0.5u ng=4
xgatesclrp signal clr signal vddgenerator sg13_lv_pmos w=2u l=0.5u ng=2
xgatesclrbn signal clrb signal 0 sg13_lv_nmos w=1u l=0.5u ng=2
xgatesclrbp signal clrb signal vddgenerator sg13_lv_pmos w=2u l=0.5u ng=2
xgatesclrbwell signal clrb signal signal sg13_lv_pmos w=1.1u l=0.5u ng=2
xgatesclrdn signal clrd signal 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xgatesclrdp signal clrd signal vddgenerator sg13_lv_pmos w=1u l=0.5u ng=1
xgatesclrdbn signal clrdb signal 0 sg13_lv_nmos w=0.5u l=0.5u ng=1
xgatesclrdbp signal clrdb signal vddgenerator sg13_lv_pmos w=1u l=0.5u ng=1
xwireph1 ph1 0 cparasitic c=10f
xwireph1b ph1b 0 cparasitic c=10f
xwireph2 ph2 0 cparasitic c=10f
xwireph2b ph2b 0 cparasitic c=10f
xwireph1e ph1e 0 cparasitic c=10f
xwireph1eb ph1eb 0 cparasitic c=10f
xwireph2e ph2e 0 cparasitic c=10f
xwireph2eb ph2eb 0 cparasitic c=10f
xwireclr clr 0 cparasitic c=10f
xwireclrb clrb 0 cparasitic c=10f
xwireclrd clrd 0 cparasitic c=10f
xwireclrdb clrdb 0 cparasitic c=10f
xwirephc phc 0 cparasitic c=20f

* threshold
vthreshold thresholdsource 0 {vdd/2 + 0.03}
rthreshold thresholdsource inn 10k

* filter output
* out carries alpha1 and alpha5 in ph2 and sits behind OTA2, about 10 kOhm at high frequency.
* In the resolve run it alternates between trip + step and trip - step, changing in the middle
* of ph1, so hit must toggle at every decision.
vout outsource 0 pulse({vdd/2 + 0.03 + offset - step} {vdd/2 + 0.03 + offset + step} 1.5u 5n 5n 4.995u 10u)
rout outsource out 10k
xloadout out 0 cparasitic c=0.3p

xcomparator out inn phc hit vddcomparator 0 comparator
xloadhit hit 0 cparasitic c=10f

.control
set wr_singlescale
set wr_vecnames
save v(hit) v(rst_n) v(phc) v(clk) v(ph1) v(ph2) v(ph1e) v(ph2e) v(clr) v(clrd) i(vgenerator) i(vcomparator)

* trip point search
* one decision a run, at the phc pulse near 3.1 us, read at 4.5 us
set search_stop = 4.5u
source $ROOT/benches/trip_search.ctl

* resolve run
* phc pulses near 3.1, 8.1, 13.1 and 18.1 us, and out is 5 mV above the trip point for the
* first and third and 5 mV below it for the second and fourth
alterparam offset = $&trip
alterparam step = 0.005
reset
tran 20n 19.5u

* resolve time, phase timing and power of this run
source $ROOT/benches/comparator_measures.ctl

* reset released against ph1's fall
* rst_n crosses half swing 1 ns before, at, and 1 ns after ph1's fall near 8.0 us, and the clear
* must open once, cleanly, on a falling clk edge
meas tran ph1_fall_s when v(ph1)=$&half fall=2
let release_at = ph1_fall_s - 3.5n
set early_at = $&release_at
let release_at = ph1_fall_s - 2.5n
set on_at = $&release_at
let release_at = ph1_fall_s - 1.5n
set late_at = $&release_at
alterparam release_at = $early_at
reset
tran 1n 16u 0 1n
wrdata release_early.txt v(clk) v(rst_n) v(clr)
alterparam release_at = $on_at
reset
tran 1n 16u 0 1n
wrdata release_on.txt v(clk) v(rst_n) v(clr)
alterparam release_at = $late_at
reset
tran 1n 16u 0 1n
wrdata release_late.txt v(clk) v(rst_n) v(clr)
.endc
.end
