Plan review
===========

The plan was reviewed against the specification before design work, by reading and by a
discrete-time model of its equations. A second set of cases was found later by reading the plan and
the specification. The table keeps every serious finding, the change made, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - No start state: neither summing node has a DC path, so both amplifiers sit at a rail at power-up
       and ring above the threshold for hundreds of cycles.
     - serious
     - Transmission gates across C_A and C_B, closed while rst_n is low and opened on a falling clk edge
       (clr). Benches count cycles from that release.
     - chain prints a negative ``first_hit_cycles`` for a hit before the tone; reject counts every hit after
       the release; the ``startup`` row starts both amplifiers at a rail in the ringdown bench and holds out
       within 10 mV of its settled offset one cycle after the release.
   * - Unswitched coupling from v1 to sum2 or from out to sum1 moves Q by about 2.5% and 1.2% per 0.1 fF.
     - serious
     - Separate common-centroid groups for the two integrators, summing nodes over their own units, and
       shields under crossings; under 0.1 fF each in the extracted core.
     - The coupling bench of signoff/biquad.toml reads both from the extracted core (rows
       ``coupling_v1_sum2`` and ``coupling_out_sum1``, under 100 aF each); ``q`` and ``f0_error`` on the
       extracted core.
   * - The phase-margin bench looked at the easy phase; OTA2 in ph2 has the highest feedback factor.
     - serious
     - ota_loop prints ``pm_deg`` for each amplifier in each phase, and every value is judged.
     - ``ota_phase_margin`` at every corner.
   * - Power read from two copies on one supply (18.8 uW), and two copies doubled the longest run.
     - serious
     - chain holds one copy on its own vdd source; the f0/2 case is its own bench, reject; iref has its own
       supply.
     - ``power``, ``detect``, ``reject``.
   * - Comparator kickback onto vth, fed through 10 kOhm, moves the threshold by tens of mV.
     - serious
     - inn is decoupled by about 1 pF of MIM inside the comparator.
     - The comparator bench drives inn through 10 kOhm, searches the trip point and prints it relative to
       vth (``trip_mv``); ``comparator_resolve``; ``reject``.
   * - The clear opens while a tone is on vin, so the unswitched alpha6 capacitor keeps the input of that
       instant and the filter rings near 33 mV at f0.
     - serious
     - alpha6's driven plate is held at vcm during the clear and moved to vin by clrd, 50 to 300 ns after
       the clear opens, inside the first ph2.
     - ``reject_release``: the clear opens at the peak of a 100 mV tone at f0/2.
   * - Peak gain and v1's full swing are measured by no bench, so a 5% error in alpha4 (+5 dB) or an OTA1
       that clips at 200 mV would pass.
     - serious
     - A recorded run of 1200 cycles at f0 reports out/vin and v1's peak at each corner.
     - Not built yet; listed in signoff/pending (``gain_run``).
   * - The 8 mV budget for out's offset and the comparator's offset is never checked with mismatch.
     - serious
     - Fixed-seed mismatch runs of the blocks print the comparator's trip error and out's offset.
     - The offset and trip benches over 30 fixed-seed samples: ``ota1_offset``, ``ota2_offset`` and
       ``trip_mismatch`` (three sigma), with the budget in doc/design-notes.md.
   * - Phase margin was judged without the 0.5 pF that the out pin allows.
     - serious
     - 0.5 pF on out in ota_loop's OTA2 cases (judged beside the unloaded cases), and in ringdown, chain and
       reject.
     - ``ota_phase_margin``.
   * - The project's own measurement of LU.b and the wide-line spacing rules was declined in the plan,
       which would leave a permanent open item.
     - serious
     - The script is written with the drawn core.
     - The rules bench of signoff/biquad.toml on the drawn core (rows ``lu_b`` and ``wide_space``), with
       tests on small layouts.

Review of the first circuit
===========================

The circuit as first built was reviewed against the difference equations of the solver's realised
ratios and the waveforms of one clean run. The table keeps the cases taken up by the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6: the tone build-up runs about 1.9 dB above the difference equations, and no bench measures
       the peak gain.
     - serious
     - chain prints ``gain_db`` against the equations driven by the same vin samples, with out at the
       first hit and v1's peak. The cause is OTA1's tracking error on sum1 while vin moves, which
       alpha1 carries away each cycle and which makes alpha6 act 1.4% smaller. The solver's charge
       equations carry that lag, from OTA1's gain-bandwidth, and alpha4 is set against it.
     - ``peak_gain`` at every corner (+0.2 to +0.7 dB on the extracted core).
   * - R8: the start-up row began from bench currents that could not move out.
     - serious
     - The ring-down ramps vdd, iref, vcm and vth up from 0 V with rst_n held low.
     - ``startup`` at every corner.
   * - R10: the comparator bench loaded every phase line with 0.3 pF and judged none of its timing.
     - serious
     - Each line carries the gate width of its switches in the array and the 10 fF wire estimate.
     - ``phase_gap``, ``early_lead``, ``comparator_clock_delay``, ``comparator_clock_lag`` and
       ``comparator_clock_lead`` at every corner.
   * - R11: rst_n rising near ph1's fall gives a runt on clr and a release inside ph2.
     - serious
     - rst_n sets a latch only while ph2 is high, and the clear is an SR latch released only while clk is
       low and ph1 is high.
     - ``release_clean`` and ``release_edge``: the comparator bench raises rst_n 1 ns before, at and
       1 ns after ph1's fall.
   * - R12: the trip point and the fit residual were printed but not judged.
     - serious
     - Project rows on both; the trip search prints no trip point at its bound.
     - ``trip_point`` at every corner, ``fit_residual`` at every corner. The 3-sigma row over the
       mismatch set waits for the mismatch runs (signoff/pending).
   * - R13: the whole run took 46 minutes on 8 cores and about 290 CPU-minutes.
     - serious
     - 100 ns print step, a chain that ends after its first hit, reject and reject_release in one bench,
       and a reduced extracted netlist (merged fingers and rsil chains), KLU, the trapezoidal rule for
       the ring-down and reltol 1e-4 for reject. The looser truncation bound of chain and reject (trtol
       50), and reltol 1e-4 for the chain, were dropped again after they stopped or upset runs on the
       extracted core.
     - CPU minutes of every bench at each corner in doc/design-notes.md (CPU time of the whole run):
       the whole run at f4c805e took 23.0 minutes on 8 cores and 131.1 CPU-minutes, 113.3 of them
       the circuit benches.
   * - R14: the ring-down kick's edges sat on sampling edges, so the ring's amplitude was a race.
     - serious
     - The kick starts and ends in the middle of ph1, and the release ring is taken off before the ring
       is compared with the equations.
     - ``ring_gain`` at every corner, against ``peak_gain``.
   * - R7: the clear leaves v1 off its DC point by about 2.95 times OTA2's offset, and the step rings.
     - serious
     - OTA2's offset over the mismatch set is measured in its place in the core; the ring it predicts
       (about 9 mV at three sigma at out) is recorded in doc/design-notes.md. The clear is unchanged.
     - ``ota2_offset``, and the model's ``model_quiet_hits`` (0 in every one of the 30 samples) and
       ``model_first_hit`` (105 to 145 cycles) over the mismatch set.
   * - R9: ota_loop loaded out with an ideal 15 fF for the comparator.
     - serious
     - The comparator cell on out in every case, clocked by the ph2 line, with inn held low in ph2 so
       that the latch has its decided state.
     - ``ota_phase_margin`` at every corner.
   * - Q of the extracted core read 63.3 at tt and 65.0 at ff_hot against 40 to 62: about 1 fF from the
       driven plates of alpha23, alpha4 and alpha5 to sum2 moves out in ph2, where alpha1 reads it, and
       alpha23's plate then carries v1.
     - serious
     - The solver sets delta, then alpha4, against the wiring of the drawn array (ustab/wiring_table.py,
       written by ``make wiring``), so that the wired network has Q = 50 and 0 dB peak gain.
     - ``q`` and ``f0_error`` on the extracted core at every corner; ``wired_q`` in signoff/biquad.toml
       holds the wired network of the extracted netlist between 47 and 53.
   * - The run stopped with a time step too small at iref, or the clear latch flipped on a phase edge, at
       ss_cold on the extracted core.
     - serious
     - The bias cell lost the rsil link between iref and vbn and gained a 1 pF bypass; chain and reject
       run at ngspice's own truncation bound.
     - ringdown, chain and reject at every corner in the whole run.

Review of the signed-off design
===============================

The design as signed off was reviewed by reading its netlists, configurations, pending list and
documents, by one clean-clone CI run, by fits of its waveforms, and by running the crossings and the
main job again from a fresh clone.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R15: the two 'tool:' rows of signoff/pending said that signoff mislabelled the whole-circuit and
       model rows. signoff's notes name exactly the blocks that each run takes from its schematic (bias,
       phase generator and comparator), and the runs do simulate those from their schematics.
     - minor
     - Both rows removed. The README and the datasheet say that the whole-circuit rows simulate the
       extracted core with the bias, phase generator and comparator from their schematics, until those
       are drawn.
     - signoff/pending holds no 'tool:' row.
   * - R16: ``make run`` failed in 3 s on a fresh clone, because it called the chain without building
       the reduced extracted core, and then printed nothing for 13 minutes.
     - serious
     - ``make run`` depends on ``make extract`` and prints the elapsed minutes once a minute while the
       chain runs.
     - ``make run`` from a fresh clone with an empty HOME.
   * - R17: only one fault was planted in a circuit; array_shield_track patches the layout.
     - serious
     - comparator_pair_width draws the inn device of the comparator's pair at twice its partner's width.
       The model takes the trip point from the comparator's schematic, and its first hit comes after
       cycle 265 to 305. The characterisation's operating point sets the precharged comparator nodes to
       vdd, since with that slip it found none at ss_cold.
     - ``model_first_hit_corners`` (model, at each corner) in ``signoff run``'s faults.
   * - R18: the tone build-up read +1.23 dB against its equations at ff, 1.32 V, 125 C with slow
       passives, past ±1 dB, because OTA1's gain-bandwidth, which sets how much smaller alpha6 acts on a
       moving input, fell to 1.59 MHz there against the 2.19 MHz that alpha4 was set for.
     - serious
     - OTA1 on its own cell with half the Miller capacitor (0.5 pF), which halves the lag and its
       spread, and alpha4 set at the middle of OTA1's lag over the corners and crossings (3.03 to 5.46
       MHz). The chain read -0.06 to +0.27 dB over the three corners and four crossings at b2d6ba2. For
       ustab4 the capacitor was later cut to 0.25 pF and alpha4 set against half of the lag; the chain
       then reads -0.20 to +0.07 dB at the three corners, and the crossings have not been run again.
     - ``peak_gain`` at every corner; ``crossing_peak_gain`` of signoff/crossing.toml (model, at the two
       crossings that bound OTA1's gain-bandwidth); ``make crossings``, recorded.
   * - R19: the crossings table and the model section of the design notes gave figures from before the
       peak-gain repair.
     - minor
     - Both replaced with the runs after the R18 change at b2d6ba2, each naming its run. They predate the
       0.25 pF Miller capacitor of OTA1, which the design notes say.
     - reading the design notes against the run folders.
   * - R20: the solver applied the drawn array's wiring table to any design point, so Q 30 at fs/40
       printed an f0 1.8% off its own.
     - minor
     - ustab/wiring_table.py carries the design point of its array, and the solver leaves the wiring
       out, with a message, for any other.
     - tests/test_solver.py at Q 30, fs/40 and three other design points.

Review of the fourth-order plan
===============================

The plan's fourth-order section was first written as a mode pin on ustab, with biquad 2 powered down in
second order. It was reviewed by working cases through it by reading and arithmetic, stepping the plan's
difference equations for the cascade, and the plan now has a variant, ustab4, in place of the mode.
The rows below name the runs of the variant as built.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - R21: a power-down of biquad 2 by its OTA bias alone leaves each OTA's first-stage output
       floating, so at ff, 1.32 V, 125 C about 20 nA of tail current can turn the output device fully
       on; a mode pin also puts the second core into every second-order bench.
     - serious
     - A variant, ustab4 (ip/ustab4.sp), with its own bias (bias4), benches and rows: no power-down, no
       pull switch and no multiplexer, and the second-order IP and its benches unchanged.
     - ``cascade_*`` rows of the cascade bench; every row of ustab as before.
   * - R22: the cascade's -3 dB half-bandwidth is ±0.64%, so at f0 +1.5% each section passes 0.555 and
       a 100 mV tone never reaches the threshold.
     - serious
     - Each section's f0 is held within ±0.5%, at every corner and over the mismatch set, and the model
       needs at least 4 hits in a 20-cycle window at full build-up.
     - ``cascade_f0`` (second section in place, extracted); ``model4_f0_section1`` and
       ``model4_f0_section2`` at every corner and over 30 samples; ``model4_window_hits``.
   * - R23: the planned cascade bench recorded only the two outputs, so a comparator wired to the wrong
       one would pass, and a 100 mV tone crosses the threshold only near cycle 365.
     - serious
     - The cascade bench puts a low bench threshold on the comparator that mid passes in the burst's
       first f0 period and out only after the fit window, and judges out at the decision that gave the
       first hit. The 100 mV tone is judged on the model; the transistor tone run is ``make chain4``.
     - ``cascade_hit_on_out``; the planted fault comparator_on_mid; ``model4_first_hit`` at every corner
       and over 30 samples; ``make chain4``, recorded in doc/design-notes.md.
   * - R24: with the second core in chain and reject each would cost about 32 CPU-minutes a corner,
       and the burst offered in place of the ring-down's kick breaks the specification's ring-down.
     - serious
     - ustab's benches are unchanged and the ring-down keeps its one-cycle kick. The cost of a cycle of
       the two-core netlist was measured first (2.9 CPU-seconds at tt at reltol 1e-4), and the cascade
       bench runs a burst and the ring after it for 100 to 110 cycles.
     - CPU minutes of every bench in doc/design-notes.md (CPU time of the whole run).
   * - The 15 uW ceiling left out the second array's gate drive: with ustab's bias the two sections
       drew 15.1 uW at tt.
     - minor
     - bias4 makes the reference 3% wider than the OTA tails, so each section's OTAs take 3 to 4% less.
     - ``cascade_power`` at tt.
   * - The same alpha4 serves a section whose input moves through ph2 (section 1, where OTA1's lag makes
       alpha6 act smaller) and one whose input is held there (section 2, where it does not), so the
       second section's peak gain read -2.98 dB at tt with alpha4 set for the first's lag.
     - serious
     - OTA1's Miller capacitor cut to 0.25 pF (its worst loop 68.4 deg), which cuts the lag to 0.49%
       of a period, and alpha4 set against half of it, so that the two sections sit about equally above
       and below 0 dB. The cascade bench fits the second section from the 10th cycle of the burst over 90
       cycles, since a shorter record read Q, and with it the peak gain, low.
     - ``cascade_gain`` at every corner; ``peak_gain`` and ``crossing_peak_gain`` for ustab.

Later findings
==============

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - In the clear OTA1 sits in unity feedback with 24 to 34 degrees of margin, which ota_loop never
       measured because it held clr low.
     - serious
     - C_A is cleared through 1800 um of rhigh.
     - Clear cases of ota_loop and core_loop.
   * - The datasheet promised the release on the first falling clk edge whatever rst_n did, and a
       fixed detect time.
     - minor
     - The release comes a cycle later when rst_n rises in ph1, and detect can move 20 cycles.
     - Reading the datasheet.
   * - The datasheet gave no shortest rst_n low time; a 100 ns pulse leaves part of C_A's charge and
       false hits at ss_cold with the integrators near a rail.
     - minor
     - rst_n low for at least one clk period.
     - Reading the datasheet.
