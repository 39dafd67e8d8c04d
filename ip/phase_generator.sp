* falling-edge delay
* out follows in at once when it rises and lags it when it falls. The lag is two long pmos
* used as resistors (gates on vss, so they take no gate charge) charging an nmos gate. With a
* mim capacitor in its place ngspice stalled at the slow edges and flipped latches elsewhere.
.subckt fall_delay out in vdd vss lres=5u side=2u
xswitch top in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xres1 mid vss top vdd sg13_lv_pmos w=0.15u l={lres} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xres2 slow vss mid vdd sg13_lv_pmos w=0.15u l={lres} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreset slow in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap vss slow vss vss sg13_lv_nmos w={side} l={side} ng=1 as={side*0.34u} ad={side*0.34u} ps={2*(side+0.34u)} pd={2*(side+0.34u)}

* weak followers
* the slow ramp crosses the first follower over tens of ns, so it is long and narrow to limit
* its crowbar current, and the second one sharpens the edge for the standard cell
xfirstp first slow vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfirstn first slow vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecondp second first vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecondn second first vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xout out second vdd vss sg13g2_inv_1
.ends fall_delay

.subckt phase_generator clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd vss

* input wires
* without these loads ngspice stopped at ss_cold on the rst_n edge (timestep too small),
* with the bench's 1 kOhm feeding bare gates
xwireclk clk vss cparasitic c=10f
xwirereset rst_n vss cparasitic c=10f

* clock input
xclkb clkb clk vdd vss sg13g2_inv_1
xclkin clkin clkb vdd vss sg13g2_inv_1

* non-overlap core
* each request waits until the other phase line itself has been low for the gap (about 50 ns)
xrequest1 request1 clkb hold2 vdd vss sg13g2_nor2_1
xrequest2 request2 clkin hold1 vdd vss sg13g2_nor2_1
xhold1 hold1 ph1 vdd vss fall_delay lres=6u side=2.3u
xhold2 hold2 ph2 vdd vss fall_delay lres=6u side=2.3u

* late phases
* ph1 and ph2 fall about 17 ns after their early phases
xlate1 late1 request1 vdd vss fall_delay lres=3.5u side=1.4u
xlate2 late2 request2 vdd vss fall_delay lres=3.5u side=1.4u
xlateinv1 late1b late1 vdd vss sg13g2_inv_1
xlateinv2 late2b late2 vdd vss sg13g2_inv_1

* early phases
* taken after the inverter of the late phase, so they never rise before it
xearly1 early1b late1b request1 vdd vss sg13g2_nand2b_1
xearly2 early2b late2b request2 vdd vss sg13g2_nand2b_1
xearlyinv1 early1 early1b vdd vss sg13g2_inv_1
xearlyinv2 early2 early2b vdd vss sg13g2_inv_1

* comparator clock
* phc rises about 110 ns after ph2 and falls with the early ph2
xrequest2inv request2b request2 vdd vss sg13g2_inv_1
xcomparedelay comparewaitb request2b vdd vss fall_delay lres=10u side=2.8u
xcompare compare request2b comparewaitb vdd vss sg13g2_nor2_1
xphc phc compare vdd vss sg13g2_buf_1

* clear
* released on the first falling clk edge with rst_n high, clrd about 110 ns later
xclear cleared clearedb clkb vdd rst_n vdd vss sg13g2_dfrbp_1
xcleard clearlate clearedb vdd vss fall_delay lres=10u side=2.8u
xclearlateinv clearlateb clearlate vdd vss sg13g2_inv_1

* line drivers
* inv_2 gives edges of 1 to 1.5 ns (10 to 90%) into the 0.3 pF of a switch row
xph1 ph1 late1b vdd vss sg13g2_inv_2
xph1b ph1b late1 vdd vss sg13g2_inv_2
xph2 ph2 late2b vdd vss sg13g2_inv_2
xph2b ph2b late2 vdd vss sg13g2_inv_2
xph1e ph1e early1b vdd vss sg13g2_inv_2
xph1eb ph1eb early1 vdd vss sg13g2_inv_2
xph2e ph2e early2b vdd vss sg13g2_inv_2
xph2eb ph2eb early2 vdd vss sg13g2_inv_2
xclr clr cleared vdd vss sg13g2_inv_2
xclrb clrb clearedb vdd vss sg13g2_inv_2
xclrd clrd clearlateb vdd vss sg13g2_inv_2
xclrdb clrdb clearlate vdd vss sg13g2_inv_2
.ends phase_generator
