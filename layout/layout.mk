# rs_idac8 layout rules

PDK_ROOT ?= /opt/pdk
MAGIC ?= magic
LAYOUT_CELLS := rs_unit rs_unit_dummy rs_ref rs_vbc rs_idac8
LAYOUT_GDS := $(LAYOUT_CELLS:%=build/gds/%.gds)
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)
LAYOUT_PARAMS := $(wildcard rsdac/*.tcl)
LAYOUT_MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout lef placement-map check-ring check-antenna
layout: $(LAYOUT_GDS)

# Draw the placement map for the array guide
# gnuplot comes from the Debian package gnuplot-nox.
placement-map:
	@mkdir -p build/place doc/array
	tclsh bin/rsdac place -map build/place/map.dat
	gnuplot layout/placement.gp
	@echo "placement-map: wrote doc/array/placement.png"

# Draw one cell per Magic run
# Magic reads no start-up file but the kit's and leaves nothing behind, so
# an empty HOME does no harm. Standard input is closed so that an error
# cannot leave Magic waiting at its prompt.
build/gds/%.gds: layout/%.tcl $(LAYOUT_SCRIPTS) $(LAYOUT_PARAMS)
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/build.tcl $* </dev/null

# Write the block's LEF abstract
# Magic draws the block again and writes the LEF from its own session, so
# the ports keep the use and direction that the generator gives them, which
# a GDS does not carry. lef/rs_idac8.lef is a copy of this file.
lef: build/lef/rs_idac8.lef
build/lef/rs_idac8.lef: $(LAYOUT_SCRIPTS) $(LAYOUT_PARAMS)
	@mkdir -p build/lef
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/lef.tcl </dev/null

# Check that the guard ring is whole and tied to VSS
# The check reads the layout that make drew last and builds nothing, so a
# missing layout fails it.
check-ring:
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/check_ring.tcl \
	    build/gds/rs_idac8.gds rs_idac8 </dev/null

# Check the antennas of the drawn block
# The check reads the layout that make drew last and builds nothing, so a
# missing layout fails it.
check-antenna:
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/check_antenna.tcl \
	    build/gds/rs_idac8.gds rs_idac8 </dev/null

# Draw the filter's cells
# One Magic run draws each cell from the filter's generators, with the
# cells below it, so that each cell's GDS holds its whole hierarchy.
FILTER_LAYOUT_CELLS := rs_cap_unit rs_trim_switch rs_phase_switch rs_sclpf_clock rs_sclpf
FILTER_GDS := $(FILTER_LAYOUT_CELLS:%=build/gds/%.gds)
layout: $(FILTER_GDS)
$(FILTER_GDS): build/gds/%.gds: $(LAYOUT_SCRIPTS) $(LAYOUT_PARAMS)
	@mkdir -p build/gds
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/sclpf_build.tcl $* </dev/null

# Check the filter's guard ring and antennas too
# The checks read the layout that make drew last, as the block's do.
.PHONY: check-ring-sclpf check-antenna-sclpf
check-ring: check-ring-sclpf
check-antenna: check-antenna-sclpf
check-ring-sclpf:
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/check_ring.tcl \
	    build/gds/rs_sclpf.gds rs_sclpf </dev/null
check-antenna-sclpf:
	$(MAGIC) -dnull -noconsole -rcfile $(LAYOUT_MAGICRC) layout/check_antenna.tcl \
	    build/gds/rs_sclpf.gds rs_sclpf </dev/null
