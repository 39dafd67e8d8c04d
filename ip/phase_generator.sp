* phase delay
* slow rises once its clock phase has begun and the other phase line has fallen, which sets
* the non-overlap gap, and falls when the clock phase ends, which sets how long the late
* phase outlasts the early one. Each node is driven in both clock states, for the operating
* point.
.subckt phase_delay lateb clockb other vdd vss

* about 0.6 uA, a gap near 50 ns
xrise slow clockb vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* about 2.3 uA, a late phase about 17 ns behind the early one
xfall slow clockb vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* holds slow within a few mV of vss against xrise while the other line is high
xhold slow other vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate capacitor, inverted from vss up past the detector threshold
xcap vdd slow vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* detector
* small, so its crowbar current on the slow ramp peaks near 6 uA
xdetectp lateb slow vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdetectn lateb slow vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends phase_delay

* compare delay
* waitb falls about 110 ns after inb falls and rises within a few ns of inb rising
.subckt compare_delay waitb inb vdd vss
xrise slow inb vdd vdd sg13_lv_pmos w=0.15u l=12u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xfall slow inb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcap vdd slow vdd vdd sg13_lv_pmos w=2.8u l=2.8u ng=1 as=0.952p ad=0.952p ps=6.28u pd=6.28u
xdetectp waitb slow vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xdetectn waitb slow vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends compare_delay

.subckt phase_generator clk rst_n ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb phc clr clrb clrd clrdb vdd vss

* input wires
xwireclk clk vss cparasitic c=10f
xwirereset rst_n vss cparasitic c=10f

xclkb clkb clk vdd vss sg13g2_inv_1

* phase 1
* the late line has an inv_2 and the early line a nor2_2 on the same node, so the early
* line, with half the pull-up, rises after the late one
xdelay1 late1b clkb ph2 vdd vss phase_delay
xph1 ph1 late1b vdd vss sg13g2_inv_2
xph1b ph1b ph1 vdd vss sg13g2_inv_1
xph1e ph1e clkb late1b vdd vss sg13g2_nor2_2
xph1eb ph1eb ph1e vdd vss sg13g2_inv_1

* phase 2
xdelay2 late2b clk ph1 vdd vss phase_delay
xph2 ph2 late2b vdd vss sg13g2_inv_2
xph2b ph2b ph2 vdd vss sg13g2_inv_1
xph2e ph2e clk late2b vdd vss sg13g2_nor2_2
xph2eb ph2eb ph2e vdd vss sg13g2_inv_1

* comparator clock
* phc falls a few ns after the early ph2, once alpha1 and alpha5 have taken their sample of out,
* since the comparator's reset kicks out by about 85 mV. Taken from clk it raced ph2e, and falling
* 1 ns before ph2e put 1.5 fC a cycle into sum1 (about 12 mV at out).
xcomparedelay comparewaitb ph2eb vdd vss compare_delay
xphc phc ph2b comparewaitb vdd vss sg13g2_nor2_1

* reset latch
* rst_n sets the latch only while ph2 is high, so the release window just after the falling clk
* edge always sees a settled value. A rise of rst_n near ph2's fall resolves 2.5 us before the
* window, and rst_n low resets it at once.
xsetlatch setb rst_n ph2 vdd vss sg13g2_nand2_1
xlatchset rst_sampled setb rst_sampledb vdd vss sg13g2_nand2_1
xlatchreset rst_sampledb rst_n rst_sampled vdd vss sg13g2_nand2_1

* clear
* an SR latch of kit gates: rst_n low sets clr at once, and the release request, true only while
* clk is low and ph1 is still high, resets it just after a falling clk edge
xrequest requestb clkb ph1 rst_sampled vdd vss sg13g2_nand3_1
xclearheldb clearheldb requestb clearheld vdd vss sg13g2_nand2_1
xclearheld clearheld rst_n clearheldb vdd vss sg13g2_nand2_1

* clear lines
* the lines run beside the phase lines across the array, and with the latch on them a phase edge
* set the clear again at ff_hot, so the latch drives them through inverters
xclr clr clearheldb vdd vss sg13g2_inv_2
xclrb clrb clearheld vdd vss sg13g2_inv_2

* delayed clear
* clrd follows clr and is released by the first phc after it
xclearlate clrd clrdb phc clrb vdd vss sg13g2_o21ai_1
xclrdb clrdb clrd vdd vss sg13g2_inv_1
.ends phase_generator
