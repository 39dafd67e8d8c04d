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

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0 error (ringdown) | within +-1.5% | -0.108% | -0.158% | -0.086% |
| Q (ringdown) | 40 to 62 | 48.9 | 48.1 | 49.8 |
| out one cycle after the clear, rail start (ringdown) | within 10 mV of its offset | 1.5 mV | 0.6 mV | 2.8 mV |
| OTA phase margin, worst of six loops (ota_loop) | at least 55 deg | 72.0 deg | 74.9 deg | 69.4 deg |
| comparator resolve, 5 mV beyond the trip point (comparator) | at most 1000 ns | 27.9 ns | 33.2 ns | 27.7 ns |
| first hit after the tone starts (chain) | at most 200 cycles | 104 | 105 | 104 |
| power, bench reference excluded (chain) | at most 15 uW at tt | 8.84 uW | 7.73 uW | 11.5 uW |
| power, stretch (chain) | at most 8 uW at tt | 8.84 uW, not met | | |
| hits with a tone at f0/2 (reject) | 0 | 0 | 0 | 0 |
| hits after a release at the peak of a tone at f0/2 (reject_release) | 0 | 0 | 0 | 0 |

Every figure is from one `signoff run signoff/ustab.toml` (`make test`) on the schematic with estimated
wire loads, at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 125 C,
bcs passives). The core is not drawn yet. Rows that are not met,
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
