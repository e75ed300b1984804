# rs_idac8 settling bench

When the code table changes the SEL lines, the block's output does not reach its new level at
once. The SEL edges kick the unit cells' internal nodes and the bias line VBC, and VBC recovers
through the diode of its bias branch. The settling bench measures how long the output takes, after
the clock edge that changes the code, to stay within 0.5 LSB and within 0.1 LSB of its final level.
You use its figures to choose how long your system holds a code before it relies on the output.

## The bench

benches/settle.sp holds the extracted block with IOUT at 0.6 V, the supply and IREF source of the
lin bench, and the code table of rtl/rs_code_table.v in d_cosim. It reuses the lin bench's chain.
A dc sweep of the state source measures the 15 component currents of the run's mismatch sample,
and `rsdac settle-calibrate` makes the block's 8-bit table from them with the least-DNL criterion,
as lin-calibrate does, so every code takes the assembly that the block itself would use. It then
writes the sequence of codes that the table steps through, and the transient runs it.

| time | code | step |
|---|---|---|
| 0 to 1 us | 0 | the operating point's own state, so the short lead is settled |
| 1 us to 7 us | 255 | 0 to 255, judged |
| 7 us to 13 us | 0 | 255 to 0, judged |
| 13 us to 19 us | 127 | 0 to 127, sets up the next step and is not judged |
| 19 us to 25 us | 128 | 127 to 128, judged |
| 25 us to 31 us | 127 | 128 to 127, judged |

`rsdac settle-start` writes the digital stimulus, settle_clock.txt, before the first analysis:
LOAD at 10 ns and a rising clock edge at the end of each code's time. The SEL lines reach the
block through a bridge with 2 ns edges, as a digital driver's would. Codes 127 and 128 take
assemblies far apart, one of them with the 117-unit component, so the middle step moves the most
cascode gates for a step of one LSB.

The transient uses Gear integration with a time step of at most 20 ns, and `wrdata` writes
i(vout) to settle_wave.txt. signoff's post script, `tclsh bin/rsdac settle-figures`, reads the
run's states, table, stamp, sequence and waveform, refuses any that is missing, stale or garbled,
and prints the figures. You run the bench alone with

    signoff sim signoff/rs_idac8.toml settle

## Figures

| figure | definition |
|---|---|
| settle_F_T_half_us | time from the clock edge of the step from code F to code T until the output stays within 0.5 LSB of its final level |
| settle_F_T_tenth_us | the same within 0.1 LSB |
| settle_lsb_na | the LSB, a 255th of the difference between the final levels of codes 255 and 0 |

A code's final level is the output at the end of its 6 us. Over the last quarter of that time the
output must stay within 0.02 LSB of it, or the post script refuses the run as not settled. The
time into a band is where the output last crosses the band's edge, found between the last point
outside the band and the next one, so a step that leaves the band again later counts its last
entry.

signoff prints the eight times as stretch rows (settle_0_255_half and so on) at tt, ss and ff, at
-40 C and 85 C, on the first two mismatch samples. Each row's bound is the 4 us for which the lin
bench holds a code before it samples it, so the sign-off headlines the worst run of each row. The
lin guide's section Timing and sampling explains how that hold follows from the times below.

## Results

The tables come from `signoff sim signoff/rs_idac8.toml settle -j 4` at c0a79a9, the design as
committed with this guide, two samples at each corner and temperature. Each cell gives the longer
of the two samples, in us, and the sample.

Within 0.5 LSB:

| corner | 0 to 255 | 255 to 0 | 127 to 128 | 128 to 127 |
|---|---|---|---|---|
| tt, -40 C | 0.638 (1) | 0.036 (2) | 0.249 (1) | 0.246 (2) |
| tt, 85 C | 0.739 (1) | 0.040 (2) | 0.262 (2) | 0.291 (1) |
| ss, -40 C | 1.073 (1) | 0.032 (2) | 0.199 (2) | 0.234 (2) |
| ss, 85 C | 0.768 (1) | 0.039 (2) | 0.264 (2) | 0.279 (1) |
| ff, -40 C | 0.582 (1) | 0.037 (2) | 0.192 (1) | 0.250 (1) |
| ff, 85 C | 0.719 (1) | 0.037 (2) | 0.259 (2) | 0.270 (1) |

Within 0.1 LSB:

| corner | 0 to 255 | 255 to 0 | 127 to 128 | 128 to 127 |
|---|---|---|---|---|
| tt, -40 C | 0.931 (1) | 0.212 (1) | 0.738 (1) | 0.718 (2) |
| tt, 85 C | 1.027 (1) | 0.305 (1) | 0.867 (2) | 1.144 (1) |
| ss, -40 C | 1.648 (1) | 0.165 (1) | 0.294 (1) | 1.046 (2) |
| ss, 85 C | 1.059 (1) | 0.261 (1) | 0.862 (2) | 1.035 (1) |
| ff, -40 C | 0.837 (1) | 0.262 (1) | 0.630 (2) | 0.733 (2) |
| ff, 85 C | 1.005 (1) | 0.311 (1) | 0.838 (2) | 0.913 (1) |

The block settles within 0.1 LSB in 1.65 us at worst, on the full-scale rise at ss and -40 C.
A step between codes 127 and 128 takes up to 0.29 us to 0.5 LSB and up to 1.14 us to 0.1 LSB.
The fall to code 0 is quick, because with every unit off the output no longer depends on the bias
lines. The two samples can differ widely on the middle step: at ss and -40 C, sample 2 takes
1.046 us from 128 to 127 where sample 1 takes 0.284 us, since each sample's table gives codes 127
and 128 other assemblies.

## The VBC time constant

VBC is held by the diode of the bias branch, fed from VDD through the pfet mirror. After a code
step the output follows VBC back to its level, so the tail of each step decays with the time
constant of VBC, its capacitance over the branch's conductance. benches/settle_check.tcl
estimates it from the kit's device figures and compares it with the tail of a finished run. You
run it with

    tclsh benches/settle_check.tcl build/signoff/rs_idac8.sim.settle/spec/settle/tt_temp_-40_sample_1

It reads the output's error at 1 us and 2 us after the edge from code 127 to 128, and solves an
operating point of the block's schematic at the run's corner and temperature without mismatch, at
the step's final code. At tt and -40 C, sample 1 of the run above:

| quantity | value |
|---|---|
| diode gm, diode gds, feed pfet gds | 5.759 uS, 0.049 uS, 0.005 uS |
| conductance g on VBC | 5.812 uS |
| cascode gate capacitance, unit on, 129 units | 5.469 fF each, 705.5 fF |
| cascode gate capacitance, unit off, 126 units | 9.275 fF each, 1168.7 fF |
| ten reference cascodes and the diode's gate | 28.3 fF and 1.8 fF |
| wiring on VBC in the extracted block | 271.4 fF |
| capacitance C on VBC | 2.176 pF |
| hand estimate C / g | 0.374 us |
| the run's tail, 0.0537 LSB at 1 us and 0.0048 LSB at 2 us | 0.414 us |

The estimate takes each gate with its source and drain held and lies 10 % under the run's tail. A
unit's cascode holds 5.608 fC of gate charge when the unit is off and 4.229 fC when it is on, so
switching the 117-unit component moves 161 fC, which alone would move VBC by 74 mV. In sample 1 code
127 takes 126 units, the 117-unit component among them, and code 128 turns them off and 129 other
units on, so the two charges nearly cancel. The printed time into 0.1 LSB, 0.738 us, follows from
the tail. The error decays from 0.60 LSB at the edge, extrapolated back from 1 us with 0.414 us, and
reaches 0.1 LSB at 0.414 us x ln(6.0) = 0.74 us.

The same check on sample 1 at the other corners:

| corner | C / g | the run's tail |
|---|---|---|
| tt, 85 C | 0.364 us | 0.396 us |
| ss, -40 C | 0.711 us | 0.735 us |
| ss, 85 C | 0.376 us | 0.402 us |
| ff, -40 C | 0.317 us | 0.368 us |

At ss and -40 C the conductance on VBC falls to 3.03 uS and the time constant nearly doubles,
which is why the full-scale rise settles slowest there.

The check fails when the tail lies more than 25 % above or below C / g, and its message gives
both time constants. Because the estimate holds each gate with its source and drain still, every
recorded tail lies above it, from 3 % at ss and -40 C to 16 % at ff and -40 C. The bound leaves
room for the corners and samples that the table does not cover, while an estimate that is wrong
by a factor of 2 either way fails.

## Time step and hold

Both choices were checked once on sample 1 with the deck's tran line changed. A maximum time step
of 5 ns changed no settling time by more than 3.1 % at ss and -40 C, and by more than 2.7 % at tt
and -40 C. The 20 ns step takes about a third of the time points. A hold of 12 us in place of
6 us changed no time by more than 0.4 %, except the fall from 255 to 0 into 0.1 LSB at ss and
-40 C, 0.165 us against 0.169 us, where VBC's slow return moves the final level by a few
thousandths of an LSB.

## Run time

One run takes 20.0 s on an idle core at tt and -40 C and 20.3 s at ss and -40 C, with about
1,770 time points. The twelve runs of the settling rows cost 4.0 core-minutes in a sign-off, and
`signoff sim` ran them, with the extraction, in 67 s on four cores.

## What is open

| item | state |
|---|---|
| output node | IOUT is held by an ideal source, so the bench leaves out the settling of your load; a load's own pole adds to these times |
| samples | the rows run two samples at each point, and the middle step differs widely between samples |
