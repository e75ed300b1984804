# The rs_sclpf filter

rs_sclpf is a passive switched-capacitor first-order low-pass whose corner a redundant bank of MIM
units sets. On phase 1 the bank C1 samples VIN, and on phase 2 it shares its charge with C2, so
each clock moves VOUT by a = C1 / (C1 + C2) of the way to VIN. The corner is

    fc = (fs / 2 pi) ln(1 + C1 / C2)

The trim code chooses which of the bank's 11 components form C1, so the bank works as a
capacitive DAC for the corner. No opamp is needed, and every device of the block is a kit device.
This release holds the filter at schematic level only, with no layout.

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
| rs_trim_switch | a transmission gate of nfet_01v8 and pfet_01v8 with its own inverter for the pfet's gate |
| rs_phase_switch | the same gate with wider devices |
| rs_sclpf | the filter: two phase switches, 11 trim switches, 63 bank units and 271 C2 units |

`make` writes the four cells to build/netlist/ from rsdac/rs_sclpf_params.tcl with `rsdac netlist
-block rs_sclpf`. Every unit of the bank and of C2 is its own instance of rs_cap_unit, so the
block holds 334 MIMs and 52 transistors.

| device | W/L (um) | set by |
|---|---|---|
| trim switch, nfet and pfet | 0.42/0.15 | the kit's least width, which settles each component's own node |
| phase switch, nfet and pfet | 0.50/0.15 | the settling of phase 1 at ss and -40 C, below |
| inverter | nfet 0.42/0.15, pfet 0.84/0.15 | the least sizes |

Each drain and source carries a diffusion 0.29 um long beyond the gate, as the kit's schematic
symbols assume, so that the junctions load the plate as a layout would.

## Clock and corner

The bench clocks the filter at fs = 1 MHz. Phase 1 is high from 0 ns to 450 ns of each period and
phase 2 from 500 ns to 950 ns, with 2 ns edges, so a gap of about 50 ns separates the phases.

C2 is 271 units, which puts the corner at mid-code at fs / 50, 20.0 kHz. At that ratio C1 stays
small against C2, so the corner follows C1 nearly in proportion. With all 11 components on,
ln(1 + C1 / C2) falls short of C1 / C2 by 11 %. At fs / 20, C2 would shrink to about 100 units and
the shortfall would grow to 25 %, while fs / 100 would double C2 to about 560 units to bring it to
6 %. C2 holds 718 fF, whose kT/C noise is 76 uV rms.

| trim code | C1 at tt | corner at tt and 27 C |
|---|---|---|
| every component off | 8.65 fF, the fixed term | 1.91 kHz, predicted |
| mid-code, components 1, 2 and 5 (32 units) | 96.5 fF | 20.0 kHz, fs / 50.0 |
| every component on (63 units) | 187.2 fF | 36.8 kHz |

### Signal range

The switches use the kit's standard-threshold devices at a 1.2 V supply. Neither device of a gate
conducts well near mid-supply, so the filter works near ground, from 0.1 V to 0.3 V, where the
nfet carries the gate. The trim bench's replica gate gives the on-resistance of one 0.42/0.15
trim switch, in the two runs that the last section names.

| input level | tt, 27 C | ss, -40 C, 1.14 V |
|---|---|---|
| 0.1 V | 5.24 kOhm | 10.1 kOhm |
| 0.2 V | 8.10 kOhm | 34.9 kOhm |
| 0.3 V | 17.6 kOhm | 341 kOhm |
| 0.6 V | 2.42 MOhm | 291 MOhm |

The pfet adds little conduction in this range. Its gate swings opposite to the nfet's, so its
overlap capacitance offsets part of the nfet's clock feedthrough, which no run measures apart.

## The bank

The bank is the UN set at N0 = 6, 11 components and 63 units, in the engine's canonical order. The
unit is the kit's smallest MIM plate, 1 um square, 2.645 fF at tt. The sizing guide shows that
its mismatch, 0.405 % from the kit's model, lies far below the engine study's target, so the unit
is clamped at the smallest plate that the kit's rule capm.1 allows.

| component | units | capacitance at tt (fF) |
|---|---|---|
| 0, 6, 9 | 1 | 3.728 |
| 1, 7, 10 | 2 | 6.373 |
| 2, 8 | 4 | 11.663 |
| 3 | 7 | 19.598 |
| 4 | 13 | 35.468 |
| 5 | 26 | 69.853 |

Each component measures its units plus 1.083 fF, the junction and overlap of its trim switch on the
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
width, on a 0.05 um grid, that settles to a tenth of the limit there, which leaves room for the
threshold mismatch of a sample. The trim bench reads the settling on component 5, the largest,
which lags the plate.

| phase switch width | phase 1 left at ss and -40 C | prediction error at tt, mid-code |
|---|---|---|
| 0.42 um, the kit's least | 0.24 % | +0.33 % |
| 0.45 um | 0.038 % | +0.36 % |
| 0.50 um, chosen | 0.0031 % | +0.40 % |
| 0.70 um | 0.0003 % | +0.60 % |
| 1.0 um | 0.0003 % | +0.94 % |

Phase 2 is left at 0.0001 % at ss and -40 C with the chosen width. Wider phase switches settle no
faster past 0.7 um, where component 5's own trim switch sets the pace, and they carry more
channel charge, which the prediction does not see (see below). The rows of 0.42, 0.45, 0.70 and 1.0 um come
from `rsdac trim` on netlists written with phase_n_w and phase_p_w changed in a copy of the
parameter file. The trim switches stay at the least width, because each sees only its own
component.

## Measuring the components

benches/trim.sp measures the filter at one operating point of the plate, the mid-signal bias of
0.2 V, in one ngspice run, so that a mismatch sample stays the same throughout. It reads the
plate's capacitance from the imaginary part of VIN's admittance at 100 kHz, where the switches'
series resistance costs under 1e-4 of it, in 14 states of the trim and phase lines.

| state | phase 1 | phase 2 | trim | gives |
|---|---|---|---|---|
| 0 | on | off | all off | the plate's background with the phase-1 switch |
| k + 1 | on | off | component k alone | component k, less state 0 |
| 12 | on | on | all off | C2 with the phase-2 switch, less state 0 |
| 13 | off | off | all off | the phase-1 switch's input side |

Each component's capacitance is its state less state 0, so the switches' junctions and overlaps on
the plate, 8.65 fF at tt, are counted once, as the fixed term of C1, and an assembly of several
components is not predicted high. The fixed term is state 0 less state 13. VIN charges
the phase-1 switch's input side, 0.71 fF at tt, in every state, but that side never shares its
charge with C2, so it leaves C1.

The transient then steps VIN from 0.1 V to 0.3 V in the gap before the second phase 1, at two trim
codes, with VOUT starting at 0.1 V. The bench reads VOUT in the gap before each phase 1, after
2, 6 and 10 transfers. Three reads four transfers apart give (1 - a)^4 as the ratio of their
differences, whatever fixed offset the switches inject each clock. The measured corner is
-(fs / 2 pi) ln(1 - a), and the predicted one is (fs / 2 pi) ln(1 + C1 / C2) with C1 the fixed
term and the code's components, all from the ac states.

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
| tt, 27 C | mid-code, 38 | 96.54 | 718.04 | 0.11807 | 19.997 kHz | 20.078 kHz | +0.40 % |
| tt, 27 C | all on, 2047 | 187.20 | 718.04 | 0.20633 | 36.778 kHz | 36.873 kHz | +0.26 % |
| ss, -40 C | mid-code, 38 | 123.02 | 937.55 | 0.11566 | 19.562 kHz | 19.623 kHz | +0.31 % |
| ss, -40 C | all on, 2047 | 238.87 | 937.55 | 0.20239 | 35.990 kHz | 36.122 kHz | +0.37 % |

The tt rows come from `make trim` (doc/sclpf/trim_tt_27c.txt) and the ss rows from `rsdac trim
-corner ss -temp -40` (doc/sclpf/trim_ss_m40c.txt), both on this release's schematic netlist. A
trim code is an assembly number, whose bit k turns on component k. Code 38 is the nominal
assembly of code 32 at six bits. At ss the larger units put the mid-code corner at fs / 51.1.

The prediction lies above the transient at both codes, and the error grows with the phase
switches' width, as the table of switch widths shows. That points to their channel charge. The ac
states count the phase-1 switch's channel as plate capacitance, and the phase-2 switch hands part
of its channel to C2 each time it opens. The bench does not separate the two. At the chosen width
the error stays under half of the 1 % bound.

A hand check ties the report together. The unit is 2 fF/um2 x (1 um + 0.15 um)^2 = 2.645 fF at
tt, from the kit's typical MIM parameters, and component 5 holds 25 units more than component 0,
(69.853 - 3.728) / 25 = 2.645 fF. C2 is 271 x 2.645 = 716.8 fF plus 1.2 fF of the phase-2
switch. At mid-code, 1 MHz / 2 pi x ln(1 + 96.54 / 718.04) = 20.08 kHz, the predicted figure. The
sclpf test trim-report repeats this on the committed report, and trim-run runs the bench on every
test run.

## Not built yet

The filter is measured here at one operating point and without mismatch. The calibration of every
mismatch sample against targets uniform in fc, the sign-off configuration and its rows over tt,
ss_caphigh and ff_caplow at -40 C and 85 C follow in the next part, and signoff/pending lists
them.
