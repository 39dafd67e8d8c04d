comparator trip point alone, for the mismatch set
.include ../ip/comparator.sp

* the decision's regeneration stopped one mismatch sample in ten with timestep too small at 1e-4
.options reltol=1e-5

.param offset=0
.csparam half={vdd/2}

vdd vdd 0 {vdd}

* comparator clock
* phc comes from a kit gate, as from the phase generator's nor2_1, with one full precharge
* before the decision at 2.5 us
vclock clocksource 0 pulse({vdd} 0 2.5u 5n 5n 2.2u 5u)
rclock clocksource clockb 1k
xclock phc clockb vdd 0 sg13g2_inv_1
xloadphc phc 0 cparasitic c=20f

* threshold and filter output, each behind 10 kOhm as in the chain
vthreshold thresholdsource 0 {vdd/2 + 0.03}
rthreshold thresholdsource inn 10k
vout outsource 0 {vdd/2 + 0.03 + offset}
rout outsource out 10k
xloadout out 0 cparasitic c=0.3p

xcomparator out inn phc hit vdd 0 comparator
xloadhit hit 0 cparasitic c=10f

.control
save v(hit)
set search_stop = 4u
source $ROOT/benches/trip_search.ctl
.endc
.end
