# Ustab

Ustab is a microwatt switched-capacitor band-pass tone detector for the IHP SG13G2 process at 1.2 V. A
two-integrator biquad clocked at fs = 200 kHz selects a tone at f0 = fs/20 = 10 kHz with a pole Q of 50 and
0 dB peak gain. A StrongARM comparator slices the filter output against a static threshold once per clock
cycle, and a hit counter asserts detect when enough of the last 20 decisions were hits. The biquad
is structure 3 of the mixed-feedback family: partial positive feedback against switched damping, and
a switched against an unswitched feed-in, so that each small coefficient is the difference of two
near-unity ratios. Its capacitors span a ratio of 9 and add up to 15.42 units, where a Fleischer-Laker
biquad of the same Q needs 180.24 (`python3 -m ustab.solver`).

The IP comes in two variants. ustab (ip/ustab.sp) has one section. ustab4 (ip/ustab4.sp) has two
sections of the same drawn core in cascade for a fourth-order response (-3 dB width 129 Hz against
200 Hz, and about 75 dB at f0/2), with the pins of ustab and the first section's output mid brought
out for test.

```
            vcm     iref   rst_n         vth
             |       |       |            |
  vin ---+--[ biquad core ]------out--[ comparator ]--hit--[ hit counter ]--detect
         |   ota1, ota2, sc_array (clear)  StrongARM, SR latch, vth decoupled
         |       ^     ^                 ^
         |     iref  phases, clr        phc
      [ bias ]---+   [ phase_generator ]<-- clk (200 kHz), rst_n
       diode, 1 pF bypass

  ustab4:
  vin --[ biquad 1 ]--mid--[ biquad 2 ]--out--[ comparator ]--hit--[ hit counter ]--detect
            ^   ^             ^   ^              ^
          iref phases       iref phases         phc      (one bias4, one phase_generator)
```

The core (biquad: OTA1, OTA2 and the switched-capacitor array) is drawn from the kit's PCells by
layout/biquad.py (`make layout`) in 195.0 um x 135.7 um, and its extracted netlist is what the
whole-circuit benches simulate, once in ustab and twice in ustab4.

![Layout of the biquad core](doc/biquad-layout.png)

## Results

Figures from one `bash .ci/run` in a clean clone at 9e092b1 (8 cores, empty HOME), which ended in
SIGNOFF PASS for signoff/biquad.toml, signoff/ustab.toml and signoff/crossing.toml in 46.5 minutes and
256.2 CPU-minutes. The whole-circuit benches (ringdown, chain, reject, cascade), offset, model, model4,
agreement and core_loop simulate the extracted core (the reduced Magic netlist, capacitance only) with
the bias (bias4 in ustab4), phase generator and comparator from their schematics, until those blocks are
drawn; signoff prints these rows "on the schematic" and names the blocks each run takes from its
schematic. ota_loop, comparator and trip simulate schematics. The clear (rst_n low) shorts C_B and
discharges C_A through 1800 um of rhigh, so that OTA1 keeps its phase margin there. ss_cold is ss, 1.08
V, -40 C with wcs passives, ff_hot is ff, 1.32 V, 125 C with bcs passives. Mismatch is 30 fixed-seed
samples at tt. The datasheet (doc/datasheet.md) holds the pins, the curves and the noise estimate.

### ustab

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Bench, source |
|---|---|---|---|---|---|---|
| f0 error | within ±1.5% | +0.141% | +0.163% | +0.080% |  | ringdown, extracted |
| Q | 40 to 62 | 49.36 | 48.31 | 50.46 |  | ringdown, extracted |
| Q of the model | 40 to 62; 36 to 64 over mismatch | 49.55 | 48.67 | 50.36 | 46.37 to 53.30 | model, model |
| model Q against transistor Q (ring-down Q of each, at tt) | within ±8% | +0.25% |  |  |  | agreement, model and extracted |
| out one cycle after the clear, supply ramp start | at most 10 mV | 0.06 mV | 0.05 mV | 0.20 mV |  | ringdown, extracted |
| ring against the charge equations | within ±1 dB | -0.06 dB | +0.01 dB | -0.11 dB |  | ringdown, extracted |
| ring-down fit residual | at most 2% | 0.10% | 0.08% | 0.04% |  | ringdown, extracted |
| build-up against the charge equations | within ±1 dB | -0.24 dB | -0.25 dB | -0.74 dB |  | chain, extracted |
| first hit after the tone starts | at most 200 cycles | 125 | 125 | 125 | 104 to 145 | chain, extracted; mismatch on the model |
| first hit after the tone starts, model | at most 200 cycles | 125 | 125 | 125 |  | model, model |
| hits with a quiet input after the clear | 0 |  |  |  | 0 to 0 | model, model |
| hits with a tone at f0/2, and in the 40 cycles after its release | 0 | 0 | 0 | 0 |  | reject, extracted |
| attenuation at f0/2 (stretch) | at least 34 dB | 37.49 dB | 37.33 dB | 37.63 dB |  | model, model |
| tone start to detect, hits_needed 4 (printed) |  | 144 | 144 | 144 |  | model, model |
| power (stated at tt) | at most 15 uW, stretch 8 uW | 7.75 uW |  |  |  | chain, extracted |
| OTA phase margin, worst of 21 loops in ph1, ph2 and the clear (14 of ustab, 7 of ustab4) | at least 55 deg | 64.9 deg | 67.1 deg | 62.4 deg |  | ota_loop, schematic |
| OTA phase margin in place in the core, worst of eight loops in ph1, ph2 and the clear | at least 55 deg | 62.7 deg | 64.1 deg | 60.0 deg |  | core_loop, extracted |
| comparator resolve, 5 mV beyond the trip point | at most 1000 ns | 44.0 ns | 47.4 ns | 48.8 ns |  | comparator, schematic |
| comparator trip point | within ±4 mV | 0.36 mV | 0.11 mV | 0.44 mV | -2.95 to 3.41 mV | comparator and trip, schematic |
| non-overlap gap, worst way | 20 to 150 ns | 47.9 ns | 59.3 ns | 45.3 ns |  | comparator, schematic |
| early phases' lead | 10 to 30 ns | 17.3 ns | 15.0 ns | 24.5 ns |  | comparator, schematic |
| phc after ph2 rises | 50 to 300 ns | 110.1 ns | 135.9 ns | 100.9 ns |  | comparator, schematic |
| release after ph1's fall | 0 to 30 ns | 0.94 ns | 1.65 ns | 0.64 ns |  | comparator, schematic |
| OTA1 offset in the core, three sigma | within ±6.9 mV |  |  |  | -4.88 to 4.51 mV | offset, extracted |
| OTA2 offset in the core, three sigma | within ±6.9 mV |  |  |  | -5.17 to 4.74 mV | offset, extracted |
| hit counter bench failures | 0 | 0 |  |  |  | logic, RTL in Icarus |
| hit counter unknown outputs after reset | 0 | 0 |  |  |  | logic_reset, RTL in Icarus |
| hit counter route violations | 0 | 0 |  |  |  | flow, OpenROAD |
| hit counter setup and hold slack, slow and fast Liberty corners | at least 0 | 747.382 ns |  |  |  | flow, OpenROAD |
| v1 to sum2 coupling | under 100 aF | 0 aF | 0 aF | 0 aF |  | coupling (signoff/biquad.toml), extracted |
| out to sum1 coupling | under 100 aF | 0 aF | 0 aF | 0 aF |  | coupling (signoff/biquad.toml), extracted |
| Q of the drawn capacitors with their extracted wiring | 47 to 53 | 50.03 | 50.03 | 50.03 |  | wiring (signoff/biquad.toml), extracted |
| LU.b violations | 0 | 0 | 0 | 0 |  | rules (signoff/biquad.toml), layout |
| wide-line spacing violations | 0 | 0 | 0 | 0 |  | rules (signoff/biquad.toml), layout |

### ustab4

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Bench, source |
|---|---|---|---|---|---|---|
| second section f0 error, in place | within ±0.5% | +0.125% | +0.141% | +0.098% |  | cascade, extracted |
| second section Q, in place | 40 to 62 | 48.42 | 47.62 | 50.98 |  | cascade, extracted |
| second section peak gain, mid to out | within ±1 dB | -0.71 dB | -0.88 dB | -0.26 dB |  | cascade, extracted |
| model Q of the second section against the cascade bench's, identified alike | within ±8% | +2.34% |  |  |  | cascade, model and extracted |
| power (stated at tt) | at most 15 uW | 14.60 uW |  |  |  | cascade, extracted |
| out against vth at the decision of the first hit, bench threshold 5 mV | at least -1.5 mV | +1.90 mV | +1.90 mV | +1.80 mV |  | cascade, extracted |
| section 1 f0 error | within ±0.5% | +0.184% | +0.219% | +0.136% | -0.041 to +0.476% | model4, model |
| section 2 f0 error | within ±0.5% | +0.184% | +0.219% | +0.136% | +0.036 to +0.360% | model4, model |
| first hit of the 100 mV tone at f0 | at most 600 cycles | 365 | 366 | 365 | 306 to 426 | model4, model |
| least hits in a 20-cycle window at full build-up | at least 4 | 8 | 7 | 8 | 7 to 9 | model4, model |
| hits with a quiet input after the clear | 0 |  |  |  | 0 to 0 | model4, model |
| attenuation at f0/2 | at least 68 dB | 75.03 dB | 74.72 dB | 75.30 dB |  | model4, model |

Every row is met. Six planted faults are caught: a bypassed nulling resistor (ota_phase_margin), a
comparator pair of unequal widths (model_first_hit_corners), the comparator of ustab4 wired to mid
(cascade_hit_on_out), a tie column left out of the OTA layout (lu_b), the array's shield track drawn one
place too low (model_q) and a hit window one cycle short (logic_bench). The solver sets delta against
the wiring of the drawn array, and alpha4 against half of OTA1's tracking lag, since ustab4's second
section reads an input held through ph2 and sees none of it (doc/design-notes.md, Peak gain of ustab4's
second section). signoff/crossing.toml holds the model's peak gain at the two crossings of the ranges
that bound OTA1's gain-bandwidth (row crossing_peak_gain: +0.29 dB at ff, 1.32 V, 125 C with wcs
passives and +0.27 dB at ss, 1.08 V, -40 C with bcs passives).

The run-time budget is not met: the whole run took 46.5 minutes on 8 cores and 256.2 CPU-minutes against
30 minutes, and signoff/pending lists it (run_time) with the CPU minutes of each bench below. On the
same machine b62d445, before the clear's cases and resistor, took 42.6 minutes and 251.5 CPU-minutes, a
ratio of 1.019 in CPU time. A later whole run at 06d580e gave every figure of the tables unchanged, in
51.7 minutes and 269.4 CPU-minutes (a ratio of 1.071), so the same code varies by about 5% from run to
run on this machine.

Recorded outside CI: `make chain4` runs the 100 mV tone through ustab4 on transistors at tt to its first
hit (cycle 445, 14.60 uW and 44.0 CPU-minutes at 1b673f5, with OTA1 on 1 pF and alpha4 set for its whole
lag; it has not been run on the final core, where the model puts the first hit at cycle 365), and `make
crossings` the short benches and the chain at the four crossings of the ranges (at b2d6ba2, with OTA1 on
0.5 pF, and not run since; doc/design-notes.md, Crossings of the ranges).

## Commands

| Command | What it does |
|---|---|
| `make run` | the main job: draws and extracts the core, prints the capacitor solution (`python3 -m ustab.solver`) and runs the chain bench at tt (14.9 minutes from a fresh clone with an empty HOME at f48d065, with the elapsed time once a minute), which prints the first hit, the peak gain and the power |
| `make test` | the tests: the Python tests, and beside them the layout, its extraction, and `signoff run` of signoff/biquad.toml, signoff/ustab.toml and signoff/crossing.toml, whole; `.ci/run` calls it |

`make layout` draws build/gds/biquad.gds, `make extract` extracts and reduces it, `make array` types
out `ip/sc_array.sp` from the solver's capacitor table, and `make wiring` writes ustab/wiring_table.py
from the extraction and the array again. `make logic`, `make model` and `make flow` run the hit
counter's benches, the model bench and the hit counter's OpenROAD flow alone. Outside CI, `make
crossings` runs the short benches at the crossings of the supply, temperature and process ranges,
`make chain4` the 100 mV tone through ustab4 at tt to its first hit, `make gain-run` the 1200-cycle
tone run on the extracted core and the model's build-up at each corner, `make noise` the noise
estimate, and `make plots` the datasheet's curves from the run folders of the last `make test`.

## Tools

The project needs `signoff` (the sign-off tool, on PATH), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module for `$PYTHON_EXE`, Magic and Netgen (through signoff), Icarus
Verilog (`iverilog -g2012` and `vvp`), OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2
platform, and Python 3.11 with numpy, pytest, klayout and matplotlib. `.ci/run` installs the Python
packages, and Icarus from Debian's iverilog package when it is missing. Only a `signoff run` that ends
in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Benches

CPU minutes of each run in the whole run at 9e092b1, from its run folders: each run is one thread,
and no more runs than cores shared the machine, so the time from a run folder's first file to its last
bounds the run's CPU time from above.

| Bench | Figures | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ringdown | f0_error_pct, q, startup_error_mv, ring_gain_db, fit_residual_pct | 16.46 | 16.13 | 16.29 |
| chain | first_hit_cycles, power_uw, gain_db | 16.62 | 15.33 | 15.44 |
| reject | false_hits, release_hits | 14.44 | 13.28 | 13.54 |
| cascade | f0_error_pct, q, gain_db, power_uw, out_at_hit_mv, q_model_error_pct (ustab4) | 17.15 | 14.44 | 19.14 |
| comparator | resolve_ns, trip_mv, phase timing, release | 2.79 | 2.60 | 2.72 |
| ota_loop | pm_deg (21 loops) | 0.35 | 2.32 | 1.06 |
| core_loop | pm_deg (eight loops in the extracted core) | 0.16 | 0.16 | 0.15 |
| trip | trip_mv over 30 samples at tt | 1.88 for the 30 samples |  |  |
| offset | ota1_offset_mv, ota2_offset_mv over 30 samples at tt | 0.42 for the 30 samples |  |  |
| model | q, f0_error_pct, gain_db, atten_db, latency_cycles, first_hit_cycles, quiet_hits | 0.31, 7.92 for the 30 samples | 0.30 | 0.36 |
| model4 | section f0 and Q, first_hit_cycles, window_hits, quiet_hits, atten_db (ustab4) | 0.87, 16.89 for the 30 samples | 0.80 | 0.79 |
| agreement | q_error_pct, at tt | 9.77 |  |  |
| logic | failures | 0.00 |  |  |
| logic_reset | unknown_outputs | 0.00 |  |  |
| flow | route_violations, setup_slack_ns, hold_slack_ns | 1.17 |  |  |
| faults | array_shield_track 1.22, comparator_on_mid 12.90, comparator_pair_width 1.66, hit_window_short 0.01, miller_bypass 4.91 (every corner of its row, in a copy of the project) | | | |

The run folders of signoff/ustab.toml add up to 262.7 minutes, an upper bound since the Python tests
ran beside them for their first three minutes. The whole `.ci/run`, with the tests, the layout, the
faults and signoff/biquad.toml and signoff/crossing.toml, took 256.2 CPU-minutes (`/usr/bin/time`, user
and system) and 46.5 minutes on 8 cores, against 30 minutes, and b62d445 on the same machine 251.5
CPU-minutes and 42.6 minutes (doc/design-notes.md, CPU time of the whole run with the clear resistor).

## Files

| Folder | Contents |
|---|---|
| rtl/ | the hit counter in SystemVerilog |
| tb/ | the hit counter's self-checking bench and reset test |
| model/ | the real-number model: one core section (biquad_model), the tops of ustab and ustab4, and their testbenches |
| flow/ | the hit counter's OpenROAD flow script, configuration and constraints |
| ip/ | one block a file: ota (with ota1), sc_array (generated), biquad, bias, bias4, phase_generator, comparator, and the tops ustab and ustab4 |
| layout/ | the core's layout script (biquad, with ota and sc_array) and the snapshot script |
| benches/ | ngspice testbenches: ringdown, chain, reject, cascade, ota_loop, comparator, trip, offset, agreement, noise, gain_run, chain4 |
| ustab/ | Python: the capacitor solver, the array generator, the ring-down fitter, the bench measurements and their table reader, the cascade identification, the loops in the extracted core (core_loop), the netlist reduction, the coupling and rule scripts, the model's characterisation and benches, the noise estimate and the plots |
| signoff/ | the configurations, the specification's limits and the pending list |
| crossings/, gain/, noise/, chain4/ | configurations of the runs outside CI |
| tests/ | Python tests, their cases, and the planted faults |
| doc/ | the datasheet and its curves, design notes, the review table, the flow's notes and the layout picture |
