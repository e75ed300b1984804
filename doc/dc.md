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

| figure | meaning | row and limit |
|---|---|---|
| ifs_ua | full scale, the current into IOUT at 0.6 V | fs_current, 22.95 uA to 28.05 uA |
| itotal_ua | the current out of VSS, which is VDD, IREF and IOUT together, at 0.6 V | supply_current, at most 40 uA |
| fs_var_pct | (largest - smallest) / full scale at 0.6 V x 100, over the sweep | compliance, at most 2 % |
| fs_low_ua, fs_high_ua | full scale at 0.3 V and at 0.9 V | printed |

You run the bench alone with

    signoff sim signoff/rs_idac8.toml dc

## Results

The table comes from `signoff run signoff/rs_idac8.toml` on the block as committed with this
guide, 40 samples at each corner and temperature.

| corner | full scale, least (uA) | mean | greatest | supply, mean (uA) | greatest | compliance, mean (%) | greatest |
|---|---|---|---|---|---|---|---|
| tt, -40 C | 24.70 | 25.57 | 26.66 | 27.04 | 28.16 | 0.183 | 0.193 |
| tt, 85 C | 25.82 | 26.56 | 27.44 | 28.17 | 29.09 | 0.225 | 0.233 |
| ss, -40 C | 24.56 | 25.45 | 26.54 | 26.69 | 27.80 | 0.118 | 0.134 |
| ss, 85 C | 25.82 | 26.55 | 27.43 | 28.15 | 29.05 | 0.154 | 0.160 |
| ff, -40 C | 24.80 | 25.68 | 26.79 | 27.24 | 28.38 | 0.261 | 0.271 |
| ff, 85 C | 25.78 | 26.53 | 27.42 | 28.15 | 29.07 | 0.293 | 0.303 |

| row | limit | result |
|---|---|---|
| fs_current | 22.95 uA to 28.05 uA | met, 24.56 uA at ss and -40 C to 27.44 uA at tt and 85 C |
| supply_current | at most 40 uA | met, 29.09 uA at worst |
| compliance | at most 2 % | met, 0.30 % at worst, ff and 85 C |

The upper end of full scale lies 0.61 uA from its limit at 85 C, and the lower end 1.61 uA from
its limit at -40 C. Mismatch moves the mean up. Without mismatch full scale is 24.79 uA to 26.13 uA,
against means of 25.45 uA to 26.56 uA over the samples, because a unit in weak inversion gains
more current from a low threshold than it loses from a high one. The spread over the 40 samples
is about 0.44 uA rms at -40 C and 0.36 uA at 85 C.

## Crossings

The dc bench ran once at every process at both 1.14 V and 1.26 V, at -40 C and 85 C, on the 40
samples (`signoff sim signoff/rs_idac8.toml dc --at temp=-40,85 --at vdd=1.14,1.26`, 480 runs),
and the start-up bench at the same 12 points without mismatch. Every row held.

| row | result over the crossings |
|---|---|
| fs_current | 24.56 uA (ss, -40 C, 1.14 V) to 27.45 uA (tt, 85 C, 1.26 V) |
| supply_current | 29.10 uA at worst (tt, 85 C, 1.26 V) |
| compliance | 0.30 % at worst (ff, 85 C, 1.26 V) |
| startup_time | 13.0 us at worst (ss, -40 C, 1.14 V) |
| startup_end | 2.78 % at worst (ss, -40 C, 1.14 V) |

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
netlists and layouts are rebuilt. Each entry runs its row on all 240 samples. The results below
come from `signoff run signoff/rs_idac8.toml --only faults` on this guide's design, before the
entries were made release-only.

| entry | patch | row | result |
|---|---|---|---|
| bias_ref_double | reference devices 0.84 um wide instead of 0.42 um | fs_current | caught, 13.89 uA to 19.14 uA, all 240 samples outside |
| cascode_l_min | the unit's M2 at L = 0.15 um | compliance | caught, 3.46 % at ss, -40 C, 23 samples outside |
| cascode_l_min_fs | the same patch | fs_current | caught, 21.95 uA at ss, -40 C, 9 samples outside |

Both cascode entries are caught through mismatch. Without it, at 27 C the short cascode gives
compliance of 0.66 % to 1.54 % and full scale of 25.08 uA to 25.90 uA, both inside their limits,
which agrees with the sizing guide's finding that compliance stays under 2 % in a single unit. With it, the short cascode's own
spread lifts the worst samples past both limits.

signoff's fault runner takes an entry's 240 runs one after another. Each entry took about 53
minutes on the eight-core machine, and a clean copy's rows run once more after them, so the
three entries are marked release = true and run only with `signoff run --release`. They stay
listed in signoff/pending.

## Run time

One dc run of the extracted block with mismatch, timed with ngspice's own clock under the
settings that signoff writes, on an otherwise idle machine:

| part | time |
|---|---|
| the kit's models alone, with one resistor | 0.15 s to 0.24 s |
| set-up of the block, its mismatch and the models | 2.1 s to 2.4 s |
| operating point | 0.6 s to 0.8 s |
| the 13-point sweep | 10 s to 16 s |
| the whole run | 12.9 s to 18.7 s |

Every point of the sweep falls back on gmin stepping. That happens with mismatch on under the
kit's compatibility mode, ngbehavior=hsa, which signoff sets. Without mismatch, or without that
mode, all but the first one or two solve directly, but without the mode the set-up takes about
10 s. KLU, which the
configuration sets, halves the run.

Inside `signoff run` on eight cores, the 240 dc runs took 517 s of wall time, 67 core-minutes
against the 32 in the architecture's budget, and the whole sign-off took 9 min 15 s. The
architecture's figure assumed 8 s a run. The whole .ci/run on a clean clone of the commit that
added this guide took 504 s, of which the spec rows took 399 s.
