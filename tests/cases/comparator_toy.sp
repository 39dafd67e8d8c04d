toy lines with known edges, for the tests of benches/comparator_measures.ctl
* clk rises at 2.95 us + 5k us. Delays (ns): ph1e to ph1 falls 17, ph1 fall to ph2 rise 48, ph2e to
* ph2 falls 23, ph2 fall to ph1 rise 61, ph1 to ph1e rises 0.6, ph2 rise to phc rise 110, ph2e fall
* to phc fall 1.26 (phc falls 21.74 before ph2), phc to hit 44 (rise, 13.1 us) and 52 (fall, 18.1 us),
* clr to clrd falls 750, the ph2 rise at 3.015 us to clrd's fall 5185. The supplies draw 1.2 uA and
* 0.6 uA at 1.2 V.
vph1 ph1 0 pulse(1.2 0 2.967u 1n 1n 2.566u 5u)
vph1e ph1e 0 pulse(1.2 0 2.95u 1n 1n 2.5836u 5u)
vph2 ph2 0 pulse(0 1.2 3.015u 1n 1n 2.457u 5u)
vph2e ph2e 0 pulse(0 1.2 3.016u 1n 1n 2.433u 5u)
vphc phc 0 pulse(0 1.2 3.125u 1n 1n 2.32526u 5u)
vhit hit 0 pwl(0 0 HITRISE 0 HITRISE_END 1.2 18.177u 1.2 18.178u 0)
vclr clr 0 pwl(0 1.2 7.45u 1.2 7.451u 0)
vclrd clrd 0 pwl(0 1.2 8.2u 1.2 8.201u 0)
vgenerator generator 0 1.2
rgenerator generator 0 1meg
vcomparator comparator 0 1.2
rcomparator comparator 0 2meg
.control
let half = 0.6
tran 20n 19.5u
source ROOT/benches/comparator_measures.ctl
.endc
.end
