# rs_idac8 lin bench

The lin bench runs the block's calibration chain in one ngspice run per mismatch sample, on the
extracted block. It measures the 15 component currents, calibrates from them with rsdac, loads
the calibrated code table into a Verilog ROM that drives the switches through d_cosim, and
sweeps the codes that matter. A post script turns the run into the figures that the dnl_cal, h8,
h10, dnl_uncal and superposition rows judge.

## The chain

| step | what runs | files in the run's folder |
|---|---|---|
| start | `shell tclsh $ROOT/bin/rsdac lin-start` removes any table, sequence and stamp and writes the clock of phase 2 | lin_clock.txt |
| phase 1 | `dc Vstate 0 15 1` with IOUT held at 0.6 V; state 0 turns every component off and state k + 1 turns on component k alone | lin_states.txt |
| calibrate | `shell tclsh $ROOT/bin/rsdac lin-calibrate -states lin_states.txt -criterion dnl` | lin_components.txt, lin_table.hex, lin_table.stamp, lin_sequence.hex |
| phase 2 | `tran` from 0 to 57 us; LOAD rises at 10 ns, the table reads both files, and each clock edge steps the sweep | |
| figures | `wrdata lin_wave.txt i(vout)`; signoff's post script `tclsh bin/rsdac lin-figures` reads the folder | |

The SEL lines of the block are driven by one behavioural source each. While Vstate sweeps from
0 to 15, the source of line k is high in state k + 1 alone. At the source's own value of -1,
which phase 2 keeps, each line follows the code table's output. The clock and LOAD come from a
digital source that reads lin_clock.txt, so they set no analog breakpoints.

rtl/rs_code_table.v is a ROM of 1024 words of 15 bits, bit k driving SEL[k]. On a rising LOAD it
marks every word empty and reads lin_table.hex and lin_sequence.hex from the run's folder with
$readmemh, and it stops the simulation with $fatal if a table word is left unset or the sequence
is empty or names a code past 1023. It cannot tell a short line such as 7f from a whole word,
since $readmemh reads both, so the post script, which reads four hex digits a word, refuses
that. Each rising clock edge steps to the next code of the sequence, and the last code holds.
`make` builds it into build/rtl/rs_code_table.so with ngspice's vlnggen script and Verilator.
d_cosim takes the first net of a vector as its most significant bit, so the deck lists SEL[14]
first.

ngspice ignores the exit code of its shell command, so lin-start and lin-calibrate delete the
table, the sequence and any stamp before they write. If calibration fails, the ROM finds no table
at LOAD and stops the run. lin-figures refuses a missing or garbled state file, table, sequence
or waveform, a table whose MD5 differs from its stamp's, a stamp whose currents differ from those
that the state file gives, a sequence that the sweep rule does not give, a clock whose rising
edges do not fall at the end of every hold, and a kept sample on ringing. Any refusal is an error
of the post script, and signoff fails the run.

## Timing and sampling

Phase 2 holds each swept code for 4 us and samples the output current at the end of the hold,
at the clock edge that steps the table to the next code. The table's SEL edges take 100 ns.
The hold comes from the settling guide's results. Its slowest step, the full-scale rise at ss
and -40 C, reaches 0.1 LSB 1.65 us after the clock edge, and from there the output decays with
VBC's time constant of 0.735 us. Three time constants more, rounded up, give 4 us, which leaves
that step about 0.004 LSB from its final level. In the 29 runs of the section on the shorter
hold, no swept code moved by more than 0.0038 LSB against a hold of 6 us.

A run folder keeps the clock that stepped its table, and the post script refuses a clock whose
rising edges lie elsewhere than at the end of each hold. A folder left by a bench with another
hold, such as the runs of `make mc200` before the hold changed, is refused rather than sampled in
the middle of its codes.

| figure | how it is sampled |
|---|---|
| component k | the current of state k + 1 less the current of state 0, so the off switches' leakage cancels |
| a swept code | the current at the end of its hold in phase 2 |

The transient runs with Gear integration. Under the trapezoidal rule, i(vout) rang at every time
point once the clock no longer forced a point inside each hold: the same three runs refused
under the ringing guard with steps of 4.7 LSB to 6.7 LSB between the last points before a
sample. The guard refuses a kept sample whose last four points alternate in sign by more than
0.005 LSB at every step.

The dc sweep of phase 1 runs at a reltol of 1e-5 and the transient at the default of 1e-3. A
sweep point solved from its neighbour stopped up to 0.0010 LSB from the exact component current
at the default, against 0.000003 LSB at 1e-5. Fresh operating points with gmin stepping, as the
cross-check solves them, agree with the exact currents to 0.00001 LSB.

## The sweep rule

The whole sweep of 256 codes would cost far more than a run may take, so phase 2 sweeps a fixed
rule of codes chosen from the components that phase 1 measured. It takes the two end codes of
the central 95 %, 6 and 249, which set the measured LSB, and the 6 pairs of neighbouring codes
with the largest predicted \|DNL\|, in rising order, 14 codes at most. The post script works the
rule out again from the stamped components and the table, and refuses a sequence that differs.

| figure | definition |
|---|---|
| dnl_cal_lsb | the larger of the largest \|DNL\| measured at the swept pairs, with the LSB of the measured end codes, and the largest \|DNL\| predicted over every central code from the measured components and the 8-bit table |
| h8_bits | H(8, 0.95), normalised, of the 8-bit table's predicted references |
| h10_bits | H(10, 0.95) of the 10-bit nearest table's predicted references, which the post script makes |
| dnl_uncal_lsb | the largest \|DNL\| of the assemblies that are best for the nominal weights, predicted from the measured components |
| superposition_lsb | the largest difference between a swept current and its prediction, the sum of its components plus the offset that makes the low end code agree, in predicted end-point LSB |

h8, h10 and dnl_uncal come from the measured components by superposition, and the
superposition row, at most 0.05 LSB, holds the prediction to the swept currents.

## Results

The table comes from the clean-clone CI run of commit 43b344f, `signoff run
signoff/rs_idac8.toml` on 40 samples at each corner and temperature. The worst figure of each row
is taken from that run's spec/values.csv.

| corner | dnl_cal, worst (sample) | dnl_cal, mean | h8, mean of 40 | h10, mean of 40 | dnl_uncal, worst | superposition, worst (sample) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.1735 (38) | 0.0287 | 7.9226 | 9.9147 | 7.65 | 0.0000 (16) |
| tt, 85 C | 0.1425 (38) | 0.0322 | 7.9227 | 9.9136 | 6.17 | 0.0000 (3) |
| ss, -40 C | 0.2009 (38) | 0.0299 | 7.9226 | 9.9138 | 7.47 | 0.0007 (31) |
| ss, 85 C | 0.1394 (38) | 0.0323 | 7.9225 | 9.9132 | 6.04 | 0.0000 (1) |
| ff, -40 C | 0.1553 (38) | 0.0283 | 7.9227 | 9.9154 | 7.77 | 0.0000 (16) |
| ff, 85 C | 0.1449 (38) | 0.0316 | 7.9226 | 9.9136 | 6.27 | 0.0000 (29) |

| row | limit | result |
|---|---|---|
| dnl_cal | at most 0.5 LSB, every sample | met, 0.201 LSB at worst, sample 38 at ss and -40 C |
| dnl_cal_first | at most 0.5 LSB, first 2 samples at tt and -40 C | met, 0.054 LSB at worst |
| h8 | at least 7.7 bits, mean of 40 | met, 7.9225 bits at least |
| h10 (stretch) | at least 9.5 bits, mean of 40 | met, 9.913 bits at least |
| dnl_uncal (stretch) | printed | 0.59 LSB to 7.77 LSB |
| superposition (own) | at most 0.05 LSB, every sample | met, 0.0007 LSB at worst, sample 31 at ss and -40 C |

Without calibration, each code taking the assembly that is best for the nominal weights, the
block's \|DNL\| reaches 7.8 LSB, because the UN set's base array holds 15, 30, 59 and 117 rather
than powers of two. Calibration brings every sample under 0.21 LSB. The samples differ from those
of the lin guide's earlier results, because the extraction of the block with its antenna diodes
numbers the devices differently and so draws other mismatch for the same seed.

## Crossings

The lin bench ran once at the crossings that the ranges of supply and temperature allow, on the
40 samples, on the design at 43b344f. ss runs at -40 C on its own supply, 1.14 V, ff at 85 C on
1.14 V, and tt at -40 C and 85 C on both ends of the supply. The commands were

    signoff sim signoff/rs_idac8.toml lin --corner ss --at temp=-40 --at vdd=1.14 --samples 40 -j 3
    signoff sim signoff/rs_idac8.toml lin --corner ff --at temp=85 --at vdd=1.14 --samples 40 -j 3
    signoff sim signoff/rs_idac8.toml lin --corner tt --at temp=-40,85 --at vdd=1.14,1.26 --samples 40 -j 3

Every row held at every crossing.

| crossing | dnl_cal, worst (sample) | h8, mean of 40 | h10, mean of 40 | superposition, worst (sample) |
|---|---|---|---|---|
| ss, -40 C, 1.14 V | 0.2009 (38) | 7.9226 | 9.9138 | 0.00067 (31) |
| ff, 85 C, 1.14 V | 0.1449 (38) | 7.9226 | 9.9135 | 0.00002 (3) |
| tt, -40 C, 1.14 V | 0.1775 (38) | 7.9226 | 9.9146 | 0.00008 (31) |
| tt, -40 C, 1.26 V | 0.1727 (38) | 7.9227 | 9.9147 | 0.00001 (5) |
| tt, 85 C, 1.14 V | 0.1425 (38) | 7.9227 | 9.9136 | 0.00001 (6) |
| tt, 85 C, 1.26 V | 0.1425 (38) | 7.9227 | 9.9136 | 0.00001 (6) |

The ss crossing is the ss corner's own point at -40 C, and it repeats the results above. The two
tt rows at 85 C agree to the digits shown, because the supply moves the components by less than
0.0001 LSB there. A run of the first two samples at both supplies shows the step, `signoff sim
signoff/rs_idac8.toml lin --corner tt --at temp=85 --at vdd=1.14,1.26 --samples 2` on a clean
clone of commit 9a223e5. It gave dnl_cal of 0.04859 LSB at 1.14 V and 0.04852 LSB at 1.26 V on
sample 1.

The 160 tt runs took 1,147 s on three cores while other work shared the machine, and the ss and
ff crossings 439 s and 299 s.

## Cross-checks

benches/lin_check.tcl takes one finished run's folder, writes operating points of the same
extracted block at the same sample with the SEL lines held by sources, and compares them with
what the run measured. You run it with

    tclsh benches/lin_check.tcl build/signoff/rs_idac8/spec/lin/ss_temp_-40_sample_24

after `signoff run signoff/rs_idac8.toml`.

On two samples of the run above:

| sample | check | lin bench | operating points |
|---|---|---|---|
| tt, -40 C, sample 1 | the 15 component currents | | within 0.0000 LSB |
| tt, -40 C, sample 1 | \|DNL\| at the worst swept pair, codes 211 and 212 | 0.0541 LSB | 0.0541 LSB |
| ss, -40 C, sample 38 | the 15 component currents | | within 0.0000 LSB |
| ss, -40 C, sample 38 | \|DNL\| at the worst swept pair, codes 70 and 71 | 0.2009 LSB | 0.2009 LSB |

The operating points with one SEL line high are the dc bench's operating point at one component,
so the component rows compare the lin bench's components with the dc bench at the same sample.

## The bench before and after

The bench measured its components by transient until this guide's commit, with the start-up
table stepping codes 0 to 15 through d_cosim, and named every code twice at a clock of 2 us.
Both benches ran on the same extracted netlist, sample and settings: the earlier deck under
`signoff sim signoff/rs_idac8.toml lin` at commit c863355, and the present deck by ngspice on
those runs' folders, the extracted netlist and the header that signoff wrote.

| sample | figure | earlier bench | present bench | difference |
|---|---|---|---|---|
| tt, -40 C, sample 1 | dnl_cal | 0.00919 LSB | 0.00919 LSB | 0.00000 LSB |
| tt, -40 C, sample 1 | superposition | 0.00008 LSB | 0.00001 LSB | 0.00008 LSB |
| tt, -40 C, sample 1 | h8, h10 | 7.92329, 9.92208 bit | 7.92330, 9.92208 bit | 0.00001, 0.00000 bit |
| tt, -40 C, sample 1 | components, largest difference | | | 0.00006 LSB |
| ss, -40 C, sample 24 | dnl_cal | 0.03467 LSB | 0.03205 LSB | 0.00262 LSB |
| ss, -40 C, sample 24 | superposition | 0.01482 LSB | 0.00008 LSB | 0.01474 LSB |
| ss, -40 C, sample 24 | h8, h10 | 7.92249, 9.91233 bit | 7.92248, 9.91231 bit | 0.00001, 0.00002 bit |
| ss, -40 C, sample 24 | components, largest difference | | | 0.00601 LSB, the 117-unit component |
| tt, 85 C, sample 3 | dnl_cal | 0.15026 LSB | 0.15026 LSB | 0.00000 LSB |
| tt, 85 C, sample 3 | superposition | 0.00014 LSB | 0.00001 LSB | 0.00013 LSB |
| tt, 85 C, sample 3 | h8, h10 | 7.88202, 9.70664 bit | 7.88199, 9.70655 bit | 0.00003, 0.00009 bit |
| tt, 85 C, sample 3 | components, largest difference | | | 0.00006 LSB |

At ss, -40 C, sample 24 the earlier bench's transient left the 117-unit component 0.0060 LSB
low and a swept code unsettled, which the earlier cross-check had found. The present bench's
components agree with fresh operating points within 0.0000 LSB there, and its swept pair 247,
248 gives 0.0321 LSB against 0.0320 LSB from operating points. The superposition figure of that
sample therefore falls by 0.0147 LSB, more than the 0.01 LSB by which the bench was to agree,
because the earlier figure held the earlier bench's settling error. Every other figure agrees
within 0.0027 LSB and 0.0001 bit.

## The shorter hold

Until commit 9a223e5 phase 2 held each swept code for 6 us and ran to 85 us. It now holds 4 us,
as Timing and sampling explains, and stops at 57 us, 1 us after the last sample of the longest
sweep. The sweep rule itself sets how many codes phase 2 sweeps, the two end codes and 6 pairs,
so the sweep keeps its 14 codes at most.

The figures of the 6 us hold come from the clean-clone CI run of commit 9a223e5, `signoff run
signoff/rs_idac8.toml`, and ngspice repeats them to the last printed digit in copies of those
runs' folders. The figures of the 4 us hold come from a copy of the same clone with the new
bench, on one core:

    signoff sim signoff/rs_idac8.toml lin --corner tt --samples 2 --at temp=-40 -j 1
    signoff sim signoff/rs_idac8.toml lin --corner tt --samples 3 --at temp=85 -j 1
    signoff sim signoff/rs_idac8.toml lin --corner ss --samples 24 --at temp=-40 -j 1

Phase 1 did not change, so the components agree exactly, and so do h8, h10 and dnl_uncal, which
come from the components alone. Each sample swept the same codes under both holds.

| sample | figure | hold of 6 us | hold of 4 us | difference |
|---|---|---|---|---|
| tt, -40 C, sample 1 | dnl_cal | 0.054114 LSB | 0.054164 LSB | 0.000050 LSB |
| tt, -40 C, sample 1 | superposition | 0.000005 LSB | 0.000081 LSB | 0.000076 LSB |
| tt, -40 C, sample 1 | h8, h10 | 7.92246, 9.91580 bit | 7.92246, 9.91580 bit | 0, 0 bit |
| tt, -40 C, sample 1 | components, largest difference | | | 0 LSB |
| ss, -40 C, sample 24 | dnl_cal | 0.011955 LSB | 0.011977 LSB | 0.000022 LSB |
| ss, -40 C, sample 24 | superposition | 0.000008 LSB | 0.000403 LSB | 0.000395 LSB |
| ss, -40 C, sample 24 | h8, h10 | 7.92362, 9.92153 bit | 7.92362, 9.92153 bit | 0, 0 bit |
| ss, -40 C, sample 24 | components, largest difference | | | 0 LSB |
| tt, 85 C, sample 3 | dnl_cal | 0.019981 LSB | 0.019981 LSB | 0.000000 LSB |
| tt, 85 C, sample 3 | superposition | 0.000008 LSB | 0.000189 LSB | 0.000181 LSB |
| tt, 85 C, sample 3 | h8, h10 | 7.92323, 9.91855 bit | 7.92323, 9.91855 bit | 0, 0 bit |
| tt, 85 C, sample 3 | components, largest difference | | | 0 LSB |

The shorter hold leaves each swept code a little further from its final level, so superposition
grows. Over all 29 runs of the three commands, dnl_cal moved by at most 0.0030 LSB (ss, -40 C,
sample 10), superposition by at most 0.0037 LSB (ss, -40 C, sample 11) and a swept code by at
most 0.0038 LSB, within the 0.01 LSB by which the new bench was to agree with the old one.

### Run time against the dc bench

You time a run as the CI budget does, by ngspice in a copy of a sign-off run's folder under
signoff's start-up file, one thread on one core:

    cd COPY && HOME=$ROOT/build/signoff/rs_idac8/spice taskset -c 7 ngspice -b run.sp

The dc run, the lin run of the 6 us hold and the lin run of the 4 us hold, all at tt, -40 C,
sample 1, ran back to back in 28 rounds on core 7. Other work kept the rest of the machine busy,
at a load average of 3 to 10 on its 8 cores, and the same run took up to 90 % longer in one round
than in another, so the table gives medians.

| run | median | fastest | median of each round's ratio to the dc run |
|---|---|---|---|
| dc | 3.61 s | 2.95 s | 1 |
| lin, hold of 6 us | 19.49 s | 14.30 s | 5.3 |
| lin, hold of 4 us | 17.54 s | 13.38 s | 4.7 |

The post script adds 1.1 s to 1.3 s to either lin run. Counted in solver work, which does not
depend on the load, phase 2 takes 5 % to 6 % less:

| sample | hold of 6 us, time points and iterations | hold of 4 us, time points and iterations |
|---|---|---|
| tt, -40 C, sample 1 | 643, 2,203 | 573, 2,065 |
| ss, -40 C, sample 24 | 734, 2,577 | 664, 2,437 |
| tt, 85 C, sample 3 | 704, 2,377 | 634, 2,229 |

The aim was a lin run of at most 1.5 dc runs, and the bench does not reach it. The deck without
phase 2 took 3.99 s beside a dc run of 3.02 s, 1.3 dc runs, since it reads the same deck and block
as the dc run, then solves 16 dc points at a reltol of 1e-5 and runs its two shell steps. Phase 2
would have to fit in the remaining 0.2 dc runs, about 100 of its 2,100 iterations.

Phase 2 costs per code step, not per microsecond of hold. Both ends of a step's 100 ns SEL ramp
are breakpoints. At each, ngspice cuts its time step to between a few picoseconds and a
nanosecond and then at most doubles it from point to point. Of the 46 time points of a code at
tt, -40 C, sample 1, 35 fall in its first 0.3 us under either hold, and the hold's tail takes the
rest in steps of 0.4 us. These changes were tried on that run:

| change | iterations of phase 2 | outcome |
|---|---|---|
| hold of 6 us, 4 us, 3.5 us, 3 us | 2,203, 2,065, 2,008, 2,013 | 4 us taken; 3 us left superposition at ss, -40 C, sample 24 at 0.0023 LSB |
| SEL edges of 2 ns, 20 ns, hold of 3 us | 2,478, 2,323 | more work |
| SEL edges of 300 ns, 1 us, hold of 4 us | 1,986, 1,876 | not taken, since a slower ramp ends later in the hold that the settling times set |
| maximum step of 1 us, hold of 3 us | 1,939 | not taken, since it moved superposition by 0.001 LSB |
| print step of 100 ns, hold of 3 us | 1,979 | too little to matter |
| Gear integration of order 3 or 5, hold of 3 us | 2,016, 2,021 | no gain |

ngspice lowers its truncation error tolerance, trtol, from 7 to 1 when a deck holds XSPICE
devices. Raising it again would ease a tolerance, so it was not tried.

## Faults

| entry | patch | judged by | result |
|---|---|---|---|
| worst_assembly | the nearest search keeps the farther of two assemblies | `make check-calibration` | fails with "DNL above 0.5 LSB" under the nearest criterion |
| worst_assembly_dnl | the candidate search hands the least-DNL choice the smallest and largest subset sums in place of each code's nearest | `make check-calibration` | fails with "DNL above 0.5 LSB" under the dnl criterion, 240.47 LSB on the first committed sample |
| worst_assembly_dnl_lin | the same patch | the row dnl_cal_first, the first 2 samples at tt and -40 C | caught, 240.10 LSB and 240.28 LSB on the 2 samples |
| worst_assembly_lin | the worst_assembly patch | the dnl_cal row, at a release only | a listed miss, every run refused on the first 4 samples at tt and -40 C (signoff/pending) |

The block's 8-bit table is made by the least-DNL choice among each code's four nearest
candidates. The worst_assembly patch reverses the nearest search's ranking, which does not change
that candidate set, so it cannot move dnl_cal. On the first 4 samples at tt and -40 C its
patched copy's post script refused every run, because the 10-bit table and the uncalibrated
assemblies then give falling references, and signoff counts a refusal as no catch. The design
review's DR12 found that a patch which only keeps the worst path among the nearest candidates
leaves dnl_cal inside its limit too, so worst_assembly_dnl hands over the farthest assemblies
instead.

## Run time

One run at tt, -40 C, sample 1 on core 7, timed by ngspice as in The shorter hold, with the
parts taken from time stamps that a copy of the deck printed between its steps. The run of each
hold came from the same round, at a load average of about 6 on the machine's 8 cores.

| part | hold of 6 us | hold of 4 us |
|---|---|---|
| reading the deck, the kit's models and the block | 2.2 s | 2.5 s |
| lin-start | 0.1 s | 0.1 s |
| phase 1, 16 points of the dc sweep | 1.1 s | 0.8 s |
| calibration | 0.3 s | 0.3 s |
| phase 2 | 13.4 s | 10.6 s |
| the whole ngspice run | 17.2 s | 14.3 s |
| the post script | 1.0 s | 1.0 s |

Reading the deck and phase 1 do the same work under both holds, so their times show how much the
load moved a part.

The earlier bench took 27 s to 33 s, of which its 1,033 time points of phase 1 took about 14 s.

## What is open

Of the lin bench, only the release-only fault entry worst_assembly_lin is on the pending list, as
project:fault_worst_assembly_lin (Faults, above). The lin bench recalibrates at its own temperature
in every run. How long a table stays good when the temperature moves is the expiry bench's part, in
the expiry guide. The dnl_uncal row of the specification has no bound, so signoff's report
headlines its first run. The worst of that row is taken from the run's spec/values.csv, in the
results above and in the datasheet.