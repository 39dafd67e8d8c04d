two-pole loops of known loop gain, measured by benches/loop_gain.ctl
* tests/test_loop_gain.py runs a copy with $ROOT replaced by the project's root

.param two_pi = 6.283185307179586

* amplifier gain and poles, feedback network, gate capacitance
.subckt two_pole g s o cm gain=-10k pole1=100 pole2=2meg cf=600f cs=300f cin=100f
e1 x1 cm g cm {gain}
r1 x1 y1 1k
c1 y1 cm {1/(two_pi*1k*pole1)}
e2 x2 cm y1 cm 1
r2 x2 y2 1k
c2 y2 cm {1/(two_pi*1k*pole2)}
e3 o cm y2 cm 1
cin g cm {cin}
cf o s {cf}
cs s cm {cs}
ldc o s 1G
.ends two_pole

* cases
xhigh_margin g_high_margin s_high_margin o_high_margin cm_high_margin two_pole gain=-10k pole2=2meg cf=600f cs=300f
xlow_margin g_low_margin s_low_margin o_low_margin cm_low_margin two_pole gain=-10k pole2=500k cf=1.9p cs=50f cin=50f
xpositive_feedback g_positive_feedback s_positive_feedback o_positive_feedback cm_positive_feedback two_pole gain=10k pole2=2meg cf=600f cs=300f
xhalf_gain g_half_gain s_half_gain o_half_gain cm_half_gain two_pole gain=-5k pole2=2meg cf=600f cs=300f

vcm_high_margin cm_high_margin 0 0.6
vcm_low_margin cm_low_margin 0 0.6
vcm_positive_feedback cm_positive_feedback 0 0.6
vcm_half_gain cm_half_gain 0 0.6

* injection as in benches/ota_loop.sp
vinj_high_margin g_high_margin j_high_margin dc 0 ac 1
vret_high_margin j_high_margin s_high_margin dc 0
iinj_high_margin 0 j_high_margin dc 0 ac 0
vinj_low_margin g_low_margin j_low_margin dc 0 ac 1
vret_low_margin j_low_margin s_low_margin dc 0
iinj_low_margin 0 j_low_margin dc 0 ac 0
vinj_positive_feedback g_positive_feedback j_positive_feedback dc 0 ac 1
vret_positive_feedback j_positive_feedback s_positive_feedback dc 0
iinj_positive_feedback 0 j_positive_feedback dc 0 ac 0
vinj_half_gain g_half_gain j_half_gain dc 0 ac 1
vret_half_gain j_half_gain s_half_gain dc 0
iinj_half_gain 0 j_half_gain dc 0 ac 0

.control
set cases = ( high_margin low_margin positive_feedback half_gain )
source $ROOT/benches/loop_gain.ctl
.endc
.end
