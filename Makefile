# rs_idac8 build

CELLS := rs_unit rs_unit_dummy rs_ref rs_vbc rs_idac8
NETLISTS := $(CELLS:%=build/netlist/%.spice)
FILTER_CELLS := rs_cap_unit rs_trim_switch rs_phase_switch rs_sclpf_clock rs_sclpf
FILTER_NETLISTS := $(FILTER_CELLS:%=build/netlist/%.spice)
RSDAC_SOURCES := bin/rsdac $(wildcard rsdac/*.tcl)
VENV := build/venv
PYTHON ?= $(VENV)/bin/python
PYTHON_READY := $(if $(filter $(VENV)/bin/python,$(PYTHON)),$(VENV)/installed)

.PHONY: all netlist test signoff clean check-calibration sizing sizing-mim trim rtl xschem veriloga \
	mc200 mc200-summary
all: netlist layout lef rtl

# Build the code table for d_cosim
# vlnggen runs Verilator and writes the library into the folder it runs in.
rtl: build/rtl/rs_code_table.so
build/rtl/rs_code_table.so: rtl/rs_code_table.v
	@mkdir -p build/rtl
	cp rtl/rs_code_table.v build/rtl/
	cd build/rtl && ngspice vlnggen rs_code_table.v >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { echo "make: vlnggen wrote no $@"; exit 1; }

# Write the cell schematics
netlist: $(NETLISTS) $(FILTER_NETLISTS)
$(NETLISTS) &: $(RSDAC_SOURCES)
	tclsh bin/rsdac netlist -out build/netlist

# Write the filter's schematics
$(FILTER_NETLISTS) &: $(RSDAC_SOURCES)
	tclsh bin/rsdac netlist -block rs_sclpf -out build/netlist

# Draw the cell layouts
include layout/layout.mk

# Run the engine study and the search benchmark
include study.mk

# Netlist the xschem testbench and hold its full scale to the dc bench's
# xschem finds rs_idac8.sym in the folder it starts in. It and ngspice get a
# home of their own: without .xschem there some xschem runs exit 1 with no
# netlist, and the kit's spinit gives ngspice the HSPICE compatibility that
# the models need. Runs that start together need the undo buffer in memory.
# The dc bench runs through signoff sim on the same schematic netlist.
XSCHEM_RC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(CURDIR)/build/xschem/home
xschem: netlist
	@mkdir -p $(XSCHEM_HOME)/.xschem
	{ cat $(PDK_ROOT)/sky130A/libs.tech/combined/spinit; echo "set num_threads=1"; } \
	    >$(XSCHEM_HOME)/.spiceinit
	rm -f build/xschem/rs_idac8_tb.spice
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEM_RC) \
	    --tcl 'set undo_type memory' -o $(CURDIR)/build/xschem rs_idac8_tb.sch
	HOME=$(XSCHEM_HOME) ngspice -b build/xschem/rs_idac8_tb.spice >build/xschem/rs_idac8_tb.log 2>&1
	signoff sim signoff/rs_idac8.toml dc --schematic --samples 0 --corner tt --at temp=27 \
	    -j 1 --out build/xschem/dc >build/xschem/dc.log
	tclsh benches/xschem_check.tcl build/xschem/rs_idac8_tb.spice build/xschem/rs_idac8_tb.log \
	    build/xschem/dc

# Build the numpy check's environment
# Only the default PYTHON is built here. A PYTHON named on the command line
# must already hold the packages of tests/check/requirements.txt. The stamp
# stands for the folder, because bin/python is a link whose target is older
# than any change to the requirements.
$(VENV)/installed: tests/check/requirements.txt
	@echo "make: building $(VENV) from tests/check/requirements.txt"
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r tests/check/requirements.txt
	touch $@

# Compile the Verilog-A model and hold every code to its level
# models/rs_idac8_coded.va comes from one lin run through rsdac veriloga,
# and benches/veriloga_check.tcl with -run compares it with that run's sample.
veriloga: build/models/rs_idac8_coded.osdi
	tclsh benches/veriloga_check.tcl -model models/rs_idac8_coded.va -osdi build/models/rs_idac8_coded.osdi
build/models/rs_idac8_coded.osdi: models/rs_idac8_coded.va
	@mkdir -p build/models
	openvaf models/rs_idac8_coded.va -o $@

# Run the tool's tests and the numpy check
# The symbol test reads the block's netlist, so the netlists come first.
# tests/all.tcl runs the tcltest files and the numpy check's modules side by
# side, as many at once as nproc gives.
test: netlist check-calibration $(PYTHON_READY)
	tclsh tests/all.tcl -python $(PYTHON)

# Calibrate the committed samples and judge their DNL
# The samples were written by rsdac sample at sigma 15 %, seeds 1 to 3. Each
# is calibrated with the paper's nearest criterion and with dnl, the block's.
CALIBRATION_CASES := $(wildcard tests/cases/calibration_*.txt)
check-calibration:
	@mkdir -p build/calibration
	@for case in $(CALIBRATION_CASES); do \
	    for criterion in nearest dnl; do \
	        name=build/calibration/$$(basename $$case .txt)_$$criterion; \
	        echo "check-calibration: $$case, criterion $$criterion"; \
	        tclsh bin/rsdac calibrate -components $$case -out $$name \
	            -criterion $$criterion >/dev/null || exit 1; \
	        tclsh bin/rsdac metrics -components $$case -assignment $$name.txt \
	            -delta 0.95 -limit 0.5 -out $$name.metrics || exit 1; \
	        grep dnl_max $$name.metrics; \
	    done; \
	done

# Fit the kit's mismatch and size the unit
# The fit takes seeds from 1 upwards and the check of the chosen size takes
# seeds from 9001, so the check draws devices that the fit never saw.
SIZING_TARGET := 0.16
SIZING_CHOSEN := 0.42/1.18
sizing:
	tclsh bin/rsdac pelgrom -seed 1 -jobs 6 -out doc/sizing/pelgrom.dat
	tclsh bin/rsdac pelgrom -seed 9001 -jobs 3 -sizes "$(SIZING_CHOSEN)" \
	    -temps "-40 27 85" -folder build/pelgrom_check -out doc/sizing/pelgrom_check.dat
	for temp in -40 27 85; do \
	    tclsh bin/rsdac size -data doc/sizing/pelgrom.dat -target $(SIZING_TARGET) \
	        -temp $$temp || exit 1; \
	done
	tclsh bin/rsdac size -data doc/sizing/pelgrom.dat -target $(SIZING_TARGET) -temp 27 \
	    -check doc/sizing/pelgrom_check.dat

# Fit the kit's MIM mismatch and choose the filter bank's unit
# The hand value is the kit's own expression, sw_mm_cmim / (s + sw_cap_mim_dw)
# = 0.47 % um / (4 um + 0.15 um) = 0.11325 % for a 4 um square plate.
MIM_HAND := 4 0.11325
sizing-mim:
	@command -v gnuplot >/dev/null || { echo "sizing-mim: gnuplot is missing; install the Debian package gnuplot-nox"; exit 1; }
	@mkdir -p build/sizing
	tclsh bin/rsdac pelgrom -device cap_mim_m3_1 -seed 1 -jobs 2 -folder build/pelgrom_mim \
	    -out doc/sizing/mim.dat
	tclsh bin/rsdac size -device cap_mim_m3_1 -data doc/sizing/mim.dat -target $(SIZING_TARGET) \
	    -temp 27 -hand "$(MIM_HAND)" -plot build/sizing/mim.gp -image doc/sizing/mim.png
	gnuplot build/sizing/mim.gp
	@echo "sizing-mim: wrote doc/sizing/mim.dat and doc/sizing/mim.png"

# Run the filter's trim bench at tt and 27 C
trim: $(FILTER_NETLISTS)
	@mkdir -p doc/sclpf
	tclsh bin/rsdac trim -corner tt -temp 27 -folder build/trim -out doc/sclpf/trim_tt_27c.txt

# Run the lin and dc benches on 200 samples at tt and 27 C
# The 400 runs take about 50 core-minutes on MC200_JOBS cores and stay out
# of CI. signoff sim empties its folder first, so the commit that the runs
# are made from is kept beside it. A failed run is left to mc-summary, which
# refuses the folder and names the run.
MC200_JOBS ?= 3
MC200_SAMPLES := 200
MC200_COMMAND := signoff sim signoff/rs_idac8.toml lin dc --corner tt --samples $(MC200_SAMPLES) \
    --at temp=27 -j $(MC200_JOBS) --out build/mc200
GNUPLOT_CHECK = @command -v gnuplot >/dev/null || { echo "$@: gnuplot is missing; install the Debian package gnuplot-nox"; exit 1; }
mc200: all
	$(GNUPLOT_CHECK)
	git describe --always --dirty --abbrev=7 >build/mc200.commit
	$(MC200_COMMAND) >build/mc200.log 2>&1 || echo "mc200: signoff sim exited with $$?; see build/mc200.log"
	$(MAKE) --no-print-directory mc200-summary

# Summarise the 200 samples and draw their plots
# This redraws doc/mc200 from the runs that make mc200 left in build/mc200.
mc200-summary:
	$(GNUPLOT_CHECK)
	tclsh bin/rsdac mc-summary -runs build/mc200/spec -samples $(MC200_SAMPLES) \
	    -commit "$$(cat build/mc200.commit)" -command "$(MC200_COMMAND)" \
	    -plots build/mc200/plots -out doc/mc200
	gnuplot build/mc200/plots/mc200.gp
	@echo "mc200-summary: wrote doc/mc200"

# Judge the blocks and list what is open
# The filter signs off after the DAC even when the DAC fails, so that one
# run reports both, and the target fails when either does.
signoff: all
	status=0; \
	signoff run signoff/rs_idac8.toml || status=1; \
	signoff run signoff/rs_sclpf.toml || status=1; \
	echo "Open rows in signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
