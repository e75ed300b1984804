# The rs_sclpf filter

rs_sclpf is a passive switched-capacitor first-order low-pass whose corner a redundant bank of MIM
units sets. On phase 1 the bank C1 samples VIN, and on phase 2 it shares its charge with C2, so
each clock moves VOUT by a = C1 / (C1 + C2) of the way to VIN. The corner is

    fc = (fs / 2 pi) ln(1 + C1 / C2)

The trim code chooses which of the bank's 11 components form C1, so the bank works as a
capacitive DAC for the corner. No opamp is needed, and every device of the block is a kit device.
A calibration of each part measures the components and gives each of 256 codes the assembly whose
corner lies nearest a target, so the bank trims the corner in 8-bit steps. This release holds the
filter at schematic level only, with no layout, and signs it off with signoff/rs_sclpf.toml over
the specification's corners.

## Circuit

The bank's components hang from a common plate, each behind its own trim switch. Phase switch 1
connects the plate to VIN and phase switch 2 connects it to VOUT, where C2 holds the output. The
MIM bottom plates of the bank and of C2 sit on VSS.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.2 V (1.14 V to 1.26 V), for the switches' inverters and pfet wells |
| VSS | ground | the MIM bottom plates and the nfet bodies |
| VIN | input | signal, 0.1 V to 0.3 V |
| VOUT | output | filtered signal on C2, to a load whose capacitance adds to C2 |
| PHI1 | input | phase 1, high while the bank samples VIN |
| PHI2 | input | phase 2, high while the bank shares its charge with C2, never together with PHI1 |
| TRIM[10:0] | input | component enables in 1.2 V logic, TRIM[k] for component k |

| cell | what it is |
|---|---|
| rs_cap_unit | one cap_mim_m3_1 of 1 um x 1 um, top plate to TOP and bottom plate to BOT |
| rs_trim_switch | a transmission gate of nfet_01v8_lvt and pfet_01v8, with its own inverter of nfet_01v8 and pfet_01v8 for the pfet's gate |
| rs_phase_switch | the same gate with wider devices |
| rs_sclpf | the filter: two phase switches, 11 trim switches, 63 bank units and 268 C2 units |

`make` writes the four cells to build/netlist/ from rsdac/rs_sclpf_params.tcl with `rsdac netlist
-block rs_sclpf`. Every unit of the bank and of C2 is its own instance of rs_cap_unit, so the
block holds 331 MIMs and 52 transistors.

| device | W/L (um) | set by |
|---|---|---|
| trim switch, nfet_01v8_lvt and pfet | 0.42/0.15 | the kit's least width, which settles each component's own node |
| phase switch, nfet_01v8_lvt and pfet | 0.50/0.15 | the settling of phase 1 at ss and -40 C, below |
| inverter | nfet 0.42/0.15, pfet 0.84/0.15 | the least sizes |

Each drain and source carries a diffusion 0.29 um long beyond the gate, as the kit's schematic
symbols assume, so that the junctions load the plate as a layout would.

## Clock and corner

The bench clocks the filter at fs = 1 MHz. Phase 1 is high from 0 ns to 450 ns of each period and
phase 2 from 500 ns to 950 ns, with 2 ns edges, so a gap of about 50 ns separates the phases.

C2 is 268 units, which puts the corner at mid-code at fs / 50.05, 19.98 kHz. At that ratio C1
stays small against C2, so the corner follows C1 nearly in proportion. With all 11 components on,
ln(1 + C1 / C2) falls short of C1 / C2 by 11 %. At fs / 20, C2 would shrink to about 100 units and
the shortfall would grow to 25 %, while fs / 100 would double C2 to about 550 units to bring it to
6 %. C2 holds 710 fF, whose kT/C noise is 76 uV rms.

| trim code | C1 at tt | corner at tt and 27 C |
|---|---|---|
| every component off | 7.83 fF, the ac fixed term | 1.75 kHz, predicted |
| mid-code, components 1, 2 and 5 (32 units) | 95.3 fF | 19.98 kHz, fs / 50.05 |
| every component on (63 units) | 184.9 fF | 36.8 kHz |

### Signal range

The switches run from a 1.2 V supply. Neither device of a gate conducts well near mid-supply, so
the filter works near ground, from 0.1 V to 0.3 V, where the nfet carries the gate. That nfet is
the kit's low-threshold nfet_01v8_lvt, because the standard one sits near its threshold at the
top of the range at ss and -40 C (see the switch sizes below). The one-corner bench's replica gate
gives the on-resistance of one 0.42/0.15 trim switch, in the two runs that the section on
measured and predicted corners names.

| input level | tt, 27 C | ss, -40 C, 1.14 V |
|---|---|---|
| 0.1 V | 4.15 kOhm | 5.70 kOhm |
| 0.2 V | 5.41 kOhm | 9.93 kOhm |
| 0.3 V | 8.17 kOhm | 32.5 kOhm |
| 0.6 V | 0.556 MOhm | 188 MOhm |

The pfet adds little conduction in this range. Its gate swings opposite to the nfet's, so its
overlap capacitance offsets part of the nfet's clock feedthrough, which no run measures apart.

## The bank

The bank is the UN set at N0 = 6, 11 components and 63 units, in the engine's canonical order. The
unit is the kit's smallest MIM plate, 1 um square, 2.645 fF at tt. The sizing guide shows that
its mismatch, 0.405 % from the kit's model, lies far below the engine study's target, so the unit
is clamped at the smallest plate that the kit's rule capm.1 allows.

| component | units | capacitance at tt (fF) |
|---|---|---|
| 0, 6, 9 | 1 | 3.592 |
| 1, 7, 10 | 2 | 6.237 |
| 2, 8 | 4 | 11.527 |
| 3 | 7 | 19.462 |
| 4 | 13 | 35.332 |
| 5 | 26 | 69.717 |

Each component measures its units plus 0.947 fF, the junction and overlap of its trim switch on the
component's side. C2 is built from the same unit cell, repeated, because the kit's MIM corners move
a small plate far more than a large one. The kit widens each side by 0.055 um at the low cap corner
and by 0.245 um at the high one, so the unit runs from 1.981 fF to 3.457 fF, while a single large
plate for C2 would follow the area term alone, 1.78 fF/um2 to 2.23 fF/um2. C1 / C2, and so the
corner, would then move by about -15 % and +16 % over the cap corners. Built from the unit, C2
tracks the bank.

The kit's cap_mim_m3_1 model has no capacitance from its plates to the substrate. At schematic
level the cap corners therefore test the switches' junctions and charge injection, not bottom-plate
parasitics.

## Switch sizes and settling

Each phase must settle to 0.1 % of a step. The worst case is phase 1 at ss, -40 C and 1.14 V, with
every component on and a step over the whole signal range, from 0.1 V to 0.3 V, because the gate's
resistance climbs steeply towards the top of the range. The phase switches take the narrowest
width, on a 0.05 um grid, that settles to a tenth of the limit there. The one-corner bench reads
the settling on component 5, the largest, which lags the plate. The widths were chosen with the
standard-threshold nfet, in the runs of this table.

| phase switch width, standard nfet | phase 1 left at ss and -40 C | prediction error at tt, mid-code |
|---|---|---|
| 0.42 um, the kit's least | 0.24 % | +0.33 % |
| 0.45 um | 0.038 % | +0.36 % |
| 0.50 um, chosen | 0.0031 % | +0.40 % |
| 0.70 um | 0.0003 % | +0.60 % |
| 1.0 um | 0.0003 % | +0.94 % |

The rows come from `rsdac trim` on netlists written with phase_n_w and phase_p_w changed in a copy
of the parameter file. Wider phase switches settle no faster past 0.7 um, where component 5's own
trim switch sets the pace. The trim switches stay at the least width, because each sees only its
own component.

That margin did not hold against mismatch. With the standard nfet, the sign-off trim bench at
ss_caphigh and -40 C found 5 of the 40 samples past the superposition row, up to 25.3 % (sample
15), and with 1.0 um phase switches still 3, up to 3.18 %. In sample 15, with every component on,
phase 1 leaves the plate at 0.267 V against 0.3 V, because that sample's phase-1 nfet conducts
only below its threshold at the top of the range. These runs are `signoff sim
signoff/rs_sclpf.toml trim --corner ss_caphigh --at temp=-40 --samples 40 -D netlist=...` on
netlists with the standard nfet put back. The gates' nfets are therefore the kit's low-threshold
device at the same sizes. With it, the one-corner bench leaves phase 1 at 0.00015 % and phase 2 at
0.00005 % of a step at ss and -40 C, and no sample of the sign-off comes near the row.

## Measuring the components

The one-corner bench, benches/trim_corner.sp, measures the filter at one operating point of the
plate, the mid-signal bias of 0.2 V, in one ngspice run, so that a mismatch sample stays the same
throughout. It reads the plate's capacitance from the imaginary part of VIN's admittance at
100 kHz, where the switches' series resistance costs under 1e-4 of it, in 14 states of the trim
and phase lines. The sign-off trim bench reads the same states.

| state | phase 1 | phase 2 | trim | gives |
|---|---|---|---|---|
| 0 | on | off | all off | the plate's background with the phase-1 switch |
| k + 1 | on | off | component k alone | component k, less state 0 |
| 12 | on | on | all off | C2 with the phase-2 switch, less state 0 |
| 13 | off | off | all off | the phase-1 switch's input side |

Each component's capacitance is its state less state 0, so the switches' junctions and overlaps on
the plate, 7.83 fF at tt, are counted once, as the fixed term of C1, and an assembly of several
components is not predicted high. The ac fixed term is state 0 less state 13. VIN charges the
phase-1 switch's input side, 0.65 fF at tt, in every state, but that side never shares its charge
with C2, so it leaves C1.

The transient then steps VIN from 0.1 V to 0.3 V in the gap before the second phase 1, at two trim
codes, with VOUT starting at 0.1 V. The bench reads VOUT in the gap before each phase 1, after
2, 6 and 10 transfers. Three reads four transfers apart give (1 - a)^4 as the ratio of their
differences, whatever fixed offset the switches inject each clock. The measured corner is
-(fs / 2 pi) ln(1 - a), and the predicted one is (fs / 2 pi) ln(1 + C1 / C2) with C1 the ac fixed
term and the code's components.

You run the bench at tt and 27 C with

    make trim

This runs `rsdac trim`, which writes the deck from the kit's models, the filter's schematic cells
and the bench, as signoff writes its decks, runs ngspice on one thread in build/trim and writes
the figures to doc/sclpf/trim_tt_27c.txt. It fails if a predicted corner lies more than 1 % from
the transient's, or a phase settles to more than 0.1 % of its step. A run takes about 8 s. `rsdac
trim -corner ss -temp -40` runs the same deck at the specification's ss corner, with the high cap
and resistor corners and 1.14 V.

## Measured and predicted corners

| run | trim code | C1 (fF) | C2 (fF) | a | fc, transient | fc, predicted | error |
|---|---|---|---|---|---|---|---|
| tt, 27 C | mid-code, 38 | 95.31 | 709.98 | 0.11797 | 19.979 kHz | 20.049 kHz | +0.35 % |
| tt, 27 C | all on, 2047 | 184.88 | 709.98 | 0.20627 | 36.767 kHz | 36.834 kHz | +0.18 % |
| ss, -40 C | mid-code, 38 | 121.72 | 927.42 | 0.11574 | 19.576 kHz | 19.626 kHz | +0.26 % |
| ss, -40 C | all on, 2047 | 236.53 | 927.42 | 0.20289 | 36.090 kHz | 36.154 kHz | +0.18 % |

The tt rows come from `make trim` (doc/sclpf/trim_tt_27c.txt) and the ss rows from `rsdac trim
-corner ss -temp -40` (doc/sclpf/trim_ss_m40c.txt), both on this release's schematic netlist. A
trim code is an assembly number, whose bit k turns on component k. Code 38 is the nominal
assembly of code 32 at six bits. At ss the larger units put the mid-code corner at fs / 51.08.

The prediction from the ac states lies above the transient at both codes. The ac states count the
phase-1 switch's channel as plate capacitance, but that channel never shares its charge with C2.
The sign-off bench below measures the fixed term by the transfer instead, and over its 240 runs
that term lies 0.42 fF to 0.62 fF below the ac one, about the channel of a 0.5/0.15 nfet.

A hand check ties the report together. The unit is 2 fF/um2 x (1 um + 0.15 um)^2 = 2.645 fF at
tt, from the kit's typical MIM parameters, and component 5 holds 25 units more than component 0,
(69.717 - 3.592) / 25 = 2.645 fF. C2 is 268 x 2.645 = 708.9 fF plus 1.1 fF of the phase-2
switch. At mid-code, 1 MHz / 2 pi x ln(1 + 95.31 / 709.98) = 20.05 kHz, the predicted figure. The
sclpf test trim-report repeats this on the committed report, and trim-run runs the bench on every
test run.

## Calibration per sample

benches/trim.sp is the sign-off bench of the filter, and signoff runs it once for each corner,
temperature and mismatch sample, 240 runs in all. Each run is one ngspice process, so its sample
stays the same from the first analysis to the last.

1. The 14 ac states of the previous section give the components, C2 and the ac fixed term.
2. Every component off, the transient measures the corner, and the fixed term of C1 is the C1
   that gives that corner with the measured C2.
3. `shell tclsh $ROOT/bin/rsdac trim-calibrate` reads both, sets the targets and calibrates, and
   writes the table, its stamp and the swept codes.
4. The transient measures the corner at each swept code.
5. The post script `tclsh bin/rsdac trim-figures` reads the run's files in its folder and prints
   the figures.

The targets are 256 corners, uniform from every component off to every component on, and each
target's C1 follows from the exact relation fc = (fs / 2 pi) ln(1 + C1 / C2). The engine's exact
search (doc/engine.md) then gives each code the assembly whose sum lies nearest its target, at
Nk = 8 on the bank's N0 = 6. The least-DNL criterion of the DAC's table makes only an N0-bit
table, so the filter's table takes the nearest assembly. The predicted corner of a code is the
exact relation at its fixed term and components.

ngspice ignores the exit code of its shell command. trim-calibrate therefore removes the old sweep
before it reads anything, ngspice stops with an error when no sweep is there to load, and the
post script refuses a run whose table does not match the digest and capacitances of its stamp,
whose swept codes break the sweep rule, or whose reads name another assembly than the table's.

| file in the run's folder | written by | holds |
|---|---|---|
| trim_states.txt | the deck | the plate's capacitance in each of the 14 states |
| trim_fixed.txt | the deck | the four reads of the transfer with every component off |
| trim_components.txt | trim-calibrate | the 11 components in fF, in the engine's component format |
| trim_table.txt | trim-calibrate | the assembly of every code, in the engine's assignment format |
| trim_table.stamp | trim-calibrate | the table's digest and the capacitances it was made from |
| trim_sequence.txt | trim-calibrate | the swept codes |
| trim_sweep.raw | trim-calibrate | the swept assemblies, as a rawfile that the deck loads |
| trim_reads.txt | the deck | the four reads of each swept code |

### The cut sweep

The sweep follows the lin bench's rule. It takes the two end codes of the central 95 %, codes 6
and 249, and the 4 pairs of neighbouring codes whose predicted step lies farthest from the mean
step over that range, which holds the largest and the most negative steps. Every run of the
sign-off swept nine codes, because one pair always touches an end code.

Each swept code runs twice, with VOUT starting at 0.1 V and at 0.3 V and VIN held at 0.3 V. VOUT
is read before the first transfer and after the second, where phase 1 next rises. Each transfer
moves VOUT by a of the way to VIN, plus an offset that the switches inject, which is the same in
both runs, so the difference of the two runs shrinks by (1 - a) each transfer. The measured corner
is -(fs / 2 pi) ln(1 - a).

The two runs replace the one-corner bench's single run because of the low codes. There a is near
0.01, and a single run must find a from the curvature of one output. At a tolerance of 1e-4 that
left corners up to 260 Hz off a run at 1e-6 with 1 ns steps, and 3 of 240 sign-off runs past the
superposition row. The difference of two runs needs no curvature, and at the two low codes tried
it stayed within 10 Hz of such a run. The second run starts from a `.ic` that `alterparam` and `reset`
change, which keep signoff's sample.

### Figures

Steps and differences are in percent of the nominal corner at mid-code, the target of code 128,
about 19.3 kHz. The ideal step is 1 / 255 of the span from every component off to every one on,
0.70 % to 0.73 % of that corner.

| figure | row | meaning |
|---|---|---|
| step_pct | sc_trim_step, locked, printed | the largest step between adjacent codes over the central 95 %, the larger of the prediction's over every code and the sweep's over its pairs |
| step_min_pct | sc_trim_step_min, printed | the most negative step over the same codes, the lesser of the prediction's and the sweep's |
| superposition_pct | sc_superposition, at most 1 % | the largest difference between a swept corner and its prediction |

The post script also prints each figure's code, the predicted and swept parts of the steps, the
nominal corner, the corners of the end codes, both fixed terms and C2.

The superposition row holds the prediction, and so the step figures over the codes that the sweep
does not measure, to the transient. Its limit of 1 % is the bound that the one-corner bench put
on its prediction, where the measured error was 0.18 % to 0.35 %. The sign-off's worst is 0.265 %,
a quarter of the limit. A factor of 2 in any term of the prediction moves a swept corner by at
least 2.04 % of the nominal corner, twice the limit. On the sample of the committed fixture (tt,
-40 C, sample 1), halving or doubling C2 moves the swept corners by up to 88 % and 153 %, the fixed
term by 4.1 % and 8.1 %, and a single component by at least 2.04 % (component 6 halved), since
every component lies in some swept assembly. The trim test trim-factor-two repeats this on every
test run. A factor of 2 in the transfers between reads halves or doubles every measured corner.

### Running the sign-off

`make signoff` and .ci/run sign off rs_sclpf after rs_idac8, and fail when either fails.

    signoff run signoff/rs_sclpf.toml

One run took 2.3 s of ngspice and 0.1 s of post script on one core (tt, -40 C, sample 1), where
the one-corner bench took 8.45 s on the same sample. The 14 ac states take about 0.1 s of
that. The whole sign-off took 195 s on three cores for the 240 runs, 9.5 core-minutes.

`signoff sim signoff/rs_sclpf.toml trim --corner tt --at temp=-40 --samples 2` runs a few samples
while you work, and leaves each run's folder under build/signoff.

## Sign-off results

`signoff run signoff/rs_sclpf.toml -j 3` on this release's schematic netlist gave SIGNOFF FAIL,
and its only failure is that the filter has no layout, which signoff/pending lists. The
superposition row is met on the schematic at every run. The table gives the worst and the mean of
each figure over the 40 samples of each corner and temperature.

| corner | temperature | step_pct worst | step_pct mean | step_min_pct worst | superposition_pct worst | superposition_pct mean |
|---|---|---|---|---|---|---|
| tt | -40 C | 3.058 | 3.028 | 0 | 0.240 | 0.221 |
| tt | 85 C | 3.039 | 3.007 | 0 | 0.256 | 0.249 |
| ss_caphigh | -40 C | 3.146 | 3.113 | 0 | 0.158 | 0.138 |
| ss_caphigh | 85 C | 3.128 | 3.097 | 0 | 0.158 | 0.142 |
| ff_caplow | -40 C | 2.953 | 2.921 | 0 | 0.265 | 0.243 |
| ff_caplow | 85 C | 2.924 | 2.886 | 0 | 0.255 | 0.218 |

The largest step lies at the low end of the range, near code 8, in every run. There the bank has
only its 1-unit and 2-unit components, whose sums lie 2.6 fF apart, about four ideal steps. The
most negative step is 0 in every run. The nearest search never takes a smaller sum for a higher
target, so no code falls back, and the zero steps are codes that share an assembly, 6 to 12 of
them in each run. The swept corners lie from 0.07 % below to 0.265 % above their predictions. The
largest lie at the top of the range, where the two runs swing the plate over the whole signal
range while the ac states see 0.2 V.

### Crossings

The cap corners against the opposite transistor corners ran outside CI, at 1.14 V, -40 C and
85 C, on the 40 samples: `signoff sim signoff/rs_sclpf.toml trim --corner ss_caplow,ff_caphigh
--at temp=-40,85 --samples 40`, 160 runs. signoff/rs_sclpf.toml names both corners, and no row
runs them. Every run met the superposition row.

| crossing | temperature | step_pct worst | step_pct mean | superposition_pct worst | superposition_pct mean |
|---|---|---|---|---|---|
| ss_caplow, 1.14 V | -40 C | 2.909 | 2.874 | 0.242 | 0.216 |
| ss_caplow, 1.14 V | 85 C | 2.882 | 2.851 | 0.251 | 0.232 |
| ff_caphigh, 1.14 V | -40 C | 3.173 | 3.145 | 0.193 | 0.187 |
| ff_caphigh, 1.14 V | 85 C | 3.154 | 3.121 | 0.209 | 0.185 |

The most negative step is 0 in all of them.

### Cross-check

benches/trim_check.tcl takes one finished run's folder and runs a separate transient of the same
sample at three codes of its table, 64, 128 and 192. The check reads VOUT after 2, 6 and 10
transfers of one run, as the one-corner bench does, at 1 ns steps and a tolerance of 1e-6, so it
shares neither the sign-off bench's method nor its tolerance. It first repeats the ac states and
refuses to go on unless they equal the run's, which shows that it drew the same sample.

    tclsh benches/trim_check.tcl build/signoff/rs_sclpf/spec/trim/tt_temp_-40_sample_1

| code | assembly | table's corner | separate transient | difference, of the nominal 19.208 kHz |
|---|---|---|---|---|
| 64 | 1037 | 10.3937 kHz | 10.4329 kHz | +0.204 % |
| 128 | 412 | 19.2228 kHz | 19.2692 kHz | +0.241 % |
| 192 | 1901 | 27.9499 kHz | 27.9919 kHz | +0.218 % |

The ac states agreed to the last digit. The three corners lie as far from the table as the run's
own swept corners, whose worst was 0.223 %, and the check fails past 1 %.

The calibration is also held to numpy. tests/check/test_trim.py reads the states and the fixed
term's reads of that run (tests/fixtures/trim_tt_m40c_sample1_*.txt), calibrates them through
`rsdac trim-calibrate`, and compares the table and the swept codes with a numpy search over all
2,048 subset sums. It then writes swept reads with random errors and compares the three figures
that trim-figures prints with its own.

## Mismatch and super-resolution

The bank's unit spreads by 0.405 % (doc/sizing.md), from the kit's combined library that signoff
loads, which gives 0.47 % um / (s + 0.15 um). The plan's 2.8 % / sqrt(area in um2) comes from the
kit's other ngspice library, which signoff does not read.

On the engine study's curve (doc/engine-study.md) that spread lies left of its first point, 1 %,
before the valley of calibrated DNL opens. There the UN set at N0 = 8 gains a quarter of a bit
at Nk = 10, mean H(10) 8.17 bits, so the mismatch alone buys the filter's bank almost nothing.
What the bank gains comes from its trim switches. Each component carries 0.947 fF of its switch,
0.36 of a unit, so the subset sums spread between the whole units. Over codes 32 to 224 of the
sign-off's 240 runs, the largest step is 2.32 ideal 8-bit steps on average and 2.68 at worst,
against 4 for a 6-bit bank, about 0.8 bit gained. At the ends of the range, where few sums lie,
it reaches 4.29 steps and no bit is gained. These step counts come from the runs' tables and
capacitances, not from the transient.

## Not built yet

The filter has no layout in this release, so signoff/pending lists the superposition row until
the layout exists, and the layout of the filter belongs to the next release. The most negative
step and the largest step are printed rows, which bound nothing.
