# Ustab tone detector

Ustab detects a tone at f0 = fs/20 (10 kHz with the 200 kHz clock) in the IHP SG13G2 process at 1.2 V.
A switched-capacitor band-pass biquad with a pole Q of 50 and 0 dB peak gain selects the tone, a
StrongARM comparator compares the filter output with a static threshold once per clock cycle, and a
hit counter asserts detect when enough of the last 20 decisions were hits. The biquad is structure 3
of the mixed-feedback family, so its capacitors span a ratio of 9 and add up to about 15 units of
33 fF (15.42 units in `python3 -m ustab.solver`). The IP draws 7.75 uW at 1.2 V and 27 C, excluding the
reference current (chain bench, tt, extracted core). ustab4, the fourth-order variant, cascades two
sections of the same core (section ustab4).

```
            vcm     iref   rst_n         vth
             |       |       |            |
  vin ---+--[ biquad core ]------out--[ comparator ]--hit--[ hit counter ]--detect
         |   ota x2, sc_array (clear)  |  StrongARM, SR latch            ^
         |       ^     ^                 ^                           hits_needed[4:0]
         |     iref  phases, clr        phc
      [ bias ]---+   [ phase_generator ]<-- clk (200 kHz), rst_n
```

The biquad core (both OTAs and the switched-capacitor array) is drawn in 195.0 um x 135.7 um by
layout/biquad.py (`make layout`).

![Layout of the biquad core](biquad-layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | input | 200 kHz, rail to rail; clk high is ph1, clk low is ph2 |
| rst_n | input | low for at least one clk period clears both integrators and the hit counter; must stay low until vdd, iref and clk are present |
| iref | input | 1 uA sourced into the pin (an NMOS diode with 1 pF of bypass) |
| vcm | input | vdd/2 |
| vin | input | signal around vcm, 100 mV peak at f0 for linear operation |
| vth | input | static threshold, vcm + 30 mV in every characterisation run |
| out | output | filter output, at most 0.5 pF of load |
| hit | output | latched comparator decision, valid at least 1 us before each rising clk edge |
| hits_needed[4:0] | input | static; 0 holds detect low, and values above 20 are never reached |
| detect | output | high while the hits in the last 20 cycles reach hits_needed; registered on the rising clk edge |

## Operation

The clear shorts C_B and discharges C_A through 1800 um of rhigh, so that each amplifier keeps its phase
margin in it. A shorter low pulse can leave part of C_A's charge and give false hits (seen at ss_cold
with the integrators near a rail). The clear is held while rst_n is low and is released on the first
falling clk edge after rst_n has been high during a ph2 (clk low), so one cycle later when rst_n rises
while clk is high. Cycles are counted from that release. The hit counter's reset is released through
a two-stage synchroniser, so its window takes its first sample at the third rising clk edge after rst_n
rises. A tone of 100 mV peak at f0 builds out up at the time constant of the poles, Q fs/(pi f0) or about 318 cycles at Q = 50, and the
first hit comes 125 cycles after the tone starts (chain bench, tt, extracted core). With hits_needed at
4, the recommended setting, detect follows 144 cycles after the tone starts on the model at every
corner; since the hits come in clusters at out's positive peaks, it can move by a whole period of f0 (20
cycles) with small changes of gain or trip point. At full build-up about 8 of the 20 decisions in the
window are hits (model bench at every corner). A tone at f0/2 of the same amplitude leaves out far below
the threshold.

## Operating conditions

| Parameter | Range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 200 kHz, 5 ns edges through 1 kOhm in characterisation |
| reference current | 1 uA |
| tone amplitude for linear operation | 100 mV peak at f0 (v1 then peaks at 339 mV after 1200 cycles on the extracted core at tt, and at 330 to 363 mV over the corners in the model's 2000-cycle build-up, `make gain-run` at c6a993b, before OTA1's change) |

## Characterisation

The corners are tt (1.2 V, 27 C), ss_cold (ss transistors, 1.08 V, -40 C, worst-case passives) and
ff_hot (ff transistors, 1.32 V, 125 C, best-case passives). The whole-circuit runs simulate the drawn
core from its extracted netlist (capacitance only), with the bias, phase generator and comparator from
their schematics. Mismatch figures are over 30 fixed-seed samples at tt, as three sigma about the mean
where a range is given for a transistor bench. The model takes each amplifier's gain, bandwidth,
offset and swing, every capacitor and the couplings from runs of the extracted core at the same corner
and sample, and the agreement row compares its Q with that of a short transistor ring-down of the
extracted core at tt. Every figure below comes from one whole run of `make test` in a clean clone at
9e092b1 (SIGNOFF PASS for signoff/biquad.toml, signoff/ustab.toml and signoff/crossing.toml).

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Run, source |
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

The power row is stated at tt only. The whole-circuit, offset, model and agreement rows simulate the
extracted core with the bias, phase generator and comparator from their schematics, until those
blocks are drawn, so signoff prints them "on the schematic" and names those blocks in its note.

## Curves

`make plots` draws the curves from the run folders of a whole run. Those below come from the run at
9e092b1. The frequency response is that of the charge equations of the drawn core, with the wiring of
its extraction and OTA1's tracking lag. The attenuation at f0/2 is 37.5 dB there.

![Frequency response](plots/frequency-response.png)

The ring-down at tt on the extracted core after a one-cycle kick of 0.35 V, with its fit over 210
cycles:

![Ring-down](plots/ringdown.png)

The build-up of out with a 100 mV tone at f0 at tt, against the charge equations and the threshold:

![Tone build-up](plots/buildup.png)

Q of the model over the 30 mismatch samples:

![Q over the mismatch set](plots/q-mismatch.png)

## ustab4

ustab4 (ip/ustab4.sp) cascades two sections of the same drawn core for a fourth-order band-pass
response. Both sections sit at f0 = fs/20 with a pole Q of 50, so the cascade's response is close to
the square of one section's: a -3 dB width of 129 Hz, and about 75 dB of attenuation at f0/2. One
bias (bias4), one phase generator, one comparator on the second section's output and the hit counter
serve both sections. bias4 makes its reference 3% wider than the OTA tails, so each section's
amplifiers draw 3 to 4% less current than in ustab, which holds the two sections with both arrays'
gate drive under the 15 uW ceiling.

```
  vin --[ biquad 1 ]--mid--[ biquad 2 ]--out--[ comparator ]--hit--[ hit counter ]--detect
            ^   ^             ^   ^              ^
          iref phases       iref phases         phc      (one bias4, one phase_generator)
```

ustab4 has the pins of ustab, with the same functions, and one more:

| Pin | Direction | Function |
|---|---|---|
| mid | output | the first section's output, for test; it carries the second section's input (about 132 fF unswitched and 70 fF switched in ph2) and may take 0.5 pF more |

The second section reads mid at the end of ph2, where the first section holds it. Its OTA1 therefore
tracks no moving input, while the first section's does, and alpha4 is set against half of OTA1's lag
so that the first section sits slightly above 0 dB and the second slightly below. A 100 mV tone at f0
builds out up more slowly than in ustab, as (1 - (1 + n/tau) e^(-n/tau)) with tau about 318 cycles,
so the first hit comes at cycle 365 at tt (model of ustab4); with hits_needed at 4, detect follows a
few tens of cycles later.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch | Run, source |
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

The cascade rows are taken on both cores extracted by identifying the second section from mid's
samples to out's after a burst of two f0 periods at 0.3 V (cascade bench). The detection rows with
the 100 mV tone are taken on the model of ustab4, both of whose sections are characterised in place
in the cascade at the same corner and sample.

The frequency response of the charge equations of two drawn cores in cascade:

![ustab4 frequency response](plots/ustab4-frequency-response.png)

The build-up of mid and out with a 100 mV tone at f0 at tt, on the model (model4 bench of the whole
run):

![ustab4 build-up](plots/ustab4-buildup.png)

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
- The peak gain depends on OTA1's gain-bandwidth (5.20 to 8.90 MHz over the corners and the crossings
  of the ranges in ota_loop on the schematic, with its 0.25 pF Miller capacitor), which sets how much
  smaller alpha6 acts on a moving input. alpha4 is set against half of the middle of that lag, since
  ustab4's second section reads an input held through ph2 and sees none of it, so ustab's own peak
  sits a little above 0 dB (+0.25 dB at tt on the model). The tone build-up reads -0.74 to -0.24 dB
  against the equations of the circuit's own lag over the three corners (chain, extracted core), most
  of the spread from the ring that the release leaves.
- The clear leaves a small ring at release (0.04 to 1.88 mV at out over the corners, release_ring_mv
  of the ringdown bench on the extracted core in the whole run at 9e092b1), which decays at the poles'
  time constant and adds to or takes from a tone's build-up in its first periods.
- The model and the noise figure are estimates. The model leaves out the comparator's kick on out and
  the switches' charge injection.
