.subckt ota inp inn out vbn vdd vss

* input pair
* Each side is self-cascoded. The long bottom device sets gm in weak inversion (L = 2 um for matching),
* and the wide top device on the same gate holds its drain about 2 kT/q up. A single sg13_lv nmos gives
* gm*ro of only 30 to 50 at 0.3 V, almost whatever its length, and the stack adds about 10 dB of gain.
xm1a x1 inn tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b mirror inn x1 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2a x2 inp tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2b first inp x2 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load
* weak inversion, so the mirror node stays 0.4 V above the tail at ss_cold
xm3 mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 first mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage
* four fingers of the load device, at its current density for no systematic offset, in weak
* inversion for swing; junction areas of the fingered devices come from the kit's ng formula
xm6 out first vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* tail, two units of the bias reference
* The units are self-cascoded like the reference in bias, so 1 uA and 2 uA hold within 4% at every
* corner. The bottom device is wide enough for 0.12 V of output at ss_cold and narrow enough to keep
* vbn at 0.17 V (5 kT/q) at ff_hot, where a wider one leaves the reference diode out of saturation.
xmta tail_x vbn vss vss sg13_lv_nmos w=4u l=4u ng=2
xmtb tail vbn tail_x vss sg13_lv_nmos w=40u l=0.5u ng=2

* second stage sink, four units as fingers, 2 uA
xmsa sink_x vbn vss vss sg13_lv_nmos w=8u l=4u ng=4
xmsb out vbn sink_x vss sg13_lv_nmos w=80u l=0.5u ng=4

* miller compensation
* 1 pF sets the unity-gain bandwidth near 2 MHz with gm1 at 0.5 uA. The top plate is on the
* first stage output, and the resistor sits on the output side, where its substrate capacitance
* does little harm. 1.75 mm of rsil is about 24 kOhm, above 1/gm6 at 2 uA at every corner,
* so the zero stays in the left half-plane. rsil's temperature coefficient follows 1/gm6, which is
* proportional to absolute temperature in weak inversion.
xcc first comp cap_cmim w=25u l=26u
xrz comp out vss rsil w=0.5u l=1750u b=0

.ends ota

* OTA1, the first integrator
.subckt ota1 inp inn out vbn vdd vss

* devices as in ota but for the Miller capacitor

* input pair
xm1a x1 inn tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b mirror inn x1 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2a x2 inp tail vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm2b first inp x2 vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* mirror load
xm3 mirror mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm4 first mirror vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage
xm6 out first vdd vdd sg13_lv_pmos w=32u l=1u ng=4

* tail, two units of the bias reference
xmta tail_x vbn vss vss sg13_lv_nmos w=4u l=4u ng=2
xmtb tail vbn tail_x vss sg13_lv_nmos w=40u l=0.5u ng=2

* second stage sink, four units as fingers, 2 uA
xmsa sink_x vbn vss vss sg13_lv_nmos w=8u l=4u ng=4
xmsb out vbn sink_x vss sg13_lv_nmos w=80u l=0.5u ng=4

* miller compensation, a quarter of ota's
* 0.25 pF puts the gain-bandwidth at 5.2 to 8.9 MHz over the corners and crossings. OTA1 tracks vin
* through the unswitched alpha6, and its lag raises the peak gain by about 1.4 dB for each percent of
* 1/(wu T), so the smaller capacitor narrows the peak gain's spread. The second stage's pole (some
* 0.25 pF on the 32 um gate) now costs margin, which is 68 degrees at worst in ota_loop.
xcc first comp cap_cmim w=25u l=6.6u
xrz comp out vss rsil w=0.5u l=1750u b=0

.ends ota1
