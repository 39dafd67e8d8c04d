ota_loop: loop gain of each OTA with its switched capacitor network, in each phase
.include ../ip/ota.sp
.include ../ip/bias.sp
.include ../ip/sc_array.sp

* one copy of the core with its phases held static
* Both summing nodes get 1 GH from their OTA output as a DC path. A resistor of 1 GOhm or more let the
* switches' junction leakage at ff_hot (0.1 to 0.8 nA) pull the outputs down to 0.15 V.
.subckt core vdd p1 p1b p2 p2b g1 s1 g2 s2 v1 out vcm
vsupply_ref supply_ref 0 {vdd}
iref supply_ref iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vin_source vin_source 0 {vdd/2}
rin vin_source vin 1k
xbias iref vbn vdd 0 bias
xota1 vcm g1 v1 vbn vdd 0 ota
xota2 vcm g2 out vbn vdd 0 ota
xarray vin vcm v1 out s1 s2 p1 p1b p2 p2b p1 p1b p2 p2b 0 vdd 0 vdd vdd 0 sc_array
ldc1 v1 s1 1G
ldc2 out s2 1G
ccomparator out 0 15f
.ends core

vdd vdd 0 {vdd}

* cases
* The OTA under test has its inverting gate g apart from its summing node s, and o is its output.
* The other OTA's gate is its summing node.

xota1_ph1 vdd vdd 0 0 vdd g_ota1_ph1 s_ota1_ph1 sum2_ota1_ph1 sum2_ota1_ph1 o_ota1_ph1 out_ota1_ph1 cm_ota1_ph1 core
xota1_ph2 vdd 0 vdd vdd 0 g_ota1_ph2 s_ota1_ph2 sum2_ota1_ph2 sum2_ota1_ph2 o_ota1_ph2 out_ota1_ph2 cm_ota1_ph2 core
xota2_ph1 vdd vdd 0 0 vdd sum1_ota2_ph1 sum1_ota2_ph1 g_ota2_ph1 s_ota2_ph1 v1_ota2_ph1 o_ota2_ph1 cm_ota2_ph1 core
xota2_ph2 vdd 0 vdd vdd 0 sum1_ota2_ph2 sum1_ota2_ph2 g_ota2_ph2 s_ota2_ph2 v1_ota2_ph2 o_ota2_ph2 cm_ota2_ph2 core
xota2_ph1_load vdd vdd 0 0 vdd sum1_ota2_ph1_load sum1_ota2_ph1_load g_ota2_ph1_load s_ota2_ph1_load v1_ota2_ph1_load o_ota2_ph1_load cm_ota2_ph1_load core
xota2_ph2_load vdd 0 vdd vdd 0 sum1_ota2_ph2_load sum1_ota2_ph2_load g_ota2_ph2_load s_ota2_ph2_load v1_ota2_ph2_load o_ota2_ph2_load cm_ota2_ph2_load core

* extra load allowed on out
cload_ota2_ph1_load o_ota2_ph1_load 0 0.5p
cload_ota2_ph2_load o_ota2_ph2_load 0 0.5p

* injection
* The loop is opened at the gate by a series voltage source and a shunt current source, and two ac
* runs are combined by Middlebrook's double injection. Nothing is added to or taken from the summing
* node, so the gate capacitance stays in the feedback factor.
vinj_ota1_ph1 g_ota1_ph1 j_ota1_ph1 dc 0 ac 1
vret_ota1_ph1 j_ota1_ph1 s_ota1_ph1 dc 0
iinj_ota1_ph1 0 j_ota1_ph1 dc 0 ac 0
vinj_ota1_ph2 g_ota1_ph2 j_ota1_ph2 dc 0 ac 1
vret_ota1_ph2 j_ota1_ph2 s_ota1_ph2 dc 0
iinj_ota1_ph2 0 j_ota1_ph2 dc 0 ac 0
vinj_ota2_ph1 g_ota2_ph1 j_ota2_ph1 dc 0 ac 1
vret_ota2_ph1 j_ota2_ph1 s_ota2_ph1 dc 0
iinj_ota2_ph1 0 j_ota2_ph1 dc 0 ac 0
vinj_ota2_ph2 g_ota2_ph2 j_ota2_ph2 dc 0 ac 1
vret_ota2_ph2 j_ota2_ph2 s_ota2_ph2 dc 0
iinj_ota2_ph2 0 j_ota2_ph2 dc 0 ac 0
vinj_ota2_ph1_load g_ota2_ph1_load j_ota2_ph1_load dc 0 ac 1
vret_ota2_ph1_load j_ota2_ph1_load s_ota2_ph1_load dc 0
iinj_ota2_ph1_load 0 j_ota2_ph1_load dc 0 ac 0
vinj_ota2_ph2_load g_ota2_ph2_load j_ota2_ph2_load dc 0 ac 1
vret_ota2_ph2_load j_ota2_ph2_load s_ota2_ph2_load dc 0
iinj_ota2_ph2_load 0 j_ota2_ph2_load dc 0 ac 0

.control
save v(g_ota1_ph1) v(s_ota1_ph1) v(o_ota1_ph1) v(cm_ota1_ph1) i(vinj_ota1_ph1) i(vret_ota1_ph1)
save v(g_ota1_ph2) v(s_ota1_ph2) v(o_ota1_ph2) v(cm_ota1_ph2) i(vinj_ota1_ph2) i(vret_ota1_ph2)
save v(g_ota2_ph1) v(s_ota2_ph1) v(o_ota2_ph1) v(cm_ota2_ph1) i(vinj_ota2_ph1) i(vret_ota2_ph1)
save v(g_ota2_ph2) v(s_ota2_ph2) v(o_ota2_ph2) v(cm_ota2_ph2) i(vinj_ota2_ph2) i(vret_ota2_ph2)
save v(g_ota2_ph1_load) v(s_ota2_ph1_load) v(o_ota2_ph1_load) v(cm_ota2_ph1_load) i(vinj_ota2_ph1_load) i(vret_ota2_ph1_load)
save v(g_ota2_ph2_load) v(s_ota2_ph2_load) v(o_ota2_ph2_load) v(cm_ota2_ph2_load) i(vinj_ota2_ph2_load) i(vret_ota2_ph2_load)

* voltage injection
ac dec 40 1 1g
set voltage_run = $curplot
foreach case ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota2_ph1_load ota2_ph2_load
  let tv_$case = -v(s_$case)/v(g_$case)
  let open_$case = v(o_$case)/(v(g_$case)-v(cm_$case))
end

* current injection
alter @vinj_ota1_ph1[acmag] = 0
alter @iinj_ota1_ph1[acmag] = 1
alter @vinj_ota1_ph2[acmag] = 0
alter @iinj_ota1_ph2[acmag] = 1
alter @vinj_ota2_ph1[acmag] = 0
alter @iinj_ota2_ph1[acmag] = 1
alter @vinj_ota2_ph2[acmag] = 0
alter @iinj_ota2_ph2[acmag] = 1
alter @vinj_ota2_ph1_load[acmag] = 0
alter @iinj_ota2_ph1_load[acmag] = 1
alter @vinj_ota2_ph2_load[acmag] = 0
alter @iinj_ota2_ph2_load[acmag] = 1
ac dec 40 1 1g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
* The phase is unwrapped from 1 kHz (point 120 of the sweep), because the DC inductor resonates with
* the network near 10 Hz. There it is taken between -360 and 0 degrees, so that positive feedback
* (+90 at 1 kHz) reads as a negative margin. For the same reason the low frequency loop gain is the
* open-loop gain at 1 Hz times the feedback factor |T/A| at 100 kHz.
foreach case ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota2_ph1_load ota2_ph2_load
  let tv = {$voltage_run}.tv_$case
  let ti = -i(vret_$case)/i(vinj_$case)
  let loop_$case = (tv*ti - 1)/(tv + ti + 2)
  let loop_db_$case = db(loop_$case)
  let unwrapped = 180/pi*cph(loop_$case)
  let start = 180/pi*ph(loop_$case)[120]
  let start = start - 360*(start gt 0)
  let loop_deg_$case = unwrapped - unwrapped[120] + start
  let open_db_$case = db({$voltage_run}.open_$case)
  let beta_db_$case = db(loop_$case/{$voltage_run}.open_$case)
end

* figures
foreach case ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota2_ph1_load ota2_ph2_load
  echo {$case}
  meas ac ugf_{$case}_hz when loop_db_$case=0 fall=1 from=1k
  meas ac loop_phase_{$case}_deg find loop_deg_$case when loop_db_$case=0 fall=1 from=1k
  meas ac beta_{$case}_db find beta_db_$case at=100k
  meas ac open_{$case}_db find open_db_$case at=1
  let pm = 180 + loop_phase_{$case}_deg
  let gain = open_{$case}_db + beta_{$case}_db
  echo "pm_deg = $&pm"
  echo "gain_{$case}_db = $&gain"
end
meas ac gbw_ota1_hz when open_db_ota1_ph2=0 fall=1
meas ac gbw_ota2_hz when open_db_ota2_ph2=0 fall=1
.endc
.end
