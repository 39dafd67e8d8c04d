.subckt comparator inp inn clk hit vdd vss

* threshold decoupling
* 1 pF against the kickback of the input pair, because inn is fed through 10 kOhm
xdecouple inn vss cap_cmim w=25.8u l=25.8u

* input pair
* 16 um x 2 um each, with the latch below, 0.87 mV sigma of trip point over the mismatch set
xinp left inp tail vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xinn right inn tail vss sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* clocked tail
* a weak tail stretches the kickback of the pair over tens of ns, much longer than the
* 10 kOhm source time constants, so both inputs recover alike whatever their capacitance
xtail tail clk vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* cross-coupled latch
* outn falls first when inp is above inn
* 2 um x 1 um, since 1 um x 0.5 um devices added about 1 mV sigma referred to the input
xlatchnleft outn outp left vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatchnright outp outn right vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatchpleft outn outp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatchpright outp outn vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* precharge
xprechargeoutn outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprechargeoutp outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprechargeleft left clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xprechargeright right clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail precharge
* left floating, the tail rests on leakage and ngspice flipped hit before phc rose, so it is
* held high, which keeps the pair off and every node defined while clk is low
xprechargetail tail clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output latch
* the buffers see the same state at every evaluation, so the latch state cannot load one
* side of the comparator more than the other; the spare inverter matches the load of hit
xsetbuffer set outn vdd vss sg13g2_inv_1
xresetbuffer reset outp vdd vss sg13g2_inv_1
xheld held reset heldb vdd vss sg13g2_nor2_1
xheldb heldb set held vdd vss sg13g2_nor2_1
xhit hit heldb vdd vss sg13g2_inv_1
xspare spare held vdd vss sg13g2_inv_1
.ends comparator
