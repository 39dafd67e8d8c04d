.subckt bias iref vbn vdd vss

* reference, two units
* The reference is a self-cascoded diode of the same units as the OTA tails and sinks (a long bottom
* device under a wide top device, gates together), so it needs no cascode bias branch of its own.
xmra ref_x iref vss vss sg13_lv_nmos w=4u l=4u ng=2
xmrb iref iref ref_x vss sg13_lv_nmos w=40u l=0.5u ng=2

* link to the OTAs
* vbn is the diode node itself, and one square of rsil keeps the two ports apart
xlink iref vbn vss rsil w=0.5u l=0.5u b=0

* wire loads
xw_iref iref vss cparasitic c=3f
xw_vbn vbn vss cparasitic c=10f
.ends bias
