# rs_idac8 views

rs_idac8 comes with four views for the chip around it. The xschem symbol places the block in a
schematic, the LEF abstract lets a router wire it into a chip, the Verilog-A model stands in for
it and its code table when you simulate a system, and the datasheet gives its pins, conditions
and measured figures. Each view is built from the same sources as the block and checked against
it.

| view | file | made by | checked by |
|---|---|---|---|
| symbol and testbench | xschem/rs_idac8.sym, xschem/rs_idac8_tb.sch | written in xschem's format | `make xschem`, and the symbol test in `make test` |
| LEF abstract | lef/rs_idac8.lef | `make lef`, Magic's `lef write` | signoff's lef and rebuilt checks |
| Verilog-A model | models/rs_idac8_coded.va | `rsdac veriloga` from one lin run | `make veriloga`, and benches/veriloga_check.tcl against the run |
| datasheet | doc/datasheet.md | `rsdac datasheet` from a sign-off run and `make mc200` | the datasheet tests in `make test` |

## The xschem symbol

### Placing the symbol

You place the block in a schematic as xschem/rs_idac8.sym. Add the xschem folder to your
XSCHEM_LIBRARY_PATH, or start xschem in that folder, and insert the symbol as any other. Its pins
follow the block's .subckt line in build/netlist/rs_idac8.spice, SEL[14] first.

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.2 V, feeds the VBC branch only |
| VSS | ground | the one ground and substrate tie |
| IREF | input | 1 uA reference sunk into the block |
| IOUT | output | sink output, 0.3 V to 0.9 V |
| SEL[14] to SEL[0] | input | component enables, 1.2 V logic; SEL[k] turns component k on |

The symbol carries the block's name and a short description as the attributes block and
description. xschem takes it as a primitive and writes one instance line, with the nets on its 19
pins in the order above and then the cell's name, rs_idac8. The subcircuit therefore comes from
the block's schematic netlists, which `make` writes to build/netlist/. Your testbench includes the five of them (rs_unit, rs_unit_dummy,
rs_ref, rs_vbc and rs_idac8) and the kit's models through the kit's corner symbol, and ngspice
runs it with the kit's spinit (`set ngbehavior=hsa`) as its .spiceinit.

The netlists give each antenna diode its area in um2 and its perimeter in um, which is what the
kit's diode takes under the kit's scale of 1u, so a plain ngspice run of the schematic draws the
same supply current as signoff's dc bench.

### The testbench

xschem/rs_idac8_tb.sch is the dc bench as a schematic. It holds a 1.2 V supply, the IREF source of
the dc bench, whose current falls to zero as the pin nears VDD so that it cannot pull IREF past
the supply, every SEL line on one 1.2 V source, IOUT held at 0.6 V by a source, and a 0 V source in
VSS that measures the block's total current. The kit's corner symbol loads the tt models, and the
bench runs at 27 C. You run it against the dc bench with

    make xschem

xschem netlists the testbench with `xschem -n -s -q -x` and the kit's xschemrc, in a home folder of
its own under build/xschem, where the target creates .xschem first: without that folder some
xschem runs exit 1 and write no netlist. The runs also take `--tcl 'set undo_type memory'`, which
several xschem runs that start together need. ngspice then runs the netlist on the block's
schematic netlists, and `signoff sim signoff/rs_idac8.toml dc --schematic --samples 0` runs the dc
bench on the same netlists at tt and 27 C without mismatch. benches/xschem_check.tcl holds the
testbench's full scale to the dc bench's within 0.01 %. It fails when xschem did not find the
symbol, which it reports only in the netlist, when the block's instance does not have 19 nodes,
or when either run printed no full scale.

On the commit that added this guide, the two runs agree to every digit that they print.

| run | full scale (uA) | supply current (uA) |
|---|---|---|
| testbench, `make xschem` | 25.6983875860 | 27.287154634 |
| dc bench, `signoff sim ... dc --schematic --samples 0 --corner tt --at temp=27` | 25.6983875860 | 27.287154638 |

The whole target takes about 11 s on one core.

### The symbol check

`rsdac symbol-check` reads the symbol's pins in their order and compares them with the .subckt
line of build/netlist/rs_idac8.spice. It names the pin in every failure: a pin missing, a pin
that the .subckt does not have, a pin named twice, a pin out of place and a pin line that does
not read. tests/views.test runs it on the committed symbol, which passes, and on copies with two
pins swapped, a pin missing, an extra pin and a garbled pin line, which each fail with the pin's
name. `make test` writes the netlists first so that the test has them.

## The LEF abstract

### Building it

You write the abstract with

    make lef

which `make` runs as well. Magic draws the block with layout/rs_idac8.tcl in the same session
that writes the LEF, through layout/lef.tcl, because a LEF written from the GDS alone loses the
ports' use and direction. The file goes to build/lef/rs_idac8.lef, and lef/rs_idac8.lef is a copy
of it. signoff's rebuilt check fails when the two differ, so after a change to the layout you
build and copy the LEF again. Its first lines name its generator.

### Pins

Every pin lies on the block's edge, on the metal of its label in the layout. The block is 155.2 um
by 146.2 um, and places are in um from its lower left corner.

| pin | layer | rectangle | direction | use |
|---|---|---|---|---|
| VDD | met3 | 6.000 0.000 8.000 8.400 | INOUT | POWER |
| VSS | met1 | 1.800 0.000 142.500 1.800 | INOUT | GROUND |
| VSS | met4 | 11.900 0.000 142.500 1.800 | INOUT | GROUND |
| IREF | met3 | 2.400 0.000 2.800 3.745 | INPUT | SIGNAL |
| IOUT | met4 | 74.915 137.700 76.515 146.200 | OUTPUT | SIGNAL |
| SEL[k] | met3 | 0.4 wide from x = 144.7 + 0.7 k, from y = 0 to 3.635 (even k) or 7.035 (odd k) | INPUT | SIGNAL |

IOUT is 1.6 um wide on the top edge, wide enough for a via4 from met5. The other pins lie on the
bottom edge, where SEL and IREF run down on met3 and VSS has both its straps.

### Obstructions

The abstract obstructs every layer that the block uses, so that chip wiring stays off the array
and the VBN and VBC straps.

| layer | obstructed |
|---|---|
| nwell | the pfet mirror of rs_vbc, 7.160 5.305 10.120 8.925 |
| li1 | the whole array and strip, 1.430 1.510 154.865 144.690 |
| met1 | the whole block but the VSS pin |
| met2 | the array and the trunk's foot, 2.415 0.710 154.885 133.300 |
| met3 | the whole block but the pins and a gap of 0.4 um beside each |
| met4 | the whole block but the IOUT pin and the met4 VSS pin |

met5 and the layers above are free, so you can route over the block on met5 and reach IOUT with a
via4. Magic's `lef write -hide` obstructs each layer over the extent of its own wiring, which on
met4 would be the IOUT bar alone, so layout/lef.tcl first fills the block's free met4 with Magic's
met4 obstruction layer.

### Checks

`signoff run signoff/rs_idac8.toml --only lef,rebuilt` on the commit that added this guide:

| check | item | result |
|---|---|---|
| lef | rs_idac8/size | pass, 155.2 by 146.2 um |
| lef | rs_idac8/pins | pass, 19 pins |
| lef | rs_idac8/cover | pass, no metal under no PIN or OBS |
| rebuilt | lef/rs_idac8.lef | pass, equals build/lef/rs_idac8.lef |

Both checks run in CI with the rest of the sign-off. drc and lvs passed on the same layout.

## The Verilog-A model

### What it models

models/rs_idac8_coded.va holds the module rs_idac8_coded. It models the block together with its
calibrated code table, for one mismatch sample, so it has 8 code inputs in place of the block's
pins. An 8-bit code on D7 to D0 sets the current that IOUT sinks to VSS. The model holds the
sample's 256 levels at 0.6 V, each predicted from the components that its lin run measured and the
table that the run calibrated, and it scales every level by full scale's output characteristic, so
that the output conductance grows with the code.

| port | direction | function |
|---|---|---|
| VDD | supply | sets the input threshold at half of VDD and draws no current |
| VSS | ground | the return of the sink |
| IOUT | output | sinks the level of the code |
| D7 to D0 | input | the code, D7 most significant; each draws no current |

The block's cell rs_idac8 has 19 pins, VDD, VSS, IREF, IOUT and SEL[14] to SEL[0], and the model
has 11. A netlister must not bind the model to the block's cell, because it would put IREF on the
model's IOUT and the SEL lines on its code inputs. You place the model only where a schematic or
deck drives the 8-bit code. benches/veriloga_check.tcl refuses a model whose module has any other
name than rs_idac8_coded.

OpenVAF reads no array parameters, so the array is 256 parameters, level_0 to level_255, in
amperes, and a case statement picks one. The output characteristic is 49 parameters, shape_0 to
shape_48: full scale's sink from 0 V to 1.2 V in steps of 25 mV over its value at 0.6 V. The model
interpolates it linearly and carries the end segments on past 0 V and 1.2 V. Its first lines name
the run, the run's conditions and the table's MD5.

The model has no settling: a new code sinks its level at once. It draws no supply current, takes
no IREF (its levels are those of the bench's 1 uA), and holds one sample at one corner and
temperature.

### Loading it in ngspice

You compile the model and check it with

    make veriloga

OpenVAF writes build/models/rs_idac8_coded.osdi, and benches/veriloga_check.tcl runs it in ngspice
at all 256 codes at 0.6 V, where each code must give its level, and at code 255 with every input
10 mV above and below half of VDD. In your own deck you load the library before the circuit and
place the model as an N device.

    .control
    pre_osdi build/models/rs_idac8_coded.osdi
    .endc
    Ndac vdd vss iout d7 d6 d5 d4 d3 d2 d1 d0 dac
    .model dac rs_idac8_coded

### Writing a model of another sample

rsdac veriloga writes the model from one finished lin run. You run the lin bench and then name the
run's folder.

    signoff sim signoff/rs_idac8.toml lin --corner tt --samples 2 --at temp=27
    tclsh bin/rsdac veriloga -run build/signoff/rs_idac8.sim.lin/spec/lin/tt_temp_27.0_sample_1

It refuses a run whose component file is missing, garbled or differs from the run's states, whose
table does not match its stamp, or whose table holds other than 256 codes, before it starts
ngspice. It then sweeps full scale's output in the run's folder, with the run's own sample,
temperature and start-up file, and writes models/rs_idac8_coded.va. -sweep takes a sweep written
before, and -out another model file. The sweep takes about 3 s.

tests/veriloga.test holds those refusals, checks that a level is state 0 and its assembly's
components, that a table whose code 100 takes code 101's assembly raises level_100 alone, by
2.00 LSB over level_99, and that the written model compiles and gives its levels and shape. It
also checks that the written and the committed model declare rs_idac8_coded, and that a model
named rs_idac8 is refused.

### Comparison with the transistor level

benches/veriloga_check.tcl with -run compares the model with operating points of the same
extracted block at the same sample, with the SEL lines of each code's assembly held high. You run
it after `make veriloga` with

    tclsh benches/veriloga_check.tcl -model models/rs_idac8_coded.va \
        -osdi build/models/rs_idac8_coded.osdi \
        -run build/signoff/rs_idac8.sim.lin/spec/lin/tt_temp_27.0_sample_1

It refuses a run whose table is not the one that the model names. Every point must agree within
0.1 LSB of the run's end-point LSB. The committed model comes from the run of
`signoff sim signoff/rs_idac8.toml lin --corner tt --samples 2 --at temp=27`, sample 1 (tt, 1.2 V,
27 C, seed 1, table MD5 fd10233d04c8e03b17af81d4625ee042), whose end-point LSB is
1.016436e-07 A. The check gave:

| code | IOUT (V) | transistor level (A) | model (A) | difference (LSB) |
|---|---|---|---|---|
| 0 | 0.6 | 2.427619e-10 | 2.427622e-10 | +0.0000 |
| 1 | 0.6 | 1.026374e-07 | 1.026374e-07 | -0.0000 |
| 127 | 0.6 | 1.290290e-05 | 1.290290e-05 | +0.0000 |
| 128 | 0.6 | 1.300351e-05 | 1.300351e-05 | -0.0000 |
| 129 | 0.6 | 1.310591e-05 | 1.310591e-05 | +0.0000 |
| 200 | 0.6 | 2.031855e-05 | 2.031855e-05 | -0.0000 |
| 249 | 0.6 | 2.530290e-05 | 2.530290e-05 | +0.0000 |
| 255 | 0.6 | 2.590617e-05 | 2.590617e-05 | +0.0000 |
| 1 | 0.3 | 1.023242e-07 | 1.024379e-07 | +0.0011 |
| 16 | 0.3 | 1.622969e-06 | 1.623007e-06 | +0.0004 |
| 255 | 0.3 | 2.585581e-05 | 2.585581e-05 | -0.0000 |
| 1 | 0.9 | 1.027689e-07 | 1.026570e-07 | -0.0011 |
| 16 | 0.9 | 1.626565e-06 | 1.626478e-06 | -0.0009 |
| 255 | 0.9 | 2.591110e-05 | 2.591110e-05 | -0.0000 |
| 255 | 0.3125 | 2.585920e-05 | 2.585908e-05 | -0.0012 |

The largest difference is 0.0012 LSB, at code 255 and 0.3125 V. At 0.6 V the model gives the
levels that the run predicts, and the operating points agree with those predictions, as the lin
bench's superposition row requires of its swept codes. 0.3 V and 0.9 V are points of the output
sweep, so at
full scale they test the sweep itself; at codes 1 and 16 they test the scaling of the output
characteristic by the level. The last row lies between two sweep points and tests the
interpolation.

A model with one full-scale conductance at every code fails this check. The committed model,
changed to add full scale's change with the output to each level rather than scale it, gives code
1 at 0.3 V 0.4923 LSB low and code 16 0.4640 LSB low, and the check fails. At 0.9 V the same model
is off by only 0.047 LSB, which is why the check takes points at 0.3 V as well.

### Run times

| step | time, one core |
|---|---|
| `rsdac veriloga`, with the output sweep | 3.2 s |
| `make veriloga` | 1.0 s |
| the check against the run, 15 operating points | 11 s |

## The datasheet

### Writing it

doc/datasheet.md is generated, and you never edit it by hand. You write it from the folder of a
finished `signoff run signoff/rs_idac8.toml` and the samples file of `make mc200` with

    tclsh bin/rsdac datasheet -run build/signoff/rs_idac8 -commit COMMIT -command COMMAND

-commit and -command name the run, since its report does not, and the datasheet prints them under
every table that the run fills. The command reads these files and writes nothing until all of
them have been read and checked.

| input | gives |
|---|---|
| report.json of the run | each row's status, headline figure and limits |
| spec/values.csv of the run | every value of each row, for its minimum, typical and maximum |
| spec/expiry/RUN/expiry_matrix.txt of the run | the expiry table and the recalibration interval |
| doc/mc200/samples.txt | the 200-sample table and the links to its plots |
| lef/rs_idac8.lef | the pin table |
| signoff/rs_idac8.limits.toml | the supplies and temperatures of the corners |
| signoff/pending | whether a failed row is listed |

Typical is the mean over a row's tt runs. The margin is the distance of the worst value from the
limit, negative where the limit is missed. A printed row without a bound, such as dnl_uncal, takes
its maximum from the values, because the report headlines its first run. The recalibration
interval is the largest change of temperature on the expiry sweep's grid below the first at which
any sample passes 0.5 LSB. Rows whose names begin with settle_ fill the settling section, and
without them the section says that the run has no settling rows. A run folder given by an absolute
path is printed from its build/ part on, so the datasheet names no folder of the machine that
made it.

The datasheet refuses a run whose files do not hold together. It fails on a missing file,
section or row, on a number or limit that does not read, on a headline figure that is neither end
of its row's values, on a status that the values do not bear out, on a count of expiry matrices
other than the table_expiry row's and on a pin that touches no edge of the block. A row that failed
is printed as failed, stretch or not.

### Tests

tests/datasheet.test writes the datasheet of the fixture in tests/fixtures/signoff_405f9d7, the
report, values and expiry matrices of a clean-clone CI run, and holds every printed minimum,
typical and maximum to the test's own reading of the values. It also checks the limits, margins
and results, the recalibration rule, the pin table and a line under each table that names its
run. A dnl_cal value of exactly 0.5 LSB that the report calls met prints as met, and one of
0.5001 LSB that it calls failed prints as failed, with its negative margin. Copies of the fixture
with a row, a section, the figures or an expiry matrix left out, with a garbled figure, limit or
value, with a report that does not parse, and with a status that its values contradict are each
refused.

The 200-sample summary has tests of its own in tests/mc200.test, on three small runs that
tests/cases/mc200_runs.tcl writes from the committed component samples. Their mean and worst
equal a hand calculation, and the worst is found whether the larger value comes first or last.
A folder with a run missing, a post script that failed, a garbled figure line, a missing post
log, a sample beyond the count and a post script whose prediction is not the run's table are
refused. The predicted INL of a nominal table with a 117-unit component 0.6 % high agrees with
132 a / (1 + a), a = 117 x 0.006 / 243, at code 117.
