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
as the lin bench, and SEL lines driven from one swept source, Vstate. One dc sweep steps the
temperature from 85 C down to -40 C in steps of 12.5 C at each of 16 states of Vstate. State 0
turns every component off and state k + 1 turns on component k alone, so the sweep measures the
15 component currents at 11 temperatures. The deck then writes the 176 points to
expiry_states.txt in the order of temperature, each temperature's 16 states in one block,
rising from -40 C. The post script `tclsh bin/rsdac expiry-figures -within 25` calibrates at
each temperature with the least-DNL criterion and 4 candidates, as the block's 8-bit table is
made, and predicts the largest |DNL| of that table at every temperature from the components
measured there. It writes the 11 x 11 matrix to expiry_matrix.txt in the run's folder, one row
for each temperature where a table was made.

The sweep sets the temperature itself, so the corner's own temperature takes no part in a run.
Each run is one mismatch sample with the seed of the lin bench's sample of the same number. The
sign-off runs the bench on 40 samples at each of tt, ss and ff on every landing.

A sweep that stops before its last point writes no states file, and the post script refuses a
run without one. The post script also refuses a states file that does not hold all 11
temperatures from -40 C to 85 C, each with its 16 states in order, so that a file of a shorter
sweep cannot give figures. The deck writes the state and the temperature of each line from the
sweep itself, so a line put in the wrong place is refused as well.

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
superposition row holds within 0.00067 LSB of the swept levels at -40 C and 85 C in the clean-clone
CI run of commit 9a223e5.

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

## Tables that hold over temperature

rsdac makes three kinds of 8-bit table, and each holds 0.5 LSB over a different change of
temperature. The least-DNL table above is made from the components measured at one temperature.
The drift-aware table is made from the same measurement but allows for the drift of the component
errors, and the band table is made from three measurements across a band of 50 C.

| table | command | recalibrate |
|---|---|---|
| least-DNL | `rsdac calibrate -criterion dnl -components C -out T` | after 12.5 C |
| drift-aware | `rsdac calibrate -criterion drift -window 25 -temperature T0 -components C -out T` | after 25 C |
| band | `rsdac calibrate -criterion band -temperature "T1 T2 T3" -components "C1 C2 C3" -out T` | when the die leaves the band from T1 to T3 |

Both new criteria make the N0-bit table only and weigh `-candidates` assemblies a code at each
point, 4 unless you give another count. The command prints the largest |DNL| that the table is
predicted to reach over its points, and the stamp records it with the points and the measurements.

### The drift-aware table

In weak inversion a unit's relative error is its threshold offset over n UT, so a component's
deviation from its nominal weight scales with the unit mismatch sigma_m. rsdac fits sigma_m of the
unit's W/L at -40 C, 27 C and 85 C from the Pelgrom data of the unit sizing guide (section The
fit), which gives 17.73 %, 15.95 % and 14.44 %, and joins the three by straight lines. The scale
therefore never comes from the samples that the tables are judged on. `-sizing` names other
Pelgrom data, and rsdac refuses a file that is missing or garbled or that lacks a temperature.

The table is predicted at T0 and at every point 12.5 C apart within the window. Each
component's deviation is scaled by sigma_m at the point over sigma_m at T0. The points stop at
-40 C and 85 C, so a table made at -40 C with a window of 25 C covers -40 C to -15 C. rsdac refuses
a T0 outside -40 C to 85 C and a window that is not a whole number of 12.5 C steps.

At each point rsdac takes each code's nearest assemblies as the dnl criterion does, half at or
below the target and half above. It joins them over the points and keeps those within 1 LSB of
the target at every point. A code where none is that near would keep the one whose farthest
point is nearest, which happened at no code of the 120 samples below. rsdac then chooses, by the
dnl criterion's dynamic programme, the sequence whose largest |DNL| at any point of the window is
least. Every predicted level is affine in sigma_m, so a step's DNL moves monotonically between the
window's coldest and hottest points, and rsdac weighs those two points alone. The numpy check in
tests/check weighs all five points on two of the runs below and finds the same tables.

### The band table

You measure the components at the ends and middle of the band, for example at -40 C, -15 C and
10 C, and give the three files and temperatures in rising order. rsdac fits a quadratic in
temperature through each component's three weights and makes the same choice over the band's
five points, 12.5 C apart, with every point weighed.

### Figures on the expiry runs

The figures come from `::rsdac::drift::expiry_figures`, run on the states of each of the 120
expiry runs of the clean-clone CI run of commit 9a223e5, 40 samples at each of tt, ss and ff. It
makes the drift-aware table at each of the 11 temperatures with a window of 25 C and uses it at
every temperature. It also makes the table of each of the seven 50 C bands on the sweep, from
-40 C to 10 C up to 35 C to 85 C, from the three measured temperatures, and judges it on the
components measured at its five points. The post script does not print these figures yet.

| table | judged over | largest \|DNL\| | where, made and used | samples past 0.5 LSB |
|---|---|---|---|---|
| least-DNL (the post script's) | 25 C either side | 0.5134 LSB | tt sample 17, -15 C to -40 C | 3 of 120 |
| drift-aware | 12.5 C either side | 0.2868 LSB | ss sample 38, -27.5 C to -40 C | 0 of 120 |
| drift-aware | 25 C either side | 0.3576 LSB | tt sample 6, -15 C to -40 C | 0 of 120 |
| drift-aware | 37.5 C either side | 0.5200 LSB | tt sample 6, -2.5 C to -40 C | 8 of 120 |
| band | its five points, every band | 0.3323 LSB | tt sample 38, band -40 C to 10 C, at -40 C | 0 of 120 |

The worst figures at ss and ff were 0.3567 LSB and 0.3476 LSB for the drift-aware table within
25 C, and 0.3264 LSB and 0.3168 LSB for the bands. Every drift-aware table of every sample keeps
0.5 LSB up to a change of at least 25 C, and 59 samples keep it over the whole sweep. The table
made at -40 C and used at 85 C, or the reverse, reaches 0.20 LSB to 1.41 LSB.

### Cost of the choice

The union of candidates holds up to 20 assemblies at a code where the dnl criterion weighs 4,
and the choice's cost grows about as the fourth power of that count. On an idle core, the
drift-aware table of tt sample 17 made at -15 C took 3.0 s and its band table from -40 C to 10 C
took 4.2 s, against 0.2 s for a least-DNL table. All 18 tables of that run took 56 s, and those
of ff sample 40, the slowest run, took 132 s. The 120 runs took 6,117 s in all, 51 s a run on
average, on two cores that other work shared.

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
then solves each point of the sweep from the one before and only the first point of each state
afresh. Without one, under the HSPICE compatibility that signoff sets, all 176 points start
afresh with gmin stepping. A point solved from its neighbour stops up to 0.0016 LSB from the
exact current at the default reltol, so the sweep runs at 1e-5. `option noopiter` skips the
direct Newton attempt at each fresh point.

The order of the sweep sets its cost. In tt sample 1 a fresh point took 46 Newton iterations at
85 C and 62 at -40 C, a step of 12.5 C within one state about 4, and a switch from one component
to the next at one temperature 15. The earlier deck swept the states inside each temperature, 11
fresh points and 165 switches. The present deck sweeps the temperature inside each state from
85 C down, 16 fresh points and 160 steps of temperature, and it sets the kit's models to a new
temperature at every point instead of 11 times. In ss sample 24 and ff sample 3 the present
deck's first two steps of temperature do not converge from their neighbours and start afresh, 18
fresh points in all.

| sample | Newton iterations, earlier deck | present deck |
|---|---|---|
| tt sample 1 | 3,114 | 1,446 |
| ss sample 24 | 3,248 | 1,747 |
| ff sample 3 | 3,354 | 1,716 |

The post script took about 2.2 s, most of it in calibrating the 11 tables. It now takes about
0.9 s, because the search's subset sums grow their list in place, where concat turned the list
into a string that the sort had to read back, and the least-DNL search finds its candidates'
places once instead of for every pair of end candidates. The tables are the same: 233
calibrations of these samples' components and of drawn sets, and 756 more at 3 to 9 bits with
1 to 8 candidates, came out identical before and after the change.

### The present run against the earlier one

The present deck ran in copies of the run folders of the clean-clone CI run of commit 9a223e5,
with the same extracted netlist, header and sample and signoff's start-up file, and the earlier
figures are those of the CI run. You run the deck in a copy, COPY, and then the post script from
the clone's root:

    cd COPY && taskset -c 6 ngspice -b run.sp
    SIGNOFF_DIR=COPY taskset -c 6 tclsh bin/rsdac expiry-figures -within 25

| sample | component currents | 11 x 11 matrix | dnl_within_lsb, earlier and present | dnl_far_lsb | hold_c |
|---|---|---|---|---|---|
| tt sample 1 | within 0.000002 LSB | within 0.000001 LSB | 0.156257, 0.156257 | 0.549772, 0.549773 | 112.5 C in both |
| ss sample 24 | within 0.000002 LSB | within 0.000002 LSB | 0.362914, 0.362915 | 1.27577 in both | 37.5 C in both |
| ff sample 3 | within 0.000004 LSB | within 0.000001 LSB | 0.287740, 0.287741 | 1.10057 in both | 37.5 C in both |

`signoff sim signoff/rs_idac8.toml expiry --corner tt --samples 2 -j 1` also ran the present
deck and post script under signoff, and its matrices of tt samples 1 and 2 agree with the CI
run's within 0.000001 LSB.

Each of 13 rounds timed, back to back on core 6 (`taskset -c 6`), a dc run, the present expiry
run of tt sample 1 with its post script, a dc run, the earlier run with its post script and a dc
run. The dc run is the reference of .ci/run, `ngspice -b run.sp` in the folder
tt_temp_-40.0_sample_1 of `signoff sim signoff/rs_idac8.toml dc --corner tt --samples 2 --at
temp=-40 -j 1`. An expiry run counts in dc runs against the mean of the two dc runs beside it.
The machine's one-minute load average was 0.0 to 8.8, from other work on the other cores, and the
times scatter by half from round to round.

| run | median time | median in dc runs | range in dc runs |
|---|---|---|---|
| dc run | 3.2 s | 1 | |
| earlier expiry run and post script | 16.8 s | 5.0 | 3.8 to 6.0 |
| present expiry run and post script | 10.3 s | 3.2 | 2.1 to 3.4 |

Counted in instructions under valgrind's callgrind, which the other work does not disturb, the
dc run took 16.5 billion, the earlier deck 59.9 billion (3.6 dc runs) and the present deck 38.4
billion (2.3 dc runs), each without its post script.

The run stays above the aim of two dc runs for an expiry run. Reading the deck, the kit's models
and the block takes about 3 s in either bench, nearly a whole dc run, and ngspice's own clock
gives the present sweep about 5 s against 9 s to 11 s for the earlier one. A nested dc sweep
starts the first point of every outer step afresh, so either order needs at least 11 fresh
points, and the present deck's 16 take about half of its iterations. Larger gmin steps
(`option gminfactor` of 20 to 50) shortened the sweep in one sample and lengthened it in
another, from 1,256 to 3,395 iterations over the three samples, so the deck keeps ngspice's
default.

## What is open

| item | state |
|---|---|
| table_expiry | 3 of 120 samples pass 0.5 LSB within 25 C, so you recalibrate after 12.5 C (signoff/pending) |
| run time | an expiry run and its post script take about 3.2 dc runs, where the aim is 2 (Run time) |
