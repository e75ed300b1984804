# rs_idac8 dc bench

The dc bench judges the whole block after extraction, with every component on. It measures the
full-scale current, the total current the block draws and the compliance of the output, and
signoff runs it at tt, ss and ff, at -40 C and 85 C, on 40 fixed-seed mismatch samples each,
on every landing.

## The bench

benches/dc.sp instantiates rs_idac8 with every SEL line at VDD and IOUT held by a source. IREF is
1 uA from a source on VDD whose current falls to zero as the pin nears the supply, as a pfet
mirror's would, so it cannot pull the pin past VDD. The block's VSS returns through a 0 V source
that measures the total. One deck runs an operating point at IOUT = 0.6 V and then a dc sweep of
IOUT from 0.3 V to 0.9 V in 50 mV steps, so that the models load once.

Two settings keep the run short. The deck holds one event-driven node, a digital pull-down on a
net of its own, because ngspice then solves each point of the sweep from the one before. Without
one, under the HSPICE compatibility that signoff sets, every point starts afresh with gmin
stepping. A point solved from its neighbour stops further from the exact current, so the deck
tightens reltol to 1e-5. `option noopiter` skips the direct Newton attempt of the operating
point, which failed here every time before gmin stepping took over.

| figure | meaning | row and limit |
|---|---|---|
| ifs_ua | full scale, the current into IOUT at 0.6 V | fs_current, 22.95 uA to 28.05 uA |
| itotal_ua | the current out of VSS, which is VDD, IREF and IOUT together, at 0.6 V | supply_current, at most 40 uA |
| fs_var_pct | (largest - smallest) / full scale at 0.6 V x 100, over the sweep | compliance, at most 2 % |
| fs_low_ua, fs_high_ua | full scale at 0.3 V and at 0.9 V | printed |

You run the bench alone with

    signoff sim signoff/rs_idac8.toml dc

## Results

The table comes from the clean-clone CI run of commit 43b344f, `signoff run
signoff/rs_idac8.toml` on the block with its antenna diodes, 40 samples at each corner and
temperature.

| corner | full scale, least (uA) | mean | greatest | supply, mean (uA) | greatest | compliance, mean (%) | greatest |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 24.35 | 25.45 | 26.90 | 26.93 | 28.39 | 0.182 | 0.195 |
| tt, 85 C | 25.54 | 26.46 | 27.66 | 28.09 | 29.30 | 0.224 | 0.236 |
| ss, -40 C | 24.23 | 25.33 | 26.72 | 26.57 | 27.96 | 0.117 | 0.139 |
| ss, 85 C | 25.54 | 26.46 | 27.62 | 28.07 | 29.25 | 0.154 | 0.163 |
| ff, -40 C | 24.44 | 25.56 | 27.05 | 27.14 | 28.64 | 0.260 | 0.276 |
| ff, 85 C | 25.50 | 26.43 | 27.65 | 28.07 | 29.31 | 0.293 | 0.307 |

| row | limit | result |
|---|---|---|
| fs_current | 22.95 uA to 28.05 uA | met, 24.23 uA at ss and -40 C to 27.66 uA at tt and 85 C |
| supply_current | at most 40 uA | met, 29.31 uA at worst |
| compliance | at most 2 % | met, 0.31 % at worst, ff and 85 C |
| fs_current_ss_cold | 22.95 uA to 28.05 uA, first 13 samples at ss and -40 C | met |
| compliance_ss_cold | at most 2 %, first 8 samples at ss and -40 C | met |

The upper end of full scale lies 0.39 uA from its limit at 85 C, and the lower end 1.28 uA from
its limit at -40 C. Mismatch moves the mean up. Without mismatch full scale is 24.79 uA to
26.13 uA, against means of 25.33 uA to 26.46 uA over the samples, because a unit in weak
inversion gains more current from a low threshold than it loses from a high one. The spread
over the 40 samples of a corner is about 0.6 uA rms at -40 C and 0.5 uA at 85 C. The block with
its antenna diodes draws other mismatch for the same seeds than the block before, whose spread
was 0.44 uA and 0.36 uA rms, because its extraction numbers the devices differently.

## Crossings

The dc bench ran once at every process at both 1.14 V and 1.26 V, at -40 C and 85 C, on the 40
samples, and the start-up bench at the same 12 points without mismatch. The runs were
`signoff sim signoff/rs_idac8.toml dc --at temp=-40,85 --at vdd=1.14,1.26` (480 runs) and
`signoff sim signoff/rs_idac8.toml startup --at temp=-40,85 --at vdd=1.14,1.26`, on a clean clone
of commit 9a223e5, the block with its antenna diodes. Every row held.

| row | result over the crossings |
|---|---|
| fs_current | 24.23 uA (ss, -40 C, 1.14 V, sample 5) to 27.66 uA (tt, 85 C, 1.26 V, sample 13) |
| supply_current | 29.32 uA at worst (tt, 85 C, 1.26 V) |
| compliance | 0.31 % at worst (ff, 85 C, 1.26 V) |
| startup_time | 13.0 us at worst (ss, -40 C, 1.14 V) |
| startup_end | 2.78 % at worst (ss, -40 C, 1.14 V) |

At ff, 85 C and 1.14 V, the point where the fast corner meets the low supply, full scale runs
from 25.49 uA to 27.64 uA, compliance reaches 0.25 %, and the block starts in 8.8 us and settles
2.22 % from IREF / 10.

## Cross-checks

Without mismatch (`signoff sim signoff/rs_idac8.toml dc --samples 0 --at temp=-40,85`), full
scale agrees with 255 times the unit current of the cell bench at 0.6 V at every corner.

| corner | 255 x cell bench unit (uA) | dc bench full scale (uA) |
|---|---|---|
| tt, -40 C | 24.890 | 24.890 |
| tt, 85 C | 26.120 | 26.120 |
| ss, -40 C | 24.791 | 24.790 |
| ss, 85 C | 26.130 | 26.131 |
| ff, -40 C | 24.976 | 24.976 |
| ff, 85 C | 26.074 | 26.073 |

The compliance of the block agrees with the unit variation of the cell bench within 0.0001 %, as
it should with every unit alike.

The supply current at tt and -40 C without mismatch is 26.364 uA. The hand sum is full scale,
24.890 uA, plus IREF, 1 uA, plus the VBC branch. The branch's three copies on VBN each carry about
one unit, 97.6 nA, and the pfet mirror repeats their sum into the VBC diode, 0.586 uA in all. The
sum, 26.476 uA, lies 0.4 % above the simulated figure. The simulation puts the branch at 0.474 uA,
so each copy carries about 79 nA.

## Faults

The three dc faults are planted in copies by patches on the parameter file, and the copies'
netlists and layouts are rebuilt. On every landing each entry runs a row of the first samples at
ss and -40 C, where the cut cascode fails most often. A row takes a count of samples, not chosen
ones, so each count comes from a run of the patched copy over the whole row. The records below
are `signoff sim signoff/rs_idac8.toml dc --samples 40 --at temp=-40,85` on each patched copy of
the design as committed with this guide, 240 runs each.

| patch | full scale, 240 runs | compliance, 240 runs | failing samples at ss and -40 C |
|---|---|---|---|
| bias_ref_double: reference devices 0.84 um wide instead of 0.42 um | 13.85 uA to 19.49 uA, all 240 outside | 0.107 % to 0.342 %, none outside | full scale: all 40 |
| cascode_l_min: the unit's M2 at L = 0.15 um | 22.26 uA to 27.51 uA, 8 outside, all at ss and -40 C | 0.475 % to 2.947 %, 21 outside, 17 of them at ss and -40 C | full scale: 3, 8, 13, 24, 25, 28, 30, 32; compliance: 3, 5, 7, 8, 10, 13, 21, 24, 25, 27, 28, 30, 32, 33, 34, 35, 38 |

| entry | row | samples | failing samples in the row |
|---|---|---|---|
| bias_ref_double_ss_cold | fs_current_ss_cold | 13 | all 13 |
| cascode_l_min_ss_cold | compliance_ss_cold | 8 | 3, 5, 7 and 8 |
| cascode_l_min_fs_ss_cold | fs_current_ss_cold | 13 | 3, 8 and 13 |
| bias_ref_double | fs_current, at a release | 240 | all 240 |
| cascode_l_min | compliance, at a release | 240 | 21 |
| cascode_l_min_fs | fs_current, at a release | 240 | 8 |

Each small row holds at least two failing samples, as the design review's DR11 asks, since a
row of a few samples could miss a fault that shows in only some of them. The failing samples
follow from the mismatch that the extraction draws, so a change of the layout that renumbers
the devices moves them. Run the two records again after such a change and set the counts from
them. On the block before its antenna diodes, the cut cascode failed full scale at samples 5,
6, 10 and 11 of the first 11 instead.

Both cascode entries are caught through mismatch. Without it, at 27 C the short cascode gives
compliance of 0.66 % to 1.54 % and full scale of 25.08 uA to 25.90 uA, both inside their limits,
which agrees with the sizing guide's finding that compliance stays under 2 % in a single unit.
With it, the short cascode's own spread lifts the worst samples past both limits.

## Run time

One dc run of the extracted block with mismatch, on an idle core. The whole run comes from
`signoff sim signoff/rs_idac8.toml dc --corner tt --samples 2 --at temp=-40 -j 1` on an
otherwise idle machine, and the parts from ngspice's own clock in a run of the same deck:

| part | time |
|---|---|
| reading the deck, the kit's models and the block | about 2.0 s |
| operating point | about 0.5 s |
| the 13-point sweep | about 0.3 s |
| the whole run | 2.8 s |

The earlier deck, without the event-driven node and noopiter, solved every point of the sweep
by gmin stepping and took 9.1 s for the same run, and 12.9 s to 18.7 s in the runs recorded
before. Both decks ran on the extracted netlist, header and sample of one signoff run (tt,
-40 C, sample 1, on the block before its antenna diodes):

| figure | earlier deck | present deck |
|---|---|---|
| ifs_ua | 25.179037090 | 25.179037090 |
| itotal_ua | 26.614754072 | 26.614754072 |
| fs_var_pct | 0.17873038562 | 0.17873036365 |
| fs_high_ua | 25.181851206 | 25.181851201 |

On the block with its antenna diodes, the earlier deck ran under `signoff sim` on two more
samples, and the present deck's figures of the same samples come from the CI run above.

| sample | figure | earlier deck | present deck |
|---|---|---|---|
| ss, -40 C, sample 24 | ifs_ua | 25.738244 | 25.738244 |
| ss, -40 C, sample 24 | itotal_ua | 26.9788608 | 26.9788608 |
| ss, -40 C, sample 24 | fs_var_pct | 0.10040841 | 0.100408409 |
| tt, 85 C, sample 3 | ifs_ua | 26.7652332 | 26.7652332 |
| tt, 85 C, sample 3 | itotal_ua | 28.3366974 | 28.3366974 |
| tt, 85 C, sample 3 | fs_var_pct | 0.23631318 | 0.236313039 |

Every figure agrees within 0.0000002 %, against the 0.01 % by which the cheaper deck was to
agree.
