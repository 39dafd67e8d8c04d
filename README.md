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

## Results

| Row | Limit | Figure | Bench, corner, source |
|---|---|---|---|
| f0 error | within +-1.5% | -0.095% | ringdown, tt, schematic |
| Q | 40 to 62 | 49.1 | ringdown, tt, schematic |
| out after the clear, rail start | within 10 mV of its offset | 1.1 mV | ringdown, tt, schematic |
| OTA phase margin, worst of six loops | at least 55 deg | 72.0 deg (OTA2 in ph2, 0.5 pF on out) | ota_loop, tt, schematic |
| comparator resolve, 5 mV beyond the trip point | at most 1000 ns | 27.9 ns | comparator, tt, schematic |
| first hit after the tone starts | at most 200 cycles | 104 cycles | chain, tt, schematic |
| power, bench reference excluded | at most 15 uW | 8.84 uW | chain, tt, schematic |
| power (stretch) | at most 8 uW | 8.84 uW, not met | chain, tt, schematic |
| hits with a tone at f0/2 | 0 | 0 | reject, tt, schematic |
| hits after a release at the peak of a tone at f0/2 | 0 | 0 | reject_release, tt, schematic |

The slow and fast corners (ss_cold: ss, 1.08 V, -40 C; ff_hot: ff, 1.32 V, 125 C) are run by `make test`;
their figures are in the design notes where they were recorded.

Figures come from the schematic with estimated wire loads; the core is not drawn yet. Rows that are not met,
and parts not built yet (the hit counter, the real-number model, the layout, the logic flow and the
planted faults among them), are listed in `signoff/pending` with their reasons.

## Commands

| Command | What it does |
|---|---|
| `make run` | the main job: prints the capacitor solution (`python3 -m ustab.solver`) and runs the chain bench at tt, which prints the first hit and the power |
| `make test` | the tests: the Python tests, then `signoff run signoff/ustab.toml`, whole; `.ci/run` calls it |

`make array` types out `ip/sc_array.sp` from the solver's capacitor table.

## Tools

The project needs `signoff` (the sign-off tool, on PATH), ngspice 45 with the IHP SG13G2 kit under
`$PDK_ROOT`, and Python 3.11 with numpy and pytest (`.ci/run` installs the Python packages). Only a
`signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the pending list.

## Files

| Folder | Contents |
|---|---|
| ip/ | one block a file: ota, sc_array (generated), biquad, bias, phase_generator, comparator, and the top ustab |
| benches/ | ngspice testbenches: ringdown, chain, reject, reject_release, ota_loop, comparator |
| ustab/ | Python: the capacitor solver, the array generator, the ring-down fitter and the bench measurements |
| signoff/ | the configuration, the specification's limits and the pending list |
| tests/ | Python tests and their cases |
| doc/ | design notes and the plan review |
