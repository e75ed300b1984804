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
| phase 2 | `tran` from 0 to 85 us; LOAD rises at 10 ns, the table reads both files, and each clock edge steps the sweep | |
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
that the state file gives, a sequence that the sweep rule does not give, and a kept sample on
ringing. Any refusal is an error of the post script, and signoff fails the run.

## Timing and sampling

Phase 2 holds each swept code for 6 us and samples the output current at the end of the hold,
at the clock edge that steps the table to the next code. The table's SEL edges take 100 ns.
After the 117-unit component switches, VBC recovers slowest at ss and -40 C. There, a hold of
4 us left a swept code 0.0024 LSB from its settled level and 6 us leaves less than 0.0001 LSB
(ss, -40 C, sample 24, against a hold of 8 us in the same deck).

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

The ss crossing is the ss corner's own point at -40 C, and it repeats the results above. The 160 tt runs took 1,147 s on three cores while other work shared the
machine, and the ss and ff crossings 439 s and 299 s.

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

## Faults

| entry | patch | judged by | result |
|---|---|---|---|
| worst_assembly | the nearest search keeps the farther of two assemblies | `make check-calibration` | fails with "DNL above 0.5 LSB" under the nearest criterion |
| worst_assembly_dnl | the candidate search hands the least-DNL choice the smallest and largest subset sums in place of each code's nearest | `make check-calibration` | fails with "DNL above 0.5 LSB" under the dnl criterion, 240.47 LSB on the first committed sample |
| worst_assembly_dnl_lin | the same patch | the row dnl_cal_first, the first 2 samples at tt and -40 C | caught, 240.10 LSB and 240.28 LSB on the 2 samples |
| worst_assembly_lin | the worst_assembly patch | the dnl_cal row, at a release only | a miss by reasoning (signoff/pending) |

The block's 8-bit table is made by the least-DNL choice among each code's four nearest
candidates. The worst_assembly patch reverses the nearest search's ranking, which does not change
that candidate set, so it cannot move dnl_cal. On the first 4 samples at tt and -40 C its
patched copy's post script refused every run, because the 10-bit table and the uncalibrated
assemblies then give falling references, and signoff counts a refusal as no catch. The design
review's DR12 found that a patch which only keeps the worst path among the nearest candidates
leaves dnl_cal inside its limit too, so worst_assembly_dnl hands over the farthest assemblies
instead.

## Run time

One run on an idle core, timed from its deck to the end of its post script. The whole run comes
from `signoff sim signoff/rs_idac8.toml lin --corner tt --samples 2 --at temp=-40 -j 1` on an
otherwise idle machine, 27.2 s for both runs, and the parts from ngspice's own clock in a run of
the same deck:

| part | time |
|---|---|
| reading the deck, the kit's models and the block | 2.8 s |
| phase 1, 16 points of the dc sweep | 1.0 s |
| calibration | 0.3 s |
| phase 2, about 700 time points over 14 codes | 6 s to 8 s |
| the post script | 0.9 s |
| the whole run | 13.6 s |

The earlier bench took 27 s to 33 s, of which its 1,033 time points of phase 1 took about 14 s.

## What is open

Nothing of the lin bench is on the pending list. The lin bench recalibrates at its own temperature in every run. How long a table stays good
when the temperature moves is the expiry bench's part, in the expiry guide. The dnl_uncal row of
the specification has no bound, so signoff's report headlines its first run. The worst of that
row is taken from the run's spec/values.csv, in the results above and in the datasheet.
