# The rs_sclpf filter

rs_sclpf is a passive switched-capacitor first-order low-pass whose corner a redundant bank of MIM
units sets. On phase 1 the bank C1 samples VIN, and on phase 2 it shares its charge with C2, so
each clock moves VOUT by a = C1 / (C1 + C2) of the way to VIN. The corner is

    fc = (fs / 2 pi) ln(1 + C1 / C2)

The trim code chooses which of the bank's 11 components form C1, so the bank works as a
capacitive DAC for the corner. No opamp is needed, and every device of the block is a kit device.
A calibration of each part measures the components and gives each of 256 codes the assembly whose
corner lies nearest a target, so the bank trims the corner over 256 codes. The steps are uneven.
On the schematic the largest step lies near the low end of the range and reaches about four ideal
8-bit steps, and on the extracted block at ff_caplow it reaches more than twelve (Sign-off
results). The block makes its two non-overlapping phases from one clock, CLK. This release adds
the filter's layout, and signoff/rs_sclpf.toml signs it off over the specification's corners on
the extracted netlist.

## Circuit

The bank's components hang from a common plate, each behind its own trim switch. Phase switch 1
connects the plate to VIN and phase switch 2 connects it to VOUT, where C2 holds the output. The
MIM bottom plates of the bank and of C2 sit on VSS. The clock generator drives phase 1 while CLK
is high and phase 2 while it is low, with a gap between them.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.2 V (1.14 V to 1.26 V), for the switches' inverters and pfet wells |
| VSS | ground | the MIM bottom plates and the nfet bodies |
| VIN | input | signal, 0.1 V to 0.3 V |
| VOUT | output | filtered signal on C2, to a load whose capacitance adds to C2 |
| CLK | input | the sampling clock in 1.2 V logic, 1 MHz with a duty cycle of 50 % |
| TRIM[10:0] | input | component enables in 1.2 V logic, TRIM[k] for component k |

| cell | what it is |
|---|---|
| rs_cap_unit | one cap_mim_m3_1 of 1 um x 1 um, top plate to TOP and bottom plate to BOT |
| rs_trim_switch | a transmission gate of nfet_01v8_lvt and pfet_01v8, with its own inverter of nfet_01v8 and pfet_01v8 for the pfet's gate |
| rs_phase_switch | the same gate with wider devices |
| rs_sclpf_clock | the non-overlap clock generator, CLK in and PHI1 and PHI2 out |
| rs_sclpf | the filter: the clock generator, two phase switches, 11 trim switches, 63 bank units and 268 C2 units |

`make` writes the five cells to build/netlist/ from rsdac/rs_sclpf_params.tcl with `rsdac netlist
-block rs_sclpf`, and draws them to build/gds/. Every unit of the bank and of C2 is its own
instance of rs_cap_unit, so the block holds 331 MIMs and 78 transistors.

| device | W/L (um) | set by |
|---|---|---|
| trim switch, nfet_01v8_lvt and pfet | 0.42/0.15 | the kit's least width, which settles each component's own node |
| phase switch, nfet_01v8_lvt and pfet | 0.50/0.15 | the settling of phase 1 at ss and -40 C, below |
| inverter | nfet 0.42/0.15, pfet 0.84/0.15 | the least sizes |
| clock generator's gates | nfet 0.42/0.15, pfet 0.84/0.15 | the least sizes |
| clock generator's delay stages | one long device of 0.42/6.0 each | the gap at ff, 1.26 V and 85 C, below |

Each drain and source carries a diffusion 0.29 um long beyond the gate, as the kit's schematic
symbols assume, so that the junctions load the plate as a layout would.

## Clock and corner

The benches clock the filter at fs = 1 MHz. CLK is high from 0 ns to 450 ns of each period and low
from 450 ns to 950 ns, with 2 ns edges. Each phase opens a few ns after the CLK edge that ends it,
and the other phase closes one gap later, so phase 1 lasts 500 ns less the gap.

C2 is 268 units, which puts the corner at mid-code at fs / 50.02, 19.99 kHz. At that ratio C1
stays small against C2, so the corner follows C1 nearly in proportion. With all 11 components on,
ln(1 + C1 / C2) falls short of C1 / C2 by 11 %. At fs / 20, C2 would shrink to about 100 units and
the shortfall would grow to 25 %, while fs / 100 would double C2 to about 550 units to bring it to
6 %. C2 holds 710 fF, whose kT/C noise is 76 uV rms.

| trim code | C1 at tt | corner at tt and 27 C |
|---|---|---|
| every component off | 7.83 fF, the ac fixed term | 1.75 kHz, predicted |
| mid-code, components 1, 2 and 5 (32 units) | 95.3 fF | 19.99 kHz, fs / 50.02 |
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

## Clock generator

rs_sclpf_clock makes the two phases from CLK with two cross-coupled NOR gates. Each phase feeds the
other phase's gate back, so a phase rises only after the other has fallen below the gate's
threshold and the rising edge has passed the whole delay chain behind the gate.

    CLK --+--[inverter]-- clock_bar --+
          |                           +--[NOR]-- nor1 --[stage 1]--[stage 2]--[inverter]--[inverter]-- PHI1
          |                  PHI2 ----+
          |
          +---------------------------+
                                      +--[NOR]-- nor2 --[stage 1]--[stage 2]--[inverter]--[inverter]-- PHI2
                             PHI1 ----+

Each stage is an inverter with one long device. Stage 1 pulls down through a 0.42/6.0 nfet and
stage 2 pulls up through a 0.42/6.0 pfet, and both are the slow edges on a phase's way up. On its
way down a phase passes only the short devices, so the chain delays a phase's rise by the gap and
its fall by a few ns. The parameter clock_stages sets the count of stages in each chain, an
even number, and the long gates' sizes are clock_delay_n_w, clock_delay_n_l, clock_delay_p_w and
clock_delay_p_l. The generator holds 26 transistors, all nfet_01v8 and pfet_01v8.

The gap is least where the long devices are strongest, at ff, 1.26 V and 85 C, and greatest at ss,
1.14 V and -40 C, where it shortens phase 1 to about 445 ns on the schematic. The sign-off trim
bench prints trim.gap_ns, the shortest of six gaps between the phases at their 0.6 V crossings in
each run, and the row sc_phase_gap holds it at 10 ns or more over every corner, temperature and
sample. The schematic's figures come from `signoff sim signoff/rs_sclpf.toml trim --schematic
--samples 0 --corner tt,ss_caphigh,ff_caplow,ss_caplow,ff_caphigh --at temp=-40,85`, without
mismatch. The extracted figures are the sign-off's, the least over the 40 samples, and for the
crossings the same command without --schematic.

| corner | supply | gap at -40 C, schematic | gap at 85 C, schematic | gap at -40 C, extracted | gap at 85 C, extracted |
|---|---|---|---|---|---|
| tt | 1.2 V | 29.8 ns | 19.8 ns | 92.0 ns | 49.6 ns |
| ss_caphigh | 1.14 V | 55.0 ns | 30.1 ns | 176.1 ns | 78.9 ns |
| ff_caplow | 1.26 V | 18.0 ns | 14.2 ns | 52.8 ns | 33.9 ns |
| ss_caplow | 1.14 V | 55.0 ns | 30.1 ns | 193.5 ns | 86.2 ns |
| ff_caphigh | 1.14 V | 38.3 ns | 19.9 ns | 138.3 ns | 56.1 ns |

The wiring of the generator's cell loads its delay nodes, whose long devices carry little current,
and on the extracted block the gap grows 2.4 to 3.6 times. At ss_caphigh and -40 C the widest gap
of the sign-off is 215 ns, which leaves phase 1 about 285 ns. Over the first 10 samples of each corner
on the schematic, `signoff sim signoff/rs_sclpf.toml trim --schematic --samples 10 --corner
tt,ss_caphigh,ff_caplow --at temp=-40,85`, the least gap was 13.9 ns, at ff_caplow and 85 C.

Phase 1 still settles. The one-corner bench at ss, -40 C and 1.14 V, with the generator's phases,
leaves phase 1 at 0.00015 % and phase 2 at 0.00005 % of a step, as the ideal phases of the
previous release did, far inside the 0.01 % to which the phase switches were sized.

## The bank

The bank is the UN set at N0 = 6, 11 components and 63 units, in the engine's canonical order. The
unit is the kit's smallest MIM plate, 1 um square, 2.645 fF at tt. The sizing guide shows that
its mismatch, 0.405 % in the fit to the kit's model, lies far below the engine study's target, so the unit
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
of the parameter file, and were committed with this guide at commit 4ad01f4. Wider phase switches settle no faster past 0.7 um, where component 5's own
trim switch sets the pace. The trim switches stay at the least width, because each sees only its
own component.

That margin did not hold against mismatch. With the standard nfet, the sign-off trim bench at
ss_caphigh and -40 C found 5 of the 40 samples past the superposition row, up to 25.3 % (sample
15), and with 1.0 um phase switches still 3, up to 3.18 %. In sample 15, with every component on,
phase 1 leaves the plate at 0.267 V against 0.3 V, because that sample's phase-1 nfet conducts
only below its threshold at the top of the range. These runs are `signoff sim
signoff/rs_sclpf.toml trim --corner ss_caphigh --at temp=-40 --samples 40 -D netlist=...` on
netlists with the standard nfet put back, recorded at commit dc1d2b9. The gates' nfets are therefore the kit's low-threshold
device at the same sizes. With it, the one-corner bench leaves phase 1 at 0.00015 % and phase 2 at
0.00005 % of a step at ss and -40 C, and no sample of the sign-off comes near the row.

## Layout

`make` draws the five cells to build/gds/ with Magic from the generators in layout/, which read
rsdac/rs_sclpf_params.tcl and paint the kit's layers. No kit cell is copied. The block measures
116.3 um x 207.2 um, 24,097 um2.

    +-------------------------------------------------------------+  top edge: VOUT
    | trunks |  array of 26 x 16 units, ring of tied-off units   |s|
    |  and   |  met3 channel with its tracks under every row     |p|
    | shields|                                                    |i|
    |        |                                                    |n|
    |        |                                                    |e|
    +--------+----------------------------------------------------+-+
    |  bus: 13 met3 lines with VSS shields between them             |
    +---------------------------------------------------------------+
    | guard ring: 11 trim switches | phase 2 | phase 1 | clock gen  |
    +---------------------------------------------------------------+  bottom edge: VDD VSS VIN CLK TRIM

The array holds the 63 bank units, the 268 units of C2 and 5 tied-off units in a core of 24
columns and 14 rows, inside a ring of 80 tied-off units. The units stand 2.5 um apart in x, so
that the kit's 0.14 um sizing of each plate leaves 1.2 um between plates (capm.2b), and 10.1 um
apart in y, which makes room for the channel. rsdac place's planner puts the 11 components and C2
in common centroid, C2 as a twelfth weight, and every centroid lies within half a pitch of the
array's centre. The three one-unit components lie half a pitch off it in x and in y.

Each row's bottom plates share a met3 strip on VSS, and the strips join a met3 spine right of the
array. The channel under a row holds a met3 track for each net that the row holds, at most five,
with a VSS shield between each two. Each unit's top plate falls on a met4 stub to its net's track,
and VOUT takes the track nearest the row, so that the stubs of C2 cross no other net. The tracks
run left to the trunks, one met4 line for each component and one for VOUT, with a VSS shield
between each two, and the trunks come down to the bus. The bus carries each net right to its
switch, whose B pin rises on met4 to meet it. Met3 that is not a bottom plate keeps 1.4 um from
every capm plate (capm.11 asks 1.34 um). The shields turn the coupling between nets into
capacitance to VSS. A component that couples to another breaks the sum that the calibration
predicts from. Without them, and with VOUT on the lowest track, the extracted block
measured 55 fF between components 4 and 5 and 47 fF from component 5 to VOUT, and the
superposition figure at ff_caplow and 85 C was 44 %.

The switches and the clock generator sit in one row under the bus, inside one p+ guard ring tied
to VSS. The trim switches abut, so that their A tracks form the plate, and phase switch 2 abuts
the last of them. Phase switch 1 stands 2.4 um apart, and the plate reaches its B pin through the
bus. The clock generator's phases run to the phase switches on met3 lines under the row, which
carry the labels phi1 and phi2 that the trim bench probes.

| pin | direction | layer | width | edge | centre |
|---|---|---|---|---|---|
| VDD | supply | met4 | 1.0 um | bottom | x = 20.2 um |
| VSS | ground | met1 | 112.3 um | bottom | x = 58.15 um |
| VIN | input | met4 | 0.4 um | bottom | x = 76.4 um |
| VOUT | output | met4 | 0.4 um | top | x = 18.8 um |
| CLK | input | met4 | 0.4 um | bottom | x = 93.52 um |
| TRIM[k] | input | met4 | 0.4 um | bottom | x = 24.155 um + k x 4.4 um |

| cell | size | area |
|---|---|---|
| rs_cap_unit | 1.28 um x 1.28 um | 1.64 um2 |
| rs_trim_switch | 4.4 um x 6.6 um | 29.0 um2 |
| rs_phase_switch | 4.5 um x 6.6 um | 29.7 um2 |
| rs_sclpf_clock | 29.9 um x 25.3 um | 756 um2 |
| rs_sclpf | 116.3 um x 207.2 um | 24,097 um2 |

`signoff run signoff/rs_sclpf.toml --only drc,lvs` passes all five cells in the kit's KLayout
deck and Magic's full rules, and matches each to its schematic netlist with device sizes. The
85 tied-off units tie both plates to VSS, and LVS drops them as shorted dummies. `make
check-ring` reports the filter's ring closed, at least 0.41 um wide and 0.8 um from the nearest
device, and `make check-antenna` reports no antenna violation over its 494 devices.

The routing loads each of the bank's nets far more than its units do. On the extracted block at
tt and -40 C, sample 1 of the sign-off, component 0 measures about 35 fF against its one unit of
2.6 fF, the fixed term is 38.1 fF, C2 is 960 fF and the mid-code corner is 65.1 kHz instead of
19.3 kHz. The bank's nets, VOUT and the plate still couple to each other by 57.5 fF in all, where
a track passes under another net's trunk or bus line or a unit's stub crosses another net's
track, and 2.8 fF of it lies between components 4 and 5.

## Measuring the components

The one-corner bench, benches/trim_corner.sp, measures the filter at one operating point of the
plate, the mid-signal bias of 0.2 V, in one ngspice run, so that a mismatch sample stays the same
throughout. It reads the plate's capacitance from the imaginary part of VIN's admittance at
100 kHz, where the switches' series resistance costs under 1e-4 of it, in 14 states of the trim
lines and CLK. The sign-off trim bench reads the same states. The clock generator never closes both
phases, so in state 12 the bench ties VOUT to VIN through a conductance of 1 S that draws no
current in any other state.

| state | CLK | phase 1 | phase 2 | trim | gives |
|---|---|---|---|---|---|
| 0 | high | on | off | all off | the plate's background with the phase-1 switch |
| k + 1 | high | on | off | component k alone | component k, less state 0 |
| 12 | high | on | off | all off, VOUT tied to VIN | C2 with the phase-2 switch's VOUT side, less state 0 |
| 13 | low | off | on | all off | the phase-1 switch's input side |

Each component's capacitance is its state less state 0, so the switches' junctions and overlaps on
the plate, 7.83 fF at tt, are counted once, as the fixed term of C1, and an assembly of several
components is not predicted high. The ac fixed term is state 0 less state 13. VIN charges the
phase-1 switch's input side, 0.65 fF at tt, in every state, but that side never shares its charge
with C2, so it leaves C1. C2 no longer holds the phase-2 switch's channel, which the earlier
state 12 counted with both phases on, so it reads 0.47 fF less at tt.

The transient then steps VIN from 0.1 V to 0.3 V at 925 ns, at two trim codes, with VOUT starting
at 0.1 V. Phase 2 holds phase 1 open at that time, so the step comes before the second phase 1.
The bench reads VOUT 15 ns after CLK rises, when phase 2 has opened, after 2, 6 and 10 transfers.
Three reads four transfers apart give (1 - a)^4 as the ratio of their differences, whatever fixed
offset the switches inject each clock. The measured corner is -(fs / 2 pi) ln(1 - a), and the
predicted one is (fs / 2 pi) ln(1 + C1 / C2) with C1 the ac fixed term and the code's components.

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
| tt, 27 C | mid-code, 38 | 95.31 | 709.51 | 0.11805 | 19.992 kHz | 20.061 kHz | +0.35 % |
| tt, 27 C | all on, 2047 | 184.88 | 709.51 | 0.20634 | 36.781 kHz | 36.856 kHz | +0.20 % |
| ss, -40 C | mid-code, 38 | 121.72 | 927.04 | 0.11579 | 19.585 kHz | 19.634 kHz | +0.25 % |
| ss, -40 C | all on, 2047 | 236.53 | 927.04 | 0.20291 | 36.094 kHz | 36.168 kHz | +0.20 % |

The tt rows come from `make trim` (doc/sclpf/trim_tt_27c.txt) and the ss rows from `rsdac trim
-corner ss -temp -40` (doc/sclpf/trim_ss_m40c.txt), both on this release's schematic netlist. A
trim code is an assembly number, whose bit k turns on component k. Code 38 is the nominal
assembly of code 32 at six bits. At ss the larger units put the mid-code corner at fs / 51.06.

The prediction from the ac states lies above the transient at both codes. The ac states count the
phase-1 switch's channel as plate capacitance, but that channel never shares its charge with C2.
The sign-off bench below measures the fixed term by the transfer instead, and over the 240 runs of
the previous release's schematic sign-off that term lay 0.42 fF to 0.62 fF below the ac one, about
the channel of a 0.5/0.15 nfet.

A hand check ties the report together. The unit is 2 fF/um2 x (1 um + 0.15 um)^2 = 2.645 fF at
tt, from the kit's typical MIM parameters, and component 5 holds 25 units more than component 0,
(69.717 - 3.592) / 25 = 2.645 fF. C2 is 268 x 2.645 = 708.9 fF plus 0.6 fF of the phase-2
switch's VOUT side. At mid-code, 1 MHz / 2 pi x ln(1 + 95.31 / 709.51) = 20.06 kHz, the predicted
figure. The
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
search (grouping engine guide) then gives each code the assembly whose sum lies nearest its target, at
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
left corners more than 200 Hz off a run at 1e-6 with 1 ns steps, and 3 of 240 sign-off runs past the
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

The clock generator makes the transients slower. One transient of the schematic at tt and 27 C
took 376 timepoints against 155 with the previous release's ideal phases, and one run took 10.5 s
on one core against 4.0 s. One run of the extracted block at ff_caplow and 85 C took 17.3 s, all
three through `signoff sim` without mismatch. The whole sign-off of this release took 29 minutes
on two cores, 55 core-minutes, of which the 240 trim runs took 1,686 s.

`signoff sim signoff/rs_sclpf.toml trim --corner tt --at temp=-40 --samples 2` runs a few samples
while you work, and leaves each run's folder under build/signoff.

## Sign-off results

`signoff run signoff/rs_sclpf.toml -j 2` on this release, with the layout, gave SIGNOFF OPEN. DRC,
LVS and extraction passed on all five cells, sc_phase_gap and sc_phase_gap_ff_hot held, and the
fault phase_overlap was caught. The superposition row failed on the extracted block in 200 of its
240 runs, up to 3.91 % at ss_caphigh, -40 C, sample 39, and signoff/pending lists it. The table
gives the worst and the mean of each figure over the 40 samples of each corner and temperature,
on the extracted netlist.

| corner | temperature | step_pct worst | step_pct mean | step_min_pct worst | superposition_pct worst | superposition_pct mean | gap_ns least |
|---|---|---|---|---|---|---|---|
| tt | -40 C | 2.512 | 2.504 | 0 | 3.396 | 3.376 | 92.0 |
| tt | 85 C | 2.508 | 2.499 | 0 | 3.384 | 3.369 | 49.6 |
| ss_caphigh | -40 C | 2.509 | 2.500 | 0 | 3.912 | 3.839 | 176.1 |
| ss_caphigh | 85 C | 2.506 | 2.496 | 0 | 3.912 | 3.898 | 78.9 |
| ff_caplow | -40 C | 8.816 | 8.810 | 0 | 2.716 | 2.703 | 52.8 |
| ff_caplow | 85 C | 8.854 | 8.842 | 0 | 0.710 | 0.349 | 33.9 |

The worst swept corner is the top end code, 249, in every run, and it lies below its prediction.
The ac states measure each component with the others open, so a coupling between two components
counts in both of them, while an assembly that holds both shorts it. The prediction of an assembly
of many components therefore overshoots the transient. On the schematic, where no such coupling
exists, the row holds.

The schematic's figures come from the first 10 samples of each corner and temperature, `signoff sim
signoff/rs_sclpf.toml trim --schematic --samples 10 --corner tt,ss_caphigh,ff_caplow --at
temp=-40,85`, beside the previous release's worst over 40 samples with ideal phases.

| corner | temperature | step_pct worst, 10 samples | step_pct worst, previous release | superposition_pct worst, 10 samples | superposition_pct worst, previous release |
|---|---|---|---|---|---|
| tt | -40 C | 3.035 | 3.058 | 0.120 | 0.240 |
| tt | 85 C | 3.021 | 3.039 | 0.075 | 0.256 |
| ss_caphigh | -40 C | 3.120 | 3.146 | 0.138 | 0.158 |
| ss_caphigh | 85 C | 3.103 | 3.128 | 0.071 | 0.158 |
| ff_caplow | -40 C | 2.950 | 2.953 | 0.168 | 0.265 |
| ff_caplow | 85 C | 2.928 | 2.924 | 0.085 | 0.255 |

The steps stay within 1 % of their old values. The superposition figure fell at every corner, to
between 0.29 and 0.87 of its old worst. State 12 now reads C2 without the phase-2 switch's
channel, which never holds VOUT's charge, and no run separated that change from the generator's
own phases. The most negative step is 0 in every run of both tables.

The largest step of the schematic lies at the low end of the range, near code 8, in every run.
There the bank has only its 1-unit and 2-unit components, whose sums lie 2.6 fF apart, about four
ideal steps. The nearest search never takes a smaller sum for a higher target, so no code falls
back, and the zero steps are codes that share an assembly.

### Crossings

The cap corners against the opposite transistor corners run outside CI, at 1.14 V, -40 C and
85 C. signoff/rs_sclpf.toml names both corners, and no row runs them. On the extracted block
without mismatch, `signoff sim signoff/rs_sclpf.toml trim --corner ss_caplow,ff_caphigh --at
temp=-40,85 --samples 0`, the superposition figure was 2.71 % and 2.73 % at ss_caplow and 3.88 %
and 3.88 % at ff_caphigh, at -40 C and 85 C, and the gaps are those of the clock generator's
table. The previous release ran them on its schematic with ideal phases and 40 samples, `signoff
sim signoff/rs_sclpf.toml trim --corner ss_caplow,ff_caphigh --at temp=-40,85 --samples 40`, 160
runs, on a clean clone of commit 9a223e5, and every run met the superposition row.

| crossing | temperature | step_pct worst | step_pct mean | superposition_pct worst | superposition_pct mean |
|---|---|---|---|---|---|
| ss_caplow, 1.14 V | -40 C | 2.909 | 2.874 | 0.242 | 0.216 |
| ss_caplow, 1.14 V | 85 C | 2.882 | 2.851 | 0.251 | 0.232 |
| ff_caphigh, 1.14 V | -40 C | 3.173 | 3.145 | 0.193 | 0.187 |
| ff_caphigh, 1.14 V | 85 C | 3.154 | 3.121 | 0.209 | 0.185 |

The most negative step is 0 in all of them.

### Cross-check

The figures of this section come from the previous release's schematic with ideal phases.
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
own swept corners, whose worst was 0.223 %, and the check fails past 1 %, naming each code
beyond it. It also refuses a missing folder or run.sp, a deck without its Vin line, and a state
or corner that the transient does not print as a finite number.

The calibration is also held to numpy. tests/check/test_trim.py reads the states and the fixed
term's reads of that run (tests/fixtures/trim_tt_m40c_sample1_*.txt), calibrates them through
`rsdac trim-calibrate`, and compares the table and the swept codes with a numpy search over all
2,048 subset sums. It then writes swept reads with random errors and compares the three figures
that trim-figures prints with its own.

## Mismatch and super-resolution

The bank's unit spreads by 0.405 % in the MIM fit of the unit sizing guide, from the kit's
combined library that signoff loads. That library's expression, 0.47 % um / (s + 0.15 um), gives
0.409 % at 1 um. The plan's 2.8 % / sqrt(area in um2) comes from the
kit's other ngspice library, which signoff does not read.

On the engine study's curve that spread lies left of its first point, 1 %,
before the valley of calibrated DNL opens. There the UN set at N0 = 8 gains a quarter of a bit
at Nk = 10, mean H(10) 8.17 bits, so the mismatch alone buys the filter's bank almost nothing.
What the bank gains comes from its trim switches. Each component carries 0.947 fF of its switch,
0.36 of a unit, so the subset sums spread between the whole units. Over codes 32 to 224 of the
sign-off's 240 runs, the largest step is 2.32 ideal 8-bit steps on average and 2.68 at worst,
against 4 for a 6-bit bank, about 0.8 bit gained. At the ends of the range, where few sums lie,
it reaches 4.29 steps and no bit is gained. These step counts come from the tables and
capacitances of the previous release's schematic sign-off, not from the transient.

## Open for the next release

The superposition row fails on the extracted block, and signoff/pending lists it. Two other
routings were drawn and measured with `signoff sim signoff/rs_sclpf.toml trim --at temp=85
--samples 0` on their extracted netlists, at ff_caplow and, for the second, at tt too. Without the
shields and with VOUT on the lowest track, the figure was 44 % at ff_caplow. With VOUT's track under its row
and the bank's tracks above it, so that no stub crosses VOUT, the coupling to VOUT fell, but the
figure rose to 4.92 % at tt and 3.48 % at ff_caplow, against 3.37 % and 0.33 % for the layout of
this release. The bank's nets couple where tracks pass under other nets' trunks and bus lines and
where stubs cross other nets' tracks, so a shield layer between the tracks and the trunks, or
trunks in an order that keeps the busiest nets nearest the array, are the next to try. The routing also moves the
mid-code corner to about 65 kHz, so C2 needs its count again once the routing is settled.

The most negative step and the largest step are printed rows, which bound nothing.
