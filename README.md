# Ustab

Ustab is a microwatt switched-capacitor band-pass tone detector for the IHP SG13G2 process at 1.2 V. A
two-integrator biquad clocked at fs = 200 kHz selects a tone at f0 = fs/20 = 10 kHz with a pole Q of 50 and
0 dB peak gain. A StrongARM comparator slices the filter output against a static threshold once per clock
cycle, and a hit counter asserts detect when enough of the last 20 decisions were hits. The biquad
is structure 3 of the mixed-feedback family: partial positive feedback against switched damping, and
a switched against an unswitched feed-in, so that each small coefficient is the difference of two
near-unity ratios. Its capacitors span a ratio of 9 and add up to 15.42 units, where a Fleischer-Laker
biquad of the same Q needs 180.24 (`python3 -m ustab.solver`).

```
            vcm     iref   rst_n         vth
             |       |       |            |
  vin ---+--[ biquad core ]------out--[ comparator ]--hit--[ hit counter ]--detect
         |   ota x2, sc_array (clear)  |  StrongARM, SR latch, vth decoupled
         |       ^     ^                 ^
         |     iref  phases, clr        phc
      [ bias ]---+   [ phase_generator ]<-- clk (200 kHz), rst_n
       diode, 1 pF bypass
```

The core (biquad: both OTAs and the switched-capacitor array) is drawn from the kit's PCells by
layout/biquad.py (`make layout`) in 193.4 um x 135.7 um, and its extracted netlist is what the
whole-circuit benches simulate.

![Layout of the biquad core](doc/biquad-layout.png)

## Results

OTA1 now has half of OTA2's Miller capacitor (doc/design-notes.md, Peak gain at the crossings). The rows
that this moves come from `signoff sim` runs after the change, one ngspice thread a run: chain, ringdown
and ota_loop at every corner, offset over the mismatch set and reject at tt at b2d6ba2, reject at
ss_cold and ff_hot and the model at each corner at 83de1ee, the model over the mismatch set at b2d6ba2,
and agreement at 83de1ee with the deck's truncation tolerance at ngspice's default. The comparator,
trip, logic, flow, coupling and rule rows come from one `bash .ci/run` in a clean clone at f4c805e,
before the change, which ended in SIGNOFF PASS for signoff/biquad.toml and signoff/ustab.toml. No whole
`.ci/run` has been made since the change. `signoff run signoff/biquad.toml` passed at b2d6ba2, and
`signoff run signoff/crossing.toml` at 83de1ee. The whole-circuit benches (ringdown, chain, reject),
offset, model and agreement simulate the extracted core (the reduced Magic netlist, capacitance only)
with the bias, phase generator and comparator from their schematics, until those blocks are drawn.
signoff prints these rows "on the schematic" and names the blocks each run takes from its schematic.
ota_loop, comparator and trip simulate schematics. ss_cold is ss, 1.08 V, -40 C with wcs passives,
ff_hot is ff, 1.32 V, 125 C with bcs passives. Mismatch is 30 fixed-seed samples at tt. The datasheet
(doc/datasheet.md) holds the pins, the curves and the noise estimate.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Bench, source |
|---|---|---|---|---|---|---|
| f0 error | within ±1.5% | +0.134% | +0.163% | +0.082% | | ringdown, extracted |
| Q | 40 to 62 | 49.30 | 48.68 | 50.57 | | ringdown, extracted |
| Q of the model | 40 to 62; 36 to 64 over mismatch | 49.55 | 48.67 | 50.36 | 46.27 to 53.79 | model, model |
| model Q against transistor Q (ring-down Q of each, at tt) | within ±8% | +0.30% | | | | agreement, model and extracted |
| out one cycle after the clear, supply ramp start | at most 10 mV | 0.33 mV | 0.24 mV | 0.64 mV | | ringdown, extracted |
| ring against the charge equations | within ±1 dB | -0.07 dB | +0.00 dB | -0.11 dB | | ringdown, extracted |
| ring-down fit residual | at most 2% | 0.06% | 0.06% | 0.04% | | ringdown, extracted |
| build-up against the charge equations | within ±1 dB | +0.18 dB | +0.01 dB | -0.00 dB | | chain, extracted |
| first hit after the tone starts | at most 200 cycles | 125 | 125 | 125 | 105 to 164 (model) | chain, extracted |
| first hit after the tone starts, model | at most 200 cycles | 125 | 125 | 125 | | model, model |
| hits with a quiet input after the clear | 0 | | | | 0 in every sample | model, model |
| hits with a tone at f0/2, and at its release | 0 | 0, 0 | 0, 0 | 0, 0 | | reject, extracted |
| attenuation at f0/2 (stretch) | at least 34 dB | 37.52 dB | 37.36 dB | 37.68 dB | | model, model |
| tone start to detect, hits_needed 4 (printed) | | 147 | 147 | 147 | | model, model |
| power (stated at tt) | at most 15 uW, stretch 8 uW | 7.75 uW | | | | chain, extracted |
| OTA phase margin, worst of six loops | at least 55 deg | 68.4 deg | 72.9 deg | 67.0 deg | | ota_loop, schematic |
| comparator resolve, 5 mV beyond the trip point | at most 1000 ns | 44.0 ns | 47.4 ns | 48.8 ns | | comparator, schematic |
| comparator trip point | within ±4 mV | 0.36 mV | 0.11 mV | 0.44 mV | -2.95 to 3.41 mV | comparator and trip, schematic |
| non-overlap gap, worst way | 20 to 150 ns | 47.9 ns | 59.3 ns | 45.3 ns | | comparator, schematic |
| early phases' lead | 10 to 30 ns | 17.3 ns | 15.0 ns | 24.5 ns | | comparator, schematic |
| phc after ph2 rises / after ph2e falls / before ph2 falls | 50 to 300 / above 0 / above 0 ns | 110.1 / 1.26 / 16.4 | 135.9 / 1.76 / 13.5 | 100.9 / 1.10 / 23.7 | | comparator, schematic |
| clean releases, release after ph1's fall | 2; 0 to 30 ns | 2; 0.94 ns | 2; 1.65 ns | 2; 0.64 ns | | comparator, schematic |
| OTA1 and OTA2 offset in the core, three sigma | within ±6.9 mV | | | | -4.15 to 4.34, -4.52 to 3.92 mV | offset, extracted |
| hit counter bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | logic, logic_reset, RTL in Icarus |
| hit counter route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 747.4 ns, 0.112 ns | | | | flow, OpenROAD at the slow and fast Liberty corners |
| v1 to sum2 and out to sum1 coupling | under 100 aF each | 0 aF, 0 aF | | | | coupling (signoff/biquad.toml), extracted |
| Q of the drawn capacitors with their extracted wiring | 47 to 53 | 50.03 | | | | wiring (signoff/biquad.toml), extracted |
| LU.b and wide-line spacing violations | 0 | 0, 0 | | | | rules (signoff/biquad.toml), layout |

Every row is met. Five planted faults are caught: a bypassed nulling resistor (ota_phase_margin), a
comparator pair of unequal widths (model_first_hit_corners), a tie column left out of the OTA layout
(lu_b), the array's shield track drawn one place too low (model_q) and a hit window one cycle short
(logic_bench). The solver sets delta and alpha4 against the wiring of the drawn array and OTA1's
tracking lag (doc/design-notes.md, Q of the extracted core and peak gain of the tone build-up).
signoff/crossing.toml holds the model's peak gain at the two crossings of the ranges that bound OTA1's
gain-bandwidth (row crossing_peak_gain: +0.16 dB at ff, 1.32 V, 125 C with wcs passives and -0.18 dB
at ss, 1.08 V, -40 C with bcs passives). `signoff/pending` is empty.

## Commands

| Command | What it does |
|---|---|
| `make run` | the main job: draws and extracts the core, prints the capacitor solution (`python3 -m ustab.solver`) and runs the chain bench at tt (about 13 minutes, with the elapsed time once a minute), which prints the first hit, the peak gain and the power |
| `make test` | the tests: the Python tests, then the layout, its extraction, and `signoff run` of signoff/biquad.toml, signoff/ustab.toml and signoff/crossing.toml, whole; `.ci/run` calls it |

`make layout` draws build/gds/biquad.gds, `make extract` extracts and reduces it, `make array` types
out `ip/sc_array.sp` from the solver's capacitor table, and `make wiring` writes ustab/wiring_table.py
from the extraction and the array again. `make logic`, `make model` and `make flow` run the hit
counter's benches, the model bench and the hit counter's OpenROAD flow alone. Outside CI, `make
crossings` runs the short benches at the crossings of the supply, temperature and process ranges,
`make gain-run` the 1200-cycle tone run on the extracted core and the model's build-up at each corner,
`make noise` the noise estimate, and `make plots` the datasheet's curves from the run folders of the
last `make test`.

## Tools

The project needs `signoff` (the sign-off tool, on PATH), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module for `$PYTHON_EXE`, Magic and Netgen (through signoff), Icarus
Verilog (`iverilog -g2012` and `vvp`), OpenROAD-flow-scripts under `$FLOW_HOME` with its ihp-sg13g2
platform, and Python 3.11 with numpy, pytest, klayout and matplotlib. `.ci/run` installs the Python
packages, and Icarus from Debian's iverilog package when it is missing. Only a `signoff run` that ends
in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

## Benches

| Bench | Figures | CPU minutes a run at f4c805e (tt, ss_cold, ff_hot) |
|---|---|---|
| ringdown | f0_error_pct, q, startup_error_mv, ring_gain_db, fit_residual_pct | 13.3, 12.8, 12.9 |
| chain | first_hit_cycles, power_uw, gain_db | 13.0, 12.4, 12.6 |
| reject | false_hits, release_hits | 9.2, 9.3, 9.4 |
| comparator | resolve_ns, trip_mv, phase timing, release | 1.8, 1.9, 1.8 |
| ota_loop | pm_deg | 0.3, 0.2, 0.3 |
| trip, offset | trip_mv, ota1_offset_mv, ota2_offset_mv over 30 samples at tt | 2.0 and 0.2 for the 30 samples |
| model | q, f0_error_pct, gain_db, atten_db, latency_cycles, first_hit_cycles, quiet_hits | 0.3, 0.3, 0.3, and 9.2 for the 30 samples at tt |
| agreement | q_error_pct, at tt | 3.6 |
| logic, logic_reset, flow | failures, unknown_outputs, route_violations, setup_slack_ns, hold_slack_ns, once with no corners | 0.00, 0.00, 1.1 |
| faults | miller_bypass (ota_loop), array_shield_track (model), hit_window_short (logic) | 0.3, 0.2, 0.3; 0.2, 0.2, 0.2; 0.01 |

After OTA1's change, single `signoff sim` runs (one thread each, at most three of this project's at
once beside other work on the machine, user CPU from /usr/bin/time) read: chain 11.6, 10.5 and 10.6,
ringdown 11.0, 10.7 and 10.7 (tt, ss_cold, ff_hot), reject 8.1 at tt, ota_loop 0.1 and 0.2 at
ss_cold and ff_hot, reject 7.5 and 7.9 at ss_cold and ff_hot, model 0.25 at each corner and 7.4 with
the 30 samples at tt, and agreement 6.9 at
tt at ngspice's default truncation tolerance. The whole `.ci/run` has not been timed since the change.

Each run is one thread, and no more runs than cores shared the machine, so the time from a run
folder's first file to its last bounds the run's CPU time from above; the long runs read 0.1 to 0.3
minutes less in /proc. The circuit benches add up to 113.3 CPU-minutes against the budget of 120,
128.1 with the model, agreement, logic and flow against 150, and 129.5 with the faults. The whole
`.ci/run`, with the tests, the layout and signoff/biquad.toml, took 131.1 CPU-minutes (`/usr/bin/time`,
user and system) and 23.0 minutes (doc/design-notes.md, CPU time of the whole run).

## Files

| Folder | Contents |
|---|---|
| rtl/ | the hit counter in SystemVerilog |
| tb/ | the hit counter's self-checking bench and reset test |
| model/ | the real-number model of the core, comparator and hit counter, and its testbench |
| flow/ | the hit counter's OpenROAD flow script, configuration and constraints |
| ip/ | one block a file: ota, sc_array (generated), biquad, bias, phase_generator, comparator, and the top ustab |
| layout/ | the core's layout script (biquad, with ota and sc_array) and the snapshot script |
| benches/ | ngspice testbenches: ringdown, chain, reject, ota_loop, comparator, trip, offset, agreement, noise, gain_run |
| ustab/ | Python: the capacitor solver, the array generator, the ring-down fitter, the bench measurements and their table reader, the netlist reduction, the coupling and rule scripts, the model's characterisation and bench, the noise estimate and the plots |
| signoff/ | the configurations, the specification's limits and the pending list |
| crossings/, gain/, noise/ | configurations of the runs outside CI |
| tests/ | Python tests, their cases, and the planted faults |
| doc/ | the datasheet and its curves, design notes, the review table, the flow's notes and the layout picture |
