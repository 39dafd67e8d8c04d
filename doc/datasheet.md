# Ustab tone detector

Ustab detects a tone at f0 = fs/20 (10 kHz with the 200 kHz clock) in the IHP SG13G2 process at 1.2 V.
A switched-capacitor band-pass biquad with a pole Q of 50 and 0 dB peak gain selects the tone, a
StrongARM comparator compares the filter output with a static threshold once per clock cycle, and a
hit counter asserts detect when enough of the last 20 decisions were hits. The biquad is structure 3
of the mixed-feedback family, so its capacitors span a ratio of 9 and add up to about 15 units of
33 fF (15.42 units in `python3 -m ustab.solver`). The IP draws 7.75 uW at 1.2 V and 27 C, excluding the
reference current (chain bench, tt, extracted core).

```
            vcm     iref   rst_n         vth
             |       |       |            |
  vin ---+--[ biquad core ]------out--[ comparator ]--hit--[ hit counter ]--detect
         |   ota x2, sc_array (clear)  |  StrongARM, SR latch            ^
         |       ^     ^                 ^                           hits_needed[4:0]
         |     iref  phases, clr        phc
      [ bias ]---+   [ phase_generator ]<-- clk (200 kHz), rst_n
```

The biquad core (both OTAs and the switched-capacitor array) is drawn in 193.4 um x 135.7 um by
layout/biquad.py (`make layout`).

![Layout of the biquad core](biquad-layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 200 kHz, rail to rail; clk high is ph1, clk low is ph2 |
| rst_n | input | low clears both integrators and the hit counter at once; must stay low until vdd, iref and clk are present |
| iref | input | 1 uA sourced into the pin (an NMOS diode with 1 pF of bypass) |
| vcm | input | vdd/2 |
| vin | input | signal around vcm, 100 mV peak at f0 for linear operation |
| vth | input | static threshold, vcm + 30 mV in every characterisation run |
| out | output | filter output, at most 0.5 pF of load |
| hit | output | latched comparator decision, valid at least 1 us before each rising clk edge |
| hits_needed[4:0] | input | static; 0 holds detect low, and values above 20 are never reached |
| detect | output | high while the hits in the last 20 cycles reach hits_needed; registered on the rising clk edge |

## Operation

The clear is held while rst_n is low and is released on the first falling clk edge after rst_n rises,
whatever the timing of rst_n. Cycles are counted from that release. The hit counter's reset is
released through a two-stage synchroniser, so its window takes its first sample at the third rising
clk edge after rst_n rises. A tone of 100 mV peak at f0 builds out up at the time constant of the
poles, Q fs/(pi f0) or about 318 cycles at Q = 50, and the first hit comes 124 cycles after the tone
starts (chain bench, tt, extracted core). With hits_needed at 4, the recommended setting, detect
follows 147 cycles after the tone starts, and at full build-up about 8 of the 20 decisions in the
window are hits (model bench at every corner). A tone at
f0/2 of the same amplitude leaves out far below the threshold.

## Operating conditions

| Parameter | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 200 kHz, 5 ns edges through 1 kOhm in characterisation |
| reference current | 1 uA |
| tone amplitude for linear operation | 100 mV peak at f0 (v1 then peaks at 339 mV after 1200 cycles on the extracted core at tt, and at 330 to 363 mV over the corners in the model's 2000-cycle build-up, `make gain-run`) |

## Characterisation

The corners are tt (1.2 V, 27 C), ss_cold (ss transistors, 1.08 V, -40 C, worst-case passives) and
ff_hot (ff transistors, 1.32 V, 125 C, best-case passives). The whole-circuit runs simulate the drawn
core from its extracted netlist (capacitance only), with the bias, phase generator and comparator from
their schematics. Mismatch figures are over 30 fixed-seed samples at tt, as three sigma about the mean
where a range is given for a transistor bench. The model takes each amplifier's gain, bandwidth,
offset and swing, every capacitor and the couplings from runs of the extracted core at the same corner
and sample, and the agreement row compares its Q with that of a short transistor ring-down of the
extracted core at tt. OTA1 has half of OTA2's Miller capacitor since b2d6ba2, and the rows that this
moves come from `signoff sim` runs after the change (chain, ringdown and ota_loop at every corner,
offset over the mismatch set and reject at tt at b2d6ba2, the model over the mismatch set at b2d6ba2,
and reject at ss_cold and ff_hot, the model at each corner and agreement at 83de1ee). The comparator
and logic rows come from the whole run of `make test` at c6a993b (SIGNOFF PASS for both
configurations), which the whole runs at 6e56b08, fbf99fe and f4c805e repeated.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Run, source |
|---|---|---|---|---|---|---|
| f0 error | within ±1.5% | +0.134% | +0.163% | +0.082% | | ringdown, extracted |
| Q | 40 to 62 | 49.30 | 48.68 | 50.57 | | ringdown, extracted |
| Q of the model | 40 to 62 at each corner, 36 to 64 over mismatch | 49.55 | 48.67 | 50.36 | 46.27 to 53.79 | model, model |
| model Q against transistor Q | within ±8% | +0.30% | | | | agreement, model and extracted |
| peak gain of the tone build-up | within ±1 dB | +0.18 dB | +0.01 dB | -0.00 dB | | chain, extracted |
| ring against the equations | within ±1 dB | -0.07 dB | +0.00 dB | -0.11 dB | | ringdown, extracted |
| out one cycle after the clear, from a supply ramp | at most 10 mV | 0.33 mV | 0.24 mV | 0.64 mV | | ringdown, extracted |
| first hit after the tone starts | at most 200 cycles | 125 | 125 | 125 | 105 to 164 | chain, extracted; mismatch from the model |
| hits with a quiet input after the clear | 0 | | | | 0 in every sample | model, model |
| hits with a tone at f0/2, and in the 40 cycles after its release | 0 | 0, 0 | 0, 0 | 0, 0 | | reject, extracted |
| attenuation at f0/2 (stretch) | at least 34 dB | 37.52 dB | 37.36 dB | 37.68 dB | | model, model |
| tone start to detect, hits_needed 4 (printed) | | 147 | 147 | 147 | | model, model |
| power, reference excluded | at most 15 uW at tt (stretch 8 uW) | 7.75 uW | 6.72 uW | 10.79 uW | | chain, extracted |
| OTA phase margin, worst of six loops | at least 55 deg | 68.4 deg | 72.9 deg | 67.0 deg | | ota_loop, schematic |
| comparator resolve, 5 mV beyond the trip point | at most 1 us | 44.0 ns | 47.4 ns | 48.8 ns | | comparator, schematic |
| comparator trip point | within ±4 mV | 0.36 mV | 0.11 mV | 0.44 mV | -2.95 to 3.41 mV | comparator and trip, schematic |
| OTA1 and OTA2 offset in the core | within ±6.9 mV | | | | -4.15 to 4.34, -4.52 to 3.92 mV | offset, extracted |
| non-overlap gap | 20 to 150 ns | 47.9 ns | 59.3 ns | 45.3 ns | | comparator, schematic |
| hit counter bench and reset test | 0 failures, 0 unknown outputs | 0, 0 | | | | logic, logic_reset, RTL |
| hit counter flow: route violations, setup and hold slack | 0, at least 0, at least 0 | 0, 747.4 ns, 0.112 ns | | | | flow, routed layout at the slow and fast Liberty corners |

The power row is stated at tt only. The whole-circuit, offset, model and agreement rows simulate the
extracted core with the bias, phase generator and comparator from their schematics, until those
blocks are drawn, so signoff prints them "on the schematic" and names those blocks in its note.

## Curves

`make plots` draws the curves from the run folders of a whole run. Those below come from the run at
f4c805e, whose plots matched the committed ones byte for byte. The frequency response is that of the
charge equations of the drawn core, with the wiring of its extraction and OTA1's tracking lag. The
attenuation at f0/2 is 37.6 dB there.

![Frequency response](plots/frequency-response.png)

The ring-down at tt on the extracted core after a one-cycle kick of 0.35 V, with its fit over 210
cycles:

![Ring-down](plots/ringdown.png)

The build-up of out with a 100 mV tone at f0 at tt, against the charge equations and the threshold:

![Tone build-up](plots/buildup.png)

Q of the model over the 30 mismatch samples:

![Q over the mismatch set](plots/q-mismatch.png)

## Noise

ngspice's devices are silent in transient and it has no periodic noise analysis, so the noise at out is
an estimate (`make noise` at tt, schematic, run at 205a03f). Each switched capacitor leaves kT C of
charge variance on its summing node twice a cycle, and the charge equations shape it to out: 0.90 mV
rms. The integrated noise of each integrator's network in the phase that it settles (.noise from 1 kHz
to 1 GHz, schematic) is 0.34 mV rms at v1 at the end of ph2 and 0.25 mV rms at out at the end of ph1;
taken as a fresh sample each cycle, it adds 0.41 mV rms. The two add to about 1.0 mV rms at out,
against the 30 mV threshold. The .noise part also holds the switches' noise of the settling phase, so
the sum errs high.

## Not guaranteed

- The comparator's reset kicks out at the start of each ph1 and its decision kicks it during ph2. A
  user of the out pin sees these steps, which settle before the end of each phase.
- The peak gain depends on OTA1's gain-bandwidth (3.03 to 5.46 MHz over the corners and the crossings
  of the ranges in ota_loop on the schematic), which sets how much smaller alpha6 acts on a moving
  input. alpha4 is set at the middle of that lag, and the tone build-up reads -0.06 to +0.27 dB
  against 0 dB over the three corners and four crossings (chain, extracted core, at b2d6ba2).
- The clear leaves a small ring at release (0.56 to 0.88 mV at out over the corners, release_ring_mv
  of the ringdown bench on the extracted core in the whole run at fbf99fe), which decays at the poles' time constant.
- The model and the noise figure are estimates. The model leaves out the comparator's kick on out and
  the switches' charge injection.
