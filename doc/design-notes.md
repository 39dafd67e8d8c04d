# Design notes

Design failures met while building Ustab, each with its cause and the fix. Figures name the run that
gave them; all are schematic simulations unless said otherwise.

## Simulator accuracy sets the ring-down Q

A topology check of the generated capacitor array with ideal amplifiers (voltage-controlled sources of
gain 1e6 in scratch decks that are not kept; ideal phases at tt) read Q = 74 at reltol 1e-4, 49 at 1e-5 and
50.05 at 1e-6. The ring at out is about 2 mV on a 0.6 V bias, so the default tolerance of 60 uV on every
node is as large as the damping charge of one cycle. The ringdown bench runs at reltol 1e-6 and vntol
1e-8; chain and reject, whose signals are tens of mV, run at reltol 1e-5. The ringdown deck at tt (second
phase generator, switch network before the vcm well) read Q = 49.121 at reltol 1e-6 and 49.171 at 5e-7
(vntol 5e-9), a change of 0.10%, and f0 error -0.0951% and -0.0947%.

## Paper coefficients need six-place arithmetic

Placing the poles exactly at exp(sT) gives alpha = 1.896156 and Kz = 0.006186, and structure 1 at Ks = 10
dB gives 0.020082. The printed 1.896155, 0.006187 and 0.020084 of the mixed-feedback paper come out only
when r and cos(theta) are rounded to six places before their product, and Kz before it is scaled by Ks.
The solver prints its reproduction lines that way and designs with the exact values.

## Low NMOS gain in the OTA

The kit's NMOS has gm ro of 30 to 50 at 0.3 V whatever its length, so the plain two-stage OTA gave 80.1
dB at tt and 78.4 dB at ff_hot. The input pair, the tail and the sink are now self-cascoded (a long bottom
device under a wide top device with a common gate), which gives 90.8 dB at tt and 86.8 dB at worst (scratch
open-loop runs; the ota_loop bench prints the same gains).

## Current-source units at ff_hot

With wide bottom devices, vbn fell to about 0.03 V at ff_hot, the reference diode left saturation and the
copies ran at up to twice their current. A narrow long bottom device (W 2 um, L 4 um) keeps vbn at 0.17 V
at ff_hot, and the tail and sink currents within 4% of 1 uA and 2.5 uA at every corner.

## Right-half-plane zero of the Miller loop

A 0.7 mm rsil nulling resistor (9.8 kOhm, below 1/gm of the second stage) left the zero in the right
half-plane. At 1.4 mm (about 19 kOhm) it is above 1/gm at every corner, which gained 2 to 4 degrees of
phase margin in ota_loop.

## DC path of the loop-gain bench

A 1 TOhm or 1 GOhm resistor from each amplifier output to its summing node let the switches' junction
leakage at ff_hot pull the outputs to about 0.15 V, which cut the gain to 50 to 63 dB. The bench uses a
1 GH inductor instead.

## Leakage into the summing nodes at ff_hot

With the first switch network, junction leakage at the gate edge of the switch PMOS devices (about 75 pA
per um of width at ff_hot, into the node) put 1.1 fC a cycle into sum1 and 2.7 fC into sum2, which moved out
to -8.6 mV and v1 to +41 mV, and left a 14 mV ring at f0 after the clear was released (scratch runs of bias,
biquad and comparator with ideal phases, reltol 1e-5). The PMOS devices of the summing-side gates now sit
in a well tied to vcm, so their junctions carry no bias, and the clear is split so that the gate on the
summing node sees vcm on both sides. The same runs give 0.05 and 0.01 fC a cycle, out at -0.4 mV and v1 at
-0.8 mV at ff_hot, with tt and ss_cold unchanged near +0.3 mV. The well tied to vcm must be drawn apart from
the vdd well in the layout.

## Unbalanced summing-side gates

With NMOS 0.5 um and PMOS 1.0 um wide, about 0.3 fC was left on a 130 fF plate each time a summing-side gate
opened. A 0.55 um PMOS in the vcm well balances them to within 0.03 fC at the three corners. The first
clear gate (0.3 um and 0.6 um) reached 57.6 kOhm at ss_cold, over the 50 kOhm limit; every switch is now under
35 kOhm over 0.1 to 1.0 V at ss_cold.

## Comparator reset against alpha1's sample

The comparator's reset kicks out by about 85 mV within 2.5 ns. phc fell on the rising clk edge, a fraction
of a nanosecond after ph2e at tt, while alpha1 and alpha5 take their sample of out as ph2e opens. In scratch
runs with ideal phases, phc falling 1 ns before ph2e put 1.5 fC a cycle into sum1 (-11.7 mV at out), and
2 ns before gave -27 mV. phc now falls on ph2eb through its delay cell, 2 to 5 ns after ph2e and 10 to 22 ns
before ph2 (comparator bench at tt, ss_cold and ff_hot).

## Comparator latch hysteresis

With the NAND SR latch's inputs directly on the StrongARM outputs, the latch state loaded one side more
than the other, and +-5 mV about the trip point did not toggle hit (comparator bench, tt). Identical
inverters now buffer both StrongARM outputs into a NOR latch, so both sides see the same load at every
evaluation.

## Kickback moved the trip point by 18.7 mV

A fast tail dropped out by 80 mV and inn by 30 mV during the decision, so the trip point moved by 18.7 mV
(comparator bench, tt, first cut). A weak tail (W 0.15 um, L 10 um) spreads the kick over about 20 ns, long
against the 10 kOhm source time constants, so both inputs recover alike; the bench now prints trip_mv of
0.5 to 1.1 mV at the three corners.

## Spurious flips of hit before phc

ngspice flipped hit 5 to 35 ns before phc rose and stopped with "timestep too small" (comparator bench).
The delay cells' MIM capacitors were replaced by NMOS gate capacitors, and the StrongARM tail, which
floated on leakage during precharge, is now precharged to vdd. No spurious flip appeared after that at
any corner.

## Operating point and simulation time of the phase generator

The first cut of the phase generator (six RC delay cells with weak followers, the kit's flip-flop for the
clear, 168 transistors) had nodes between off transistors, and its operating point failed at ss_cold
(gmin and source stepping failed, every node nan, in a whole deck with bias, biquad and comparator). It
also took 67 s of CPU for 20 clock cycles alone at reltol 1e-4 (about 4.5 ms a timepoint), so whole-circuit
benches of 240 to 270 cycles ran past 30 minutes (ringdown and chain at tt were stopped by signoff's
time-out). It was redrawn with one delay cell a phase (a long PMOS charging a PMOS gate, a long NMOS
discharging it, every node driven in both clock states) and one static gate for the clear, 61 transistors
in all. The same 20 cycles take 14.8 s, and a plain operating point of the whole deck converges at tt,
ss_cold and ff_hot. Every timing of the comparator bench stays inside its window at the three corners.

## Rst_n edge at ss_cold

With the bench's 1 kOhm feeding bare gates, ngspice stopped on the rst_n edge at ss_cold (timestep too
small) in the first cut. 10 fF wire loads on clk and rst_n inside the phase generator cleared it; with the
second cut the stop no longer appears without them, and they stay as wire estimates.

## Early line rising before the late one

In the second cut the early phase rose 0.34 ns before the late one at tt, since both drivers had the same
pull-up on one node. The late lines now use inv_2 against the early lines' nor2_2, which gives 0.56 to 0.80
ns of margin at the three corners (comparator bench).

## Rail start of the ring-down bench

An .ic putting out at 0 V and v1 at vdd made the ringdown deck's operating point fail at ss_cold. Bench
current sources now pull out down and push v1 up for two cycles while rst_n is held low, which leaves the
operating point alone.

## Swapped delay-cell ports

Two fall_delay instances had their ports swapped, which made output contention of 380 uA in the phase
generator; found in its first transient and fixed.

## Loop-gain measurement reused the previous case

With an unknown case name, the loop-gain measurement printed the margin of the case before it (pm_deg =
73.9 in the known-answer deck), because a failed let in ngspice keeps the old value of a scratch vector.
benches/loop_gain.ctl now drops its scratch vectors after each case, so a failed case prints no number;
tests/test_loop_gain.py holds that case.

## Comparator offset over the mismatch set

With the first pair (12 um x 1.5 um) and latch devices of 1 um x 0.5 um, the trip point over the 30
fixed-seed samples had a mean of 1.33 mV and a sigma of 1.25 mV (trip bench, tt, schematic), so the
mean plus three sigma was 5.1 mV against the 4 mV row. Doubling the pair to 24 um x 2 um left a sigma of
1.12 mV, because the latch devices still added about 1 mV referred to the input. With latch devices of
2 um x 1 um, a 12 um x 2 um pair gave 0.77 mV mean and 0.96 mV sigma (3.7 mV), and the kept 16 um x 2 um
pair gives 0.61 mV mean and 0.85 mV sigma (3.2 mV). The larger pair loads out more in ph2, which the
ota_loop bench now includes.

## Trip search on a failed run

At reltol 1e-4, one mismatch sample in thirty stopped with "timestep too small" during the latch's
regeneration. The search went on with the truncated run's last value and printed a trip point of 10.0
mV. benches/trip_search.ctl now checks that every run reaches its end and prints no trip point
otherwise, and the trip bench runs at reltol 1e-5, where the same sample converges (1.65 mV).

## Comparator state in the loop-gain bench

Clocked into ph2, the comparator's operating point in ota_loop landed on the latch's metastable point
(outn 0.76 V, outp 0.79 V at tt), a state that ph2 passes through only during the decision. A nodeset on
the latch was ignored, because the operating point needed gmin stepping. The ph2 cases now hold the
comparator's inn at 0 V through its 10 kOhm, which leaves one state with the pair's inp device on and its
source and drain discharged, as after any decision. At ss_cold that state had no operating point (gmin
and source stepping failed), so the bench runs with rshunt of 1 TOhm. The worst margin at tt read 69.7
deg without rshunt and 71.3 deg with it (five second-stage units), so the shunt's effect on the
figure is about 2 degrees, against a margin of 11 degrees or more.

## Offset budget

out's DC offset follows OTA1's offset, and the comparator adds its own, so the two together must stay
under the 8 mV that moves the first hit past cycle 200 at the edges of the f0 and Q rows. Both are
random and independent, so their three-sigma values add in quadrature. The comparator's row holds 4 mV
(three sigma about the mean), which leaves 6.9 mV for each OTA's row. Over the 30 samples at tt (offset
bench, schematic), OTA1 reads sigma 1.65 mV (three-sigma range -5.0 to +4.9 mV) and OTA2 1.82 mV (-5.3
to +5.6 mV), with the four-unit second stage; with the comparator's 3.2 mV the quadrature sum for out
is 5.9 mV.

OTA2's offset does not move out's DC level, but it sets where v1 sits during the clear. After the
release, charge balance moves v1 to about vcm - 2.95 Vos2, and the step rings at f0 with a time
constant of about 311 cycles. Scaled from the plan review's charge-balance figures (a ring of 3 mV sigma
for 1.8 mV sigma of Vos2), the measured 1.82 mV predicts a ring of about 3.0 mV sigma at out, 9 mV at
three sigma. That is far below the 30 mV threshold with a quiet input, so no false hit follows, but it is
still 6 mV at the usual first hit near cycle 100 and adds to or subtracts from the tone. This is an
estimate, not a simulation; the clear is left as it is, and the ring is held by the model's first-hit and
quiet-hit figures over the same mismatch set (section Real-number model).

## Power stretch

The static supply current at tt was 7.06 uA (operating point of the offset bench in the clear, bench
reference on its own supply), nearly all of it in the two OTAs, and the chain read 8.84 uW against the 8 uW stretch row.
Attempts on the second stage, with phase margins from ota_loop with the comparator load (tt, ss_cold,
ff_hot, schematic):

| Second stage | Nulling resistor | Phase margin, worst of six | Supply current at tt | Kept |
|---|---|---|---|---|
| five units, 2.5 uA | 1.4 mm | 71.3, 73.5, 68.5 deg | 7.06 uA | no |
| four units, 2 uA | 1.4 mm | 66.7, 68.7, 63.8 deg | | no |
| four units, 2 uA | 1.75 mm | 69.6, 72.0, 66.2 deg | 6.05 uA | yes |
| three units, 1.5 uA | 1.9 mm | 63.3, 65.6, 59.7 deg | 5.04 uA | no |

The resistor was lengthened with the second stage's current, since 1/gm6 rises as the current falls,
and the four-unit stage with 1.75 mm (about 24 kOhm) recovers the margin. Three units leave under 5
degrees of margin at ff_hot, and were not taken further. The static current at ss_cold and ff_hot with
the kept stage is 6.02 and 6.21 uA. The power row's figure itself comes from the chain.

With the kept stage, the chain on the extracted core read 7.75 uW at tt, 6.72 uW at ss_cold and 10.80 uW
at ff_hot (signoff sim, run folders build/v4, after the bias and delta changes), so the stretch row
power_low, which the specification states at tt, is met with 0.25 uW to spare.

## Crossings of the ranges

`make crossings` runs the short benches at four corners beyond the three of the specification:
slow transistors and passives at -40 C and 1.32 V, fast ones at 125 C and 1.08 V, and each transistor
extreme against the other extreme's passives at its own supply and temperature. Figures on the
schematic, four-unit second stage, 16 um x 2 um comparator pair:

| Crossing | ota_loop worst margin | OTA1 open-loop gain | trip point |
|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | 72.7 deg | 91.4 dB | 0.75 mV |
| ff, 1.08 V, 125 C, bcs | 66.5 deg | 85.3 dB | 0.13 mV |
| ss, 1.08 V, -40 C, bcs | 64.2 deg | 87.5 dB | -0.09 mV |
| ff, 1.32 V, 125 C, wcs | 74.0 deg | 87.3 dB | 0.75 mV |

Every OTA stays above 55 degrees, and the nominal offsets stay under 0.02 mV. The fast passives
against slow transistors give the lowest margin, because the shorter nulling resistor moves the zero
toward the right half-plane.

The table below predates OTA1's 0.25 pF Miller capacitor (section Peak gain of ustab4's second
section), and `make crossings` has not been run on the design since; signoff/crossing.toml holds the
model's peak gain at the two crossings that bound OTA1's gain-bandwidth at every whole run.

With the drawn core extracted and OTA1 on its own 0.5 pF Miller capacitor (section Peak gain at the
crossings), `make crossings` ran every bench of the crossings configuration at b2d6ba2: ota_loop,
comparator and trip on their schematics, offset and the chain, the shortest whole-core run, on the
extracted core. The four crossings ran three at once from a clean clone, one ngspice thread each, in
804, 698, 797 and 786 CPU-seconds (rows in the table's order, /usr/bin/time, user).

| Crossing | ota_loop worst | OTA1 gain-bandwidth | resolve | trip | gap | early lead | phc after ph2e | first hit | power | gain_db |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, 1.32 V, -40 C, wcs | 71.9 deg | 4.75 MHz | 36.7 to 37.3 ns | 0.75 mV | 38.5 ns | 12.8 to 13.2 ns | 1.14 ns | 125 | 8.41 uW | +0.05 dB |
| ff, 1.08 V, 125 C, bcs | 67.2 deg | 3.51 MHz | 52.3 to 54.8 ns | 0.13 mV | 58.1 ns | 27.3 to 27.6 ns | 1.43 ns | 125 | 8.03 uW | +0.27 dB |
| ss, 1.08 V, -40 C, bcs | 64.3 deg | 5.46 MHz | 46.6 to 47.3 ns | -0.09 mV | 59.3 ns | 15.0 to 15.3 ns | 1.72 ns | 125 | 6.72 uW | -0.06 dB |
| ff, 1.32 V, 125 C, wcs | 74.7 deg | 3.03 MHz | 46.9 to 48.6 ns | 0.75 mV | 45.3 ns | 24.5 to 24.8 ns | 1.12 ns | 125 | 10.79 uW | +0.26 dB |

Every figure lies inside its row's limits. The worst loop at each crossing is OTA2's with the extra
load, as before the change. The first hit falls at cycle 125 at every crossing, as at the three
corners. The peak gain's two ends of OTA1's gain-bandwidth are kept as a row on the model in
signoff/crossing.toml.

## Bench CPU time against the plan's budget

At tt on this machine (one ngspice thread a run, wall time of `signoff sim`, schematic with the second
phase generator): ringdown 28.5 min (reltol 1e-6), chain 18.9 min and reject about 19 min (reltol 1e-5),
reject_release 9 min (130 cycles), comparator 0.5 min and ota_loop 7 s. Ringdown, chain and reject miss the
plan's 8 minutes a corner. The whole `signoff run` (every bench at tt, ss_cold and ff_hot, eight runs
at once on eight cores) took 44 minutes, most of it the three ringdown runs. Most of the time goes to the kit's PSP model: about 6 us a device evaluation,
with 200 to 250 transistors and some 1100 timepoints a clock cycle. The item is listed in signoff/pending.

## Layout of the core

The core (biquad) is drawn by layout/biquad.py from the kit's PCells and is 193.4 um x 135.7 um (26,250
um2). sc_array fills the lower 61 um. OTA1 sits above the C_A group and OTA2 above the C_B group, each
placed so that its inverting input comes straight down onto its summing node's line at the array's top
edge, so sum1 and sum2 leave the amplifiers in a run of about 5 um. A channel 4.4 um high between the
array and the amplifiers carries v1 and out on Metal2 (v1 in the left half, out in the right), a vdd
track and, nearest the amplifiers, a vss track across the whole width. vcm and vbn run on Metal4 above
both amplifiers, and vcm drops through the gap between them to the array's middle vcm line.

Each OTA (layout/ota.py, 61 um x 66 um) has its nmos devices at the bottom and its pmos devices in one
well above them, the Miller capacitor above the well and the rsil resistor in a column on the right.
The current-source units of the tail (two fingers) and of the sink (four fingers) share one finger of
2 um x 4 um and one gate line, and both cascodes stand over the tail unit. The input pair is four
columns in the order A B B A, each column a bottom device (4 um x 2 um) under its top device (10 um x
0.5 um), and the mirror load is four halves in the same order, with every device in the same
orientation. The second stage is one device of four fingers. The 1.75 mm resistor is 35 straight
segments of 50 um at a pitch of 0.7 um, joined by Metal1 at alternate ends. Device sizes are constants
at the top of layout/ota.py, and the placement follows them: finger counts from 3 to 7 and resistor
lengths from 1.2 mm to 1.6 mm were drawn and passed drc and lvs on the OTA alone.

| Item | Drawn |
|---|---|
| substrate ties | a ptap rail under each amplifier's vss rail and a column each side of its nmos devices |
| nwell ties | an ntap strip under each amplifier's vdd rail |
| summing-side pmos | in their own vcm-tied wells inside sc_array, apart from the vdd wells |
| shields | the vss track between the amplifiers and the array; the vcm drop between the amplifiers |

The extracted core reports 1427.5 fF of wiring capacitance (pex of `signoff run signoff/biquad.toml`),
342.6 fF of it in each OTA, where the resistor's segments account for most. Against the estimates the
schematic carried before, the OTA's first node has 19 fF (5 fF estimated), out 13 fF (5 fF) and comp 12
fF (3 fF). The same run reads 0 aF from v1 to sum2 and from out to sum1 (Magic lists no capacitance
between those nets) and no LU.b or wide-line violation from the project's rule script. ota_loop with
the extracted OTA in a configuration of its own (array and bias from their schematics) gives a worst
phase margin of 70.4 degrees at tt, 72.9 at ss_cold and 67.1 at ff_hot, against 69.9, 72.4 and 66.6 for
the OTA's schematic without wire loads in the same configuration.

Magic extracts every finger of a kit PCell as a device of its own, so the extracted core holds 104
transistors where the schematic has 68 (28 in each OTA against 10), and every rsil segment is a
resistor. At tt on the first extracted core ringdown took 38.5 minutes and chain 25.5 minutes, against
28.5 and 18.9 minutes on the schematic; on the present core, with the machine shared by other runs,
they took 57.5 and 39.4 minutes.

On the present core (four second-stage fingers, 1.75 mm of rsil, the array with separated plate
tracks) ringdown at tt reads an f0 error of -0.510% and Q = 62.9, just outside the row's 40 to 62,
and chain at tt gives the first hit at cycle 86 with 7.75 uW. No schematic ringdown of the same
sizes was run, so how much of the Q comes from the layout is not yet known. The picture of the core
is doc/biquad-layout.png.

## Real-number model

model/ustab_model.sv holds the core, the comparator and the hit counter (rtl/hit_counter.sv) as a
real-number model for Icarus. Each summing node keeps its charge, the sum over its capacitors of
C (v_sum - v_plate), which changes only when a switched plate joins or leaves the node. At the rising clk
edge alpha1's right plate leaves sum1, and alpha23, alpha4 and alpha5 take their samples against vcm and
join sum2, which they leave again at the falling edge. The couplings of the extracted core (v1 to sum2,
out and alpha1's driven plate to sum1, the driven plates of alpha23, alpha4 and alpha5 to sum2) are
capacitors on the summing nodes. Between the edges each amplifier settles as a single pole towards the
level at which its finite gain holds its summing node at its offset, with the time constant
1/(wu (beta + 1/A)) of its unity-gain bandwidth and the feedback factor of the phase, and its output is
clipped to its swing. vin is read every 625 ns and at the clock edges and taken as linear in between, so
OTA1's lag on a moving vin comes out of its settling: with OTA1 at 2.19 MHz the tone gain rises by the
solver's 2.27 dB over ideal amplifiers, to within 0.15 dB (tests/test_model.py).

The clear holds each amplifier in unity feedback at its offset. It opens on the first falling clk edge
after rst_n has been seen high during a ph2, the summing nodes' charges are taken from the levels at that
instant, and alpha6's plate stays at vcm until the comparator clock after it. The comparator decides
156.25 ns after the falling edge, on out against vth plus its trip point. Its reset kick on out and the
switches' charge injection are not modelled.

| Port | Function |
|---|---|
| clk, rst_n, hits_needed, hit, detect | as the pins of the IP and the hit counter |
| vin, vth | real, in V from vcm |
| v1, out | real, in V from vcm, as of the model's last step |

The parameters come from the file named by +parameters=FILE, one name and value a line. Icarus reads no
string variable with $fscanf and cannot switch on one, so each name is read into a packed vector.

### Characterisation

ustab.characterise simulates the blocks at the run's corner and mismatch sample, on the extracted core,
and writes the parameter file. Each amplifier's loop is opened inside the extracted netlist: every MOS
gate on sum1 (sum2) moves to a new port g1 (g2), so the wiring and the input devices stay where they are
drawn.

| Parameter | Simulation |
|---|---|
| open-loop gain, unity-gain bandwidth | v(o)/(v(g) - v(cm)) at 1 Hz and its 0 dB crossing, each amplifier in the phase in which it integrates (OTA1 in ph2, OTA2 in ph1) |
| feedback factor of each phase | \|T/A\| at 100 kHz, T from voltage and current injection at the gates; it sets the whole capacitance on the summing node, input devices included |
| offset | v(o) - v(cm) at the operating point of the same cases, the loop closed at DC through 1 GH |
| swing | DC sweeps from vcm outward in ph1; the output range over which the incremental gain stays above a tenth of its value at vcm |
| capacitor groups | every cap_cmim unit of the extracted core as an instance of its own, driven at 100 kHz, with the wiring that acts as part of each capacitor (ustab.wiring) added |
| couplings | read from the extracted netlist |
| trip point | the search of benches/trip.sp on the comparator |

The comparator on out is held in precharge in the four loop cases. Clocked into its decided state with
inn at 0 V, as in ota_loop, the operating point of the extracted core failed at tt, and none of the
figures above depends on its state. With the clock low its output latch has both inputs low, and the
operating point of the four copies failed at ss_cold on the latch's metastable point, so each latch is
started with hit low. Every later analysis starts from a complete nodeset of that first operating point,
which took the characterisation at ss_cold from 39 s to 13 s.

### Figures

Bench model runs the characterisation and then the model in three scenarios: the ringdown bench's kick,
fitted over 210 cycles by ustab.fit (q, f0_error_pct); the chain's tone (100 mV at f0 after 40 quiet
cycles from the release) run on for 2000 cycles (quiet_hits, first_hit_cycles, latency_cycles,
v1_peak_mv); and five tones about the fitted pole, 1/(2Q) apart, read over the last 400 of 2400 cycles,
whose peak comes from a parabola through 1/gain^2 (gain_db), with a tone at f0/2 beside them
(atten_db). latency_cycles is taken at hits_needed = 4, the setting recommended for the datasheet: at
full build-up the 100 mV tone puts out above the 30 mV threshold at about 8 of the 20 decisions in the
window, so 4 leaves a factor of two for a weaker tone or a higher threshold, while a single stray decision
cannot assert detect. A ring that grows (Q below 0) has no steady tone, and then gain_db and atten_db
are not printed.

signoff sim, extracted core, model:

| Figure | tt | ss_cold | ff_hot | 30 samples at tt |
|---|---|---|---|---|
| q | 49.60 | 48.68 | 50.57 | 46.30 to 53.88, sigma 1.71 |
| f0_error_pct | +0.183 | +0.218 | +0.131 | -0.044 to +0.407 |
| gain_db | +0.07 | -0.36 | +0.62 | -0.77 to +1.42 |
| atten_db | 37.67 | 37.48 | 37.88 | 37.08 to 38.36 |
| first_hit_cycles | 124 | 125 | 124 | 105 to 145 |
| quiet_hits | 0 | 0 | 0 | 0 in every sample |
| latency_cycles (hits_needed 4) | 147 | 147 | 147 | 124 to 183 |
| v1_peak_mv | 343 | 330 | 363 | 326 to 388 |

The ring-down bench on the extracted core reads Q = 49.54 at tt on this commit's layout, and read 48.53
at ss_cold and 50.83 at ff_hot on the layout before alpha4 was set against OTA1's lag (build/v3 and
build/v2), so the model follows the corners to within 0.5%. With OTA1 on its 0.5 pF Miller capacitor (b2d6ba2 and
after), the chain on transistors reads gain_db of +0.18, +0.01 and -0.00 dB at tt, ss_cold and ff_hot
against the same difference equations that the model reproduces, and its first hit comes at cycle 125
at each corner (signoff sim, chain, extracted core). The model bench at 83de1ee, with the
precharge nodeset (signoff sim, --samples 0, extracted core), reads q of 49.55, 48.67 and 50.36, a
steady peak gain of -0.08, -0.37 and +0.28 dB, and its first hit at cycle 125 at each corner, so the
two first hits now agree.

The planted fault array_shield_track (tests/faults) draws the array's vss shield track one place too low,
so alpha5's driven plate runs beside the summing-side tracks of alpha1 and alpha23. LVS still matches,
and the wiring that acts as part of alpha5 grows from 1.85 to 9.75 fF. In a scratch copy with the patch
applied and `make extract` run, the bench read Q = -64.4, -82.7 and -51.0 at tt, ss_cold and ff_hot (the
ring grows), so model_q fails at every corner.

The whole bench (tt with its 30 samples, ss_cold and ff_hot, one thread) took 9.3 CPU-minutes: 8.6 at tt
and 0.3 at each other corner, 16 to 22 s a run, of which about 12 s are ngspice (two runs of the loop deck
and the trip search) and 7 s Icarus.

## Model against the transistors

Bench agreement compares Q: the model's and the transistors' free ring after the same stimulus, fitted
alike by ustab.fit over the same samples (out at the end of ph1, v1 at the end of ph2). The transistor
run is benches/agreement.sp: the extracted core with bias, phase generator and comparator as in
ringdown.sp, started at full supply with rst_n low, the clear opened at 1.5 periods, a burst of two f0
periods at 0.3 V from 1.75 periods, and the ring fitted over the 40 cycles after it (two periods of f0),
at reltol 5e-6. The burst rings out to about 37 mV and v1 to 111 mV, twenty times the ring of the
one-cycle kick, which lets the tolerance rise tenfold. The model gives the same Q from the burst as from
the kick, since nothing clips.

Cuts of the ring-down tried at tt (scratch copies of the deck, one ngspice thread, CPU time of ngspice):

| Run | Q | CPU |
|---|---|---|
| ringdown bench: kick, 210 cycles fitted, reltol 5e-7, 241 periods | 49.54 | 17.3 min |
| burst of two periods at 0.2 V, clear at 2.5 periods, reltol 5e-6, 60 (100) cycles, 149 periods | 49.60 (49.73) | 6.4 min |
| burst of one period at 0.3 V, reltol 5e-6, 60 cycles, 83 periods | 50.40 | 3.3 min |
| the same at reltol 2e-6 | 49.45 | 4.7 min |
| the same at reltol 1e-5 | no figure: the clear was released twice | 2.9 min |
| burst of two periods at 0.3 V, reltol 5e-6, 60 (40) cycles, 103 periods | 49.34 (49.40) | 5.0 min |
| kept: burst of two periods at 0.3 V, reltol 5e-6, 40 cycles, 83 periods | 49.40 | 3.5 to 4.3 min |

The kept run reads 0.3% below the ringdown bench, inside the 1% that the scatter of the bench itself
spans between tolerances (section Ring-down accuracy on the extracted core). The one-period burst at
5e-6 read 1.7% high with a fit residual of 0.03%, three times that of the others, which the larger ring
removes. With the clear released from an operating point, the release ring is part of the fitted ring,
as in the model.

The bench at tt (signoff sim, extracted core) reads q_model 49.60 against q_transistor 49.40, so
q_error_pct is +0.41% against the row's 8%, with f0 of 10018 Hz against 10014 Hz. It took 3.5 to 4.3
CPU-minutes, nearly all of it the transistor ring-down.

## Tie strips too close

The first OTA layout failed pSD.b in the kit's deck: the tie columns started 0.24 um above the ptap rail,
and their pSD layers left a gap under 0.31 um. The columns now start 0.5 um above the rail.

## Shapes off the 5 nm grid

Vias placed midway between two source strips, and the vss straps spread along a rail, fell off the
drawing grid once the rail's width followed the finger counts (96 off-grid shapes in the core). Every
shape is now snapped to 5 nm, and every via by its centre, so that its cut stays 0.19 um wide.

## Plate tracks beside each other in the first drawn array

In the first drawn sc_array the two plate tracks of every switched capacitor ran side by side on Metal3
for some 50 um. A coupling from a driven plate to a summing-side plate of the same amplifier moves
charge exactly as that capacitor does, so alpha5 grew by 6.8% and alpha2 by 3.8%, and alpha2 - alpha5
went from 0.00698 to 0.00400. The ratios read from the extracted array (signoff extract, capacitance
only, ustab/wiring.py) give Q = 89.5, f0 = 10187 Hz and +6.0 dB at the peak, against 50.0, 10000 Hz and
0 dB for the devices alone. Driven-plate and summing-side tracks are now two groups with a vss track
between them, and each channel of the unit groups carries its top-plate lines first, then an empty
place, the bottom-plate lines and a vss shield beside the next column.

## Alpha1's driven plate beside sum1's units

Alpha1's driven plate carries out during ph2, when OTA1 integrates, so its coupling to sum1 damps the
filter as a coupling from out does. With alpha1's units beside C_A and alpha6 it was 761 aF in the first
cut (extracted array). A dummy column now stands on each side of alpha1's pair of columns, which leaves
28 aF. ustab/coupling.py prints this coupling beside the two of the architecture.

## Crossings of the switched-capacitor tracks

A line of one switched capacitor that crosses a track of another adds to one of them, and the first
order of the switch rows let alpha23's and alpha4's driven plates cross more summing-side lines than
alpha5's. The tracks of all three capacitors now run the width of the C_B group, and the gates that
bring v1 and vin in come first in the row, so every crossing count is equal and no sum2 line crosses v1
or vin. An intermediate cut in which the vin track crossed the sum2 gates showed 118 aF from vin to sum2.

## Wiring of the trims

Every trim was first wired as a unit, through its own stub, island and lines, which cost about 0.36 fF
each. A trim now sits under a unit of its own capacitor on a common bottom plate, with a short
TopMetal1 strap to that unit, which costs about 0.21 fF. Delta carries this into alpha2 - alpha5, so
the extracted array gives Q = 48.7, f0 = 9963 Hz and -0.32 dB at the peak (ustab/wiring.py). The
solver can take these ratios into the trim sizes, since the remaining error is systematic.

## Summing-node load in the channels

A vss line between the top-plate and bottom-plate lines of every channel put 45 fF from sum2 and 28 fF
from sum1 to vss in the extracted array, against 5 fF estimated for the schematic, which lowers each
amplifier's feedback factor. Leaving that place empty gives 21 fF and 14 fF. Dropping the place
altogether gave 25 fF from out to sum2, which acts as C_B and moved f0 by -1.0%, so the empty place
stays.

## Array pin under the second amplifier's supply drop

With sum2 and out brought up between the groups, the top level's vdd drop for OTA2 (4 um left of its
inverting input) landed on the Metal3 pad of the array's vss pin, and the core's LVS found vdd and vss
shorted. The middle pins now start with vcm, which moves vss 0.8 um to the right; the core then
matched (114 devices) and passed DRC.

## Q of the first extracted core

The first drawn core (first array, OTAs with five second-stage fingers) read Q = 103.0 and an f0 error of
+1.745% in ringdown at tt, where the schematic gives 48.9 and -0.108%, and chain's first hit came at
cycle 84 against 104. The same ringdown with only the OTAs extracted (the array from its schematic, in
a configuration of its own) read Q = 48.94 and -0.115%, so the amplifiers' layout does not move the
coefficients. The cause was the coupling between the plate tracks of the first array, described above.

## Where the run time goes

A 28.5-cycle cut of the chain at tt (schematic, reltol 1e-5, 20 ns print step) took 98 s of CPU for
1128 timepoints a cycle. About 330 of them fall in the 10 ns after the two clk edges (clk, the early
phases and, at the rising edge, the comparator's reset), about 35 each where the late phases fall and
about 50 each where the other phase rises after its gap, about 60 in the comparator's decision 170 to
240 ns after the falling edge, and about 220 are set by the print step alone. The same cut, changed
one setting at a time:

| Setting | Timepoints a cycle | CPU (s) |
|---|---|---|
| reltol 1e-5, default trtol, 20 ns step | 1128 | 98 |
| reltol 1e-4 | 652 | 60 |
| trtol 50 | 703 | 65 |
| trtol 50, 100 ns print step | 527 | 55 |
| trtol 200, 100 ns print step | 334 | 40 |
| reltol 1e-6, trtol 50, 100 ns print step | 1067 | 103 |
| reltol 1e-6, trtol 200, 100 ns print step | 700 | 76 |

The phase generator holds no parallel copies to merge, since its kit gates are already multi-finger
devices. The benches now use a 100 ns print step and a looser truncation bound, the chain stops two
cycles after its first hit (and no earlier than 100 tone cycles, the window its power is read over),
and reject and reject_release are one bench that releases the clear at the peak of the f0/2 tone and
counts hits for 220 cycles.

A looser truncation bound is not free. The ring-down at tt read Q = 47.85 at reltol 1e-6 with trtol
200 and 49.19 at reltol 5e-7, so the ring-down runs at reltol 5e-7 with trtol 200. The chain stopped
with a timestep too small at trtol 100 and 200 and runs at trtol 50, where its gain_db read 1.44 dB
against 1.72 dB at trtol 200 (tt, with the transistor-level reset latch described below). The accuracy check of the ring-down and the CPU time of each run are
in the table of the next section.

## Peak gain of the tone build-up

The chain prints gain_db, the median over the f0 periods of the build-up of out's half peak-to-peak
swing against that of the difference equations of the realised ratios, driven by the same vin
samples. It read +1.72 dB at tt on the schematic and +2.14, +1.90 and +2.17 dB at tt, ss_cold and
ff_hot on the extracted core (signoff sim, build/v5), while a one-cycle kick with its edges in the
middle of ph1 rang within 0.1 dB of the same equations. Neither the vcm source (10 Ohm in place of
10 kOhm) nor the simulator tolerance (reltol 1e-6) moved it. Fitting the circuit's samples to the two
difference equations put the error in OTA1's, locked to the tone and in phase with its slope.

The cause is OTA1's tracking of the unswitched alpha6 path. While vin moves, OTA1 must move v1 at
a6 dvin/dt, and a gain of wu/s needs sum1 off vcm by e = -(dv1/dt)/wu to do it. alpha1's right plate
leaves sum1 at the end of every ph2 holding a1 e beside its sample of out, so OTA1's charge gains
a1 a6 (dvin/dt)/wu each cycle. Summed over the cycles this is a1 a6 vin/(wu T), so alpha6 acts smaller
by a1/(wu T), 1.4% with the 2.19 MHz gain-bandwidth that ota_loop reads for OTA1 in its place at tt.
The gain coefficient alpha4 - alpha3 alpha6 is only a sixteenth of alpha4, so it rises by a fifth,
+1.8 dB at the peak. A kick with no slope at the end of ph2 does not see it, which is why the
ring-down agreed. A first estimate had put the loss at three times the measured one, because it took
the closed loop's lag (0.23 us) in place of the open-loop gain-bandwidth, which sets the error on sum1.

Against equations that carry the lag, with OTA1's gain-bandwidth of each corner (2.19, 2.45 and
1.90 MHz), the chain records of the whole run at fe9aac6 read +0.41, +0.34 and +0.20 dB in place of
+2.14, +1.90 and +2.17 dB (tt, ss_cold, ff_hot, extracted core; scratch script on the CI run folders).
Started from the circuit's state at the tone instead of from rest, with the quiet cycles' offsets
taken off, the first f0 period at tt fell from +1.3 to +0.5 dB, so most of the early excess that
remains is the ring that the clear's release leaves (0.64 mV at out), which the equations do not
start from. That ring is also why the excess grew at half the tone's amplitude (+2.38 dB at 50 mV).

The ratio is corrected from this mechanism in the solver. solver.cycle carries the lag (OTA1_LAG,
1/(wu T) from the gain-bandwidth at tt): the charge that alpha1 takes away and the (1 + a1 + a6) e that
v1 carries at the instant, with sum1's own wiring left out. The solver sets alpha4 against the wired
network with the lag, which moved alpha4's trim from 1.845 x 1.85 um to 1.665 x 1.66 um (alpha4 down
0.55%), and the chain and ring-down read vin's slope at each sampling instant from vin an eighth of a
period either side. The gain-bandwidth moves with the corner, so the peak gain moves by about 0.2 dB
over the corners.

On the extracted core with the new trim (signoff sim, build/v6; tt and ff_hot at reltol 1e-4, a
setting the chain does not keep, and ss_cold at the chain's 1e-5), gain_db reads +0.53 dB at tt,
+0.19 dB at ss_cold and +0.71 dB at ff_hot, with the first f0 period at +1.59, +1.25 and +0.71 dB.
The first hit moved from cycle 104 to 124 at tt and ff_hot (125 at ss_cold), with out at 31.1 mV
at the first hit and v1 at most 151 mV at tt, and the power at tt stayed at 7.76 uW. The ring-down at
tt reads ring_gain -0.08 dB, so the ring and the build-up now agree within 0.6 dB.

## Trim shapes that alternated between extractions

After the lag moved alpha4, `make wiring` alternated between two trims of nearly the same value
(1.66 x 1.665 um and 1.615 x 1.715 um), because each shape's own wiring moved the target of alpha4 by
a few aF toward the other. A trim now takes the squarest shape within 0.01 fF of its target, and the
loop settles in one pass (C_A's trim became 2.25 x 2.25 um). Each width is tried with its nearest grid
length only, so a move of the target by less than 0.01 fF can still change the drawn shape. The rule
settled the alternation of alpha4, but it does not hold a shape fixed in general.

## Ring-down kick on a sampling edge

The kick's edges sat on rising clk edges, where ph2e opens alpha4's sample of vin, and out rang at 5.8 mV
against 2.1 mV from the equations. The kick now starts and ends in the middle of ph1. The release of the
clear leaves a ring of its own (1.05 mV at out at tt) with the same poles, so the kick comes 20 cycles
after the release, the release ring is fitted over those cycles with the fitted poles and taken off, and
ring_gain_db compares what is left with the fit of the ideal response.

## Start-up from a supply ramp

The ring-down now ramps vdd, iref, vcm and vth up from 0 V over two clock periods with rst_n held low,
starts the clock at the end of the ramp and releases the clear at 6.5 periods. The bench currents that
pushed v1 past the supply are gone, and the operating point at 0 V needs no help at any corner.

## Swapped ports in the reset latch

The first cut of the reset latch had its pass and hold devices written drain, source, gate instead of
drain, gate, source. The comparator bench's operating point showed the latch at 0.6 V and 31 uA from
the generator supply, and the first transient stopped with a timestep too small.

## Spurious release with long time steps

The reset latch was first a transmission-gate latch of own devices, in front of the existing
transistor-level clear gate. With time steps of a few ns, ngspice moved the latch and the clear gate
into their other stable state in one step with no input change: in the comparator bench with rst_n
rising 1 ns after ph1's fall, clr fell 60 ns after the clk edge, and in the chain at tt (100 ns print
step) the clear opened 63 ns after a rising clk edge. With a 1 ns step the same case released cleanly.
Both the reset latch and the clear are now SR latches of kit NAND gates, every node driven by a static
gate, and the three release cases are clean at tt with a 20 ns step as well. ustab.post now fails a run
in which clr is released more than once or set again.

## Phase timing with the array's gate loads

The comparator bench loads every phase line with one device of the total gate width that the line
carries in ip/sc_array.sp, with its channel at vcm, and the array's 10 fF wire estimate, in place of
0.3 pF. Comparator bench, schematic:

| Figure | Limit | tt | ss_cold | ff_hot | Least margin |
|---|---|---|---|---|---|
| gap_ns (both ways) | 20 to 150 | 47.9 | 59.3 to 59.4 | 45.3 | 25 ns |
| early_ns (ph1e, ph2e lead) | 10 to 30 | 17.3 to 17.6 | 15.0 to 15.3 | 24.5 to 24.8 | 5.0 ns |
| phc_delay_ns (after ph2 rises) | 50 to 300 | 110.1 | 135.9 | 100.9 | 51 ns |
| phc_lag_ns (phc falls after ph2e) | above 0 | 1.26 | 1.76 | 1.10 | 1.1 ns |
| phc_lead_ns (phc falls before ph2) | above 0 | 16.4 | 13.5 | 23.7 | 13.5 ns |
| trip_mv | -4 to 4 | 0.50 | 0.21 | 0.58 | 3.4 mV |
| release_delay_ns (rst_n within 1 ns of ph1's fall) | 0 to 30 | 1.05 | 1.81 | 0.72 | 28 ns |

phc falls only 1.1 to 1.8 ns after ph2e, the thinnest margin. The early lines rise 0.08 ns (ss_cold) to
0.62 ns (ff_hot) after the late ones, less than the 0.56 to 0.80 ns read with the 0.3 pF loads. No row
holds that order, since the charge that a summing node takes does not depend on it.

## Bench CPU time and ring-down accuracy after the cut

User time of `signoff sim` at each corner (schematic, one ngspice thread a run, up to eight runs on the
machine at once). The ring-down and comparator runs predate the merge of the drawn array, the
second-stage change of the OTAs and the resized comparator, and were not repeated on them.

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown (reltol 5e-7, trtol 200) | 17.6 min | 16.9 min | 16.9 min |
| chain (reltol 1e-5, trtol 50, stops after the first hit) | 6.5 min | not run | not run |
| comparator | 1.7 min | 1.8 min | 1.9 min |

The ring-down at tt read Q = 49.189 and f0 error -0.1026% at reltol 5e-7, and Q = 49.064 and -0.1034% at
reltol 2.5e-7 (both trtol 200), a change of 0.25% in Q. Its fit residual read 0.035 to 0.16% at the
three corners and 0.047% at the halved tolerance. The fit_residual row is set at 2%, more than ten times
the largest clean run, which a ring distorted by clipping or a second mode would exceed. The ring-down
misses the aim of about 12 minutes a corner, and signoff/pending keeps that item.

Ring-down figures (schematic, before the merge): f0 error -0.103%, -0.170% and -0.088%, Q 49.19, 48.51
and 50.19, ring_gain_db +0.18, +0.29 and +0.12 dB, startup_error_mv 0.74, 0.55 and 0.42 mV at tt,
ss_cold and ff_hot. The chain at tt before the merge read gain_db +1.44 dB, first hit at cycle 105, out
33.6 mV at the first hit, v1 peak 145 mV and 8.90 uW, so ring_gain and peak_gain disagree by about
1.3 dB, as the section on peak gain explains.

## Reduced extracted core

Magic extracts every finger of a kit MOS PCell as a device of its own and every straight rsil segment
as a resistor, so the extracted core holds 104 transistors and 70 rsil devices, where the schematic
has 68 transistors and 2 resistors. `make extract` runs `signoff extract` and then
`python3 -m ustab.reduce`, which writes build/extracted/biquad_reduced.spice, and the core's entry
in signoff/ustab.toml signs off on that netlist through its `extracted` key. The reduction does two
things and keeps every other line as it is.

| Merge | Rule |
|---|---|
| MOS fingers | Same model, gate, bulk, length and other parameters, with drain and source in either order. Widths, as, ad, ps and pd are summed, and ng is the count of fingers. |
| rsil chains | Segments of one width and bulk joined by nets that carry only capacitors become one device of the summed length with b = 0. Each capacitor on an inner net moves to the chain end nearer to that net along the chain. |

The reduced core holds 70 transistors and 2 rsil devices of 1.75 mm, and keeps Magic's 1.4275 pF
of wiring capacitance in full. The two extra transistors against the schematic are switches, which
lvs also merges. Magic's own netlist still serves signoff/biquad.toml.

The full ringdown at tt took more than 48 CPU-minutes on Magic's netlist, so the comparison below
used a scratch copy of the ringdown bench as it stands on this branch, cut from 240 to 36 clock
periods, at tt through `signoff sim`. CPU time is the user time of that command, nearly all of it
ngspice. Thirty-six periods hold too few ring cycles for the Q fit, which needs ten ring periods,
so the two extracted netlists were compared on the 20 samples of out and v1 after the kick instead.

| Core netlist | CPU time | out, difference against Magic's netlist |
|---|---|---|
| Magic's extraction | 9.2 min | |
| Reduced | 6.6 min | 0.037 mV rms on a 3.32 mV rms ring |
| Schematic | 4.5 min | |

v1 differed by 0.11 mV rms on a 10.1 mV rms ring and its offset by 0.10 mV, and both nodes cross
their mean at the same samples. Q and f0_error of the reduced core have not yet been set against
Magic's netlist in a full ringdown.

## Clear set again by a phase edge at ff_hot

In the first whole run on the extracted core, the chain at ff_hot saw clr set again 64 ns after a
rising clk edge with rst_n high, three times in 1.3 ms, and released at the next falling edge. The
clear latch drove the clr and clrb lines itself, and those lines run beside the phase lines across the
array, where the extraction gives them tens of fF of coupling. The latch now holds its state on nodes
of its own, and inv_2 gates drive the two lines. The comparator bench's release rows stay met at the
three corners (release_edge 0.94, 1.65 and 0.64 ns at tt, ss_cold and ff_hot, schematic generator).

## Near-trip decision stopping the chain

On the extracted core at ss_cold, out reached the threshold at tone cycle 84 (28.6 mV sampled at the
end of ph1), and the comparator, deciding at its trip point, raised hit for 9 ns and let it fall. The
chain's stop on the first rise of hit took that as the first hit and ended the run at the 100-cycle
power window, before the latched hit near cycle 105, so first_hit_cycles had no value. The chain now
counts a rise of hit only when hit is still high 1 us later.

## Q of the extracted core

The first whole run on the extracted core (reduced netlist, ringdown of the supply-ramp bench, run at
b56b574) read Q = 63.3 at tt, 60.5 at ss_cold and 65.0 at ff_hot with f0 errors of -0.51%, -0.48% and
-0.58%, where the schematic reads 49.0 and the static ratios of the extracted array (ustab.wiring as it
then was) gave 48.7.

Cause. The extraction gives 1.03, 1.03 and 1.05 fF from the driven (bottom) plates of alpha23, alpha4
and alpha5 to sum2. By the end of ph1 such a coupling moves no charge that the static ratios miss, but
in ph2 sum2 holds its charge while each driven plate swings to its next input: alpha23's to v1, which is
moving as OTA1 integrates. out in ph2 then sits off its ph1 value by (c23 (out - v1) - c4 vin - c5 out)
/ (1 + c5), with each c over C_B, and alpha1 reads out in ph2. The v1 term feeds v1 back on itself
through alpha1 (a1 c23 = 0.0016 a cycle), against a damping of 1 - r = 0.0031, so Q rises by about a
third. The charge equations of one cycle with these couplings (solver.cycle) give Q = 63.95 and an f0
error of -0.46% for the extracted array, against 63.3 and -0.51% from the ring-down at tt. The
coupling does not come from one strap: moving the channel lines of OTA2's group behind a vss line
changed it by 6%, and moving the switched units to other rows moved it between units, which points at
the field between each switched unit and the C_B units and lines around it (scratch layouts, not kept).

Fix. The couplings are geometric and the same at every corner, and delta is the one capacitor that
sets the damping, so the solver sets delta against the wiring of the drawn array: `make wiring` extracts
the core and writes ustab/wiring_table.py (the wiring that acts as part of each capacitor, and the three
driven-plate couplings), and solver.capacitor_table chooses delta so that the network with that wiring
has Q = 50, then alpha4 so that it keeps 0 dB of peak gain, since the larger delta also takes from the
gain coefficient alpha4 - alpha3 alpha6. delta went from 4.25 to 5.23 fF (1.815 um square) and
alpha4's trim from 1.620 x 1.725 to 1.845 x 1.850 um; a second extraction moved no trim. The drawn
capacitors alone now give Q = 40.9, and with the extracted wiring 50.03 (ustab.wiring on the reduced
netlist). The row wired_q of signoff/biquad.toml holds that figure between 47 and 53, so the table cannot
fall behind the layout unseen. ringdown, chain and reject compare the circuit with the equations of
that wired network (post.realised_alphas).

Ringdown on the extracted core after the fix (signoff sim, run folders build/v2): Q = 49.63 at tt and
50.83 at ff_hot, f0 error +0.14% and +0.07%, ring_gain -0.06 and -0.08 dB, fit residual 0.03% and
0.06%. The ss_cold run of the same batch stopped on the supply ramp (next section).

## Time step too small at iref, and the clear set again, on the extracted core

After the delta change the ringdown at ss_cold stopped 3.8 us into the supply ramp with a time step too
small at iref, and reject at ss_cold stopped at 715 us the same way, with 1 pF added on the bench's
reference source (signoff sim, run folders build/v2). The bias cell then joined the diode node iref to
the OTAs' vbn through one square of rsil whose only purpose was to keep the two ports apart, and the
r3_cmc model of that square warned of its current density during the operating point. Cut runs of the
ring-down at ss_cold (eight periods, scratch decks not kept) passed 3.8 us with the square replaced by a
1 Ohm resistor or with 1 pF on iref, and stopped there with the square removed and nothing added. The
bias cell now has no link: the OTAs take their bias from iref itself, and a 1 pF cap_cmim bypasses the
line, which also holds it against the kicks that the OTA tails' gates take at each phase edge. The
ring-down at ss_cold then ran through (Q 48.53, f0 error +0.18%, build/v3).

The chain and reject still failed at ss_cold with that bias (build/v3): reject stopped with a time step
too small at iref 0.3 us after the release, and in the chain the clear latch was set again about 70 ns
after five rising clk edges, with rst_n high, where ph2 rises. Both benches ran with trtol 50. A cut of
reject at ss_cold stopped at the same instant with trtol 50 and ran through with trtol 7, with
method=trap it stopped later, and the whole chain and reject at ss_cold with trtol 7 gave one clean
release, first hit at cycle 104, 6.72 uW and gain_db +1.90 dB, and no hit at f0/2 (scratch copies of the
run decks, two ngspice threads each: 31 and 47 CPU-minutes). The latch flips thus come from the time
steps and not from the circuit, as in the section on spurious releases above, and chain and reject now
run at ngspice's own truncation bound. Their CPU time is in the table of benches.

## Run time with the drawn core

Single-thread wall minutes of `signoff sim` on the extracted core, with ten runs sharing the 8 cores
(run folders build/v4, Sparse 1.3 solver): chain 22, 24 and 20 minutes and reject 30, 33 and 29 minutes
at tt, ss_cold and ff_hot, with the truncation bound back at trtol 7. Two changes were measured on a
40-period cut of the ring-down at tt (scratch copies of the run deck, one at a time):

| Change | Wall time of the cut | Kept |
|---|---|---|
| none (Sparse 1.3) | 4 min 15 s | |
| KLU as the matrix solver | 3 min 7 s (-27%); out within 1.6 uV of the Sparse run on a 1.2 mV rms ring, v1 within 4.3 uV | yes |
| comparator removed from the ring-down | 2 min 31 s against 3 min 20 s (-24%), under another load | no: the ring-down keeps the comparator's load and its reset kick on out |

Every bench now runs with KLU (the [spice] options of signoff/ustab.toml). The CPU minutes of the whole
run are in the README's table of benches.

The whole `.ci/run` at 7e159c6 (clean clone, 8 cores, KLU) took 33 minutes. Wall minutes of each run,
read from its run folder (one ngspice thread, up to eight runs at once):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown | 19.8 | 19.0 | 19.2 |
| chain | 12.7 | 12.7 | 12.2 |
| reject | 19.8 | 18.4 | 18.3 |
| comparator | 2.2 | 2.0 | 2.3 |
| ota_loop | 0.5 | 0.2 | 0.4 |
| trip, 30 samples at tt | 2.1 | | |
| offset, 30 samples at tt | 0.3 | | |

About 162 CPU-minutes in all, against the budget of 120 and 30 minutes, which stays open in
signoff/pending.

## Ring-down accuracy on the extracted core

The ring-down deck of the whole run at tt (run folder of the CI run at 7e159c6, extracted core, KLU,
trtol 200), run again alone at half the tolerances (reltol 2.5e-7, vntol 2.5e-9; scratch copy, one
thread, 21.4 minutes), read Q = 49.78 and an f0 error of +0.145%, against 49.28 and +0.142% at reltol
5e-7. f0 moves by 0.003 points, but Q moves by 1.0%, twice the 0.5% that the run-time cut allows; on the
schematic the same halving had moved Q by 0.25%. The Sparse run of the core before the bias change read
49.63 (build/v2). The ring-down therefore stays at reltol 5e-7 in this commit with its accuracy check
missed, listed in signoff/pending. A third run at reltol 1.25e-7 (vntol 1.25e-9, 24.5 minutes alone)
read Q = 49.48 and +0.139%: from 5e-7 to 2.5e-7 Q rose by 1.0%, and from 2.5e-7 to 1.25e-7 it fell by
0.6%, so the figure scatters by about 1% rather than converging, and halving the tolerance once more
does not buy the 0.5%. All three lie between 49.3 and 49.8, inside the row's 40 to 62.

## Ring-down with the trapezoidal rule

The ring-down now integrates with the trapezoidal rule, still at reltol 5e-7 and trtol 200. On a
40-period cut at tt (scratch copies of the ring-down deck of the whole run at fe9aac6), out after the
kick stayed within 4.4 uV of two runs at reltol 1e-7 with ngspice's own truncation bound (one gear, one
trapezoidal, which agree within 0.9 uV), where gear at the bench's tolerances strayed by 7.8 uV, and it
took 636 timepoints a cycle against 859. On the whole ring-down at tt with the trims of the OTA1 lag
(build/v6), Q read 49.243 and the f0 error +0.1391% at reltol 5e-7, and 49.416 and +0.1385% at half the
tolerances (scratch copy of the run deck, 15.8 CPU-minutes alone), so Q moves by 0.35% and f0 by 0.0006
points, inside the 0.5% that the run-time cut allows.

| Ring-down, extracted core, build/v6 | tt | ss_cold | ff_hot |
|---|---|---|---|
| f0 error (%) | +0.139 | +0.165 | +0.069 |
| Q | 49.24 | 48.27 | 50.82 |
| ring_gain_db | -0.08 | -0.01 | -0.11 |
| startup_error_mv | 0.33 | 0.24 | 0.63 |
| fit residual (%) | 0.08 | 0.10 | 0.05 |
| wall minutes, one thread, four to eight runs on the machine | 13.2 | 13.5 | 14.0 |

## Run time after the OTA1 lag

Cuts of 30 periods of reject (scratch copies of the deck of the whole run at fe9aac6, tt unless named,
user CPU seconds, out against the deck's own setting of gear at reltol 1e-5):

| Setting | CPU (s) | Timepoints a cycle | out, largest difference |
|---|---|---|---|
| gear, reltol 1e-5 (the deck) | 174 | 972 | |
| 1 us largest step | 172 | | 5.4 uV |
| trtol 20 | 130 | 701 | 7.7 uV |
| trapezoidal | 134 | 727 | 3.9 uV |
| reltol 3e-5 | 126 | 691 | 7.6 uV |
| gmin 1e-15 | 170 | | 0.5 uV |
| reltol 1e-4 (the configuration's) | 90 (93 at ss_cold) | | 22 uV |
| trapezoidal, reltol 1e-4 | 86 (71 at ss_cold) | | 12 uV |

The print step no longer bounds the steps, since a 1 us largest step saved nothing. Reject now runs at
the configuration's reltol of 1e-4 with gear: its whole runs at the three corners counted no hit, in
10.6, 9.8 and 10.5 minutes (build/v6). The trapezoidal rule at reltol 1e-4 stopped reject at ss_cold and
ff_hot with a time step too small at iref. The chain at reltol 1e-4 ran at tt and ff_hot in 7.7 and
7.8 minutes, but at ss_cold the clear latch was set again 69 ns after a rising clk edge, as at trtol 50
before, so the chain stays at reltol 1e-5 (12.8 minutes at ss_cold, build/v6), where it has not flipped
in any run. It now also runs about 20 cycles longer, because the first hit comes at cycle 124 instead of 104. Reject
keeps reltol 1e-4 in every run since (three corners, three whole runs). A flip of the clear latch there
would stop the bench at its release check (post.release_time) with an error, never pass it.


## Hit counter

rtl/hit_counter.sv keeps the last 20 samples of hit in a shift register beside a 5-bit running count,
which adds the sample entering and subtracts the one leaving at each rising clk edge. detect is
registered from the count after that edge, so it changes only on a rising edge. Yosys maps the block to
28 flip-flops and 45 gates (`synth`, generic cells). rst_n clears a two-stage synchroniser and, through
it, every other register at once. The window takes its first sample at the third rising clk edge after
rst_n rises, and hits at the two edges before are dropped.

tb/hit_counter_tb.sv checks detect 100 ns after and before every rising edge against a reference that
sums the stored samples since the release. hit changes 1.0 us before the edge that samples it. The 34
cases cover a hit leaving the window after exactly 20 cycles, two hits 19 and 20 cycles apart,
hits_needed of 0, 1, 19, 20, 21 and 31, fixed-seed random runs for every hits_needed from 1 to 20, and
rst_n asserted in mid-window and released at several offsets. A release on the clk edge itself is
taken at the next edge, since the bench's nonblocking release lands after that edge's own events. The
bench stops with an error if a case runs longer than its buffer of 4096 edges. tb/hit_counter_reset_tb.sv drives hit unknown while rst_n is low and counts
samples of detect that are x or z, every 250 ns from the first clk edge with rst_n low. It covers 2140
samples over two resets.

Mutations of the design were run by hand against the bench, each on a copy. A window one cycle short
read 507 failures and one cycle long 389. A strict comparison read 1029, and hits_needed of 0 not
holding detect low read 183. One synchroniser stage read 4, none read 54, and a clear on the clk edge
instead of at once read 27. The reset test read 1907 unknown samples with the count unreset, 1147 with
the window unreset, 120 with detect unreset and 2140 with the synchroniser unreset. The planted fault
hit_window_short is the first of these. The tests in tests/test_logic_benches.py hold known answers
for both benches. `signoff sim` ran each bench in about 1.3 s of CPU at tt, and they run once, with no
corners.

## Run time of the whole run at c6a993b

The whole `.ci/run` at c6a993b (clean clone, empty HOME, 8 cores, with the 1200-cycle tone run of
`make gain-run` on a ninth thread beside it) took 27 minutes and ended in SIGNOFF PASS for both
configurations. One-thread wall minutes of each run, read from its run folder:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown | 17.4 | 16.8 | 17.0 |
| chain | 16.8 | 16.0 | 16.0 |
| reject | 12.2 | 11.5 | 9.7 |
| comparator | 2.6 | 2.8 | 2.7 |
| ota_loop | 0.6 | 0.2 | 0.4 |
| model | 0.3, and 9.6 for 30 samples | 0.3 | 0.3 |
| agreement | 3.5 | | |
| trip, offset, 30 samples | 1.9, 0.3 | | |
| logic, logic_reset, flow (no corners) | 0.01, 0.01, 1.3 | | |

They add up to 160 minutes, against the 150 CPU-minutes allowed with the model and the flow. The same
ring-down took 13.2 to 14.0 minutes and reject 9.8 to 10.6 minutes as single runs with four to eight
runs on the machine (build/v6), so the wall minutes of the whole run overstate the CPU time by about a
fifth, but the budget is not shown to hold and stays in signoff/pending.

## CPU time of the whole run

Three whole `.ci/run`s (clean clone, empty HOME, 8 cores, nothing else running) ended in SIGNOFF PASS
for both configurations with the figures of the run at c6a993b: at 6e56b08 in 23.4 minutes and 130.8
CPU-minutes, at fbf99fe (one table reader for the measurements) in 23.3 minutes and 133.0, and at
f4c805e (shared build-up, kick and response code, checks on the model's records, the flow on the stock
layer adjustment) in 23.0 minutes and 131.1 (user and system time, `/usr/bin/time -v` around
`.ci/run`). Each run is one thread and no more runs than cores shared the machine, so the time from a
run folder's first file to its last bounds the run's CPU time from above. A monitor that read the user
and system time of every ngspice process from /proc every 5 s gave 0.1 to 0.3 minutes less for the long
runs. Minutes a run at f4c805e, from the run folders:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown | 13.33 | 12.80 | 12.90 |
| chain | 13.02 | 12.37 | 12.60 |
| reject | 9.18 | 9.33 | 9.39 |
| comparator | 1.80 | 1.86 | 1.83 |
| ota_loop | 0.31 | 0.16 | 0.26 |
| trip, offset, 30 samples at tt | 1.96, 0.19 | | |
| model | 0.28, and 9.23 for 30 samples | 0.30 | 0.27 |
| agreement | 3.57 | | |
| logic, logic_reset, flow (no corners) | 0.00, 0.00, 1.14 | | |
| fault miller_bypass, ota_loop | 0.28 | 0.20 | 0.28 |
| fault array_shield_track, model | 0.18 | 0.23 | 0.19 |
| fault hit_window_short, logic | 0.01 | | |

The circuit benches add up to 113.3 CPU-minutes, within the 120 allowed by a margin of 6%; with the
model, agreement, logic and flow 128.1, within 150; with the faults 129.5. signoff's own process for
signoff/ustab.toml counted 128.0 CPU-minutes of its children. The rest of the whole run is the tests
(1.7), the layout and signoff/biquad.toml. The same sums read 110.9, 125.1 and 126.9 at 6e56b08 (from
/proc) and 114.4, 127.5 and 129.2 at fbf99fe, so the circuit benches vary by about 3% from run to run.
The run at c6a993b read 160 minutes because its run folders' wall times were taken with a ninth thread
(the 1200-cycle tone run) on the 8 cores: its ring-down took 17.4 minutes at tt against 13.3 here. On a
2-core machine the same CPU time is about 66 minutes of wall time, which the 30 minutes on 8 cores do
not cover.

## Long tone runs

`make gain-run` records what CI cannot hold. On the extracted core at tt (benches/gain_run.sp, 1201
cycles of the 100 mV tone at f0 after 40 quiet cycles, 104 CPU-minutes), out over vin read -0.04 dB over
the last 60 cycles, where the charge equations of the drawn network with OTA1's lag read -0.22 dB at the
same point of their build-up (1200 cycles is 3.8 time constants). The build-up ran +0.21 dB above the
equations as a median over the 60 f0 periods and +0.19 dB in the last, v1 peaked at 339 mV, and the
first hit came at cycle 124.

The model's chain runs 2000 cycles of the same tone, and its peak gain comes from tones swept about f0
over 2400 cycles each (model bench, whole run at c6a993b):

| Model, 2000-cycle build-up | tt | ss_cold | ff_hot |
|---|---|---|---|
| peak gain (gain_db) | +0.07 dB | -0.36 dB | +0.62 dB |
| v1 peak | 343 mV | 330 mV | 363 mV |
| first hit, detect with hits_needed 4 | 124, 147 cycles | 125, 147 cycles | 124, 147 cycles |

v1 stays within OTA1's swing at every corner with the 100 mV tone.

## Peak gain at the crossings

`make crossings` on the design with alpha4 set against OTA1's lag at tt read gain_db +1.23 dB at ff,
1.32 V, 125 C with the slow passives, past the +-1 dB of peak_gain, with the first hit at cycle 105,
and +0.21, +0.90 and -0.07 dB at the other three crossings. ota_loop on the schematic at 1b673f5 read
OTA1's gain-bandwidth (gbw_ota1_hz) as 2.19, 2.45 and 1.90 MHz at tt, ss_cold and ff_hot, and 2.50,
1.88, 2.94 and 1.59 MHz at the crossings (ss_cold_high, ff_hot_low, ss_cold_fastpassives,
ff_hot_slowpassives; 8 to 33 CPU-seconds a run). The input pair runs in weak inversion, so gm1 falls
as 1/T, and the Miller capacitor is a MIM, so the slow MIM at 125 C gives the lowest gain-bandwidth.
Against the lag 1/(wu T), the seven chain figures lie within 0.1 dB of one line of about 1.4 dB for
each percent of lag, about 0.45 dB above the equations at the lag they were set for. The lag spanned
1.08% to 2.00% of a period, and with it the peak gain spanned 1.3 dB. No single design point of the
lag could hold both the build-up and the steady tone within +-1 dB at both ends: by that line,
centring the build-up would have left the steady tone's peak near -1.1 dB at ss_cold_fastpassives.

Fix. OTA1 takes its own cell, ota1, with half of ota's Miller capacitor (25 um x 13 um, 0.5 pF), and
OTA2 keeps ota. In ota_loop at b2d6ba2 OTA1's gain-bandwidth reads 4.13 MHz at tt and spans 3.03 MHz
(ff_hot_slowpassives) to 5.46 MHz (ss_cold_fastpassives) over the corners and crossings, so the lag and
its spread halve. OTA1's loops in both phases keep at least 79.3 deg, and the worst loop of the bench is
still OTA2's with the extra load. The layout draws ota1 from the same script with the shorter capacitor
and its pins where ota's are. The solver now sets alpha4 at the middle of OTA1's lag over that range
(OTA1_GBW_RANGE_HZ, 3.90 MHz), which moved alpha4's trim from 1.665 x 1.66 um to 1.75 x 1.75 um. A
second `make wiring` moved no trim, wired_q reads 50.028, and `signoff run signoff/biquad.toml` passed
drc, lvs, pex and its rows (18 CPU-seconds with the faults). The chain's reference network carries the
same design lag, so gain_db measures the build-up against a network of exactly 0 dB peak gain.

The chain on the extracted core (signoff sim at b2d6ba2, one thread a run) now reads gain_db +0.18,
+0.01 and -0.00 dB at tt, ss_cold and ff_hot (696, 631 and 637 CPU-seconds) and +0.05, +0.27, -0.06 and
+0.26 dB at the four crossings (section Crossings of the ranges), all between -0.06 and +0.27 dB. The first hit comes at cycle 125 at every corner and
crossing, and the power at tt stays at 7.75 uW. This was the first attempt, and it was kept.

The chain at a crossing costs 11 to 13 CPU-minutes, so the crossings stay a make target, and the two
ends of OTA1's gain-bandwidth are kept as a row on the model. signoff/crossing.toml runs the model bench
at ff_hot_slowpassives and ss_cold_fastpassives with the row crossing_peak_gain (steady peak gain
within +-1 dB), and `make test` runs it whole with the other configurations. At 83de1ee it ended in
SIGNOFF PASS with +0.16 dB (OTA1 at 3.01 MHz in the model's characterisation) and -0.18 dB (5.38 MHz),
in 27 CPU-seconds.

## Operating point of the characterisation with an unequal comparator pair

The second circuit fault was first drawn as the inp device of the comparator's pair at 8 um, half of
inn's. The model bench (signoff sim, --samples 0, scratch copy at b2d6ba2) read a trip point of 33 and
39 mV and first hits at cycles 325 and 365 at tt and ff_hot, but at ss_cold the characterisation
stopped: gmin and source stepping found no operating point for the four loop cases, with a singular
matrix at OTA2's tail in one of them. The same failure came with inn at 32 um, while the design as
drawn converged. The comparator is held in precharge in those cases, so its outputs, its pair's
drains and its tail lie at vdd. Fix: the operating point deck sets those nodes to vdd beside the
latch's hit-low state. With that nodeset, inn at 32 um read a trip point of 24.3 mV and a first hit at
cycle 265 at ss_cold (26.9 mV and 285 at tt, 31.9 mV and 305 at ff_hot, at 83de1ee), and that slip is the kept
fault, comparator_pair_width, against the new row model_first_hit_corners. inp at 8 um still found no
operating point at ss_cold with the nodeset, and was dropped.

## Wiring table at another design point

The solver applied the drawn array's wiring table to any design point: `python3 -m ustab.solver --q 30
--ratio 40` printed "with both: Q 29.995, f0 fs/39.3017", 1.8% off its own f0, because the table
belongs to the fs/20 array. ustab/wiring_table.py now carries the design point of the array it was
extracted from (Q, fs/f0, peak gain and unit, written by `make wiring`), and solver.capacitor_table
raises WiringMismatch for any other. The solver's report then prints the mismatch and the capacitors
of the design's ratios alone, with neither the wiring nor OTA1's lag.

## Main job on a fresh clone

`make run` called the chain without building build/extracted/biquad_reduced.spice, so in a fresh clone
every row read "not measured" and make exited 1 after 3 s. It now depends on `make extract` (layout,
extraction and reduction), and prints the elapsed minutes once a minute while the chain runs, since
signoff prints nothing until the bench ends.

## Clear set again in the agreement run

After OTA1's Miller capacitor was halved, the agreement bench at tt (signoff sim at b2d6ba2, 212
CPU-seconds) stopped without a figure: the clear latch was set again at 412.56 us, 61 ns after a
falling clk edge with rst_n high, in the run's last cycle. The latch can only be set by rst_n, so this is
the step-size artefact that the chain met at loose truncation tolerances (section Run time after the
OTA1 lag), here at the deck's trtol of 200. With trtol at ngspice's default the run read q_error_pct
+0.30% (q_transistor 49.40, 414 CPU-seconds), and at trtol 50 +0.28% (247 CPU-seconds), both with one
clean release (scratch copies at 83de1ee). The deck now keeps the default, as the chain and the
ring-down do.

## Characterisation's operating point over the mismatch set at ss_cold

`signoff sim ... model --corner ss_cold` without --samples 0 also runs the 30 mismatch samples at
ss_cold, which CI does not (its mismatch rows are judged at tt). At b2d6ba2, 6 of the 30 samples
stopped because gmin and source stepping found no operating point for the loop cases, and at 83de1ee,
with the precharged comparator nodes set, 4 of them did (samples 6, 7, 15 and 23; 482 CPU-seconds).
Every nominal corner and every sample at tt converges. The operating point of the four loop cases at
ss_cold is still fragile, and a mismatch run at ss_cold would need a start that does not rely on gmin
or source stepping, which has not been built.

## Peak gain of ustab4's second section

ustab4 runs the drawn core twice. Section 1 tracks vin through the unswitched alpha6 and sees OTA1's
lag, while section 2 samples mid, which section 1 holds through ph2, so its OTA1 tracks a still input
and sees no lag. With alpha4 set against OTA1's whole lag, section 2 therefore sat low. Before the
OTA1 change (OTA1 at 1 pF, alpha4 set for a lag of 1.45%) the cascade bench on the extracted cores
read the second section's peak gain from mid to out at -2.98 dB at tt (-3.14 dB at ss_cold, -2.23 dB
at ff_hot), against +-1 dB for cascade_gain, and the model of ustab4 read -2.4 dB for section 2 and
+0.14 dB for section 1 at tt. Both fall by about 2 dB for each percent of lag that alpha4 is set for.

Fix. OTA1's Miller capacitor is cut to 0.25 pF (25 um x 6.6 um), and alpha4 is set against half of
OTA1's lag (solver.ALPHA4_LAG), so that a lagging section and a held one sit about equally above and
below 0 dB. ota_loop on the schematic (scratch copies of the design, build/c035 and build/c025) read
OTA1's worst margin over tt, ss_cold, ff_hot and the four crossings as 74.8 deg at 0.35 pF and 68.4 deg
at 0.25 pF (ota1_ph1 at ff_hot in both), so the smaller capacitor keeps 65 deg with room, and a run
of the committed design (build/v/ota_loop and build/v/ota_loop_crossings) read the same. At 0.25 pF
gbw_ota1_hz reads 6.92 MHz at tt and spans 5.20 MHz (ff_hot_slowpassives) to 8.90 MHz
(ss_cold_fastpassives), and OTA1_LAG falls from 0.82% to 0.49% of a period. The worst loop of the
bench is still OTA2's cascade case at 65.9 deg. alpha4's trim grew from 1.75 x 1.75 um to 1.82 x 1.82
um, and a second `make wiring` moved no trim. The solver's network of the drawn array reads +0.33 dB
with OTA1's lag and -0.31 dB with none. post.realised_alphas keeps OTA1_LAG, so peak_gain and
ring_gain still compare the circuit with a network of its own lag.

After the change (signoff sim, run folders under build/v, extracted core) wired_q reads 50.03 and
signoff/biquad.toml ends in SIGNOFF PASS. The chain reads gain_db +0.07, -0.03 and -0.20 dB at tt,
ss_cold and ff_hot, with the first hit at cycle 125 and 7.75, 6.72 and 10.79 uW. The ringdown at tt
reads Q 49.53, f0 error +0.14% and ring_gain -0.05 dB. The model at tt reads a steady peak gain of
+0.25 dB, and crossing_peak_gain reads +0.29 and +0.27 dB at ff_hot_slowpassives and
ss_cold_fastpassives. The model of ustab4 at tt reads -0.15 dB from vin to out, of which section 1
has +0.27 dB and section 2 -0.42 dB (read from the sweep records of the run).

The cascade bench at tt then read the second section at -1.23 dB with Q 45.2, while the model reads
that section's Q at 49.55. The bench's gain follows the Q that its fit identifies, and the fit was the
limit (section Fit and window of the identification). The bench at ss_cold stopped at 273 us with a
time step too small at iref at the deck's trtol of 200. Copies of the deck at ngspice's own truncation
bound read -0.81 dB with Q 47.8 at tt and -1.21 dB with Q 45.5 at ss_cold over the old window
(build/v/diag_trtol_tt and build/v/diag_trtol_ss_cold, 13.7 and 12.8 CPU-minutes).

With the fit from the 10th cycle of the burst over 90 cycles and the deck at trtol 50 (signoff sim at
462f3e2, extracted cores), the bench reads the second section at -0.62, -0.88 and -0.35 dB with Q
49.05, 47.57 and 50.42 at tt, ss_cold and ff_hot, so cascade_gain is met at every corner, with 0.12 dB
to spare at ss_cold. The model of the same core, identified alike from the same burst, reads Q 49.55
and -0.38 dB at tt, so cascade_model_agreement reads +1.03%.

## Cost of a clock cycle of ustab4

Before the cascade bench was planned, a 22-cycle run of ustab4 (both cores extracted, bias, phase
generator and comparator from their schematics, a 100 mV tone at f0 after the clear's release) was
timed at tt at 1b673f5: 65 CPU-seconds with gear at reltol 1e-4 and equally at reltol 5e-6 with trtol
200, about 2.9 s and 450 timepoints a cycle. The trapezoidal rule stopped with a time step too small at
iref. A single core costs about 2.8 s a cycle in the agreement bench, so the second core adds little
to a timepoint's cost, and the cascade bench was planned at about 100 cycles a corner.

## Model of ustab4

model/biquad_model.sv holds one core of the real-number model, with its clear and, where it drives
one, the comparator. ustab_model is that module and the hit counter, and ustab4_model holds two of
them in cascade. Section 2 reads section 1's out (mid) as its vin, so its alpha6 follows mid and its
alpha4 samples mid at the end of ph2. Section 2 runs 1 ps behind section 1, so it reads mid after
section 1 has stepped to the same instant. Each section reads its own parameter file (+section1,
+section2), and the trip point belongs to section 2.

ustab.characterise simulates both sections in place. Every loop case holds the whole cascade on
bias4, with one amplifier of one section opened and the other three closed at DC, so section 1's
OTA2 drives mid with biquad 2's input and the 0.5 pF pin, and section 2 drives out with the comparator
and 0.5 pF. Each section has its own cases and capacitor units, and so its own mismatch draw.

Bench model4 fits each section's ring-down on ustab's model with that section's parameters. One
Icarus run then holds the chain's tone and, at the corners, the sweep through both sections.
window_hits is the least count of hits in any 20-cycle window from 1600 to 2000 cycles after the tone
starts, where out's envelope is at 96% to 99% of its end value. The cascade's peak is taken from the
square root of its gains, which a single resonance fits. In a run of the mismatch set no row reads
gain_db or atten_db, so the sweep runs at the corners only, which saves about 8 s of Icarus a sample.

### Operating point of the cascade cases

The eight cases together found no operating point at tt: gmin and source stepping failed and ngspice
fell back to a transient operating point, which the characterisation rejects. One case alone
converges. Its nodes, copied to the other cases, start them, and the operating point then converges
directly in 5.0 s.

### Swing sweeps in the loop deck

With the swing sweeps of all four amplifiers in the eight-case deck, the loop deck took 26 s at tt, 18
s of it in DC sweeps over 16 cores. Each amplifier is now swept in a deck that holds its ph1 case alone,
at 0.55 s each.

### Swing from another draw's nodes

In the first 30-sample run, samples 1, 3, 4, 6 and 16 at tt gave a swing end within 2 to 21 mV of vcm.
The ring-down fit failed at samples 1, 3 and 4, and samples 6 and 16 never hit (gain_db -15.7 and
-26.0 dB). The first point of a sweep started from nodes of the loop deck's other draw and landed
0.7 uV off, against 0.57 uV a step at the amplifier's gain. Each sweep now starts one step on the other
side of vcm, and that first point and the second point at vcm are dropped (characterise.swing_points).

## Cascade bench

The cascade bench (ustab.cascade, deck benches/cascade.sp) runs ustab4 with both cores extracted from
full supply with rst_n low. The clear opens at 1.5 periods and a burst of two f0 periods at 0.3 V
starts at 1.75 periods. mid is sampled at the end of each ph2, where the second section's alpha4 takes
it, and out at the end of the ph1 after it. identify() fits the second section's difference equation
out[n] = a1 out[n-1] + a2 out[n-2] + b0 mid[n] + b1 mid[n-1] + b2 mid[n-2] + c to those samples with
the poles fitted to out's own misfit (an output-error fit), and gives f0, Q and the peak gain of the
identified network. vth sits 5 mV above vcm, so mid passes it in the burst's first f0 period while out
passes it 60 to 100 cycles after the burst starts. out_at_hit_mv, out against vth at the end of the ph1
whose decision gave the first hit, must be at least -1.5 mV. A hit inside the burst, where out is still
under 2 mV, ends the run two cycles later, so the planted fault comparator_on_mid (the comparator on
mid) costs about a minute a corner. A hit after the burst runs on to the end of the cycles that the fit
reads. At tt the same command characterises both cores in place (ustab.characterise), runs the model
of ustab4 under the same burst, and identifies its second section alike, for the row
cascade_model_agreement; the model's ring-down Q of that section is printed beside it.

### Fit and window of the identification

On the same record at tt (1 pF OTA1), a linear least-squares fit of the difference equation read
Q = 42.8 and an output-error fit read 46.9. The linear fit's error is out's error passed through the
denominator, so at Q = 50 a few uV on out samples of a few mV move the poles by several percent.
identify() therefore fits the poles to out's own misfit and solves the numerator, the constant and the
starting state at each step. At ss_cold, reltol 2.5e-6, 1.25e-6 and 6.25e-7 then read f0 +0.26%,
+0.17% and +0.16% and Q 43.2, 45.9 and 43.7.

The window mattered more than the tolerance. On the bench's record at tt with OTA1 at 0.5 pF (main at
7bd2b60), the fit over the burst and the 40 cycles after it read Q 46.0 and a peak gain of -1.94 dB,
while cycles 5 to 100, 10 to 100 and 20 to 100 read Q 49.3, 49.5 and 50.0 and -1.43, -1.40 and
-1.33 dB, with the residual falling from 0.063% to 0.044%. The model of the same core read the second
section's Q at 49.55, both from its ring-down and identified from the same burst. The first cycles after
the release do not fit the second-order network, and the build-up over less than a third of the poles'
time constant sets the numerator over Q far better than Q itself, so a short window reads both Q and
the peak gain low. The fit now reads from the 10th cycle of the burst over 90 cycles. On the core with
OTA1 at 0.25 pF at ss_cold (ngspice's own truncation bound), 80, 90 and 70 cycles from the 10th read Q
46.3, 47.4 and 45.9 and -1.08, -0.91 and -1.15 dB.

### Truncation tolerance of the cascade bench

With OTA1 at 0.25 pF the deck at trtol 200 stopped at ss_cold with a time step too small at iref. At
ngspice's own bound the bench ran through at every corner but took 21 to 24 CPU-minutes for 145 to 166
cycles (vth at 8 mV, scratch copies at 601433f). trtol 50 read Q 49.28 and 47.76 at tt and ss_cold
against 48.88 and 47.39 at the default, in 14.4 and 13.4 CPU-minutes for the same 145 cycles, and the
bench runs at trtol 50 with reltol 1.25e-6, about 5.5 CPU-seconds a cycle.

### Hit search resuming a finished run

The first cascade run at ss_cold (reltol 5e-6) ran for 29 CPU-minutes and grew to 2 GB before it was
stopped. The loop taken from the chain bench checks, 1 us after each rise of hit, whether hit is still
high. When that check lay past the end of the transient, resume started a new transient from t = 0,
where hit is high at the operating point. The loop's own vectors then belonged to the old plot and could
no longer be read, so the loop never ended. The cascade and chain4 decks take the hit as latched once
the run has reached its end. The chain bench's own loop takes any rise after 1.348 ms as latched, 1 us
and more before its 1.35 ms end, so its check never lies past the end.

### Comparator trip on a low-impedance out

In the cascade runs the comparator stayed low with out 0.97 mV above vth at tt and 0.92 mV at ff_hot,
and fired on the next peaks at +1.78 and +1.93 mV (1 pF OTA1). The trip bench, which drives its input
through 10 kOhm, reads 0.36 and 0.44 mV. out moves by about 2 mV in ph2 while the comparator decides.
The effective trip point of about +1 mV lies within the trip_point row's ±4 mV, and the threshold of a
bench on ustab4 allows for it.

## Long tone run of ustab4

`make chain4` runs the 100 mV tone at f0 through ustab4 at tt (benches/chain4.sp, configuration
chain4/chain4.toml, both cores extracted), after 40 quiet cycles from the clear's release, to its first
hit. At 1b673f5 (OTA1 at 1 pF, alpha4 set for a lag of 1.45%) the first hit came at cycle 445, out was
first decided above vth at cycle 425 and mid at 124. At the hit out was +1.80 mV and mid +47.9 mV against
vth, and mid's peak over the last f0 period was 77.8 mV. The power over the first 100 tone cycles was
14.60 uW, and the run took 44.0 CPU-minutes for 446 tone cycles. The charge equations of the drawn
network, with a held input for the second section, put out's crossing at cycle 443.

## Reject stopped after the 0.25 pF Miller capacitor

The whole `.ci/run` at 2fcd467 ran reject at the configuration's reltol of 1e-4, as since fe9aac6, and
gave no figure at two corners: at ss_cold the run stopped at 40.1 us with a time step too small at iref,
and at ff_hot the clear latch was set again after its release, which the post-processing refuses. Both
are the step-size artefacts that the chain met at loose tolerances (section Run time after the OTA1
lag), now brought out by OTA1's faster edges with its 0.25 pF Miller capacitor. reject runs at the
chain's reltol of 1e-5, where neither has been seen in any run.

At reltol 1e-5 reject counted no hit at tt, ss_cold and ff_hot and ran 13.9, 13.4 and 13.4
CPU-minutes for its 229 periods (signoff sim at 3cf3030, three runs at once), 25 CPU-minutes more over
the corners than the whole run before it. out's largest swing under the f0/2 tone falls in the 40
cycles after the release and shrinks after it (4.3, 3.9 and 3.1 mV at most over cycles 1 to 40, 41 to
150 and 151 to 220 at tt; 4.2, 3.8 and 3.0 mV at ss_cold; 2.7, 2.5 and 1.9 mV at ff_hot), against the
30 mV threshold, so reject counts hits over the 150 cycles after the release and runs 159 periods.

## OTA1 of the ota_loop cascade cases

The ota_loop cases of ustab4 (a first section with the second on its output, from bias4) were written
before OTA1 took its own cell, and their two OTA1s stayed on ota's 1 pF Miller capacitor through the
merge. They now instantiate ota1. At tt, ss_cold and ff_hot the three cascade loops read 72.9, 73.7
and 69.0 deg, 76.5, 76.7 and 72.6 deg, and 71.3, 71.0 and 65.8 deg (ota1_ph2_cascade, ota2_ph1_cascade,
ota2_ph2_cascade; signoff sim at 659d0a0 with the fix, schematic), and the worst of all nine loops is
65.8 deg at ff_hot. With the two sections in the deck the operating point at tt and ss_cold is found
only by ngspice's transient fallback after gmin stepping fails, which signoff notes; the loops are taken
about that point, and a start that converges without the fallback has not been built.

## CPU time of the whole run with ustab4

The whole `.ci/run` at 336a0b3 (clean clone, empty HOME, 8 cores, nothing else running) ended in SIGNOFF
PASS for signoff/biquad.toml, signoff/ustab.toml and signoff/crossing.toml, with 374 Python tests
passed, in 31.1 minutes and 188.0 CPU-minutes (user and system, `/usr/bin/time -v` around `.ci/run`).
Both miss the budget of 30 minutes and 170 CPU-minutes, and signoff/pending lists it (run_time).
Minutes a run, from the run folders (the Python tests ran beside the runs for their first 2.5 minutes,
so the first wave of runs had nine threads on eight cores):

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown | 12.53 | 12.11 | 12.36 |
| chain | 12.27 | 11.79 | 11.61 |
| reject (reltol 1e-5, 159 periods) | 11.01 | 10.69 | 10.92 |
| cascade | 12.14 | 11.09 | 11.81 |
| comparator | 2.06 | 2.02 | 1.99 |
| ota_loop (nine loops) | 0.55 | 0.69 | 0.39 |
| trip, offset, 30 samples at tt | 1.57, 0.21 | | |
| model | 0.28, and 5.83 for 30 samples | 0.27 | 0.30 |
| model4 | 0.60, and 12.58 for 30 samples | 0.58 | 0.56 |
| agreement | 7.33 | | |
| logic, logic_reset, flow (no corners) | 0.01, 0.00, 0.99 | | |

The faults took 0.67 (array_shield_track), 4.65 (comparator_on_mid), 0.87 (comparator_pair_width),
0.02 (hit_window_short) and 1.50 (miller_bypass) minutes over their corners. The run folders of
signoff/ustab.toml add up to 179.1 minutes. The same long runs took 10.7 to 11.5 minutes in the run at
2fcd467 and 9.6 to 11.2 minutes as single `signoff sim` runs, so running all cores at once costs each
run 5 to 10% more CPU time. signoff starts the runs in the order of the locked rows and then the
project's, and the twelve runs of 11 to 13 minutes (ringdown, chain, reject and cascade at three
corners) need two waves on eight cores, about 25 minutes, before the faults' 4.7 minutes. The cascade
bench, reject at reltol 1e-5 (forced by OTA1's 0.25 pF Miller capacitor) and the model of ustab4 over
the mismatch set added about 40 CPU-minutes to the run at f4c805e. Cuts not yet tried: the cascade bench
at a looser reltol with the same fit window, reject and the agreement run at trtol 50, and a cheaper
characterisation of the two sections over the mismatch set.

## Phase margin of OTA1 in the clear

While rst_n is low the clear gates short C_A from v1 to sum1 (and C_B from out to sum2), and the phases
keep running, so each amplifier sits in unity feedback with its switched load. ota_loop had tied clr and
clrd low in every case, and the plan counted only the feedback factors of ph1 and ph2, so this state was
never measured. With the clear cases added (clr and clrd high in ph1 and ph2, with the comparator, 0 and
0.5 pF on out, and the first section of ustab4 with the second on mid), OTA1 read 26.1 deg in ph2 and
33.5 deg in ph1 at tt on the schematic (ota_loop, `signoff sim` at tt before the fix), and 24.1 and 31.7
deg in place in the extracted core (core_loop at tt). In ph1 and ph2 C_A's divider sets a feedback factor
of 0.33 to 0.45. The short makes it about 1, so at tt the loop crosses at 5.8 to 6.6 MHz instead of 2.4
to 3.3 MHz, where the second stage's pole and the clear gates' resistance into sum1's capacitance take
the phase. OTA1's 0.25 pF Miller capacitor sets its gain-bandwidth for the peak gain (section Peak gain of
ustab4's second section), so the fix is in the clear path.

The gate on v1's side of C_A's clear now reaches the middle node clear_a through an rhigh resistor, w 0.5
um and l 1800 um (5.3 MOhm at tt, 3.1 MOhm at ff_hot and 7.7 MOhm at ss_cold, from the kit's sheet
resistance and temperature coefficient). The zero of that path, 1/(2 pi R C_A), then lies well under the crossover, where C_A's divider
sets the feedback factor as in ph1 and ph2, and only the low-frequency loop gain sees the short. OTA1's
worst clear loop in ota_loop at tt read 37.0, 54.0, 64.7 and 68.6 deg with 100, 300, 800 and 2000 um of
rhigh (scratch copies of the project, schematic). At ff_hot, where the resistor is lowest, 800 um read
54.0 deg and 1500 um 60.9 deg. 1800 um is as much as fits in the gap between the amplifiers (30 segments
of 60 um at 0.9 um pitch), and gives at least 62.4 deg on the schematic and 62.1 deg on the extracted core
at ff_hot (whole run at 9e092b1). The resistor sits between clear_a, which the hold gate ties to vcm when
the clear is open, and the v1-side gate, so in normal operation both its ends are quiet and nothing of it
loads v1 or sum1.

OTA2 keeps its plain clear. C_B's larger divider and OTA2's 1 pF Miller capacitor hold it at 60.0 deg at
worst in the clear (core_loop at ff_hot, extracted core).

## Implant slivers between the clear resistor's segments

The first drawing of the clear resistor placed 30 rhigh PCells at 0.9 um pitch. Each PCell draws its own
pSD, nSD and EXTBlock 0.18 to 0.2 um beyond its poly, so neighbours left gaps of 0.04 um, and the kit's
deck reported 87 pSD.b and 58 EXTB.b errors (signoff run of signoff/biquad.toml). One pSD, nSD and
EXTBlock region now covers all segments; SalBlock stays the PCells' own, since it must keep its 0.2 um
from the contacts.

## Operating points with the clear resistor

core_loop's eight loop cases together found no operating point at ss_cold (source stepping failed, scratch
runs of the extracted core with the resistor). As in the characterisation of ustab4, the first case is
solved alone and its nodes start the others, which then converge by dynamic gmin stepping at tt, ss_cold
and ff_hot.

The cascade bench, which starts at full supply with rst_n low, lost its operating point at ss_cold in the
whole run at 2942295: gmin stepping met a singular matrix at the second core's OTA2, source stepping
failed, and ngspice fell back to a transient operating point, which ustab.cascade refuses. The clear holds
every output at its amplifier's offset, so the deck now starts mid, out and both v1 at vcm with .nodeset,
and dynamic gmin stepping converges at all three corners. `signoff sim` of the cascade bench at ss_cold
then read f0 +0.141%, Q 47.62, a peak gain of -0.876 dB and out +1.90 mV at the first hit, against +0.144%,
47.57, -0.879 dB and +1.74 mV recorded before the resistor.

ota_loop's operating point at ss_cold still comes from ngspice's transient fallback (section OTA1 of the
ota_loop cascade cases), now with the clear cases as well, and its run there took 2.4 CPU-minutes against
0.69.

## Release of the clear with the resistor

The v1-side gate's channel charge no longer reaches sum1 when the clear opens, since the resistor keeps it
on clear_a_v1, and the release residue changed. The ringdown bench's release ring at out read 0.20, 0.04
and 1.88 mV at tt, ss_cold and ff_hot (whole run at 9e092b1, extracted core) against 0.64, 0.56 and 0.89
mV at b62d445 on the same machine. At ff_hot v1 sits 0.37 mV below its offset through the clear, the
switches' leakage (about 120 pA) across the resistor, and lands about 1.7 mV below it after the first
ph2, where it landed about 1.7 mV above it before. That ring has the poles' frequency and decays over about
318 cycles, so it adds to or takes from the tone's build-up: the chain's peak gain moved from +0.07, -0.03
and -0.20 dB to -0.24, -0.25 and -0.74 dB, mostly in the first f0 periods (gain over the first period
-0.61 and -3.64 dB at tt and ff_hot against +1.17 and -1.43 dB), and the cascade bench's gain at tt from
-0.62 to -0.71 dB. Every row holds; the peak gain at ff_hot keeps 0.26 dB of margin. The crossings (`make
crossings`) have not been run with the resistor.

The mismatch figures moved within their rows with the resistor in the array: OTA2's offset in the core,
whose circuit did not change, read -5.17 to 4.74 mV (three sigma) against -4.40 to 4.59 mV at 336a0b3,
and the model's Q over the set 46.37 to 53.30 against 45.31 to 54.79. The resistor carries a mismatch draw
of its own in every sample, so the samples are not the same draws as before; whether the draws of the
other devices moved with it has not been checked.

## CPU time of the whole run with the clear resistor

Two whole `.ci/run`s, each from a clean clone with an empty HOME and the shared folder beside it, ran
one after the other on one 8-core machine, 9e092b1 first, with nothing else running but a few Python
tests (1.5 CPU-minutes) beside the second. b62d445 (with the locked limits file of today, whose only
change is a row's description) took 42.6 minutes and 251.5 CPU-minutes, and 9e092b1 46.5 minutes and
256.2 CPU-minutes (user and system, `/usr/bin/time -v` around `.ci/run`), a ratio of 1.019 in CPU time.
Both ended in SIGNOFF PASS for the three configurations. The run at 336a0b3, whose code differs from
b62d445's by one commit of the plots, took 31.1 minutes and 188.0 CPU-minutes on the machine of the
earlier record, so this machine is about 34% slower, and the run-time budget stays missed on both
(signoff/pending, run_time). Minutes a run at 9e092b1, from the run folders (upper bounds, as in section
CPU time of the whole run with ustab4), against b62d445's in parentheses:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| ringdown | 16.46 (17.83) | 16.13 (17.23) | 16.29 (17.92) |
| chain | 16.62 (18.05) | 15.33 (16.61) | 15.44 (15.86) |
| reject | 14.44 (14.65) | 13.28 (14.94) | 13.54 (13.48) |
| cascade | 17.15 (15.28) | 14.44 (13.22) | 19.14 (14.67) |
| comparator | 2.79 (3.55) | 2.60 (3.49) | 2.72 (3.52) |
| ota_loop (21 loops against 9) | 0.35 (0.87) | 2.32 (1.15) | 1.06 (0.61) |
| core_loop (new) | 0.16 | 0.16 | 0.15 |
| trip, offset, 30 samples at tt | 1.88 (2.10), 0.42 (0.24) | | |
| model | 0.31 (0.33), and 7.92 (8.08) for 30 samples | 0.30 (0.39) | 0.36 (0.30) |
| model4 | 0.87 (0.64), and 16.89 (14.08) for 30 samples | 0.80 (0.70) | 0.79 (0.64) |
| agreement | 9.77 (8.39) | | |
| logic, logic_reset, flow (no corners) | 0.00, 0.00, 1.17 (0.01, 0.00, 1.33) | | |

The faults took 1.22 (1.23) for array_shield_track, 12.90 (10.38) for comparator_on_mid, 1.66 (1.77) for
comparator_pair_width, 0.01 (0.01) for hit_window_short and 4.91 (4.58) for miller_bypass, whose
ota_loop now holds the clear cases. The same long run differs by up to 17% between the two whole runs
(ringdown and chain lower, cascade higher at 9e092b1), more than anything the change adds to it, so only
ota_loop's and core_loop's share, about 3 CPU-minutes over the corners, is the change's own. A third
whole run, at 06d580e (two commits of code after 9e092b1 whose decks are the same), gave every figure of
the run at 9e092b1 to the digit, in 51.7 minutes and 269.4 CPU-minutes, 5% more than the same circuits
took at 9e092b1 and 7.1% more than b62d445.
