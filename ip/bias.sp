.subckt bias iref vdd vss

* reference, two units
* The reference is a self-cascoded diode of the same units as the OTA tails and sinks (a long bottom
* device under a wide top device, gates together), so it needs no cascode bias branch of its own.
* The OTAs take their bias from iref, the diode node itself.
xmra ref_x iref vss vss sg13_lv_nmos w=4u l=4u ng=2
xmrb iref iref ref_x vss sg13_lv_nmos w=40u l=0.5u ng=2

* bypass of the bias line, 1 pF (25.8 um square)
* It holds iref against the kicks the OTA tails' gates take at each phase edge. Without it the pin
* carries 13 fF and the diode's gates alone, and at ss_cold during the supply ramp (3.8 us into the
* ring-down bench) the transient stopped with a time step too small at iref.
xc_bypass iref vss cap_cmim w=25.8u l=25.8u

* wire loads: the pin and the line to the OTAs
xw_iref iref vss cparasitic c=13f
.ends bias
