* falling-edge delay
* out follows in at once when it rises and lags it when it falls. The lag is two long pmos
* used as resistors (gates on vss, so they take no gate charge each cycle) charging an nmos
* gate. With a mim capacitor in its place ngspice stalled at the slow edges (timestep too
* small) and flipped latches elsewhere in the deck.
.subckt fall_delay out in vdd vss lres=5u side=2u
xswitch top in vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xres1 mid vss top vdd sg13_lv_pmos w=0.15u l={lres} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xres2 slow vss mid vdd sg13_lv_pmos w=0.15u l={lres} ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xreset slow in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcap vss slow vss vss sg13_lv_nmos w={side} l={side} ng=1 as={side*0.34u} ad={side*0.34u} ps={2*(side+0.34u)} pd={2*(side+0.34u)}

* weak followers
* the slow ramp crosses the first follower over tens of ns, so it is long and narrow to keep
* its crowbar current near 1 uA, and the second one sharpens the edge for the standard cell
xfirstp first slow vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfirstn first slow vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecondp second first vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsecondn second first vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xout out second vdd vss sg13g2_inv_1
.ends fall_delay

.subckt phase_generator clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd vss

* clock input
xclkb clkb clk vdd vss sg13g2_inv_1
xclkt clkt clkb vdd vss sg13g2_inv_1

* non-overlap core
* each request waits until the other phase line itself has been low for the gap delay
xreq1 req1 clkb hold2 vdd vss sg13g2_nor2_1
xreq2 req2 clkt hold1 vdd vss sg13g2_nor2_1
xhold1 hold1 ph1 vdd vss fall_delay lres=6u side=2.3u
xhold2 hold2 ph2 vdd vss fall_delay lres=6u side=2.3u

* late phases
xlate1 late1 req1 vdd vss fall_delay lres=3.5u side=1.4u
xlate2 late2 req2 vdd vss fall_delay lres=3.5u side=1.4u
xlateb1 late1b late1 vdd vss sg13g2_inv_1
xlateb2 late2b late2 vdd vss sg13g2_inv_1

* early phases
* taken after the inverter of the late phase, so they never rise before it
xearly1 early1b late1b req1 vdd vss sg13g2_nand2b_1
xearly2 early2b late2b req2 vdd vss sg13g2_nand2b_1
xearlyt1 early1 early1b vdd vss sg13g2_inv_1
xearlyt2 early2 early2b vdd vss sg13g2_inv_1

* comparator clock
xreqb2 req2b req2 vdd vss sg13g2_inv_1
xcompare wait2b req2b vdd vss fall_delay lres=10u side=2.8u
xphcint phcint req2b wait2b vdd vss sg13g2_nor2_1
xphc phc phcint vdd vss sg13g2_buf_1

* clear
xclear cleared clearedb clkb vdd rst_n vdd vss sg13g2_dfrbp_1
xcleard clearlate clearedb vdd vss fall_delay lres=10u side=2.8u
xclearlb clearlateb clearlate vdd vss sg13g2_inv_1

* line drivers
* inv_2 gives edges of about 1 ns into the 0.3 pF of a switch row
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
