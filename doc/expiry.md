# rs_idac8 table expiry bench

The block's calibration table is made at one temperature and then used at others. Unit mismatch
in sky130 shrinks as the die warms, so each component's error drifts, and a table that picked
the best assembly for every code at one temperature no longer does at another. The expiry bench
measures how far the temperature may move before the calibrated |DNL| passes 0.5 LSB, and you
use its result to decide when to recalibrate.

## Recalibration

Recalibrate the block whenever its temperature has moved by more than 12.5 C since the table was
made. Within 12.5 C every table of the 120 samples below kept its largest |DNL| at 0.28 LSB or
less. Within 25 C, 117 of the 120 samples held 0.5 LSB, and three reached 0.505 LSB to
0.513 LSB: sample 17 at tt and ff and sample 38 at ss. The table_expiry row holds the 25 C
figure at every sign-off, and it is listed as unmet in signoff/pending until a calibration that
allows for the drift of the component errors brings those samples back under 0.5 LSB.

## The bench

benches/expiry.sp holds the extracted block with IOUT at 0.6 V, the same supply and IREF source
as the lin bench, and SEL lines driven from one swept source, Vstate. One dc sweep steps Vstate
through 16 states at each of 11 temperatures. State 0 turns every component off and state k + 1
turns on component k alone, so the sweep measures the 15 component currents at -40 C to 85 C in
steps of 12.5 C. The post script `tclsh bin/rsdac expiry-figures -within 25` then calibrates at
each temperature with the least-DNL criterion and 4 candidates, as the block's 8-bit table is
made, and predicts the largest |DNL| of that table at every temperature from the components
measured there. It writes the 11 x 11 matrix to expiry_matrix.txt in the run's folder, one row
for each temperature where a table was made.

The sweep sets the temperature itself, so the corner's own temperature takes no part in a run.
Each run is one mismatch sample with the seed of the lin bench's sample of the same number. The
sign-off runs the bench on 40 samples at each of tt, ss and ff on every landing.

The post script refuses a states file that does not hold all 11 temperatures from -40 C to 85 C,
each with its 16 states in order. A nested dc sweep that fails at one temperature leaves the
whole blocks before it, and such a file would otherwise give the figures of a shorter sweep.

| figure | row | definition |
|---|---|---|
| dnl_within_lsb | table_expiry, at most 0.5 LSB | the largest \|DNL\| of any table used at most 25 C from where it was made |
| hold_c | table_hold, printed, at least 25 C | the largest change of temperature up to which every table of the sample keeps 0.5 LSB, or 125 C when none fails |
| dnl_far_lsb | table_far, printed, at most 2 LSB | the largest \|DNL\| of the table made at -40 C and used at 85 C, or the reverse |
| dnl_fresh_lsb | none | the largest \|DNL\| of a table at its own temperature |

The two printed rows carry a bound only so that signoff headlines their worst run, and they
gate nothing. table_hold's bound is the recalibration interval above, and table_far's is 2 LSB,
against the 7 LSB of the block without calibration.

DNL is taken over the central 95 % of codes with the end-point LSB, as on the lin bench. A
code's level is predicted as the sum of its assembly's component currents, which the lin bench's
superposition row holds within 0.0148 LSB of the swept levels at -40 C and 85 C.

## Results

The results come from the clean-clone CI run of commit 43b344f, `signoff run
signoff/rs_idac8.toml`, 40 samples at each of tt, ss and ff on the block with its antenna
diodes. The table below was made from its run folders with `tclsh benches/expiry_table.tcl
build/signoff/rs_idac8/spec/expiry`. A sample counts in the last column when any of its tables
passes 0.5 LSB at that change.

| change of temperature | largest \|DNL\| | where, made and used | samples past 0.5 LSB |
|---|---|---|---|
| 0.0 C | 0.2511 LSB | ss sample 38, -2.5 C to -2.5 C | 0 of 120 |
| 12.5 C | 0.2802 LSB | tt sample 38, -27.5 C to -40.0 C | 0 of 120 |
| 25.0 C | 0.5134 LSB | tt sample 17, -15.0 C to -40.0 C | 3 of 120 |
| 37.5 C | 0.7199 LSB | ss sample 38, -40.0 C to -2.5 C | 23 of 120 |
| 50.0 C | 0.9813 LSB | ff sample 38, 10.0 C to -40.0 C | 35 of 120 |
| 62.5 C | 1.0994 LSB | ss sample 38, -40.0 C to 22.5 C | 65 of 120 |
| 75.0 C | 1.2714 LSB | ss sample 38, -40.0 C to 35.0 C | 79 of 120 |
| 87.5 C | 1.4542 LSB | ff sample 17, 47.5 C to -40.0 C | 85 of 120 |
| 100.0 C | 1.5921 LSB | ss sample 38, -40.0 C to 60.0 C | 93 of 120 |
| 112.5 C | 1.7432 LSB | ss sample 38, -40.0 C to 72.5 C | 101 of 120 |
| 125.0 C | 1.8894 LSB | ss sample 38, -40.0 C to 85.0 C | 106 of 120 |

| row | limit | result |
|---|---|---|
| table_expiry | at most 0.5 LSB, every sample | missed, 0.513 LSB at worst, tt sample 17, 3 samples past the limit (signoff/pending) |
| table_hold | printed, at least 25 C | 12.5 C to 125 C, 12.5 C for the same 3 samples and 25 C for 20 |
| table_far | printed, at most 2 LSB | 0.28 LSB to 1.89 LSB |

The error grows almost linearly with the change, and it is largest where a table made warm is
used cold, since mismatch grows as the die cools. The worst steps are those where the table
switches a large component, such as codes 119 to 120 in tt sample 17, so that step carries the
difference of the components' drifts. Before its antenna diodes the block drew other mismatch
for the same seeds, and there the worst table within 25 C reached 0.409 LSB.

## Crossings

The expiry bench sweeps the temperature itself, so its crossings are the corners at the ends of
the supply range. It ran once on the 40 samples, on the design at 43b344f: ss on its own supply,
1.14 V, ff on 1.14 V, and tt on 1.14 V and 1.26 V. The commands were

    signoff sim signoff/rs_idac8.toml expiry --corner ss --at vdd=1.14 --samples 40 -j 3
    signoff sim signoff/rs_idac8.toml expiry --corner ff --at vdd=1.14 --samples 40 -j 3
    signoff sim signoff/rs_idac8.toml expiry --corner tt --at vdd=1.14,1.26 --samples 40 -j 3

| crossing | table_expiry, worst (sample, made and used) | samples past 0.5 LSB | table_hold, least (samples at it) | table_far, worst (sample) |
|---|---|---|---|---|
| ss, 1.14 V | 0.5048 LSB (38, -40 C to -15 C) | 1 of 40 | 12.5 C (sample 38) | 1.889 LSB (38) |
| ff, 1.14 V | 0.4971 LSB (38, -15 C to -40 C) | 0 of 40 | 25 C (6 samples) | 1.883 LSB (38) |
| tt, 1.14 V | 0.4972 LSB (38, -40 C to -15 C) | 0 of 40 | 25 C (6 samples) | 1.894 LSB (38) |
| tt, 1.26 V | 0.4832 LSB (17, -40 C to -15 C) | 0 of 40 | 25 C (7 samples) | 1.858 LSB (17) |

table_expiry fails at ss on 1.14 V, which is the ss corner's own supply, so the sign-off's ss row
sees the same sample: sample 38's table made at -40 C passes 0.5 LSB at -15 C, and its table_hold
falls to 12.5 C. The row is kept as it is and stays on the pending list. table_far stays under its 2
LSB bound at every crossing. The runs took 192 s, 173 s and 369 s on three cores while other work
shared the machine.

## Cross-checks

benches/expiry_check.tcl takes one run's folder, a temperature where the table is made and one
where it is used. It calibrates as the post script does, writes operating points of the same
extracted block at the same sample and the second temperature, with the SEL lines held by
sources, and compares them with the sweep. You run it with

    tclsh benches/expiry_check.tcl build/signoff/rs_idac8.sim.expiry/spec/expiry/tt_sample_36 -15 -40

| sample | table | check | sweep and prediction | operating points |
|---|---|---|---|---|
| tt sample 36 | made at -15 C, used at -40 C | the 15 component currents | | within 0.0001 LSB |
| tt sample 36 | made at -15 C, used at -40 C | \|DNL\| at codes 127 and 128 | 0.4091 LSB | 0.4091 LSB |
| ss sample 28 | made at 85 C, used at -40 C | the 15 component currents | | within 0.0001 LSB |
| ss sample 28 | made at 85 C, used at -40 C | \|DNL\| at codes 126 and 127 | 1.5013 LSB | 1.5013 LSB |
| tt sample 17, block with antenna diodes | made at -15 C, used at -40 C | the 15 component currents | | within 0.0000 LSB |
| tt sample 17, block with antenna diodes | made at -15 C, used at -40 C | \|DNL\| at codes 119 and 120 | 0.5134 LSB | 0.5134 LSB |

The operating points are separate runs at a fixed temperature, so they also confirm that a
temperature set by the sweep gives the same currents as one set by the deck.

On the block before its antenna diodes, the components at -40 C and 85 C also matched those
that the lin bench then measured by transient at the same samples. They agreed within
0.0001 LSB at tt samples 1 and 36 at both temperatures, and within 0.0060 LSB at ss sample 24
at -40 C, where that bench's settling left the 117-unit component slightly low. The two benches
therefore draw the same mismatch for the same sample. The lin bench now measures its
components by a dc sweep of the same states.

## Run time

The deck holds one event-driven node, a digital pull-down on a net of its own, because ngspice
then solves each point of the sweep from the one before and only the first point of each
temperature afresh. Without one, under the HSPICE compatibility that signoff sets, all 176
points start afresh with gmin stepping. A point solved from its neighbour stops up to
0.0016 LSB from the exact current at the default reltol, so the sweep runs at 1e-5.
`option noopiter` skips the direct Newton attempt at each fresh point.

On an idle core a run took 34.0 s before these settings and takes 12.6 s now, from `signoff sim
signoff/rs_idac8.toml expiry --corner tt --samples 2 -j 1` on an otherwise idle machine, 25.1 s
for both runs with their post scripts. Both decks ran on the extracted netlist, header and sample
of one signoff run (tt, sample 1, on the block before its antenna diodes). The 11 x 11 matrices
agree within 0.000001 LSB, and the printed figures are dnl_within_lsb 0.119891 LSB, dnl_far_lsb
0.542062 and 0.542063 LSB, and hold_c 112.5 C in both. On the block with its antenna diodes, the
earlier deck ran under `signoff sim` at ss, samples 1 and 2, and its matrices agree with those of
the CI run above within 0.000003 LSB.

## What is open

| item | state |
|---|---|
| table_expiry | 3 of 120 samples pass 0.5 LSB within 25 C, so you recalibrate after 12.5 C (signoff/pending) |
