# rs_idac8 and rsdac

rs_idac8 is an 8-bit current-sink DAC on sky130. Its 255 units of 100 nA are grouped into 15
components by the UN method of redundant sensing, and a foreground calibration measures the
component currents and picks, for every code, the assembly of components closest to the ideal
level. rsdac is the Tcl tool that writes the block's netlists and layouts from one parameter file,
forms the weight sets, measures references, searches and calibrates, and sizes the unit from a
Pelgrom fit of the kit.

This release holds the rs_idac8 block as one layout with its four central cells, each drawn from
source in Magic Tcl and judged by `signoff`, the dc, lin, expiry and settling benches that judge the
block after extraction, the code table that drives it, the grouping engine with its calibration, the
unit's sizing, and the block's xschem symbol, LEF abstract and Verilog-A model. It also holds
rs_sclpf, a switched-capacitor low-pass whose corner a redundant bank of MIM units sets, with its
own non-overlap clock generator, its layout drawn in Magic Tcl, the fit of the kit's MIM mismatch,
the filter's calibration per sample and its sign-off over the corners after extraction.

| cell | what it is |
|---|---|
| rs_idac8 | the whole block: 255 units and ten references in common centroid, a ring of dummies, the guard ring, the VBC branch, the SEL trunk and the pins |
| rs_unit | one 100 nA unit: mirror M1, cascode M2 on VBC and switch M3 on SEL |
| rs_unit_dummy | the unit's footprint with every device tied to VSS |
| rs_ref | one reference composite of 17 unit devices in four series chains, with its own cascode on VBC |
| rs_vbc | the VBC branch, fed from VDD through a pfet mirror of the reference |

## Building

You build every netlist and layout with

    make

The netlists go to build/netlist/, the layouts to build/gds/, the LEF abstract to build/lef/ and
the code table's d_cosim library to build/rtl/. Every size comes from rsdac/rs_idac8_params.tcl,
which both the netlist writer and the Magic generators read. The filter's cells (rs_cap_unit,
rs_trim_switch, rs_phase_switch, rs_sclpf_clock and rs_sclpf) come from rsdac/rs_sclpf_params.tcl,
and their layouts from the layout/sclpf_*.tcl generators. `rsdac help`
lists every subcommand of the tool with its options and their defaults, and `rsdac SUBCOMMAND
-help` gives one.

You run the tests with

    make test

This writes the netlists and runs the tcltest files in tests/ and the modules of the numpy check
in tests/check with `tclsh tests/all.tcl`. The tcltest files hold among others the code table's
Icarus tests, the guard-ring and antenna checks on layouts that the tests draw themselves, a
KLayout probe of the block's pins and via cuts, the check of the xschem symbol's pins and the
Verilog-A model writer's tests. The first run builds a Python environment in build/venv with the
packages pinned in tests/check/requirements.txt, which needs python3 with its venv module and
access to PyPI. If you already have a Python with those packages, `make test
PYTHON=path/to/python` uses it and builds nothing.

Each file runs in a process of its own, as many at once as `nproc` gives, so `taskset -c 0,1
make test` runs two at a time. The files that took longest in the last run start first. The
runner prints each file's verdict as the file ends, then every file's output in name order, and
the run fails when a file has a failed test, exits with an error or stops before its summary.
Before the files start, the runner draws rs_idac8 once into build/tests/layout/rs_idac8.gds, and
the pin and guard-ring tests read that drawing. The block is drawn again, by the runner or by a
test file that you run on its own, when the drawing is missing or older than any file in layout/,
rsdac/ or the kit's Magic folder, or than tests/common.tcl.

## Studies

| command | what it does | guide |
|---|---|---|
| `make sizing` | runs the Pelgrom bench, fits the kit's mismatch and checks the chosen unit | doc/sizing.md |
| `make sizing-mim` | runs the MIM Monte Carlo, fits the kit's MIM mismatch, compares it with the kit's expression and chooses the filter bank's unit | doc/sizing.md |
| `make trim` | runs the filter's one-corner trim bench at tt and 27 C and compares the predicted corners with the transient's | doc/sclpf.md |
| `make study` | runs the mismatch study of calibrated DNL and H over sigma_m | doc/engine-study.md |
| `make study-tail` | runs the 10,000-sample tail points and the least-DNL sweep | doc/engine-study.md |
| `make bench-search` | times the exact search against a numpy search | doc/engine-study.md |
| `make check-calibration` | calibrates the committed samples and judges their DNL | doc/engine.md |
| `make placement-map` | draws the placement map of the core with gnuplot | doc/array.md |
| `make check-ring` | checks that the guard rings of rs_idac8 and rs_sclpf are closed and tied to VSS | doc/array.md, doc/sclpf.md |
| `make check-antenna` | runs Magic's antenna check on rs_idac8 and rs_sclpf and names each violation's net | doc/array.md, doc/sclpf.md |
| `make mc200` | runs the lin and dc benches on 200 samples at tt and 27 C with `signoff sim`, then `make mc200-summary` | doc/mc200/summary.md |
| `make mc200-summary` | summarises the runs in build/mc200 with `rsdac mc-summary` and draws their plots into doc/mc200 | doc/mc200/summary.md |

The sizing, the study, the benchmark and `make mc200` run on several cores and stay out of `make
test`, which runs the calibration check. `make mc200` takes about 50 core-minutes on the three cores
that MC200_JOBS gives it.

## Views

| command | what it does | guide |
|---|---|---|
| `make xschem` | netlists the xschem testbench, runs it and holds its full scale to the dc bench's | doc/views.md |
| `make lef` | writes the LEF abstract from the generator's Magic session, also part of `make` | doc/views.md |
| `make veriloga` | compiles the Verilog-A model with OpenVAF and holds every code to its level | doc/views.md |
| `rsdac datasheet -run FOLDER -commit COMMIT -command COMMAND` | writes doc/datasheet.md from a sign-off run's folder, the samples of `make mc200` and the LEF abstract | doc/views.md |

The views build on what `make` has built.

## Signing off

You sign the blocks off with

    make signoff

This runs `signoff run signoff/rs_idac8.toml` and then `signoff run signoff/rs_sclpf.toml` on
what `make` has built, and then prints signoff/pending, the list of rows and parts that are not
met or not built yet. The target fails when either sign-off fails. The last line of
each sign-off is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure is on the pending list.

## CI budget

.ci/run prints the wall time of each of its steps, and each run folder of the sign-off keeps its
own times. The table gives the core-minutes of each step of the clean-clone CI run of commit
9a223e5 on this machine's eight cores, with an empty HOME. A bench's core-minutes are the sum of
its runs' times from deck to post script while the runs share the cores.

| step | runs | core-minutes | wall time on eight cores |
|---|---|---|---|
| make test, one tcltest process and pytest | | 4.9 | 291 s |
| make all, check-antenna, xschem and veriloga | | 0.8 | 48 s |
| lock, LEF, DRC, LVS and extraction in signoff | | 0.3 | 18 s |
| cells and start-up benches | 12 | 1.4 | 1,000 s for the six benches together |
| dc bench | 240 | 15.6 | |
| lin bench | 240 | 73.0 | |
| expiry bench | 120 | 36.0 | |
| settling bench | 12 | 5.6 | |
| rs_idac8 faults, 9 entries | 36 | 4.8 | 68 s |
| rs_sclpf trim bench, on the schematic in this run | 240 | 10.9 | 84 s |
| whole run | | 151.5 by `time`, user and system | 1,492 s |

The rs_idac8 sign-off took 1,068 s of the whole run. On two cores the benches' 147 core-minutes
take about 74 minutes, and make test and the build, which run on one core, add about 6 minutes.
CI therefore does not fit the hour on two cores, and signoff/pending lists project:ci_two_cores
until it does.

Since this run the filter is signed off on its extracted layout, where its trim bench took about
55 core-minutes in `signoff run signoff/rs_sclpf.toml -j 2`, the lin hold fell from 6 us to 4 us,
the expiry sweep steps the temperature inside each state, and make test runs its files side by
side. The lin and expiry guides give the new runs in dc runs of the same core.

## Tools

| tool | used for |
|---|---|
| tclsh 8.6 with tcltest | rsdac and its tests |
| gnuplot | the plots of the studies, the MIM fit, the placement map and `make mc200`, outside `make test` (Debian package gnuplot-nox) |
| Python 3.11 with numpy and pytest | the independent check in tests/check |
| Magic 8.3 | drawing the layouts, and the guard-ring and antenna checks |
| ngspice 45 | the benches in benches/, and vlnggen, which builds the code table for d_cosim |
| Verilator and a C++ compiler | the code table rtl/rs_code_table.v inside ngspice |
| Icarus Verilog | the code table's own tests |
| Netgen and KLayout | LVS and DRC inside signoff, and KLayout for the pin probe in the tests |
| xschem 3.4 | the symbol and its testbench |
| OpenVAF | compiling the Verilog-A model for ngspice |
| the sky130A process kit under PDK_ROOT | devices, models and rules |
| signoff | DRC, LVS, extraction and the specification table over corners |

.ci/run installs the Debian packages it needs and runs the tests, the build and the sign-off. It
works with an empty HOME.

## Further reading

| guide | covers |
|---|---|
| doc/cells.md | the cells, their bench and the unit-to-reference ratio |
| doc/array.md | the block's floor plan, placement, area and pins |
| doc/dc.md | the dc bench: full scale, supply current, compliance, crossings and the dc faults |
| doc/lin.md | the lin bench: the calibration chain, the code table, the sweep rule and calibrated DNL and H |
| doc/expiry.md | the expiry bench: how long a calibration table holds when the temperature moves |
| doc/settle.md | the settling bench: how long the output takes to settle after a code step, and the VBC time constant |
| doc/views.md | the xschem symbol and testbench, the LEF abstract, the Verilog-A model and the datasheet |
| doc/datasheet.md | the block's datasheet, generated by `rsdac datasheet` |
| doc/mc200/summary.md | the 200-sample run of the lin and dc benches, generated by `make mc200` |
| doc/engine.md | weight sets, input files, references, M, H, DNL, search and calibration |
| doc/engine-study.md | the mismatch study and the search benchmark |
| doc/sizing.md | the Pelgrom fits and the sizes of the unit and the filter bank's MIM unit |
| doc/sclpf.md | the rs_sclpf filter: circuit, clock and corner, bank, switches, the calibration per sample and its sign-off |
| doc/design_review.rst | the design review cases and what covers each |
