# rs_idac8 array and top cell

rs_idac8 is one layout of 155.2 um x 146.2 um. Its core of 24 x 12 unit slots holds the 255 unit
cells of the 15 components and the ten reference composites in common centroid. A ring of
tied-off cells surrounds the core, and a p+ guard ring tied to VSS surrounds the dummies and the
VBC branch. The SEL trunk with its antenna diodes lies outside the guard ring, and every pin lies
on the block's edge. `make` draws the block from rsdac/rs_idac8_params.tcl with
layout/rs_idac8.tcl, and `rsdac netlist` writes its schematic from the same placement.

## Pins

Every pin touches the block's boundary, so you route to it without crossing the array. The width
is the pin's extent along its edge.

| pin | layer | width (um) | edge | place |
|---|---|---|---|---|
| VDD | met3 | 2.0 | bottom | x 6.0 to 8.0 um, a strap up to the supply rail of the VBC branch, the only part that draws from VDD |
| VSS | met4 | 130.6 | bottom | x 11.9 to 142.5 um, y 0 to 1.8 um, a strap over the guard ring's bottom strap |
| VSS | met1 | 140.7 | bottom | x 1.8 to 142.5 um, y 0 to 1.8 um, the guard ring's bottom strap |
| IREF | met3 | 0.4 | bottom | x 2.4 to 2.8 um, the VBN strap |
| IOUT | met4 | 1.6 | top | x 74.915 to 76.515 um, a riser from the IOUT bar |
| SEL[0] to SEL[14] | met3 | 0.4 each | bottom | one trunk line each from x = 144.7 um at a 0.7 um pitch, SEL[0] first |

IREF is the VBN net. The reference composites sink it, and VBN is taken from their cascodes'
drains. The IOUT riser is wide enough for a via4, which needs 1.18 um of met4. Thirteen via
stacks, one every 10 um from x = 13.9 um, join the met4 VSS strap to the met1 strap below it,
each with four cuts in via1, via2 and via3. VDD and VSS are labelled as power and ground ports,
IREF and SEL as inputs and IOUT as an output, which the LEF abstract of the views guide carries.
The generator labels VSS first, because Magic's port command takes the one label inside its box
and the VDD and IREF labels lie inside the met1 VSS strap.

tests/pins.test draws the block and checks with a KLayout probe that every pin of the table
touches the boundary, that IOUT reaches the top edge on met4 at least 1.2 um wide, and that the
links named under Floor plan have two cuts or more. The probe reads the pins from the GDS labels
and their pin shapes, and counts the cuts of every via site left of the array.

## Floor plan

All places are in the block's um, from its lower left corner. The generator prints them when it
draws the block.

| item | where |
|---|---|
| block | 155.20 x 146.20 |
| array, ring of dummies included | 130.00 x 141.40 at (11.90, 2.40), 26 x 14 cells of 5.0 x 10.1 |
| core | 24 x 12 slots, columns 1 to 24 and rows 1 to 12 of the array |
| guard ring | p+ tap 0.41 wide from (1.39, 1.39) to (142.91, 144.81), met1 strap 1.5 wide on its outer side |
| left strip, inside the ring | VBN strap (met3) at x 2.4, VBC strap (met3) at x 3.4, rs_vbc at (5.0, 2.4) beside the bottom ring row, VDD strap (met3) 2.0 wide at x 6.0 over it |
| SEL trunk, outside the ring | 15 met3 lines 0.4 wide, from x = 144.7 at a 0.7 um pitch, with the antenna diodes under them |
| IOUT bar | met4 1.2 tall from (18.0, 137.7) to (133.4, 138.9) over the top ring row, with a riser 1.6 wide at x 74.9 to the top edge |
| bottom edge | the ring's met1 strap brought down to y 0, and the met4 VSS strap over it |

Every row of the array, core and ring alike, carries the VSS, VBN and VBC rails of the unit cell
on met1 and the IOUT column of each slot on met3. The generator joins the rails outside the array.

| net | wiring |
|---|---|
| VSS | each row's rail to the guard ring's strap on both sides; the ring's bottom strap to the met4 strap through 13 via stacks |
| VDD | the met3 strap to the rail of rs_vbc through a via2 and a via1 |
| VBN, VBC | each core row's rails to their straps in the left strip, through a via1 and a via2; the straps meet rs_vbc at the bottom |
| IOUT | via3 from every core column to one met4 bar over the top ring row, and the riser to the top edge |
| SEL[k] | track k of every core row's band on met2, to trunk line k, with antenna diodes |

No device of the ring rows and ring columns uses their rails or IOUT columns, and the generator
ties them to VSS so that the extracted block has no floating net. The VBN and VBC rails of the
top and bottom ring rows join the guard ring's right strap in met1, and the IOUT columns of the
left and right ring columns drop through a via2 and a via1 onto the bottom ring row's VSS rail.
Inside each dummy, the nodes between its devices float, as the cell guide says.

The links that the whole block hangs on have two cuts in every via: the VDD strap onto the rail of
rs_vbc, the VBN link into rs_vbc, the VBC link out of it, and the VBN and VBC strap taps of each
core row. At a strap tap the two via2 cuts stand one above the other under the 0.4 um strap, and
the two via1 cuts lie side by side along the rail. The VBC link's via2 rises from its met2 link,
which keeps it clear of the VBN link below. The pin probe finds 27 via1 and 27 via2 sites left of
the array, each with two cuts.

Each core row's band holds the 15 SEL tracks, 0.14 um wide at a 0.34 um pitch from the bottom of
the band, track k for SEL[k]. A unit taps its own track with one via1 on its SEL stub, so the
units differ only in that via. At the trunk, track k ends at line k with a via2 whose pad hangs
below the track, where track k - 1 has already ended, and a met2 drop runs from that pad down to
the row's antenna diode below the band.

## Placement

`rsdac place` assigns every core slot the same way each time. It fills mirror pairs of slots, a
slot and the slot turned half a turn about the centre, so that a linear gradient cancels in every
component.

1. The single cells of the odd weights go nearest the centre, the lightest first, two to a mirror
   pair. The four components of weight 1 take the four centre slots. The heaviest odd one out,
   weight 117, shares its pair with a tied-off cell.
2. Twelve tied-off cells take the mirror pairs farthest from the centre, three at each corner.
3. The references take five mirror pairs of double slots, each in a new row and column where one
   is free.
4. The components are dealt one mirror pair at a time. Each step serves the component furthest
   behind its share, so that each one is spread over the whole deal. A pair is chosen first for
   the fewest cells of the component already in its rows and columns, then to keep the
   component's mean squared distance from the centre near the array's.

You print the centroid table with

    rsdac place

It gives each component by its index, which is its SEL bit, then the references as one group and
the tied-off cells, with the centroid offset dx and dy and the rows and columns that the group
spans. Offsets are in cell pitches, 5.0 um in x and 10.1 um in y, and the limit is half a pitch in
x and in y. The table below is its output, and a placement test fails when the two differ.

```
group     weight cells       dx       dy rows columns
0              1     1  -0.5000  -0.5000    1       1
1              2     2   0.0000   0.0000    2       2
2              4     4   0.0000   0.0000    4       4
3              8     8   0.0000   0.0000    8       8
4             15    15  -0.0333  -0.1000   12      15
5             30    30   0.0000   0.0000   12      24
6             59    59   0.0085   0.0254   12      24
7            117   117   0.0043  -0.0128   12      24
8              1     1   0.5000   0.5000    1       1
9              2     2   0.0000   0.0000    2       2
10             4     4   0.0000   0.0000    4       4
11             8     8   0.0000   0.0000    8       8
12             1     1   0.5000  -0.5000    1       1
13             2     2   0.0000   0.0000    2       2
14             1     1  -0.5000   0.5000    1       1
ref           20    20   0.0000   0.0000   10      20
dummy         13    13  -0.0385   0.1154    7       3
largest offset = 0.5000 pitch, group 0
centroids = within half a pitch
```

The largest offset is 0.5 pitch, at the four components of weight 1, which cannot sit closer to
the centre of an even array. Every component spans as many rows and columns as its cell count
allows, up to the 12 rows and 24 columns of the core. The placement tests also check a 4 x 4
case against offsets worked out in the test.

`make placement-map` draws the map below with gnuplot from the same placement.

![Placement map of the rs_idac8 core](array/placement.png)

## Antenna diodes

Each SEL track runs through the band of every core row and joins its trunk line on met3, so a
component of one unit puts about 100 um2 of met2 sidewall and 226 um2 of met3 sidewall on one
minimum gate of 0.063 um2. Without diodes, `make check-antenna` on the block of the commit before
them found 24 violations on 13 SEL nets, ratios of 751.6 to 1,576.4 on met2 and 449.6 to 3,596.9
on met3. The diodes below remove them all.

The kit's rule, in its technology LEF, limits the sidewall area of each of met1 to met3 over the
gate area it reaches when that metal is etched. Without a diode the limit is 400. A diode of area
A raises it to 2,609 at 0.0225 um2, and by 400 for each further um2, up to 11,600 at 22.5 um2.

| diode | count | size (um) | area (um2) | where | what it carries |
|---|---|---|---|---|---|
| row diode | 180, one per core row and SEL line | 0.45 x 0.45 | 0.2025 | under trunk line k, 1.0 um above the row's bottom edge (1.85 um for odd k), joined to track k by a met2 drop | track k of its row at the met2 step: at most 1,576 on one gate, which needs 0.018 um2; 0.2025 um2 allows 2,681 |
| foot diode | 15, one per SEL line | 0.45 x 3.0 | 1.35 | under trunk line k from y = 1.0 um (4.4 um for odd k), joined to the line through a via2 | the whole line at the met3 step, with the twelve row diodes |

Each SEL net carries 3.78 um2 of diode, which allows a met3 ratio of 4,112. A component of one
unit reaches 3,597 and needs 2.49 um2. The diodes are the kit's sky130_fd_pr__diode_pw2nd_05v5, n+
diffusion in the substrate, which the generator draws in Magic's own diode layer. `rsdac netlist`
writes each one into the schematic with its area and perimeter, anode on VSS and cathode on the
SEL line, so LVS matches them by size. The diodes of neighbouring lines are staggered in y,
because the 0.7 um line pitch leaves 0.25 um beside a 0.45 um diode, under the 0.27 um diffusion
spacing. They lie outside the guard ring with the trunk, within 12.1 um of the ring's p+ tap. The
sizes are parameters of rsdac/rs_idac8_params.tcl, and the netlist writer refuses a diode side
under 0.45 um, the least that the kit's own diode generator draws.

## Antenna check

You check the antennas of the layout that `make` drew last with

    make check-antenna

Magic reads build/gds/rs_idac8.gds with the kit's start-up file, flattens rs_idac8 so that every
net carries the top cell's names, extracts it and runs its own `antennacheck` with the tech
file's rules (the partial model, a sidewall ratio of 400 on met1 to met3). On the block as
committed the check judges 1,413 devices in 12 s to 14 s on one core, prints "antenna clean: no
violation in rs_idac8" and exits 0.

Otherwise it prints one line for each violation with the net, the plane and the ratio, then a
line that begins with "antenna violation" and gives the count and the worst, and exits 1. A
missing or unreadable GDS, a GDS without rs_idac8, an extraction without devices, a check that
does not run to its end and a violation that it cannot read all fail with a message of their own.

The ratios agree with a hand calculation of sidewall area over gate area. On a met2 line 100 um
long and 0.5 um wide on one gate of 0.42 um by 0.15 um, the check gives 1,148.9, and 2 x 100.5 um
x 0.36 um of met2 sidewall over 0.063 um2 gives 1,148.6, 0.03 % lower. On the block before the
diodes, SEL[0]'s trunk line (0.4 um by 133.4 um of met3, 0.845 um thick) gives 3,589 over one
gate in the same calculation, and the check gave 3,596.9.

The check has limits of its own, which come from Magic.

- Magic takes any diode diffusion on a net as full protection (the tech file notes that checks
  with diode diffusion are not modeled), so it does not judge a diode's size. The sizes above
  come from the kit's rule in the calculation of the antenna section.
- Magic judges each net once, from one of its gates. A piece of a net that meets the net's diodes
  only on a higher metal passes when Magic starts from another piece, so a row diode left out
  while its line keeps the others would pass. tests/antenna.test holds such a case as a listed
  miss, and signoff/pending lists it.
- This Magic's `extract do` has no antenna option; `antennacheck` reads what `extract all`
  writes.
- Magic's extraction warns "Could not determine device boundary" once for each diode, because the
  contact cuts the diode's diffusion. LVS matches the diode areas all the same.

tests/antenna.test draws its own small layouts: the 100 um met2 line on one gate fails near its
hand ratio, the same line with a diode passes, a 34.55 um line (400.9) fails and a 34.45 um line
passes, and a missing or garbled GDS fails. It also feeds the report reader a report that did not
finish, a ratio that is no number and a violation cut short. The antenna_diode_missing fault
leaves out all 13 diodes of SEL[0] in a copy. The check then reports SEL[0] at 1,464.4 on met2 and
3,596.9 on met3 and prints "antenna violation: 2 on 1 nets". The entry antenna_diode_missing_lvs
holds the same copy to LVS, which fails because the schematic keeps the diodes.

## Area

The area row of the specification allows 30,000 um2. `signoff run signoff/rs_idac8.toml --only
drc,lvs,pex` on the layout with the antenna diodes and the supply straps measures 22,690 um2, the
block's boundary, as before them: the diodes sit in the trunk's channel and the straps over the
strip and the ring.

| part | area (um2) |
|---|---|
| core, 288 slots of 50.5 um2 (255 units, 20 reference slots, 13 tied-off) | 14,544 |
| ring of 76 dummy cells | 3,838 |
| left strip with the VBN and VBC straps and rs_vbc, 10.1 um x 141.4 um | 1,428 |
| guard ring with its gaps and straps | 1,113 |
| SEL trunk, 11.2 um wide, with its 195 antenna diodes, and the block's edges | 1,767 |
| block | 22,690 |

## Crossings and coupling

The straps of VBN and VBC run in the left strip, where there are no SEL tracks, and their rails
lie below each row's band, so their wiring crosses no track. The IOUT columns must cross every
band, since each column serves every row. Each SEL line therefore crosses the 24 IOUT columns in
12 rows. The extraction of `signoff run` gives these couplings, the same to 0.1 fF with the
antenna diodes as before them.

| pair | coupling (fF) |
|---|---|
| IOUT to SEL[1] ... SEL[6], SEL[8] ... SEL[13] | 8.9 to 11.4 each |
| IOUT to SEL[7], SEL[14] and SEL[0] | 18.7, 14.4 and 25.1 |
| VBN to SEL[k] | 4.0 at most (SEL[14]) |
| VBC to SEL[k] | 4.6 at most (SEL[0]) |
| neighbouring SEL tracks | up to 182 |

SEL[0] couples most to IOUT because track 0 lies nearest each unit's IOUT met2. A SEL edge of
1.2 V through 25 fF moves 30 fC into IOUT, a glitch that the output's load takes. A SEL edge
also kicks VBN and VBC through a few fF, against their gate loads of several hundred fF. Neither
matters at dc, and the lin bench holds each code long enough for both to settle before it
samples it (lin guide).
The neighbouring tracks load the SEL drivers and do not reach the analog nets.

## Guard-ring check

You check the guard ring of the layout that `make` drew last with

    make check-ring

It prints "guard ring closed" with the ring's narrowest width and its smallest clearance to a
device or tap inside, and exits 0. On the block as committed it prints a width of 0.410 um and a
clearance of 0.725 um, to the taps of rs_vbc and of the bottom ring row of dummies. Every other
outcome exits 1 with a message of its own.

| message | meaning |
|---|---|
| cannot read the layout | the GDS file is missing or unreadable, or holds no rs_idac8 |
| no guard ring | no piece of p+ tap surrounds the centre of the devices |
| guard ring open at (x, y) um | a way leads from the devices' centre to the outside, and (x, y) is where it crosses the ring |
| device outside the guard ring at (x, y) um | a corner of a diffusion, gate or well lies outside the ring |
| guard ring not tied to VSS | the ring's p+ tap is on a net other than the block's VSS |

The check runs in Magic, in batch like the generators. Magic reads the GDS, flattens rs_idac8
and saves the flat cell as a .mag file, whose tiles are exact rectangles on the 0.005 um grid.
rsdac's ring code then joins the p+ tap tiles (psubdiff and its contacts) into pieces and takes
the largest piece around the devices' centre as the ring. A flood from outside over a grid of the
ring's own edges, which passes between two cells that meet only at a corner, decides whether the
ring closes. The flattening is used because the ring lies in the top cell while every cell
carries taps of its own, and a flat tile list reads both alike. The net of the ring is taken from
Magic's own connectivity in the hierarchical layout, where the top cell's VSS label names the
ground, rather than from an extraction, which would take longer and name the same net.

The check does not look at the ring's contacts or their spacing, at the width of its met1 strap,
at the distance from any diffusion to a tap (latch-up), or at the n-well of rs_vbc beyond
requiring it inside the ring. It takes only the block's own p+ tap as the ring, so an n+ ring
would count as a device. It takes no diode layer as a device either, so the antenna diodes of the
SEL lines, which lie outside the ring with the trunk on purpose, pass. DRC in `signoff run`
covers the spacing and enclosure rules.

The guard_ring_gap fault leaves the ring's right side out in a copy, and `signoff run` catches it
with "guard ring open at (142.910, 73.100) um". The tests in tests/ring.test run the same two
cases, the committed block and the patched one, on copies that they draw themselves.

## Sign-off

`signoff run signoff/rs_idac8.toml` lists rs_idac8 beside its four cells. On the layout as
committed with this guide, drc, lvs and pex pass on all five. LVS matches 1,413 devices, the 195
antenna diodes among them, and the 19 ports, after the dummies' shorted devices are dropped, and
the out_to_cascode_gate fault still fails LVS.

| step, eight-core machine | wall time |
|---|---|
| drawing rs_idac8 in Magic, with Magic's own full DRC | 2.6 s |
| drc of the five cells inside `signoff run` | 7 s |
| lvs of the five cells | 5 s |
| pex of the five cells | 5 s |

The first row comes from a run on the commit that added this guide. The others come from the
clean-clone CI run of commit 9a223e5 with an empty HOME. The whole sign-off with its benches
and the CI run as a whole are in the README's CI budget.
