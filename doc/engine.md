# Grouping engine

The engine groups the 2^N0 - 1 unit cells of a DAC into components, forms the references that
each assembly of components gives, and measures how well a set of references serves a target
resolution. It follows "Achieving Super-Resolution with Redundant Sensing", sections II.D to II.F.
This page covers `rsdac weights`, `metrics`, `search`, `calibrate` and `sample`.

## Weight sets

You print a grouping's nominal weights with

    rsdac weights -grouping un -bits 8

Each weight is printed on its own line, or as one Tcl list with `-format tcl`. N0 runs from 2 to
16.

| grouping | components at N0 | canonical order |
|---|---|---|
| bw | N0 | 1, 2, 4, ... 2^(N0-1) |
| hs | 2 N0 - 1 | C0 = 1, 2, ... 2^(N0-2), then 1, then C1 = 1, 2, ... 2^(N0-2) |
| un | about 2 N0 | the base array C0 for l = 0 .. N0-1, then C1, C2, ... |

For N0 = 8 the UN set is 1, 2, 4, 8, 15, 30, 59, 117, 1, 2, 4, 8, 1, 2, 1. Component k of this
order is driven by SEL[k].

Two rules make the UN set definite, and the paper leaves both to the reader.

1. The sub-arrays have lengths N_m = ceil(N_(m-1) / 2) for m = 1 to floor(log2 N0), starting from
   N_0 = N0. Halving down to a length of one would give 489 and 21 components at N0 = 10 instead
   of the published 490 and 20.
2. A base term 2^l - sum 2^(l - N0 + N_m) is not a whole number when some sub-array is shorter than
   N_1, and it is rounded up. This gives the published 31, 62, 123, 245 and 490 at N0 = 10.

Every set sums to 2^N0 - 1 and every component holds at least one unit. The command checks both
and refuses a width where either would fail. With these rules no width from 2 to 16 fails.

## Input files

A component file holds the measured currents or the actual weights, one value a line, in the
canonical order. A header names N0 and the grouping.

    bits 8
    grouping un
    1.02e-7
    1.98e-7
    ...

Values are scaled by the mean unit, so that they sum to 2^N0 - 1, which removes the gain error.
Lines that begin with # are comments. rsdac refuses a missing or empty file, a value that is not a
plain finite number, a value at or below zero, and a count that differs from the grouping's.

An assignment file gives, for every target code at resolution Nk, the assembly that makes it. Its
header adds the resolution, from N0 to N0 + 8. Each line holds a code and a string of 0 and 1
with one character for each component in canonical order.

    bits 2
    grouping bw
    resolution 2
    0 00
    1 10
    2 01
    3 11

## Metrics

You measure an assignment with

    rsdac metrics -components currents.txt -assignment table.txt -delta 0.95

| figure | meaning |
|---|---|
| low_code, high_code | the central range of codes over which every figure is taken |
| lsb | the end-point LSB of the central range, in full-scale units |
| m | the mean-square error M over the central range |
| h_bits | the effective resolution H = -log2 sqrt(12 M / delta^3) |
| h_literal_bits | the paper's literal form -log2 sqrt(12 M) |
| dnl_max_lsb, dnl_max_code | the largest \|DNL\| and the code whose step to the next code gives it |
| inl_max_lsb, inl_max_code | the largest \|INL\| and its code |
| inversions | how many steps fall by more than one LSB, with the first one's code |

`-detail 1` adds one line a code with its reference, INL and DNL. `-out FILE` writes the report to
a file, and a refused input writes nothing.

The reference of code d is theta_d = sum d_i c_i / (1 + sum c_i), and theta at code 2^Nk is 1.
The central range runs from floor((1 - delta) / 2 x 2^Nk) to floor((1 - (1 - delta) / 2) x 2^Nk)
and stops at 2^Nk - 1, because no reference lies above code 2^Nk. M sums, over that range, the
integral of (x - (d + 0.5) / 2^Nk)^2 from theta_d to theta_(d+1), in closed form. References that
are not in order are sorted before M is formed, and the DNL reports the inversion.

H takes the normalised form because the literal form exceeds the paper's own Shannon limit
Nk + log2 delta for ideal references whenever delta is below 1. For ideal references at Nk = 8
and delta = 0.95 the two forms give 7.924 and 8.035 bits, against a limit of 7.926. At delta = 1
both give exactly Nk. The specification's rows use the normalised form, which is the lower.

DNL is taken on the references in code order over the central range,
DNL(k) = (theta_(k+1) - theta_k) / LSB - 1, with the end-point LSB of that range.

## Search

You find the best assembly for every code of a resolution with

    rsdac search -components currents.txt -resolution 10 -out table.txt

Without `-components`, `-grouping` and `-bits` give the nominal weights, which is what the block
uses before calibration. The output is an assignment file that `rsdac metrics` reads. The search
runs for N0 up to 12 and Nk from N0 to N0 + 8.

The best assembly is the one whose reference lies nearest the code's target d / 2^Nk. Ties go to
the assembly with fewer switched components and then to the lower assembly number, whose bit k is
component k, so that every run and every mode gives the same table. Distances within 1e-9 of a
unit count as equal, because a subset and its complement lie equally far from the mid-scale
target but their sums round differently in different orders of addition.

| mode | method |
|---|---|
| exact | branch and bound over the components in falling order of weight, cut where even the best completion is farther than the best so far, each target starting from the previous target's answer |
| approx | greedy descent in falling order of weight, where each component may be added or may replace the one added last |
| exhaustive | every subset sum, sorted once and walked beside the rising targets, the reference for the tests |

The exact and exhaustive modes always agree. For 15 components the exhaustive mode is the faster,
because it sorts the 32,768 sums once for all targets. The approx mode is never nearer than the
exact one.

## Calibration

You calibrate the block from its measured component currents with

    rsdac calibrate -components currents.txt -resolution 8 -out build/table8

The datasheet's calibrated figures take each component current exactly as the simulator gives
it. An error in a measured component moves every code whose assembly holds it, and no measurement
accuracy is specified for which the calibrated |DNL| row holds.

The command writes three files.

| file | contents |
|---|---|
| table8.hex | the code table for the 1024 x 15 ROM, one word of four hex digits a line, bit k driving SEL[k], with words past the last code set to 0 |
| table8.txt | the same table as an assignment file for `rsdac metrics` |
| table8.stamp | the currents that the table was made from, with the table's MD5 digest |

Use `-resolution 8` for the 8-bit codes and `-resolution 10` for the 10-bit stretch target. A
refused input writes none of the files. The stamp lets a bench refuse a table that is missing,
stale or made from another sample's currents.

### Criteria

`-criterion` chooses how each code's assembly is picked.

| criterion | picks | tables |
|---|---|---|
| nearest | each code's nearest reference, as the paper does; the default | any resolution |
| dnl | among `-candidates` assemblies of each code (4 unless given), half the nearest at or below the target and half above, the sequence whose largest \|DNL\| over the central 95 % of codes is least | the N0-bit table only |
| drift | the dnl choice over each code's nearest candidates at every 12.5 C point of `-window`, with the components predicted at each point from the sizing fit's sigma_m, the sequence whose largest predicted \|DNL\| over the window is least | the N0-bit table only |
| band | the same choice over a 50 C band, with each component fitted by a quadratic through three measured temperatures | the N0-bit table only |

The dnl criterion runs a dynamic programme over the central codes for every pair of end
candidates, since the ends fix the end-point LSB. Ties go to the sequence with the smaller sum of
candidate ranks, the nearest being rank 0, so it repeats. Codes outside the central range keep
their nearest assembly. The stamp records the criterion and, for dnl, the candidate count.

The block calibrates its 8-bit table with dnl and its 10-bit stretch table with nearest. The
specification judges the largest calibrated \|DNL\| of every sample, which is what dnl minimises,
and the tail study (engine study guide) finds that it cuts the floor of three or four failing
samples in 10,000 that nearest leaves from 13 % to 16 % to none from 14 % up and one at 13 %, at
a cost of under 0.001 bit of mean H(8) and a larger INL, which the specification does not bound. H(10) comes from the nearest 10-bit table, which
minimises M at every code and so serves H best. `make check-calibration` judges each committed
sample under both criteria.

`rsdac metrics -limit 0.5` judges the largest |DNL| of a table and exits with code 1 and the
message "DNL above 0.5 LSB" when it is missed, which includes a table whose levels fall. `make
check-calibration` calibrates the committed samples in tests/cases/ and judges each at 8 bits and
delta 0.95.

## Samples

You draw the component currents of one mismatch sample with

    rsdac sample -grouping un -bits 8 -sigma 0.15 -seed 1 -index 0

Each unit is normal with unity mean and spread sigma, and a component is the sum of its units,
printed as a current of 100 nA a unit unless `-unit` says otherwise. Every seed and index pair has
its own splitmix64 stream, so any sample can be drawn alone and repeats exactly.

## Checks

`make test` runs the tcltest files in tests/ and the numpy check in tests/check. The numpy check
computes the weight sets, the references, M and both forms of H from the paper's equations
without calling rsdac, for every width from 2 to 16 and on 50 weight sets drawn with a fixed seed
for N0 from 3 to 10, and compares them with what `rsdac` prints to 1e-9. It also finds the
nearest assembly for every target by brute force on 50 more sets for N0 from 3 to 6 and checks
that rsdac's exact search is as near to 1e-9. On 50 UN sets more, for N0 = 3 with four
candidates and N0 = 4 with two, it checks that the dnl criterion's largest \|DNL\| equals the
least over every assignment of the same candidates, found by brute force. You run it alone with

    python3 -m pytest -q tests/check

after installing tests/check/requirements.txt.

## Test notes

A draw of 24 single-line mutants of the engine at commit 0a7e30d (seed 20261222, one operator
changed in each) was run against `tclsh tests/all.tcl`, and the tests passed on 15 of them. Each
was then applied to a copy of rsdac and run against the test file named below, which fails on it
and passes on the product. Three cannot change a result, for the reason given. None of the rows
was a fault in the product.

| file and line at 0a7e30d | change | what became of it |
|---|---|---|
| calibrate.tcl 20 | `> $rom_words` became `>=` | caught by calibrate-tenbit, a 10-bit table of 1,024 codes |
| metrics.tcl 93 | the worst INL lost its abs | caught by metrics-11, whose worst INL is -1 LSB |
| metrics.tcl 106 | `< -1.0` became `<= -1.0` | caught by metrics-11, whose two equal levels are no inversion |
| files.tcl 121 | `\|\|` became `&&` in the code range | caught by refuse-assignment-4 and -5, codes 4 and -1 at 2 bits |
| search.tcl 204 | the approximate search's first distance lost its abs | caught by approx-hand |
| search.tcl 206 | its second distance lost its abs | caught by approx-hand |
| search.tcl 212 | its swap distance lost its abs | caught by approx-hand |
| search.tcl 83 | the nearest search's distance below the target lost its abs | equivalent: the sum at the walk's position never exceeds the target, because the empty assembly sums to 0 and no target is negative |
| size.tcl 43 | `sigma_pct <= 0` became `< 0` | caught by read-zero |
| size.tcl 206 | the target check `>= 1` became `> 1` | caught by choose-target-1 |
| size.tcl 221 | `<= $goal` became `< $goal` | caught by choose-boundary, a target met exactly at the shortest length |
| size.tcl 172 | the width match lost its abs | caught by predict-width, data of two widths |
| size.tcl 172 | `< 1e-9` became `<= 1e-9` | equivalent unless two widths differ by exactly 1e-9 um in double precision, which no width the data can hold does |
| size.tcl 247 | the width match lost its abs | caught by check-narrower, a fresh run of a narrower device |
| size.tcl 247 | `< 1e-9` became `<= 1e-9` | equivalent, as for line 172 |
| files.tcl 75 | the magnitude bound lost its abs | caught by read-magnitude-1, a value of -1e301 |
| files.tcl 75 | `>` became `>=` | caught by read-magnitude-2, a value of exactly 1e300 |

A second draw of 36 single-line mutants (seed 20261223), over metrics, search, calibrate, weights,
files, size, lin, expiry, place, ring, netlist, sample and pelgrom, was run against `tclsh
tests/all.tcl`, and the tests passed on 11 of them. Their lines are those of commit c863355. Each
was then applied to a copy of the tree and run against the test file named below, which fails on
it and passes on the product. One cannot change a result, for the reason given. None of the rows
was a fault in the product.

| file and line at c863355 | change | what became of it |
|---|---|---|
| files.tcl 54 | the column reader's magnitude bound lost its abs | caught by read-rows-magnitude-1, a value of -1e301 |
| files.tcl 137 | `\|\|` became `&&` in the resolution check | caught by refuse-assignment-6, a resolution of 2.5 |
| lin.tcl 47 | `< 2` became `<= 2` in the waveform reader | caught by lin-wave-two, a waveform of two points |
| lin.tcl 300 | the stamp check's difference lost its abs | caught by lin-stamp-below, a recorded current below the measured one |
| lin.tcl 320 | `\|\|` became `&&` in the sequence reader | caught by lin-sequence-short and lin-sequence-past, the words 12 and 0400 |
| expiry.tcl 151 | the hold loop's change of temperature lost its abs | equivalent, as explained below |
| search.tcl 139 | the exact search's first bound lost its abs | caught by search-9, a target of 0.9 after one of 3 |
| search.tcl 424 | `> $bits + 8` became `>=` | caught by search-8, a resolution of exactly N0 + 8 |
| size.tcl 43 | the width check `<= 0` became `< 0` | caught by read-zero-width |
| place.tcl 229 | the deal's `<` became `<=`, so a tie goes to the last component | caught by place-7, which holds every slot of the block against a committed map |
| place.tcl 92 | the tally's `< $rows` became `<=` | caught by tally-1, a new tally with one row too many |

The hold loop of expiry.tcl visits every pair of temperatures in both orders. The two differences
of a pair are exact negatives of each other in floating point, so the positive one equals the
product's abs. A change of zero or less never exceeds the hold, which starts at 0, so the largest
change below the first breaking one comes out the same. A garbled temperature raises its error
first on line 128, which forms the same differences.

The exact search's first bound can only matter when the previous code's answer lies above the next
target. With rising targets that answer is still the next target's nearest, so search-9 gives the
search a falling target, which the exact mode accepts.

Ties in the deal occur from its first step, where every component with pairs to place stands at
rank 0.5, and recur between components of equal share, such as the three of weight 2. On the
mutant 76 of the 288 slots change, yet every centroid stays within half a pitch, so only the whole
placement catches it. The committed map, tests/cases/placement_rs_idac8.dat, was written by `rsdac
place -map` at commit c863355. When you change the placement on purpose, you write it again with
that command and keep its three header lines.

The extra tally row of place.tcl 92 is never read by the placement, which passes only rows of the
core to the tally, so the block's placement is the same on that mutant. Only the tally itself
shows the change.

A third draw of 30 single-operator mutants over rsdac's 20 source files (seed 20261231) left 14
that passed the whole suite and one under which the suite ran past 25 minutes. Their lines are
those of commit 9a223e5. Each was then applied to a copy of the tree and run against the test file
named below, which fails on it and passes on the product. Two cannot change a result, for the
reason given. None of the rows was a fault in the product.

| file and line at 9a223e5 | change | what became of it |
|---|---|---|
| size.tcl 162 | the line fit's `$count < 3` became `<= 3` | caught by regress-three, a hand fit of three points |
| size.tcl 171 | the intercept's error took `$mean_x ** 3` | caught by regress-three |
| size.tcl 375 | the edge's error took `$intercept_error ** 3` | caught by mim-fit-7, a hand fit of three MIM sides |
| settle.tcl 258 | the second `\|\|` of the tail's time check became `&&` | caught by settle-tail-4, a second time 1 us past the next step's edge |
| veriloga.tcl 238 | the code inputs' threshold became a third of VDD | caught by veriloga-18, inputs at 0.55 V and 0.65 V |
| mc200.tcl 89 | the figure bound lost its abs | caught by mc200-refuse-5b, a full scale of -1e301 |
| search.tcl 408 | the least-DNL search's `$bits > 12` became `>=` | caught by criterion-9, a search at N0 = 12 |
| lin.tcl 286 | the stamp check's bound lost its abs | caught by lin-stamp-negative, a recorded current below zero |
| views.tcl 30 | a pin's place became `[llength $pins] - 1` | caught by symbol-9, the third pin without a name |
| datasheet.tcl 503 | `&&` became `\|\|` in the SEL pin match | caught by datasheet-refuse-14, the pins SEL[15] and TRIM |
| ring.tcl 351 | `$y1 < $centre_y` became `<=` | caught by ring-19, a ring whose bottom side starts at the devices' centre |
| ring.tcl 281 | the corner of a way out took the lower of its two rows | equivalent, as explained below |
| ring.tcl 398 | `$j < 0` became `<= 0` in the device corner test | equivalent, as explained below |
| sclpf.tcl 512 | the read file's order check lost its abs | caught by trim-reads-below, an order of 0 on the second line |
| place.tcl 370 | the ring's top row became `$rows - 1` | caught by place-ring and place-8 within two seconds |

The guard-ring grid keeps one free column and one free row beyond the ring's bounding box on every
side, and the flood from its corner reaches every cell of that margin. A way out leaves the box
from a cell beside the margin, so one of that cell's four neighbours lies in the margin, and the
search of those neighbours gives the middle of the opening first. The corner return on ring.tcl 281
is therefore never reached. With that return replaced by an error, the judge ran on 20,000 random
tap layouts, 4,460 of them open, and never reached it.

Row 0 of that grid is the margin below the ring. A device corner in row 0 lies in a cell that the
flood reached, so the flood test finds it outside, at the same place, whether or not the row test
does.

On the place.tcl 370 mutant the ring's top row lands on the core's top row, so 26 ring cells take
slots that core cells hold. The placement tests run before the ring tests and show it at once. The
suite then stalls in ring.test magic-6, which draws the block and runs the guard-ring check under
Magic. Its judge of the ring's shape takes half a second on the flattened mutant block, so the
stall lies in the step that names the ring's net through Magic's connectivity, which did not end
within 150 s.
