# rs_idac8 central cells

This guide covers the four cells from which the rs_idac8 array and its bias are built, the
benches that judge them, and the one row of the cells that is not met. Every size comes from
rsdac/rs_idac8_params.tcl, which the netlist writer (`rsdac netlist`) and the Magic generators in
layout/ both read.

## Cells

| cell | ports | devices |
|---|---|---|
| rs_unit | VBN VBC SEL IOUT VSS | M1 0.42/1.18 on VBN, cascode M2 3.0/0.5 on VBC, switch M3 0.42/0.15 on SEL |
| rs_unit_dummy | VSS | the unit's three devices with every gate, M1's source and M3's drain on VSS; the two nodes between the devices float |
| rs_ref | VBN VBC VSS | three chains of four 0.42/1.19 devices and one chain of five, on VBN, under one cascode 1.5/0.5 on VBC whose drain is VBN |
| rs_vbc | VDD VBN VBC VSS | three 0.42/1.18 copies on VBN, a pfet_01v8 diode and mirror of 1.0/2.0, an nfet_01v8 diode 0.8/0.5 that sets VBC |

All nfets of the unit and the reference are nfet_01v8_lvt. Sizes are W/L in um. The sizing
guide explains how M1 was chosen.

The ten rs_ref composites sink IREF = 1 uA, so each carries 100 nA and sets VBN for the units.
The composite has about 0.94 times the unit's W/L at 17 times its area. The one longer chain
and the 1 % longer L trim the ratio of unit to reference, as explained below. Its cascode is sized on its own and never
takes the unit's M2 length.

The VBC branch copies the reference current with three unit-sized devices on VBN, mirrors it
through the pfets and drops it across the standard-Vt diode. In schematic sweeps over the corners
this placed M1's drain at 0.13 V to 0.19 V, and at ss, -40 C and an output of 0.3 V it sits at
0.134 V. The copies have no cascode on purpose. A copy cascoded on VBC would be off
while VBC is at 0 V, and the bias could then rest with no current at all.

## Floor plan

rs_unit and rs_unit_dummy share a 5.0 um x 10.1 um footprint so that they abut into the array.
rs_ref takes two unit slots, 10.0 um x 10.1 um, with the same rails and columns. rs_vbc is
5.9 um x 7.1 um and sits beside the array.

| item | position in the cell (um) | layer |
|---|---|---|
| VSS rail over the cell's own p+ tap | y 0 to 0.48 | met1 |
| VBN rail | y 1.445 to 1.925 | met1 |
| VBC rail | y 2.885 to 3.365 | met1 |
| IOUT column, full height | x 1.115 to 1.515 of each slot | met3 |
| free band for the 15 SEL tracks | y 4.7 to 9.8 | no met2 |
| SEL stub, where a cell taps its track | x 2.405 to 2.745, through the band | met1 |

The band is 5.1 um rather than the 4.2 um of the first area budget. At the 0.28 um met2 pitch a
via1 pad on one track breaks met2 spacing to its neighbours, and 0.34 um leaves room for it. The
unit's area is 50.5 um2. rs_ref and the dummy carry the rails and IOUT column without
using them, so those nets float when the cell is extracted alone. In the block the generator ties
the rails and IOUT columns of the ring of dummies to VSS, as the array guide explains. The
dummy's own inner nodes, between M1 and M2 and between M2 and M3, float in the layout and in the
schematic alike.

## Benches

Both benches run after extraction at tt, ss and ff, at -40 C and 85 C, without mismatch. The
cell bench instantiates ten rs_ref, one rs_vbc and one rs_unit, as the array does. The start-up
bench runs on the whole block, so that the ramp charges the gate load of the array on VBN and
VBC.

| bench | what it does | figures |
|---|---|---|
| benches/cells.sp | IREF of 1 uA into the references, one unit switched on, a dc sweep of IOUT over 0.3 V, 0.6 V and 0.9 V | ratio_err_pct, unit_var_pct, unit_na_0v3, unit_na_0v6, unit_na_0v9 |
| benches/startup.sp | rs_idac8 with every SEL high; the supply ramps from 0 V to VDD in 10 us with every node at 0 V, and IREF comes from a source whose current falls to zero as the pin nears VDD; the unit current is full scale / 255 | start_us, unit_end_na, end_err_pct |

The results below come from `signoff sim signoff/rs_idac8.toml cells` and `... startup` on the
cells and the block as committed with the array guide.

| corner | unit current at 0.3 / 0.6 / 0.9 V (nA) | ratio error | variation 0.3 V to 0.9 V | start-up time | error after start-up |
|---|---|---|---|---|---|
| tt, -40 C | 97.44 / 97.61 / 97.62 | 2.56 % | 0.18 % | 10.5 us | 2.39 % |
| tt, 85 C | 102.23 / 102.43 / 102.46 | 2.46 % | 0.22 % | 8.6 us | 2.43 % |
| ss, -40 C | 97.12 / 97.22 / 97.23 | 2.88 % | 0.11 % | 13.0 us | 2.78 % |
| ss, 85 C | 102.33 / 102.47 / 102.49 | 2.49 % | 0.15 % | 9.3 us | 2.47 % |
| ff, -40 C | 97.73 / 97.94 / 97.98 | 2.27 % | 0.26 % | 9.7 us | 2.06 % |
| ff, 85 C | 102.04 / 102.25 / 102.33 | 2.33 % | 0.29 % | 8.0 us | 2.25 % |

| row | limit | result |
|---|---|---|
| unit_ratio | at most 3 % | met, 2.88 % at ss and -40 C |
| unit_variation | printed only | 0.11 % to 0.29 % |
| startup_time | at most 50 us | met, 13.0 us at worst, on the whole block |
| startup_end | at most 10 % | met, 2.78 % at worst, on the whole block |

On a single unit the start-up took 6.1 us to 9.2 us. The array's gate load adds up to 3.8 us.

## The unit-to-reference ratio

The ratio row takes the systematic part of the full-scale error, and its 3 % limit is a budget
of the project's own inside the specification's 10 % full-scale window.

In schematic sweeps of the kit's models, a composite of four chains of four unit devices sinks
3 % to 7 % more than one unit at the same gate and drain voltage, the most at -40 C, so the
excess moves by about 4 % between -40 C and 85 C. The reference must therefore be made about 5 % weaker, and the way it
is made weaker decides whether the drift grows.

| attempt | change | worst ratio error | run |
|---|---|---|---|
| 1 | equal cascodes on unit and reference, lvt VBC diode, M1 0.42/1.6 | 7.9 % (ratio 0.92 to 0.98) | schematic sweep over the same corners |
| 2 | reference cascode narrower than the unit's, to offset their VGS | 5.7 % | schematic sweep over the same corners |
| 3 | attempt 2 with reference devices of L 1.68 um and a standard-Vt VBC diode | 3.28 % at ss and 85 C | `signoff run`, extracted, with M1 0.42/1.6 |
| 3, resized | attempt 3 with M1 0.42/1.31 from the sizing and reference L 1.40 um | 3.70 % at ss and -40 C | `signoff run`, extracted |
| 4 | reference devices equal to the unit's M1 0.42/1.31, with one of the four chains five devices long | 2.47 % at ss and -40 C | `signoff run`, extracted |
| 4, resized | M1 0.42/1.18 for the final target, the chain of five and reference L 1.19 um | 2.88 % at ss and -40 C | `signoff run`, extracted, the table above |

A longer reference L centres the spread but widens it, because the kit's models give the two
lengths different gm/Id and different corner shifts. With M1 at 0.42/1.31, reference lengths of
1.31 um, 1.36 um, 1.38 um and 1.40 um gave worst errors of 7.4 %, 5.3 %, 4.5 % and 3.7 % in a
schematic sweep, and the spread grew from 4.4 % to 7.3 %. A unit 5 % wider than the reference
devices, at equal L, gave 5.4 % at 0.44 um and 4.5 % at 0.45 um, because the kit's corner shift
of the threshold depends on W. The fifth device in one chain changes the composite's conductance
by the same factor at every temperature and corner, since every device is the same unit M1, so
the remaining spread is the stack's own drift of about 4.4 %, centred. The parameter
ref_last_chain sets that chain's length.

The drift grows as M1 gets shorter. With M1 at 0.42/1.18, the final size, the chain of five
alone left the ratio about 0.6 % low and a reference L of 1.19 um centred it, for 2.88 % at worst. With
M1 at 0.42/0.96 the same chain gave 4.77 % extracted, and schematic trials of other chain
lengths and a longer reference L gave 4.0 % at best, which is why the unit was not made smaller
(see the sizing guide).

## Bench timing

The cell bench was timed with `/usr/bin/time` on the extracted tt, -40 C deck that signoff wrote
for the cells as committed, three runs each, with one ngspice thread on an otherwise idle
8-core machine.

| deck | wall time |
|---|---|
| the kit's models with one resistor, op only | 0.26 s to 0.27 s |
| the cell bench, 3 dc points | 0.48 s to 0.56 s |
| the cell bench, 201 dc points | 3.91 s to 4.02 s |

Loading the models therefore costs about 0.26 s, and a dc point of the 189-transistor bench
costs about 17 ms extracted. An earlier timing of the same kind, with M1 at 0.42/1.6 and the
first reference, gave 59 ms a point, and the cause of that difference was not looked into, so
treat the point time as uncertain by a factor of three. signoff loads
the combined continuous models, which load far faster than the 4 s to 10 s that the design
review assumed for tt_mm. The whole .ci/run took 99 s on a clean clone. The extracted block is
another matter. Its set-up takes about 2 s and one run of the dc bench 13 s to 19 s, as the dc
guide explains.
