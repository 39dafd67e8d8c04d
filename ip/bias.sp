.subckt bias iref vbn vdd vss

* reference, two units
* The reference is a self-cascoded diode of the same units as the OTA tails and sinks (a long bottom
* device under a wide top device, gates together), so it needs no cascode bias branch of its own.
xmr1a ref_x iref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr2a ref_x iref vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmr1b iref iref ref_x vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmr2b iref iref ref_x vss sg13_lv_nmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* link to the OTAs
* vbn is the diode node itself, and one square of rsil keeps the two ports apart
xlink iref vbn vss rsil w=0.5u l=0.5u b=0

* wire loads
xw_iref iref vss cparasitic c=3f
xw_vbn vbn vss cparasitic c=10f
.ends bias
