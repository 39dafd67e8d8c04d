toy comparator whose trip point is TRIP volts above vth, for the tests of benches/trip_search.ctl
* hit is high when out, at vth + offset, exceeds vth by more than TRIP; the search moves offset
.param vdd=1.2 offset=0
vout out 0 {vdd/2 + 0.03 + offset}
vth inn 0 {vdd/2 + 0.03}
bhit hit 0 v = (v(out) - v(inn) > TRIP) ? 1.2 : 0
rhit hit 0 1k
.control
set search_stop = 1u
let half = 0.6
source ROOT/benches/trip_search.ctl
.endc
.end
