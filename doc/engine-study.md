# Engine study

The engine study sets the unit current mismatch sigma_m that rs_idac8 is sized for. It draws
mismatch samples of the 8-bit weight sets, calibrates each sample with the exact optimum, and
measures the calibrated DNL and the effective resolution H that the dnl_cal, h8 and h10 rows
judge. It also repeats the 10-bit case of "Achieving Super-Resolution with Redundant Sensing"
(sections II.E and II.F), and times the exact branch-and-bound search against a numpy search.

## How a sample is judged

Each unit of a sample is normal with mean 1 and spread sigma_m, and a component is the sum of
its units (`::rsdac::sample::components`). The sample is scaled so that its weights sum to
2^N0 - 1, which makes the mean unit the unit and removes the gain error. The calibration then
gives every code the assembly nearest its target. The study sorts the subset sums once a sample
and searches once at the finest resolution, and each coarser resolution takes every 4th or 16th
of those targets. The coarser targets are exactly those values, so this is the same optimum as a
search at each resolution.

| figure | meaning |
|---|---|
| \|DNL\| | the largest calibrated \|DNL\| at Nk = N0 over the central 95 % of codes (codes 6 to 249 at 8 bits), with the end-point LSB of that range |
| H(Nk, delta) | the normalised H = -log2 sqrt(12 M / delta^3) over the central fraction delta, as in the grouping engine guide |
| worst, 99th and 90th percentile | the nearest rank over the samples of a point: the 99th percentile of 1,000 samples is the 990th smallest |
| failing | the fraction of samples whose \|DNL\| lies above 0.5 LSB; a sample at exactly 0.5 LSB passes |
| row chance | (1 - failing)^40, the chance that all 40 samples of a sign-off row pass, taking the failing fraction as the chance that one sample fails |

Every sample draws from its own stream, made from the seed and the sample's index. All points
use seed 8, so sample k of every point holds the same unit draws scaled by that point's
sigma_m. Neighbouring points are therefore not independent, and one unlucky sample can show up
at several of them, as sample 863 does below. A point where none of 1,000 samples fails bounds
the failing fraction only below 0.3 % (95 % confidence), which is a row chance of at least 0.89.

## Running the study

You run the whole study with

    make study

This runs every point as its own tclsh process, six at a time (`STUDY_JOBS`), writes the
samples to build/study/, then merges them into the tables in doc/study/ and draws the plots
with gnuplot. gnuplot comes from the Debian package gnuplot-nox. One point is one command, for
example

    tclsh bin/rsdac study -step point -series un8-27c -sigma 15 -seed 8 -samples 1000 \
        -out build/study/un8-27c/s15.txt

where -sigma is the 27 C sigma_m in percent and the series applies its temperature factor. The
first line of every file names the command that wrote it, and the footer of every plot names
the run. A change to rsdac/study.tcl, search.tcl, sample.tcl, metrics.tcl or weights.tcl makes
every point run again.

| series | grouping | temperature | factor on sigma_m | 27 C sigma_m (%) | samples a point |
|---|---|---|---|---|---|
| un8-27c | UN, N0 = 8 | 27 C | 1 | 1 to 20 by 1, 22 to 30 by 2, 35, 40 | 1,000 |
| un8-m40c-1.15, un8-m40c-1.27 | UN, N0 = 8 | -40 C | 1.15, 1.27 | 1 to 20 by 1 | 1,000 |
| un8-85c-0.91, un8-85c-0.87 | UN, N0 = 8 | 85 C | 0.91, 0.87 | 1 to 20 by 1 | 1,000 |
| hs8-27c, bw8-27c | HS and BW, N0 = 8 | 27 C | 1 | 1 to 20 by 1 | 1,000 |
| un10, hs10 | UN and HS, N0 = 10 | 27 C | 1 | 10 | 400, in slices of 50 |
| un8-27c-dnl | UN, N0 = 8, least-DNL criterion | 27 C | 1 | as un8-27c | 1,000 |
| un8-tail | UN, N0 = 8, both criteria | 27 C | 1 | 13, 14, 16, 18, 20 | 10,000, in slices of 1,000 |

The run recorded here took 1 h 18 min on six cores (7.7 core-hours) for everything but the
wide UN points above 20 %, which a later `make study` added in 6 minutes. A UN or HS point of
1,000 samples takes about 3 minutes. A 10-bit sample takes 7.6 s to 9.1 s for UN and 4.8 s to
5.7 s for HS, so the 16 slices take 82 to 99 core-minutes, 14 to 17 minutes of the six cores.
That budget set the count of 400 samples each.

| file in doc/study | holds |
|---|---|
| un8-27c.dat and the four corner series, hs8-27c.dat, bw8-27c.dat | one row a sigma_m: the \|DNL\| figures, failing fraction, row chance, and mean and worst H(8), H(10) and H(12) at delta 0.95 |
| tenbit.dat | one row a target resolution from 10 to 18 bits: mean, spread and worst H of HS and UN at delta 1 and 0.95 |
| un8-dnl.png, un8-entropy.png | the UN set at 27 C |
| un8-failing.png, un8-row.png | the UN set at every temperature |
| groupings-dnl.png, groupings-entropy.png | BW, HS and UN at 27 C |
| tenbit.png | the paper's 10-bit case |
| bench-search.txt | the search benchmark |
| un8-27c-dnl.dat | the UN set at 27 C under the least-DNL criterion, as un8-27c.dat |
| tail.dat | one row a tail point and criterion, as in the tail section below |

## The UN set at 27 C

The table comes from doc/study/un8-27c.dat (`make study`, seed 8, 1,000 samples a point).

| sigma_m (%) | worst \|DNL\| | 99th | 90th | failing (%) | row chance | H(8) mean | H(8) worst | H(10) mean | H(10) worst | H(12) mean | H(12) worst |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.394 | 0.296 | 0.163 | 0.0 | 1.000 | 7.920 | 7.821 | 8.170 | 7.942 | 8.28 | 8.06 |
| 2 | 0.783 | 0.592 | 0.327 | 2.5 | 0.363 | 7.910 | 7.579 | 8.549 | 8.094 | 8.68 | 8.20 |
| 3 | 0.780 | 0.704 | 0.490 | 9.2 | 0.021 | 7.898 | 7.619 | 8.914 | 8.256 | 9.13 | 8.35 |
| 4 | 0.738 | 0.657 | 0.516 | 11.4 | 0.008 | 7.895 | 7.668 | 9.241 | 8.425 | 9.64 | 8.52 |
| 5 | 0.719 | 0.601 | 0.470 | 6.6 | 0.065 | 7.902 | 7.667 | 9.495 | 8.595 | 10.16 | 8.69 |
| 6 | 0.651 | 0.569 | 0.396 | 3.1 | 0.284 | 7.909 | 7.683 | 9.666 | 8.736 | 10.64 | 8.87 |
| 7 | 0.658 | 0.504 | 0.326 | 1.1 | 0.642 | 7.915 | 7.752 | 9.772 | 8.898 | 11.01 | 9.07 |
| 8 | 0.611 | 0.442 | 0.278 | 0.7 | 0.755 | 7.919 | 7.796 | 9.834 | 9.072 | 11.29 | 9.29 |
| 9 | 0.561 | 0.379 | 0.212 | 0.3 | 0.887 | 7.921 | 7.828 | 9.870 | 9.215 | 11.48 | 9.51 |
| 10 | 0.435 | 0.367 | 0.156 | 0.0 | 1.000 | 7.922 | 7.834 | 9.890 | 9.282 | 11.61 | 9.64 |
| 11 | 0.436 | 0.326 | 0.127 | 0.0 | 1.000 | 7.922 | 7.853 | 9.901 | 9.419 | 11.69 | 9.85 |
| 12 | 0.465 | 0.308 | 0.097 | 0.0 | 1.000 | 7.923 | 7.876 | 9.908 | 9.501 | 11.74 | 10.09 |
| 13 | 0.604 | 0.271 | 0.084 | 0.1 | 0.961 | 7.923 | 7.889 | 9.912 | 9.635 | 11.77 | 10.36 |
| 14 | 0.337 | 0.242 | 0.073 | 0.0 | 1.000 | 7.923 | 7.898 | 9.914 | 9.649 | 11.80 | 10.38 |
| 15 | 0.350 | 0.202 | 0.064 | 0.0 | 1.000 | 7.923 | 7.899 | 9.916 | 9.661 | 11.81 | 10.41 |
| 16 | 0.408 | 0.226 | 0.061 | 0.0 | 1.000 | 7.923 | 7.909 | 9.917 | 9.713 | 11.82 | 10.56 |
| 17 | 0.371 | 0.175 | 0.061 | 0.0 | 1.000 | 7.923 | 7.913 | 9.918 | 9.805 | 11.83 | 10.95 |
| 18 | 0.246 | 0.143 | 0.057 | 0.0 | 1.000 | 7.923 | 7.915 | 9.919 | 9.836 | 11.84 | 11.10 |
| 19 | 0.316 | 0.134 | 0.056 | 0.0 | 1.000 | 7.923 | 7.913 | 9.919 | 9.817 | 11.84 | 10.99 |
| 20 | 0.280 | 0.125 | 0.055 | 0.0 | 1.000 | 7.923 | 7.911 | 9.919 | 9.776 | 11.84 | 10.81 |
| 24 | 0.257 | 0.135 | 0.051 | 0.0 | 1.000 | 7.923 | 7.915 | 9.920 | 9.738 | 11.85 | 10.68 |
| 26 | 0.442 | 0.111 | 0.054 | 0.0 | 1.000 | 7.923 | 7.896 | 9.919 | 9.488 | 11.84 | 10.03 |
| 30 | 0.168 | 0.098 | 0.052 | 0.0 | 1.000 | 7.923 | 7.919 | 9.920 | 9.853 | 11.85 | 11.27 |
| 40 | 0.519 | 0.099 | 0.053 | 0.1 | 0.961 | 7.923 | 7.916 | 9.919 | 9.803 | 11.84 | 10.93 |

The valley of calibrated DNL opens between 1 % and 2 %, peaks at 11.4 % of samples failing at
4 %, and closes near 13 %. From 10 % on only one sample of 1,000 fails at any point: sample 863
reaches 0.60 LSB at 13 %, and in the corner series it fails at every point from 12.65 % to
13.65 %. No sample of this draw fails from 13.8 % to 35 %, and at 40 % one other sample reaches
0.52 LSB. That clean stretch belongs to this draw of 1,000. The tail points below draw 10,000
samples with another seed and find three or four failing at every point from 13 % to 16 %.

![Calibrated DNL of the UN set at 27 C](study/un8-dnl.png)

Mean H rises with mismatch and does not fall anywhere up to 40 %. Mean H(8) stays within 0.03
bit of its ideal 7.924 bits at every point, and mean H(10) passes 9.5 bits just above 5 %. Mean
H(12) reaches 11.81 bits at 15 % and levels off at 11.84 to 11.85 bits from 18 % to 40 %. The
worst of 1,000 is rougher. Worst H(10) and H(12) peak near 18 %, dip between 20 % and 28 %, and
recover at 30 %. Worst H(10) falls below 9.5 bits at 11 % and below, and again at 26 % (9.49
bits).

![H of the UN set at 27 C](study/un8-entropy.png)

## Temperature corners

The corner series take the same samples at the 27 C sigma_m times 1.15 and 1.27 (-40 C) and
0.91 and 0.87 (85 C). Their failing fractions fall on the 27 C curve when they are drawn
against the actual sigma_m, so the temperature only moves a design along that curve.

![Failing samples at every temperature](study/un8-failing.png)

![Chance of a clean row against the 27 C sigma_m](study/un8-row.png)

The table gives the corners around the target, from the same run.

| 27 C sigma_m | corner | sigma_m | worst \|DNL\| | failing (%) | row chance | H(8) worst | H(10) worst | H(12) mean |
|---|---|---|---|---|---|---|---|---|
| 15 % | 85 C, x 0.87 | 13.05 % | 0.603 | 0.1 | 0.961 | 7.890 | 9.643 | 11.77 |
| 15 % | 85 C, x 0.91 | 13.65 % | 0.584 | 0.1 | 0.961 | 7.900 | 9.666 | 11.79 |
| 15 % | -40 C, x 1.27 | 19.05 % | 0.314 | 0.0 | 1.000 | 7.913 | 9.816 | 11.84 |
| 16 % | 85 C, x 0.87 | 13.92 % | 0.335 | 0.0 | 1.000 | 7.898 | 9.649 | 11.80 |
| 16 % | -40 C, x 1.27 | 20.32 % | 0.270 | 0.0 | 1.000 | 7.908 | 9.757 | 11.84 |
| 17 % | 85 C, x 0.87 | 14.79 % | 0.349 | 0.0 | 1.000 | 7.898 | 9.656 | 11.81 |
| 17 % | -40 C, x 1.27 | 21.59 % | 0.222 | 0.0 | 1.000 | 7.909 | 9.725 | 11.84 |
| 18 % | 85 C, x 0.87 | 15.66 % | 0.336 | 0.0 | 1.000 | 7.906 | 9.697 | 11.82 |
| 18 % | 85 C, x 0.91 | 16.38 % | 0.394 | 0.0 | 1.000 | 7.913 | 9.743 | 11.83 |
| 18 % | -40 C, x 1.15 | 20.70 % | 0.256 | 0.0 | 1.000 | 7.907 | 9.732 | 11.84 |
| 18 % | -40 C, x 1.27 | 22.86 % | 0.242 | 0.0 | 1.000 | 7.914 | 9.761 | 11.84 |
| 20 % | -40 C, x 1.27 | 25.40 % | 0.392 | 0.0 | 1.000 | 7.904 | 9.586 | 11.84 |

## Recommended unit mismatch

Size the unit for sigma_m of 16 % to 20 % at 27 C, and calibrate its 8-bit table with the
least-DNL criterion. The tail points below, 10,000 samples each, show no failing sample with
that criterion from 14 % to 20 % and one at 13 %. The unit is sized for 16 % (unit sizing guide).

| corner of the 16 % unit | sigma_m | nearest tail point | failing with dnl | row chance with dnl, at its 95 % lower bound |
|---|---|---|---|---|
| 27 C | 16 % | 16 % | 0 of 10,000 | 1, at least 0.985 |
| 85 C, kit's own dependence | 14.3 % to 14.4 % | 14 % | 0 of 10,000 | 1, at least 0.985 |
| 85 C, worst factor 0.87 | 13.9 % | 13 % and 14 % | 1 and 0 of 10,000 | 0.996 to 1, at least 0.978 |
| -40 C, kit's own dependence | 18.7 % | 18 % | 0 of 10,000 | 1, at least 0.985 |
| -40 C, worst factor 1.27 | 20.3 % | 20 % | 0 of 10,000 | 1, at least 0.985 |

With the paper's nearest criterion the same unit would fail three or four samples in 10,000
at 13 %, 14 % and 16 %, a row chance of 0.984 to 0.988, and no sigma_m in that range would
avoid it. The cold bound is soft. Mean H does not drop anywhere up to 40 %, and the worst H(10)
of 1,000 samples first falls under 9.5 bits at 26 %.

## Comparison with the design review

The review's Monte Carlo (1,000 samples a point) and the second implementation (600 a point)
against this study at 27 C:

| sigma_m | review | second implementation | this study |
|---|---|---|---|
| 2 % | the valley opens near 2 % | | 2.5 % failing |
| 3 % | 8 % failing | | 9.2 % |
| 4 % | 8 % | | 11.4 % |
| 5 % | 8 % | | 6.6 % |
| 7 % | 0.8 % | | 1.1 % |
| 10 % | none | 0.7 % | none |
| 11 % | none | 0.2 % | none |
| 12 % | none | none, worst \|DNL\| 0.42 LSB | none, worst 0.465 LSB |
| 13 % | none | none | 0.1 % (sample 863, 0.604 LSB) |
| 14 % and 15 % | none | none | none |
| 24 % | | none, worst 0.25 LSB | none, worst 0.257 LSB |
| 12 % to 20 % | | mean H(12) 11.7 to 11.8 bits | 11.74 to 11.84 bits |

The study agrees with the review on the shape of the valley, on the worst \|DNL\| from 12 % to
24 % and on mean H. It differs in three places. The valley is deeper at 4 % (11.4 % of samples
failing against 8 %). At 10 % and 11 % the second implementation found 0.7 % and 0.2 % failing,
and this study finds none. The review found no failure from 10 % to 15 %, while this study
finds one sample in 1,000 failing from 12.65 % to 13.65 %, so keeping the hot value above 12 %
is not enough. The tail points show that with the nearest criterion a floor of about 1 in 3,000
failing samples persists from 13 % to 16 % and that the least-DNL criterion removes it, which
sets the recommendation above.

## The tail and the calibration criterion

The tail points draw 10,000 samples at each of 13 %, 14 %, 16 %, 18 % and 20 % at 27 C with seed
13, in ten slices of 1,000, and calibrate every sample under both criteria, nearest and dnl with
four candidates (grouping engine guide). You run them with

    make study-tail

which takes 38 minutes on eight cores and writes doc/study/tail.dat. One slice is one command,
for example

    tclsh bin/rsdac study -step point -series un8-tail -sigma 16 -seed 13 -first 3000 \
        -samples 1000 -out build/study/un8-tail/s16_slice3.txt

The interval of the failing fraction is Clopper and Pearson's exact 95 % interval, and the row
chance is (1 - p)^40, given at the fraction and at its upper bound.

| sigma_m | criterion | failing of 10,000 | 95 % interval (%) | row chance, at upper bound | worst \|DNL\| | 99.9th | 99th | codes of the failures | mean H(8) | mean H(10) | worst \|INL\| |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 13 % | nearest | 3 | 0.006 to 0.088 | 0.988, 0.966 | 0.640 | 0.448 | 0.269 | 7, 238, 242 | 7.9228 | 9.9105 | 0.46 |
| 13 % | dnl | 1 | 0.0003 to 0.056 | 0.996, 0.978 | 0.535 | 0.302 | 0.161 | 65 | 7.9221 | 9.9105 | 0.71 |
| 14 % | nearest | 3 | 0.006 to 0.088 | 0.988, 0.966 | 0.620 | 0.420 | 0.249 | 11, 15, 127 | 7.9230 | 9.9133 | 0.46 |
| 14 % | dnl | 0 | 0 to 0.037 | 1, 0.985 | 0.428 | 0.269 | 0.139 | | 7.9223 | 9.9133 | 0.75 |
| 16 % | nearest | 4 | 0.011 to 0.102 | 0.984, 0.960 | 0.616 | 0.420 | 0.208 | 6 (three), 13 | 7.9231 | 9.9164 | 0.62 |
| 16 % | dnl | 0 | 0 to 0.037 | 1, 0.985 | 0.380 | 0.236 | 0.122 | | 7.9227 | 9.9164 | 0.69 |
| 18 % | nearest | 0 | 0 to 0.037 | 1, 0.985 | 0.491 | 0.370 | 0.174 | | 7.9232 | 9.9179 | 0.49 |
| 18 % | dnl | 0 | 0 to 0.037 | 1, 0.985 | 0.412 | 0.229 | 0.104 | | 7.9228 | 9.9179 | 0.60 |
| 20 % | nearest | 0 | 0 to 0.037 | 1, 0.985 | 0.498 | 0.356 | 0.163 | | 7.9232 | 9.9186 | 0.43 |
| 20 % | dnl | 0 | 0 to 0.037 | 1, 0.985 | 0.289 | 0.186 | 0.097 | | 7.9229 | 9.9186 | 0.51 |

The worst \|DNL\| of these points is 0.640 LSB with nearest (13 %) and 0.535 LSB with dnl
(13 %). Nearest fails most often at the ends of the central range, where the end-point LSB
takes one code's error, and once at the mid-scale step of code 127. The least-DNL criterion
lowers the 99.9th and 99th percentiles by a third to a half, costs 0.0003 to 0.0007 bit of mean
H(8), and leaves
a worst \|INL\| of up to 0.75 LSB, against 0.62 LSB with nearest. H(10) is the same for both,
because the 10-bit table keeps the nearest criterion.

The 1,000-sample sweep from 1 % to 40 % was repeated with the least-DNL criterion on the main
study's samples (seed 8, doc/study/un8-27c-dnl.dat, `make study-tail` as well).

| sigma_m | failing, nearest (%) | failing, dnl (%) | worst \|DNL\|, nearest | worst \|DNL\|, dnl |
|---|---|---|---|---|
| 2 % | 2.5 | 1.4 | 0.783 | 0.728 |
| 3 % | 9.2 | 2.0 | 0.780 | 0.654 |
| 4 % | 11.4 | 1.5 | 0.738 | 0.565 |
| 5 % | 6.6 | 0.4 | 0.719 | 0.587 |
| 6 % | 3.1 | 0.2 | 0.651 | 0.525 |
| 7 % | 1.1 | 0.0 | 0.658 | 0.454 |
| 10 % | 0.0 | 0.0 | 0.435 | 0.356 |
| 13 % | 0.1 | 0.0 | 0.604 | 0.243 |
| 16 % | 0.0 | 0.0 | 0.408 | 0.195 |
| 20 % | 0.0 | 0.0 | 0.280 | 0.259 |
| 40 % | 0.1 | 0.0 | 0.519 | 0.207 |

The valley remains with the least-DNL criterion but is shallower, failing 4.6 and 7.6 times
less often at 3 % and 4 %, and its last failing sample of 1,000 lies at 6 %. Sample 863, which fails under nearest from 12.65 % to
13.65 %, passes with 0.243 LSB.

## Other groupings

BW and HS at N0 = 8 ran over the same grid (doc/study/bw8-27c.dat and hs8-27c.dat, seed 8,
1,000 samples a point).

| sigma_m | BW failing (%) | BW worst \|DNL\| | BW mean H(12) | HS failing (%) | HS worst \|DNL\| | HS mean H(12) | UN failing (%) | UN worst \|DNL\| | UN mean H(12) |
|---|---|---|---|---|---|---|---|---|---|
| 1 % | 0.2 | 0.60 | 7.92 | 0.0 | 0.24 | 8.45 | 0.0 | 0.39 | 8.28 |
| 2 % | 15.0 | 1.20 | 7.91 | 0.0 | 0.47 | 9.03 | 2.5 | 0.78 | 8.68 |
| 3 % | 42.2 | 1.80 | 7.91 | 0.0 | 0.42 | 9.57 | 9.2 | 0.78 | 9.13 |
| 5 % | 82.1 | 2.99 | 7.88 | 0.3 | 0.56 | 10.37 | 6.6 | 0.72 | 10.16 |
| 7 % | 94.2 | 4.18 | 7.85 | 0.2 | 0.58 | 10.89 | 1.1 | 0.66 | 11.01 |
| 10 % | 98.5 | 5.95 | 7.79 | 0.7 | 0.56 | 11.32 | 0.0 | 0.43 | 11.61 |
| 15 % | 99.8 | 8.85 | 7.65 | 0.7 | 0.66 | 11.56 | 0.0 | 0.35 | 11.81 |
| 20 % | 99.9 | 11.72 | 7.49 | 0.3 | 0.69 | 11.62 | 0.0 | 0.28 | 11.84 |

BW has no redundancy, so calibration cannot help it, and its DNL grows with sigma_m from the
start. HS passes below 5 %, but from 5 % to 20 % between 0.2 % and 0.7 % of its samples fail at
every point, so it never leaves the valley. Only UN has a window with no failing sample, and it
also gives the highest H(12) from 7 % on.

![Worst DNL by grouping](study/groupings-dnl.png)

![Mean H by grouping](study/groupings-entropy.png)

## The paper's 10-bit case

HS and UN at N0 = 10 ran at sigma_m = 10 % with seed 8 and 400 samples each (series hs10 and
un10 in doc/study/tenbit.dat). The paper used 1,000 samples and an exhaustive search, which
finds the same optimum as the sorted subset sums used here.

| Nk | HS, delta 1 | UN, delta 1 | HS, delta 0.95 | UN, delta 0.95 |
|---|---|---|---|---|
| 10 | 9.999 (0.001) | 10.000 (0.000) | 9.925 (0.000) | 9.925 (0.000) |
| 12 | 11.910 (0.028) | 11.938 (0.012) | 11.923 (0.005) | 11.926 (0.000) |
| 14 | 13.135 (0.136) | 13.296 (0.067) | 13.883 (0.056) | 13.925 (0.001) |
| 16 | 13.360 (0.180) | 13.585 (0.098) | 15.492 (0.287) | 15.903 (0.020) |
| 18 | 13.372 (0.183) | 13.602 (0.100) | 16.091 (0.482) | 17.644 (0.147) |

Each cell is the mean H in bits with its spread over the samples in brackets.

![Mean H of the 10-bit sets](study/tenbit.png)

| claim of the paper | this study |
|---|---|
| at delta 1, 3 to 4 bits above N0 with either grouping | 3.37 bits (HS) and 3.60 bits (UN) at Nk = 18; agrees |
| the spread of H stays under 0.2 bit, UN slightly better | 0.18 bit (HS) and 0.10 bit (UN) at delta 1; agrees |
| at delta 0.95, 8 to 9 bits above N0 with UN | 7.64 bits in the normalised form, 7.75 bits in the paper's literal form (0.111 bit higher); short of 8 bits by 0.25 bit |
| at delta 0.95, UN well above HS | 17.64 against 16.09 bits at Nk = 18; agrees |

## Search benchmark

You run the benchmark with

    make bench-search

It draws sample 0 of the 20-component UN set at N0 = 10 and sigma_m = 10 % with seed 18, runs
the exact branch and bound (`::rsdac::search::exact`) on the targets of Nk = 18, and runs a
numpy search over sorted subset sums (tests/check/bench_search.py) on all 2^18 targets of the
same weights, which it reads from build/bench-search/weights.txt. numpy checks that both pick
assemblies of equal error on every target the exact search took, to 1e-9 units. The numpy time
is the least of three runs. The Tcl sorted subset sums (`subset_sums` and `nearest`) run on all
targets too.

The exact search is too slow for all 2^18 targets. A first run on every 64th target (4,096
targets, `rsdac bench-search -stride 64`) took 28.9 s, 7.1 ms a target, which would be about
31 minutes for all of them. The recorded run therefore takes every 4th target and scales its
time by four.

The recorded run is doc/study/bench-search.txt (`make bench-search`, seed 18, every 4th
target, 8 minutes in all).

| search | targets run | time | time for all 2^18 targets | against numpy |
|---|---|---|---|---|
| exact branch and bound, Tcl | 65,536 | 473.8 s | 1,895 s, scaled by four | about 27,000 times slower |
| sorted subset sums, Tcl | 262,144 | 4.95 s | 4.95 s | 70 times slower |
| sorted subset sums, numpy | 262,144 | 0.070 s | 0.070 s | 1 |

The sorted subset sums' row was recorded before `subset_sums` grew its list in place, which made
that step about 20 times faster in the expiry post script, so a fresh `make bench-search` gives
a shorter time for it. The recorded file was not run again.

Both searches picked assemblies of equal error on all 65,536 targets, and the very same
assemblies on all of them. At 20 components the sorted subset sums in Tcl are about 380 times
faster than the exact search, which is why the study uses them.

## Tests

tests/study.test checks the scaling, the percentiles, the failing fraction, the row chance and
the summary of a point, each just past its limit, with unequal values in both orders and with
garbled input, and compares the row chance of 1 % failing with (1 - 0.01)^40 = 0.669 worked by
hand. It also checks that the single search at the finest resolution gives the same 8-bit
figures as a search at 8 bits, and that a slice draws the same samples as its whole point.
`tclsh tests/all.tcl` runs it with the other tests in a few seconds, and it does not run the
study itself.
