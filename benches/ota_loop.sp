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
set cases = ( ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota2_ph1_load ota2_ph2_load )
source $ROOT/benches/loop_gain.ctl
meas ac gbw_ota1_hz when open_db_ota1_ph2=0 fall=1
meas ac gbw_ota2_hz when open_db_ota2_ph2=0 fall=1
.endc
.end
