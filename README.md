# Ustab

Ustab is a microwatt switched-capacitor band-pass tone detector for the IHP SG13G2 process at 1.2 V. A
two-integrator biquad clocked at fs = 200 kHz selects a tone at f0 = fs/20 = 10 kHz with a pole Q of 50 and
0 dB peak gain. A StrongARM comparator slices the filter output against a static threshold once per clock
cycle. The biquad is structure 3 of the mixed-feedback family: partial positive feedback against switched
damping, and a switched against an unswitched feed-in, so that each small coefficient is the difference of
two near-unity ratios. Its capacitors span a ratio of 9 and add up to about 15 units, where a
Fleischer-Laker biquad of the same Q needs 180.

```
            vcm     iref   rst_n         vth
             |       |       |            |
  vin ---+--[ biquad core ]------out--[ comparator ]--hit--[ hit counter ]--detect
         |   ota x2, sc_array (clear)  |  StrongARM, SR latch, vth decoupled
         |       ^     ^                 ^
         |      vbn  phases, clr        phc
      [ bias ]---+   [ phase_generator ]<-- clk (200 kHz), rst_n
```

The core (biquad: both OTAs and the switched-capacitor array) is drawn by layout/biquad.py from the
kit's PCells, 193.4 um x 135.7 um, and its extracted netlist is what the whole-circuit benches
simulate.

![Layout of the biquad core](doc/biquad-layout.png)

## Results

Figures from one `bash .ci/run` in a clean clone at b56b574 (8 cores, empty HOME). The whole-circuit
benches (ringdown, chain, reject) simulate the extracted core (reduced Magic netlist, capacitance only)
with the bias, phase generator and comparator from their schematics; ota_loop, comparator, trip and
offset simulate schematics. ss_cold is ss, 1.08 V, -40 C with wcs passives, ff_hot is ff, 1.32 V, 125 C
with bcs passives.

| Row | Limit | tt | ss_cold | ff_hot | Bench, source |
|---|---|---|---|---|---|
| f0 error | within +-1.5% | -0.51% | -0.48% | -0.58% | ringdown, extracted |
| Q | 40 to 62 | 63.3, missed | 60.5 | 65.0, missed | ringdown, extracted |
| out one cycle after the clear, supply ramp start | within 10 mV | 1.98 mV | 1.52 mV | 2.39 mV | ringdown, extracted |
| ring against the difference equations | within +-1 dB | -0.10 dB | -0.02 dB | -0.12 dB | ringdown, extracted |
| OTA phase margin, worst of six loops | at least 55 deg | 69.9 deg | 72.4 deg | 66.6 deg | ota_loop, schematic |
| comparator resolve, 5 mV beyond the trip point | at most 1000 ns | 44.0 ns | 47.4 ns | 49.6 ns | comparator, schematic |
| comparator trip point | within +-4 mV | 0.36 mV | 0.09 mV | 0.44 mV | comparator, schematic |
| trip point, three sigma over 30 samples | within +-4 mV | -3.0 to 3.4 mV | | | trip, schematic |
| OTA1 offset, three sigma over 30 samples | within +-6.9 mV | -5.5 to 6.3 mV | | | offset, extracted |
| OTA2 offset, three sigma over 30 samples | within +-6.9 mV | -6.0 to 5.9 mV | | | offset, extracted |
| v1 to sum2 and out to sum1 coupling | under 100 aF each | 0 aF, 0 aF | | | coupling (signoff/biquad.toml), extracted |
| LU.b and wide-line spacing violations | 0 | 0, 0 | | | rules (signoff/biquad.toml), layout |

In that run the chain and reject gave no figure: at tt both stopped with a time step too small at the
iref node, at ss_cold the chain ended before its first hit, and at ff_hot the clear was set again by a
phase edge. The last two are mended in the commits after b56b574 (doc/design-notes.md), and the first
is listed in signoff/pending with the other open items. detect, reject, power and peak gain therefore
have no extracted figure in this table; on the schematic the chain read a first hit at cycle 105, 7.69
uW and +1.36 dB at tt. Rows that are not met, and the parts not built yet (the hit counter, the
real-number model, the logic flow and the datasheet among them), are listed in `signoff/pending` with
their reasons.

## Commands

| Command | What it does |
|---|---|
| `make run` | the main job: prints the capacitor solution (`python3 -m ustab.solver`) and runs the chain bench at tt, which prints the first hit and the power |
| `make test` | the tests: the Python tests, then the layout, its extraction, and `signoff run` of signoff/biquad.toml and signoff/ustab.toml, whole; `.ci/run` calls it |

`make layout` draws build/gds/biquad.gds, `make extract` extracts and reduces it, `make array` types
out `ip/sc_array.sp` from the solver's capacitor table, and `make crossings` runs the short benches at
the crossings of the supply, temperature and process ranges (outside CI).

## Tools

The project needs `signoff` (the sign-off tool, on PATH), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, KLayout's Python module for `$PYTHON_EXE`, Magic and Netgen (through signoff), and Python
3.11 with numpy, pytest and klayout (`.ci/run` installs the Python packages). Only a `signoff run`
that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending
list.

## Benches

| Bench | Figures | Wall minutes a run in b56b574 (tt, ss_cold, ff_hot) |
|---|---|---|
| ringdown | f0_error_pct, q, startup_error_mv, ring_gain_db, fit_residual_pct | 27.5, 29.3, 26.7 |
| chain | first_hit_cycles, power_uw, gain_db | 13.9 (stopped), 12.8, 19.3 |
| reject | false_hits, release_hits | 1.9 (stopped), 11.0 (stopped), 17.4 |
| comparator | resolve_ns, trip_mv, phase timing, release | 2.1, 2.0, 2.1 |
| ota_loop | pm_deg | under 0.1 each |
| trip, offset | trip_mv, ota1_offset_mv, ota2_offset_mv over 30 samples at tt | under 0.3 a sample |

Each run is one ngspice thread; the wall minutes were read from the run folders while eight or more
runs shared the 8 cores, so they bound the CPU minutes from above. The whole run took about 31 minutes.

## Files

| Folder | Contents |
|---|---|
| ip/ | one block a file: ota, sc_array (generated), biquad, bias, phase_generator, comparator, and the top ustab |
| layout/ | the core's layout script (biquad, with ota and sc_array) and the snapshot script |
| benches/ | ngspice testbenches: ringdown, chain, reject, ota_loop, comparator, trip, offset |
| ustab/ | Python: the capacitor solver, the array generator, the ring-down fitter, the bench measurements, the netlist reduction, the coupling and rule scripts |
| signoff/ | the configurations, the specification's limits and the pending list |
| crossings/ | the configuration of the crossing corners |
| tests/ | Python tests, their cases, and the planted faults |
| doc/ | design notes, the review table and the layout picture |
