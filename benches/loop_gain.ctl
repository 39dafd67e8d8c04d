*ng_script
* The first line makes ngspice's source command run this file as commands and keep the circuit
* loaded. The deck sets cases first, and each case brings g_, s_, o_, cm_ nodes and vinj_, vret_,
* iinj_ sources of that suffix, with the loop opened between g and s.

foreach case $cases
  save v(g_$case) v(s_$case) v(o_$case) v(cm_$case) i(vinj_$case) i(vret_$case)
end

* voltage injection
ac dec 40 1 1g
set voltage_run = $curplot
foreach case $cases
  let tv_$case = -v(s_$case)/v(g_$case)
  let open_$case = v(o_$case)/(v(g_$case)-v(cm_$case))
end

* current injection
foreach case $cases
  alter @vinj_{$case}[acmag] = 0
  alter @iinj_{$case}[acmag] = 1
end
ac dec 40 1 1g

* loop gain T = (Tv Ti - 1)/(Tv + Ti + 2)
* The phase is unwrapped from 1 kHz (point 120 of the sweep), because the DC inductor resonates with
* the network near 10 Hz. There it is taken between -360 and 0 degrees, so that positive feedback
* (+90 at 1 kHz) reads as a negative margin. For the same reason the low frequency loop gain is the
* open-loop gain at 1 Hz times the feedback factor |T/A| at 100 kHz.
* Scratch vectors are dropped after each case, because a failed let would keep the previous
* case's value and print it as this one's.
foreach case $cases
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
  unlet tv ti unwrapped start
end

* figures
foreach case $cases
  echo {$case}
  meas ac ugf_{$case}_hz when loop_db_$case=0 fall=1 from=1k
  meas ac loop_phase_{$case}_deg find loop_deg_$case when loop_db_$case=0 fall=1 from=1k
  meas ac beta_{$case}_db find beta_db_$case at=100k
  meas ac open_{$case}_db find open_db_$case at=1
  let pm = 180 + loop_phase_{$case}_deg
  let gain = open_{$case}_db + beta_{$case}_db
  echo "pm_deg = $&pm"
  echo "gain_{$case}_db = $&gain"
  unlet pm gain
end
