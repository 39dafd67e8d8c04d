ota_loop: loop gain of each OTA with its switched capacitor network, in each phase and in the clear
.include ../ip/ota.sp
.include ../ip/bias.sp
.include ../ip/bias4.sp
.include ../ip/sc_array.sp
.include ../ip/comparator.sp

* one copy of the core with its phases and its clear (c, cb) held static
* Both summing nodes get 1 GH from their OTA output as a DC path. A resistor of 1 GOhm or more let the
* switches' junction leakage at ff_hot (0.1 to 0.8 nA) pull the outputs down to 0.15 V.
.subckt core vdd p1 p1b p2 p2b c cb g1 s1 g2 s2 v1 out vcm th
vsupply_ref supply_ref 0 {vdd}
iref supply_ref iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vin_source vin_source 0 {vdd/2}
rin vin_source vin 1k
xbias iref vdd 0 bias
xota1 vcm g1 v1 iref vdd 0 ota1
xota2 vcm g2 out iref vdd 0 ota
xarray vin vcm v1 out s1 s2 p1 p1b p2 p2b p1 p1b p2 p2b c cb c cb vdd 0 sc_array
ldc1 v1 s1 1G
ldc2 out s2 1G

* comparator on out, clocked by the ph2 line
* phc is low through ph1 (precharge) and high for nearly all of ph2 (decided), so each case
* sees the input pair in the state it has in that phase
rth th vth 10k
xcomparator out vth p2 hit vdd 0 comparator
.ends core

* the first section of ustab4 with the second on its output, both biased from bias4
* out is mid here. It carries the second array's vin (alpha6 unswitched into that array's sum1, alpha4
* switched in ph2) and the 0.5 pF test pin, and the second section's own amplifiers hold its summing
* nodes as in the circuit. There is no comparator on mid.
.subckt cascade vdd p1 p1b p2 p2b c cb g1 s1 g2 s2 v1 out vcm th
vsupply_ref supply_ref 0 {vdd}
iref supply_ref iref 1u
vcm_source vcm_source 0 {vdd/2}
rcm vcm_source vcm 10k
vin_source vin_source 0 {vdd/2}
rin vin_source vin 1k
xbias iref vdd 0 bias4
xota1 vcm g1 v1 iref vdd 0 ota1
xota2 vcm g2 out iref vdd 0 ota
xarray vin vcm v1 out s1 s2 p1 p1b p2 p2b p1 p1b p2 p2b c cb c cb vdd 0 sc_array
ldc1 v1 s1 1G
ldc2 out s2 1G
cpin out 0 0.5p

xota1_second vcm sum1_second v1_second iref vdd 0 ota1
xota2_second vcm sum2_second out_second iref vdd 0 ota
xarray_second out vcm v1_second out_second sum1_second sum2_second p1 p1b p2 p2b p1 p1b p2 p2b c cb c cb vdd 0 sc_array
ldc1_second v1_second sum1_second 1G
ldc2_second out_second sum2_second 1G
cpin_second out_second 0 0.5p
.ends cascade

vdd vdd 0 {vdd}

* thresholds
* In ph2 the operating point of the clocked latch lands on its metastable point, whose input
* capacitance no phase shows, so the ph2 cases hold inn at 0 V. The latch then has one state,
* in which the pair's inp device is on with source and drain discharged, as after any decision.
vth_quiet th_quiet 0 {vdd/2+0.03}
vth_decided th_decided 0 0

* At ss_cold the weak comparator tails leave that state with no operating point at all (gmin and
* source stepping fail). 1 TOhm from every node to ground lets it converge; at the loop's
* crossover of 0.6 to 2 MHz it is five decades above the impedance of any node.
.options rshunt=1e12

* cases
* The OTA under test has its inverting gate g apart from its summing node s, and o is its output.
* The other OTA's gate is its summing node.

xota1_ph1 vdd vdd 0 0 vdd 0 vdd g_ota1_ph1 s_ota1_ph1 sum2_ota1_ph1 sum2_ota1_ph1 o_ota1_ph1 out_ota1_ph1 cm_ota1_ph1 th_quiet core
xota1_ph2 vdd 0 vdd vdd 0 0 vdd g_ota1_ph2 s_ota1_ph2 sum2_ota1_ph2 sum2_ota1_ph2 o_ota1_ph2 out_ota1_ph2 cm_ota1_ph2 th_decided core
xota2_ph1 vdd vdd 0 0 vdd 0 vdd sum1_ota2_ph1 sum1_ota2_ph1 g_ota2_ph1 s_ota2_ph1 v1_ota2_ph1 o_ota2_ph1 cm_ota2_ph1 th_quiet core
xota2_ph2 vdd 0 vdd vdd 0 0 vdd sum1_ota2_ph2 sum1_ota2_ph2 g_ota2_ph2 s_ota2_ph2 v1_ota2_ph2 o_ota2_ph2 cm_ota2_ph2 th_decided core
xota2_ph1_load vdd vdd 0 0 vdd 0 vdd sum1_ota2_ph1_load sum1_ota2_ph1_load g_ota2_ph1_load s_ota2_ph1_load v1_ota2_ph1_load o_ota2_ph1_load cm_ota2_ph1_load th_quiet core
xota2_ph2_load vdd 0 vdd vdd 0 0 vdd sum1_ota2_ph2_load sum1_ota2_ph2_load g_ota2_ph2_load s_ota2_ph2_load v1_ota2_ph2_load o_ota2_ph2_load cm_ota2_ph2_load th_decided core
xota1_ph2_cascade vdd 0 vdd vdd 0 0 vdd g_ota1_ph2_cascade s_ota1_ph2_cascade sum2_ota1_ph2_cascade sum2_ota1_ph2_cascade o_ota1_ph2_cascade out_ota1_ph2_cascade cm_ota1_ph2_cascade th_decided cascade
xota2_ph1_cascade vdd vdd 0 0 vdd 0 vdd sum1_ota2_ph1_cascade sum1_ota2_ph1_cascade g_ota2_ph1_cascade s_ota2_ph1_cascade v1_ota2_ph1_cascade o_ota2_ph1_cascade cm_ota2_ph1_cascade th_quiet cascade
xota2_ph2_cascade vdd 0 vdd vdd 0 0 vdd sum1_ota2_ph2_cascade sum1_ota2_ph2_cascade g_ota2_ph2_cascade s_ota2_ph2_cascade v1_ota2_ph2_cascade o_ota2_ph2_cascade cm_ota2_ph2_cascade th_decided cascade

* the clear, rst_n low: each integrating capacitor shorted through its clear gates
xota1_clear_ph1 vdd vdd 0 0 vdd vdd 0 g_ota1_clear_ph1 s_ota1_clear_ph1 sum2_ota1_clear_ph1 sum2_ota1_clear_ph1 o_ota1_clear_ph1 out_ota1_clear_ph1 cm_ota1_clear_ph1 th_quiet core
xota1_clear_ph1_load vdd vdd 0 0 vdd vdd 0 g_ota1_clear_ph1_load s_ota1_clear_ph1_load sum2_ota1_clear_ph1_load sum2_ota1_clear_ph1_load o_ota1_clear_ph1_load out_ota1_clear_ph1_load cm_ota1_clear_ph1_load th_quiet core
xota1_clear_ph2 vdd 0 vdd vdd 0 vdd 0 g_ota1_clear_ph2 s_ota1_clear_ph2 sum2_ota1_clear_ph2 sum2_ota1_clear_ph2 o_ota1_clear_ph2 out_ota1_clear_ph2 cm_ota1_clear_ph2 th_decided core
xota1_clear_ph2_load vdd 0 vdd vdd 0 vdd 0 g_ota1_clear_ph2_load s_ota1_clear_ph2_load sum2_ota1_clear_ph2_load sum2_ota1_clear_ph2_load o_ota1_clear_ph2_load out_ota1_clear_ph2_load cm_ota1_clear_ph2_load th_decided core
xota2_clear_ph1 vdd vdd 0 0 vdd vdd 0 sum1_ota2_clear_ph1 sum1_ota2_clear_ph1 g_ota2_clear_ph1 s_ota2_clear_ph1 v1_ota2_clear_ph1 o_ota2_clear_ph1 cm_ota2_clear_ph1 th_quiet core
xota2_clear_ph1_load vdd vdd 0 0 vdd vdd 0 sum1_ota2_clear_ph1_load sum1_ota2_clear_ph1_load g_ota2_clear_ph1_load s_ota2_clear_ph1_load v1_ota2_clear_ph1_load o_ota2_clear_ph1_load cm_ota2_clear_ph1_load th_quiet core
xota2_clear_ph2 vdd 0 vdd vdd 0 vdd 0 sum1_ota2_clear_ph2 sum1_ota2_clear_ph2 g_ota2_clear_ph2 s_ota2_clear_ph2 v1_ota2_clear_ph2 o_ota2_clear_ph2 cm_ota2_clear_ph2 th_decided core
xota2_clear_ph2_load vdd 0 vdd vdd 0 vdd 0 sum1_ota2_clear_ph2_load sum1_ota2_clear_ph2_load g_ota2_clear_ph2_load s_ota2_clear_ph2_load v1_ota2_clear_ph2_load o_ota2_clear_ph2_load cm_ota2_clear_ph2_load th_decided core
xota1_clear_ph1_cascade vdd vdd 0 0 vdd vdd 0 g_ota1_clear_ph1_cascade s_ota1_clear_ph1_cascade sum2_ota1_clear_ph1_cascade sum2_ota1_clear_ph1_cascade o_ota1_clear_ph1_cascade out_ota1_clear_ph1_cascade cm_ota1_clear_ph1_cascade th_quiet cascade
xota1_clear_ph2_cascade vdd 0 vdd vdd 0 vdd 0 g_ota1_clear_ph2_cascade s_ota1_clear_ph2_cascade sum2_ota1_clear_ph2_cascade sum2_ota1_clear_ph2_cascade o_ota1_clear_ph2_cascade out_ota1_clear_ph2_cascade cm_ota1_clear_ph2_cascade th_decided cascade
xota2_clear_ph1_cascade vdd vdd 0 0 vdd vdd 0 sum1_ota2_clear_ph1_cascade sum1_ota2_clear_ph1_cascade g_ota2_clear_ph1_cascade s_ota2_clear_ph1_cascade v1_ota2_clear_ph1_cascade o_ota2_clear_ph1_cascade cm_ota2_clear_ph1_cascade th_quiet cascade
xota2_clear_ph2_cascade vdd 0 vdd vdd 0 vdd 0 sum1_ota2_clear_ph2_cascade sum1_ota2_clear_ph2_cascade g_ota2_clear_ph2_cascade s_ota2_clear_ph2_cascade v1_ota2_clear_ph2_cascade o_ota2_clear_ph2_cascade cm_ota2_clear_ph2_cascade th_decided cascade

* extra load allowed on out
cload_ota2_ph1_load o_ota2_ph1_load 0 0.5p
cload_ota2_ph2_load o_ota2_ph2_load 0 0.5p
cload_ota1_clear_ph1_load out_ota1_clear_ph1_load 0 0.5p
cload_ota1_clear_ph2_load out_ota1_clear_ph2_load 0 0.5p
cload_ota2_clear_ph1_load o_ota2_clear_ph1_load 0 0.5p
cload_ota2_clear_ph2_load o_ota2_clear_ph2_load 0 0.5p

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
vinj_ota1_ph2_cascade g_ota1_ph2_cascade j_ota1_ph2_cascade dc 0 ac 1
vret_ota1_ph2_cascade j_ota1_ph2_cascade s_ota1_ph2_cascade dc 0
iinj_ota1_ph2_cascade 0 j_ota1_ph2_cascade dc 0 ac 0
vinj_ota2_ph1_cascade g_ota2_ph1_cascade j_ota2_ph1_cascade dc 0 ac 1
vret_ota2_ph1_cascade j_ota2_ph1_cascade s_ota2_ph1_cascade dc 0
iinj_ota2_ph1_cascade 0 j_ota2_ph1_cascade dc 0 ac 0
vinj_ota2_ph2_cascade g_ota2_ph2_cascade j_ota2_ph2_cascade dc 0 ac 1
vret_ota2_ph2_cascade j_ota2_ph2_cascade s_ota2_ph2_cascade dc 0
iinj_ota2_ph2_cascade 0 j_ota2_ph2_cascade dc 0 ac 0
vinj_ota1_clear_ph1 g_ota1_clear_ph1 j_ota1_clear_ph1 dc 0 ac 1
vret_ota1_clear_ph1 j_ota1_clear_ph1 s_ota1_clear_ph1 dc 0
iinj_ota1_clear_ph1 0 j_ota1_clear_ph1 dc 0 ac 0
vinj_ota1_clear_ph1_load g_ota1_clear_ph1_load j_ota1_clear_ph1_load dc 0 ac 1
vret_ota1_clear_ph1_load j_ota1_clear_ph1_load s_ota1_clear_ph1_load dc 0
iinj_ota1_clear_ph1_load 0 j_ota1_clear_ph1_load dc 0 ac 0
vinj_ota1_clear_ph2 g_ota1_clear_ph2 j_ota1_clear_ph2 dc 0 ac 1
vret_ota1_clear_ph2 j_ota1_clear_ph2 s_ota1_clear_ph2 dc 0
iinj_ota1_clear_ph2 0 j_ota1_clear_ph2 dc 0 ac 0
vinj_ota1_clear_ph2_load g_ota1_clear_ph2_load j_ota1_clear_ph2_load dc 0 ac 1
vret_ota1_clear_ph2_load j_ota1_clear_ph2_load s_ota1_clear_ph2_load dc 0
iinj_ota1_clear_ph2_load 0 j_ota1_clear_ph2_load dc 0 ac 0
vinj_ota2_clear_ph1 g_ota2_clear_ph1 j_ota2_clear_ph1 dc 0 ac 1
vret_ota2_clear_ph1 j_ota2_clear_ph1 s_ota2_clear_ph1 dc 0
iinj_ota2_clear_ph1 0 j_ota2_clear_ph1 dc 0 ac 0
vinj_ota2_clear_ph1_load g_ota2_clear_ph1_load j_ota2_clear_ph1_load dc 0 ac 1
vret_ota2_clear_ph1_load j_ota2_clear_ph1_load s_ota2_clear_ph1_load dc 0
iinj_ota2_clear_ph1_load 0 j_ota2_clear_ph1_load dc 0 ac 0
vinj_ota2_clear_ph2 g_ota2_clear_ph2 j_ota2_clear_ph2 dc 0 ac 1
vret_ota2_clear_ph2 j_ota2_clear_ph2 s_ota2_clear_ph2 dc 0
iinj_ota2_clear_ph2 0 j_ota2_clear_ph2 dc 0 ac 0
vinj_ota2_clear_ph2_load g_ota2_clear_ph2_load j_ota2_clear_ph2_load dc 0 ac 1
vret_ota2_clear_ph2_load j_ota2_clear_ph2_load s_ota2_clear_ph2_load dc 0
iinj_ota2_clear_ph2_load 0 j_ota2_clear_ph2_load dc 0 ac 0
vinj_ota1_clear_ph1_cascade g_ota1_clear_ph1_cascade j_ota1_clear_ph1_cascade dc 0 ac 1
vret_ota1_clear_ph1_cascade j_ota1_clear_ph1_cascade s_ota1_clear_ph1_cascade dc 0
iinj_ota1_clear_ph1_cascade 0 j_ota1_clear_ph1_cascade dc 0 ac 0
vinj_ota1_clear_ph2_cascade g_ota1_clear_ph2_cascade j_ota1_clear_ph2_cascade dc 0 ac 1
vret_ota1_clear_ph2_cascade j_ota1_clear_ph2_cascade s_ota1_clear_ph2_cascade dc 0
iinj_ota1_clear_ph2_cascade 0 j_ota1_clear_ph2_cascade dc 0 ac 0
vinj_ota2_clear_ph1_cascade g_ota2_clear_ph1_cascade j_ota2_clear_ph1_cascade dc 0 ac 1
vret_ota2_clear_ph1_cascade j_ota2_clear_ph1_cascade s_ota2_clear_ph1_cascade dc 0
iinj_ota2_clear_ph1_cascade 0 j_ota2_clear_ph1_cascade dc 0 ac 0
vinj_ota2_clear_ph2_cascade g_ota2_clear_ph2_cascade j_ota2_clear_ph2_cascade dc 0 ac 1
vret_ota2_clear_ph2_cascade j_ota2_clear_ph2_cascade s_ota2_clear_ph2_cascade dc 0
iinj_ota2_clear_ph2_cascade 0 j_ota2_clear_ph2_cascade dc 0 ac 0

.control
set cases = ( ota1_ph1 ota1_ph2 ota2_ph1 ota2_ph2 ota2_ph1_load ota2_ph2_load ota1_ph2_cascade ota2_ph1_cascade ota2_ph2_cascade
+ ota1_clear_ph1 ota1_clear_ph1_load ota1_clear_ph2 ota1_clear_ph2_load ota2_clear_ph1 ota2_clear_ph1_load ota2_clear_ph2 ota2_clear_ph2_load ota1_clear_ph1_cascade ota1_clear_ph2_cascade ota2_clear_ph1_cascade ota2_clear_ph2_cascade )
source $ROOT/benches/loop_gain.ctl
meas ac gbw_ota1_hz when open_db_ota1_ph2=0 fall=1
meas ac gbw_ota2_hz when open_db_ota2_ph2=0 fall=1
meas ac gbw_ota1_cascade_hz when open_db_ota1_ph2_cascade=0 fall=1
meas ac gbw_ota2_cascade_hz when open_db_ota2_ph2_cascade=0 fall=1
.endc
.end
