comparator trip point and resolve time, clocked by the phase generator
.include ../ip/comparator.sp
.include ../ip/phase_generator.sp

.param offset=0 step=0
.csparam half={vdd/2}
.csparam load={0.3p}

* supplies
vgenerator vddgenerator 0 {vdd}
vcomparator vddcomparator 0 {vdd}

* clock and reset
* clk starts high, so phc is low at the operating point and first rises near 2.6 us
vclock clocksource 0 pulse({vdd} 0 2.5u 5n 5n 2.495u 5u)
rclock clocksource clk 1k
vreset resetsource 0 pwl(0 0 1u 0 1.005u {vdd})
rreset resetsource rst_n 1k

* phase generator with its switch rows
xgenerator clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vddgenerator 0 phase_generator
xloadph1 ph1 0 cparasitic c=0.3p
xloadph1b ph1b 0 cparasitic c=0.3p
xloadph2 ph2 0 cparasitic c=0.3p
xloadph2b ph2b 0 cparasitic c=0.3p
xloadph1e ph1e 0 cparasitic c=0.3p
xloadph1eb ph1eb 0 cparasitic c=0.3p
xloadph2e ph2e 0 cparasitic c=0.3p
xloadph2eb ph2eb 0 cparasitic c=0.3p
xloadclr clr 0 cparasitic c=0.3p
xloadclrb clrb 0 cparasitic c=0.3p
xloadclrd clrd 0 cparasitic c=0.3p
xloadclrdb clrdb 0 cparasitic c=0.3p
xloadphc phc 0 cparasitic c=20f

* threshold
vthreshold thresholdsource 0 {vdd/2 + 0.03}
rthreshold thresholdsource inn 10k

* filter output
* out carries alpha1 and alpha5 in ph2 and sits behind OTA2, about 10 kOhm at high frequency
* in the resolve run it steps by twice the step in the middle of every ph1, so hit must
* toggle at each decision
vout outsource 0 pulse({vdd/2 + 0.03 + offset - step} {vdd/2 + 0.03 + offset + step} 1u 5n 5n 4.995u 10u)
rout outsource out 10k
xloadout out 0 cparasitic c=0.3p

xcomparator out inn phc hit vddcomparator 0 comparator
xloadhit hit 0 cparasitic c=10f

* output latch start state
* the operating point cannot settle a latch that starts with both inputs low, so one side is nudged
.nodeset v(xcomparator.held)=0

.control
save v(hit) v(phc) v(clk) v(ph1) v(ph2) v(ph1e) v(ph2e) v(clr) v(clrd) i(vgenerator) i(vcomparator)

* trip point search
* one decision a run, at the phc pulse near 2.6 us, read at 4 us
let low = -0.04
let high = 0.04
let count = 0
while count < 12
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 20n 4u
  let decided = v(hit)[length(v(hit)) - 1]
  if decided > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let count = count + 1
end
let trip = (low + high) / 2
let trip_mv = trip * 1e3
echo "trip_mv = $&trip_mv"

* resolve run
* phc pulses near 2.6, 7.6, 12.6 and 17.6 us, and out is 5 mV above the trip point for the
* first and third and 5 mV below it for the second and fourth
alterparam offset = $&trip
alterparam step = 0.005
reset
tran 20n 19u

meas tran rise_s trig v(phc) val=$&half rise=1 td=11u targ v(hit) val=$&half rise=1 td=11u
meas tran fall_s trig v(phc) val=$&half rise=1 td=16u targ v(hit) val=$&half fall=1 td=16u
let resolve_ns = rise_s * 1e9
echo "resolve_ns = $&resolve_ns"
let resolve_ns = fall_s * 1e9
echo "resolve_ns = $&resolve_ns"

* phase generator timing
meas tran gap12_s trig v(ph1) val=$&half fall=1 td=12u targ v(ph2) val=$&half rise=1 td=12u
meas tran gap21_s trig v(ph2) val=$&half fall=1 td=14u targ v(ph1) val=$&half rise=1 td=14u
meas tran early1_s trig v(ph1e) val=$&half fall=1 td=12u targ v(ph1) val=$&half fall=1 td=12u
meas tran early2_s trig v(ph2e) val=$&half fall=1 td=14u targ v(ph2) val=$&half fall=1 td=14u
meas tran phc_s trig v(ph2) val=$&half rise=1 td=12u targ v(phc) val=$&half rise=1 td=12u
meas tran lead_s trig v(phc) val=$&half fall=1 td=14u targ v(ph2) val=$&half fall=1 td=14u
meas tran clrd_s trig v(clr) val=$&half fall=1 targ v(clrd) val=$&half fall=1
meas tran inside_s trig v(ph2) val=$&half rise=1 td=2u targ v(clrd) val=$&half fall=1
let gap_ns = gap12_s * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap21_s * 1e9
echo "gap_ns = $&gap_ns"
let early_ns = early1_s * 1e9
echo "early_ns = $&early_ns"
let early_ns = early2_s * 1e9
echo "early_ns = $&early_ns"
let phc_delay_ns = phc_s * 1e9
echo "phc_delay_ns = $&phc_delay_ns"
let phc_lead_ns = lead_s * 1e9
echo "phc_lead_ns = $&phc_lead_ns"
let clrd_delay_ns = clrd_s * 1e9
echo "clrd_delay_ns = $&clrd_delay_ns"
let clrd_after_ph2_ns = inside_s * 1e9
echo "clrd_after_ph2_ns = $&clrd_after_ph2_ns"

* power over two clock cycles
* the generator figure includes charging the twelve 0.3 pF loads, of which eight toggle
meas tran generator_a avg i(vgenerator) from=9u to=19u
meas tran comparator_a avg i(vcomparator) from=9u to=19u
let generator_power_uw = -generator_a * half * 2e6
echo "generator_power_uw = $&generator_power_uw"
let generator_own_power_uw = generator_power_uw - 8 * load * (2 * half)^2 * 200e3 * 1e6
echo "generator_own_power_uw = $&generator_own_power_uw"
let comparator_power_uw = -comparator_a * half * 2e6
echo "comparator_power_uw = $&comparator_power_uw"
.endc
.end
