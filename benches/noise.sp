Ustab noise of each integrator's network in the phase that it settles, for the noise estimate
.include ../ip/ota.sp
.include ../ip/bias.sp
.include ../ip/sc_array.sp
.include ../ip/comparator.sp

* one copy of the core with its phases held static
* Both summing nodes get 1 GH from their OTA output as a DC path. A resistor of 1 GOhm or more let the
* switches' junction leakage at ff_hot (0.1 to 0.8 nA) pull the outputs down to 0.15 V.
.subckt core vdd p1 p1b p2 p2b g1 s1 g2 s2 v1 out vcm th
vsupply_ref supply_ref 0 {vdd}
iref supply_ref iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vin_source vin_source 0 {vdd/2}
rin vin_source vin 1k
xbias iref vdd 0 bias
xota1 vcm g1 v1 iref vdd 0 ota1
xota2 vcm g2 out iref vdd 0 ota
xarray vin vcm v1 out s1 s2 p1 p1b p2 p2b p1 p1b p2 p2b 0 vdd 0 vdd vdd 0 sc_array
ldc1 v1 s1 1G
ldc2 out s2 1G

* comparator on out, clocked by the ph2 line
* phc is low through ph1 (precharge) and high for nearly all of ph2 (decided), so each case
* sees the input pair in the state it has in that phase
rth th vth 10k
xcomparator out vth p2 hit vdd 0 comparator
.ends core

vdd vdd 0 dc {vdd} ac 1
vth_quiet th_quiet 0 {vdd/2+0.03}
vth_decided th_decided 0 0
.options rshunt=1e12

* cases
* OTA1 settles alpha1's charge in ph2 and OTA2 the charges of alpha23, alpha4 and alpha5 in ph1.
* Each case is read where its integrator's output is sampled at the end of that phase.
xph2 vdd 0 vdd vdd 0 sum1_ph2 sum1_ph2 sum2_ph2 sum2_ph2 v1_ph2 out_ph2 cm_ph2 th_decided core
xph1 vdd vdd 0 0 vdd sum1_ph1 sum1_ph1 sum2_ph1 sum2_ph1 v1_ph1 out_ph1 cm_ph1 th_quiet core

* The integrated noise starts at 1 kHz: below it the 1 GH DC paths, not the switched network, set
* the loops, and the band-pass takes away the flicker noise that would sit there.
.control
noise v(v1_ph2) vdd dec 20 1k 1g
let v1_noise = onoise_total
set v1_noise_v = "$&v1_noise"
noise v(out_ph1) vdd dec 20 1k 1g
let out_noise = onoise_total
set out_noise_v = "$&out_noise"
echo "v1_noise_v $v1_noise_v" > noise.txt
echo "out_noise_v $out_noise_v" >> noise.txt
.endc
.end
