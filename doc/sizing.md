# Unit sizing

The unit's mirror device M1 sets the mismatch that the calibration works with. The engine study
recommends a unit current mismatch sigma_m of 16 % to 20 % at 27 C with the block's least-DNL
calibration, high enough that the hot value stays out of the valley of calibrated DNL and low
enough that the cold value keeps H. The unit is sized for 16 %. This guide gives the fit of the
kit's mismatch, the chosen sizes, the reason for the target and the runs behind every figure.

## Chosen sizes

| device | W/L (um) | set by |
|---|---|---|
| M1 mirror | 0.42/1.18 | `rsdac size` for sigma_m = 16 % at 27 C |
| M2 cascode | 3.0/0.5 | headroom at an output of 0.3 V, wide enough to stay in weak inversion |
| M3 switch | 0.42/0.15 | a drop of a few millivolts at 0.3 V |
| reference devices | 0.42/1.19, with one chain of five | the unit-to-reference ratio, see the cells guide |

| temperature | sigma_m predicted by the fit | sigma_m of a fresh Monte Carlo |
|---|---|---|
| -40 C | 17.73 % (17.20 % to 18.26 %) | 18.73 % |
| 27 C | 15.95 % (15.48 % to 16.41 %) | 15.99 % |
| 85 C | 14.44 % (13.93 % to 14.94 %) | 14.32 % |

Predictions come from the fit at each temperature with 95 % confidence, and the fresh run is the
check described below. At -40 C the fresh value lies above the fit's band but inside the band
widened by the run's own sampling error of 0.77 % rms.

## The target

At 16 % the hot corner sits at 14.3 % to 14.4 % by the kit's own temperature dependence above,
and at 13.9 % with the study's worst factor of 0.87. The cold corner sits at 18.7 % here and
20.3 % at the worst factor. The engine study's tail points put 10,000 samples at 13 %, 14 %,
16 %, 18 % and 20 %. With the least-DNL calibration that the block uses, none fails from 14 % to
20 % and one fails at 13 %, so every corner of the 16 % unit lies where a 40-sample row passes
with a chance of at least 0.98 at 95 % confidence. With the paper's nearest criterion three or
four of 10,000 fail at every point from 13 % to 16 %, whatever the exact sigma_m, so no choice
of size clears that floor. The clean band from 13.8 % that the first study reported came from
one draw of 1,000 samples and does not hold.

The unit was not sized for 18 %, the middle of the range, because a shorter M1 widens the
temperature drift of the unit-to-reference ratio. With M1 at 0.42/0.96 for 18 %, the extracted
cell bench gave 4.77 % at ss and -40 C with the chain trim alone, and the best trim tried on the
schematic, a reference L 2 % longer, still gave 4.0 %. That drift adds to the reference's random
error in the 10 % full-scale window. At 0.42/1.18 the ratio holds 2.88 % at worst.

## Running the fit

You rerun the whole sizing with

    make sizing

This runs benches/pelgrom.sp with `rsdac pelgrom` and fits it with `rsdac size`. Each deck holds
300 nfet_01v8_lvt devices at the typical corner with the kit's mismatch switched on. The devices
share one gate voltage, which a servo sets so that they sink 100 nA on average, and their drains
sit at 0.15 V, the unit's M1 drain voltage. A second operating point at 1 % more current gives
gm/Id. Ten sizes from 0.42/0.5 to 0.42/8 and 0.84/1 to 0.84/2 run at -40 C, 27 C and 85 C, with
seeds 1 to 30, one a deck. The results are in doc/sizing/pelgrom.dat, which `rsdac pelgrom -seed
1` wrote. Thirty decks take about 40 s on two cores.

## The fit

`rsdac size -data doc/sizing/pelgrom.dat -target 0.15 -temp T` fits two forms at each
temperature.

| temperature | plain A of sigma(I)/I = A / sqrt(W L) | A_Vt | beta term |
|---|---|---|---|
| -40 C | 12.01 % um (10.76 to 13.41) | 5.33 mV um (+/- 0.16) | not resolved |
| 27 C | 10.66 % um (9.30 to 12.23) | 5.48 mV um (+/- 0.16) | not resolved |
| 85 C | 9.53 % um (8.24 to 11.02) | 5.49 mV um (+/- 0.19) | not resolved |

Ranges are 95 % confidence. The plain A drifts with L, because gm/Id falls from about 22 at
L = 0.5 um to about 12 at L = 8 um at 27 C. The split form (sigma^2 W L) = (gm/Id)^2 A_Vt^2 +
A_beta^2 fits all ten sizes, and its beta term is not resolved from zero at any temperature, so
A_Vt is refitted alone. The kit's models hold only a threshold mismatch term for this device,
5.456 mV um, which lies inside every interval. The temperature dependence of sigma_m therefore
comes from gm/Id alone.

The choice holds W at the kit's 0.42 um and takes the shortest L on a 0.01 um grid whose
predicted sigma_m, with gm/Id interpolated in log L, is at most the target. At -40 C and 85 C
the same target would ask for L of 1.40 um and 0.99 um. The gate area of 0.50 um2 is well inside
the unit cell's budget of 2 um2.

## Checks

The fitted A of two sizes is compared with a fit worked out in the comment of the size tests. A fresh
Monte Carlo of the chosen size with seeds from 9001, which the fit never used, must fall inside
the fit's 95 % band widened by twice its own sampling error. `make sizing` runs it, and it gave
15.99 % against a band of 14.18 % to 17.72 % at 27 C (doc/sizing/pelgrom_check.dat).

## The filter bank's MIM unit

The rs_sclpf filter sets its corner with a UN bank of cap_mim_m3_1 units (N0 = 6, 11 components,
63 units). Its unit is chosen the same way as M1, from a Monte Carlo of the kit's mismatch.

You rerun the MIM fit with

    make sizing-mim

This runs benches/pelgrom_mim.sp with `rsdac pelgrom -device cap_mim_m3_1`. Each deck holds 2,000
square plates at tt and 27 C with the kit's mismatch switched on, each behind its own zero-volt
source, and reads every plate's capacitance from its current in one ac run at 1 MHz. Eight sides
from 1 um to 10 um run with seeds 1 to 8, one a deck, in about 2 s on two cores. The kit's MIM
model has no temperature term, so one temperature serves. The results are in doc/sizing/mim.dat,
and doc/sizing/mim.png plots them with the fit.

![MIM spread against plate area](sizing/mim.png)

The kit's model widens each drawn side by an edge term before it takes the area, so the fit takes
sigma(C)/C = A / (s + d) for a square of side s. `rsdac size -device cap_mim_m3_1` fits 1 / sigma
as a straight line in s, weighted so that every size counts by its relative error.

| figure | fit (95 % confidence) | kit's expression |
|---|---|---|
| A | 0.4711 % um (0.4555 to 0.4879) | 0.47 % um (sw_mm_cmim) |
| d | 0.164 um (0.086 to 0.242) | 0.15 um (sw_cap_mim_dw at tt) |
| sigma(C)/C at 4 um | 0.11314 % | 0.47 / 4.15 = 0.11325 % |

The fit at 4 um lies 0.09 % below the hand value from the kit's expression, and `make sizing-mim`
fails if the two differ by more than 5 %. The plain form A / sqrt(W L) would drift from 0.41 %
um at 1 um to 0.47 % um at 10 um and gives 0.443 % um as a mean. These are the models that
signoff loads, from the kit's combined library. The kit's other ngspice library gives
2.8 % / sqrt(area in um2) for the same device, but signoff does not read it.

The kit's rule capm.1 sets the smallest MIM side at 1.0 um. Even that plate has a predicted
spread of 0.405 %, forty times less than the 16 % for which the engine study sizes the unit. The
unit is therefore clamped at the smallest legal plate, 1.0 um x 1.0 um, and `rsdac size` prints
clamped = 1. At tt that plate holds 2.645 fF, and the bank's components match far better than the
engine study assumes.

## Headroom

At ss, -40 C and 1.14 V with the output at 0.3 V, the schematic cell bench puts M1's drain at
0.134 V and M3's source at 0.297 V, so the switch drops 3 mV and M1 keeps about 50 mV above its
weak-inversion saturation edge of four thermal voltages. The unit current falls by only 0.1 %
from 0.6 V to 0.3 V there.

## A short cascode

The cascode_l_min fault cuts M2's L to 0.15 um. The cell bench on the schematic with that patch,
with every other size as above, gave the following. This was run with `signoff sim
signoff/rs_idac8.toml cells --schematic -D netlist=build/netlist_short_cascode` after `rsdac
netlist` on the patched parameters.

| corner | unit current at 0.6 V (nA) | ratio error | variation 0.3 V to 0.9 V |
|---|---|---|---|
| tt, -40 C | 95.28 | 5.84 % | 1.25 % |
| tt, 85 C | 102.61 | 2.74 % | 0.87 % |
| ss, -40 C | 90.27 | 11.10 % | 1.70 % |
| ss, 85 C | 101.55 | 1.59 % | 0.56 % |
| ff, -40 C | 97.44 | 4.04 % | 1.80 % |
| ff, 85 C | 103.60 | 4.07 % | 1.44 % |

The unit's variation stays under the 2 % compliance limit at every corner, so a compliance
entry alone would miss this fault, as the design review expected. Full scale falls to about
255 x 90.27 nA = 23.02 uA at ss and -40 C, just above the 22.95 uA floor with no mismatch, so
the cascode_l_min_fs entry against fs_current would catch it only on the samples whose mismatch
lowers full scale further. Both entries may therefore turn out to be misses, and they wait for
the dc bench. The design is not changed to catch the fault.
