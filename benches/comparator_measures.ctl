*ng_script
* Measures of the comparator bench's resolve run (tran 20n 19.5u): the deck sets half (half the
* supply) and saves v(phc), v(hit), the four phase lines, v(clr), v(clrd), i(vgenerator) and
* i(vcomparator). phc rises near 3.1, 8.1, 13.1 and 18.1 us, after a rising clk edge near 3.0 us.

meas tran resolve_rise_s trig v(phc) val=$&half rise=1 td=11.5u targ v(hit) val=$&half rise=1 td=11.5u
meas tran resolve_fall_s trig v(phc) val=$&half rise=1 td=16.5u targ v(hit) val=$&half fall=1 td=16.5u
let resolve_ns = resolve_rise_s * 1e9
echo "resolve_ns = $&resolve_ns"
let resolve_ns = resolve_fall_s * 1e9
echo "resolve_ns = $&resolve_ns"

* phase generator timing
meas tran gap_ph1_ph2_s trig v(ph1) val=$&half fall=1 td=12.5u targ v(ph2) val=$&half rise=1 td=12.5u
meas tran gap_ph2_ph1_s trig v(ph2) val=$&half fall=1 td=14.5u targ v(ph1) val=$&half rise=1 td=14.5u
meas tran early_ph1_s trig v(ph1e) val=$&half fall=1 td=12.5u targ v(ph1) val=$&half fall=1 td=12.5u
meas tran early_ph2_s trig v(ph2e) val=$&half fall=1 td=14.5u targ v(ph2) val=$&half fall=1 td=14.5u
meas tran early_rise_s trig v(ph1) val=$&half rise=1 td=14.5u targ v(ph1e) val=$&half rise=1 td=14.5u
meas tran phc_after_ph2_s trig v(ph2) val=$&half rise=1 td=12.5u targ v(phc) val=$&half rise=1 td=12.5u
meas tran phc_lead_s trig v(phc) val=$&half fall=1 td=14.5u targ v(ph2) val=$&half fall=1 td=14.5u
meas tran phc_lag_s trig v(ph2e) val=$&half fall=1 td=14.5u targ v(phc) val=$&half fall=1 td=14.5u
meas tran clrd_after_clr_s trig v(clr) val=$&half fall=1 targ v(clrd) val=$&half fall=1
meas tran clrd_after_ph2_s trig v(ph2) val=$&half rise=1 td=2.5u targ v(clrd) val=$&half fall=1
let gap_ns = gap_ph1_ph2_s * 1e9
echo "gap_ns = $&gap_ns"
let gap_ns = gap_ph2_ph1_s * 1e9
echo "gap_ns = $&gap_ns"
let early_ns = early_ph1_s * 1e9
echo "early_ns = $&early_ns"
let early_ns = early_ph2_s * 1e9
echo "early_ns = $&early_ns"
let early_rise_ns = early_rise_s * 1e9
echo "early_rise_ns = $&early_rise_ns"
let phc_delay_ns = phc_after_ph2_s * 1e9
echo "phc_delay_ns = $&phc_delay_ns"
let phc_lead_ns = phc_lead_s * 1e9
echo "phc_lead_ns = $&phc_lead_ns"
let phc_lag_ns = phc_lag_s * 1e9
echo "phc_lag_ns = $&phc_lag_ns"
let clrd_delay_ns = clrd_after_clr_s * 1e9
echo "clrd_delay_ns = $&clrd_delay_ns"
let clrd_after_ph2_ns = clrd_after_ph2_s * 1e9
echo "clrd_after_ph2_ns = $&clrd_after_ph2_ns"

* power over two clock cycles
* the generator figure includes charging its line loads
meas tran generator_a avg i(vgenerator) from=9.5u to=19.5u
meas tran comparator_a avg i(vcomparator) from=9.5u to=19.5u
let generator_power_uw = -generator_a * half * 2e6
echo "generator_power_uw = $&generator_power_uw"
let comparator_power_uw = -comparator_a * half * 2e6
echo "comparator_power_uw = $&comparator_power_uw"
