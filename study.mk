# Engine study rules

STUDY_SEED := 8
STUDY_SAMPLES := 1000
STUDY_SIGMAS := 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
STUDY_WIDE_SIGMAS := 22 24 26 28 30 35 40
STUDY_SERIES := un8-27c un8-m40c-1.15 un8-m40c-1.27 un8-85c-0.91 un8-85c-0.87 hs8-27c bw8-27c
STUDY_TENBIT_SLICE := 50
STUDY_TENBIT_SLICES := 0 1 2 3 4 5 6 7
STUDY_JOBS ?= 6
# Rerun the points when the engine changes
# bin/rsdac only dispatches, so it is left out: a change to another command
# there would otherwise rerun more than an hour of points.
STUDY_SOURCES := $(wildcard rsdac/study.tcl rsdac/search.tcl rsdac/sample.tcl \
	rsdac/metrics.tcl rsdac/weights.tcl)
BENCH_SEED := 18
BENCH_STRIDE := 4

STUDY_POINTS := $(foreach series,$(STUDY_SERIES),\
	$(foreach sigma,$(STUDY_SIGMAS),build/study/$(series)/s$(sigma).txt)) \
	$(foreach sigma,$(STUDY_WIDE_SIGMAS),build/study/un8-27c/s$(sigma).txt)
STUDY_SLICES := $(foreach series,un10 hs10,\
	$(foreach slice,$(STUDY_TENBIT_SLICES),build/study/$(series)/slice$(slice).txt))

# Tail study rules
# The tail points compare both calibration criteria on 10,000 samples a
# point with a seed of their own, in slices of 1,000. The least-DNL sweep
# takes the main study's seed, so that it meets the same samples.
TAIL_SEED := 13
TAIL_SIGMAS := 13 14 16 18 20
TAIL_SLICE := 1000
TAIL_SLICE_INDICES := 0 1 2 3 4 5 6 7 8 9
TAIL_POINTS := $(foreach sigma,$(TAIL_SIGMAS),\
	$(foreach slice,$(TAIL_SLICE_INDICES),build/study/un8-tail/s$(sigma)_slice$(slice).txt))
DNL_POINTS := $(foreach sigma,$(STUDY_SIGMAS) $(STUDY_WIDE_SIGMAS),build/study/un8-27c-dnl/s$(sigma).txt)

.PHONY: study study-points bench-search study-tail tail-points

# Run every point, then merge and plot
# The points run in parallel on STUDY_JOBS cores, the long 10-bit slices first.
study:
	$(MAKE) --no-print-directory -j$(STUDY_JOBS) study-points
	tclsh bin/rsdac study -step merge -in build/study -out doc/study \
		-script build/study/plots.gp
	gnuplot build/study/plots.gp
	@echo "rsdac study: plots written to doc/study"

study-points: $(STUDY_SLICES) $(STUDY_POINTS)

# Run the tail and the least-DNL sweep, then merge
# Only their tables are written; the main study's tables and plots stay.
study-tail:
	$(MAKE) --no-print-directory -j$(STUDY_JOBS) tail-points
	tclsh bin/rsdac study -step merge -in build/study -out doc/study \
		-script build/study/plots.gp

tail-points: $(TAIL_POINTS) $(DNL_POINTS)

# Run one slice of a tail point
$(TAIL_POINTS): build/study/un8-tail/%.txt: $(STUDY_SOURCES)
	tclsh bin/rsdac study -step point -series un8-tail \
		-sigma $(firstword $(subst _, ,$(patsubst s%,%,$*))) -seed $(TAIL_SEED) \
		-first $$(( $(patsubst slice%,%,$(lastword $(subst _, ,$*))) * $(TAIL_SLICE) )) \
		-samples $(TAIL_SLICE) -out $@

# Run one point of the least-DNL sweep
$(DNL_POINTS): build/study/un8-27c-dnl/%.txt: $(STUDY_SOURCES)
	tclsh bin/rsdac study -step point -series un8-27c-dnl -sigma $(patsubst s%,%,$*) \
		-seed $(STUDY_SEED) -samples $(STUDY_SAMPLES) -out $@

# Run one 8-bit point
$(STUDY_POINTS): build/study/%.txt: $(STUDY_SOURCES)
	tclsh bin/rsdac study -step point -series $(*D) -sigma $(patsubst s%,%,$(*F)) \
		-seed $(STUDY_SEED) -samples $(STUDY_SAMPLES) -out $@

# Run one slice of the 10-bit case
$(STUDY_SLICES): build/study/%.txt: $(STUDY_SOURCES)
	tclsh bin/rsdac study -step point -series $(*D) -sigma 10 -seed $(STUDY_SEED) \
		-first $$(( $(patsubst slice%,%,$(*F)) * $(STUDY_TENBIT_SLICE) )) \
		-samples $(STUDY_TENBIT_SLICE) -out $@

# Time the exact search against numpy
bench-search: $(PYTHON_READY)
	tclsh bin/rsdac bench-search -seed $(BENCH_SEED) -sigma 10 -stride $(BENCH_STRIDE) \
		-work build/bench-search -python $(PYTHON) -out doc/study/bench-search.txt
