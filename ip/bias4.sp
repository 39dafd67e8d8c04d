.subckt bias4 iref vdd vss

* reference of ustab4, two units 3% wider than the OTA tails
* Both sections run from it, so each OTA takes about 3% less than in ustab and the two cores stay
* under the power ceiling with the second array's gate drive.
xmra ref_x iref vss vss sg13_lv_nmos w=4.12u l=4u ng=2
xmrb iref iref ref_x vss sg13_lv_nmos w=41.2u l=0.5u ng=2

* bypass of the bias line, 1 pF (25.8 um square)
xc_bypass iref vss cap_cmim w=25.8u l=25.8u

* wire loads: the pin and the lines to both cores
xw_iref iref vss cparasitic c=26f
.ends bias4
