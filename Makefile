# ============================================================================
# Makefile
# Netlists, layouts, benches, tests and sign-off of every block
# ============================================================================

# ============================================================================
# Settings
# ============================================================================

BLOCKS   := ccccta biquad
LAYOUTS  := ccccta
BIQUAD   := sizes/biquad.toml sizes/ccccta_in.toml sizes/ccccta_loop.toml sizes/ccccta_bp.toml
VENV     := .venv
PYTHON   := $(VENV)/bin/python
KIT      := ihp-sg13g2
SPICEINIT = $(PDK_ROOT)/$(KIT)/libs.tech/ngspice/.spiceinit
CORNER   ?= tt
BLOCK    ?= ccccta
BENCH    ?= rx
SAMPLES  ?= 0
JOBS     ?= $(shell nproc)
REPORT   ?= doc/characterisation-0.1

export PDK := $(KIT)

.PHONY: all build netlists layouts signoff test model characterise benchmark sim \
        update-netlists plots settle-grid clean

# ============================================================================
# Everything: build and sign off every block
# ============================================================================

all: build signoff

build: netlists layouts

# ============================================================================
# Python environment
# ============================================================================

$(VENV)/done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# ============================================================================
# Netlists: rendered from sizes and templates
# ============================================================================

# The committed netlist/ copies are what signoff reads; its rebuilt check
# holds them equal to these fresh renders.
netlists: $(BLOCKS:%=build/netlist/%.spice) build/benches/biquad_bias.inc

build/netlist/%.spice: sizes/%.toml templates/*.j2 src/gurnard_sizer/netlist.py $(VENV)/done
	$(PYTHON) -m gurnard_sizer.netlist $< $@

# The biquad holds its three cells, so it follows their sizes too.
build/netlist/biquad.spice: $(BIQUAD)

# Bench bias stand-in of the biquad, from the codes in its sizes
build/benches/biquad_bias.inc: $(BIQUAD) templates/biquad_bias.inc.j2 src/gurnard_sizer/netlist.py $(VENV)/done
	$(PYTHON) -m gurnard_sizer.netlist --bias $< $@

update-netlists: netlists
	cp $(BLOCKS:%=build/netlist/%.spice) netlist/
	cp build/benches/biquad_bias.inc benches/

# ============================================================================
# Layouts: drawn from the same sizes, through the fresh netlist
# ============================================================================

layouts: $(LAYOUTS:%=build/gds/%.gds)

build/gds/ccccta.gds: build/netlist/ccccta.spice src/gurnard_sizer/*.py $(VENV)/done
	$(PYTHON) -m gurnard_sizer.layout $< ccccta $@ \
	    --ring x_loop=XQ1,XQ2,XQ3,XQ4 --ring pair=XQA,XQB --strap X=6

# ============================================================================
# Sign-off
# ============================================================================

signoff: build
	for block in $(BLOCKS); do signoff run signoff/$$block.toml || exit 1; done

# ============================================================================
# Tests
# ============================================================================

# Two pytest processes, one a core on a 2-core host: the first takes the
# five slowest files, which run real benches (about half the time of the
# suite), the second the rest. Each keeps its output, printed in turn, and
# a temporary folder outside the project: under the project's root the
# netlist header names the sizes by another path. Either failing fails the
# target.
TEST_FIRST := tests/test_tune_bench.py tests/test_biquad_hand.py tests/test_thd_bench.py \
              tests/test_gain_cell.py tests/test_noise_bench.py
TEST_OUT   := build/pytest

test: $(VENV)/done netlists
	rm -rf $(TEST_OUT) && mkdir -p $(TEST_OUT)
	temp=$$(mktemp -d); \
	( $(PYTHON) -m pytest -q --basetemp=$$temp/first $(TEST_FIRST) \
	      > $(TEST_OUT)/first.txt 2>&1; echo $$? > $(TEST_OUT)/first.status ) & \
	$(PYTHON) -m pytest -q --basetemp=$$temp/second $(addprefix --ignore=,$(TEST_FIRST)) \
	    > $(TEST_OUT)/second.txt 2>&1; echo $$? > $(TEST_OUT)/second.status; \
	wait; rm -rf $$temp; \
	cat $(TEST_OUT)/first.txt $(TEST_OUT)/second.txt; \
	test "$$(cat $(TEST_OUT)/first.status)" = 0 && test "$$(cat $(TEST_OUT)/second.status)" = 0

# ============================================================================
# Design-equation model at the published points
# ============================================================================

model: $(VENV)/done
	$(PYTHON) -m gurnard_sizer model

# ============================================================================
# Characterisation of the ccccta: Rx and gm against bias
# ============================================================================

# Through the batch driver, on the schematic and on the netlist of
# signoff extract; writes $(REPORT).md and its plot $(REPORT).svg.
characterise: netlists layouts
	signoff extract signoff/ccccta.toml
	$(PYTHON) -m gurnard_sizer.characterise --extracted build/extracted/ccccta.spice \
	    --report $(REPORT).md --plot $(REPORT).svg

# ============================================================================
# Driver throughput: batch against one process a set
# ============================================================================

benchmark: $(VENV)/done
	$(PYTHON) benchmarks/driver_batch.py

# ============================================================================
# One bench by hand: make sim BLOCK=biquad BENCH=ac CORNER=tt
# ============================================================================

# Renders first, then refuses an unknown corner or bench and a committed
# netlist that differs from the fresh render, before signoff sim empties
# its run folder. SAMPLES adds mismatch samples; JOBS sets the cores.
sim: netlists
	$(PYTHON) -m gurnard_sizer.sim $(BLOCK) $(BENCH) --corner='$(CORNER)' \
	    --samples='$(SAMPLES)' --jobs='$(JOBS)'

# ============================================================================
# Plots: Bode plots of the biquad, picture of the ccccta layout
# ============================================================================

# benches/ac.sp writes bode_q0.raw to bode_q3.raw in each corner's run
# folder. The run goes through make sim's checks, so a committed netlist
# that differs from its fresh render is refused, and lands in
# build/signoff/biquad.sim.ac; each picture names PLOT_RUN. The layout
# picture is drawn by KLayout from the GDS of `make layouts`.
PLOT_CORNERS := tt,slow_hot,fast_hot_high,slow_cold_rcmin,fast_hot_low_rcmax
PLOT_RUN     := make sim BLOCK=biquad BENCH=ac CORNER=$(PLOT_CORNERS) SAMPLES=0

plots: netlists layouts
	$(PYTHON) -m gurnard_sizer.sim biquad ac --corner='$(PLOT_CORNERS)' --samples=0 \
	    --jobs='$(JOBS)'
	$(PYTHON) -m gurnard_sizer.plots bode build/signoff/biquad.sim.ac \
	    --corners $(PLOT_CORNERS) --run '$(PLOT_RUN)'
	$(PYTHON) -m gurnard_sizer.plots layout build/gds/ccccta.gds --run 'make layouts'

# ============================================================================
# Settle grid: every fo and Q code at the five corners, outside CI
# ============================================================================

# benches/settle_grid.sp, settle.sp over every fo code 1 to 21 and Q code 0
# to 3, through make sim's checks into build/signoff/biquad.sim.settle_grid;
# then the table of every pair, the worst pair at each corner and the
# candidates for settle.sp's short list, in settle_grid.md there. No row
# reads the bench, so make sim ends with status 1 ("printed no row") even
# when every run gave its values: accept 1, and let the table's reader
# fail on a missing corner or pair or a run that logged an error. A
# refusal (2) stops here. Empty the last run first, so that a run that
# never started cannot leave an old table.
SETTLE_CORNERS := tt,slow_hot,fast_hot_high,slow_cold_rcmin,fast_hot_low_rcmax
SETTLE_RUN     := build/signoff/biquad.sim.settle_grid

settle-grid: netlists
	rm -rf $(SETTLE_RUN)
	$(PYTHON) -m gurnard_sizer.sim biquad settle_grid --corner='$(SETTLE_CORNERS)' --samples=0 \
	    --jobs='$(JOBS)' || test $$? -eq 1
	$(PYTHON) -m gurnard_sizer.settle_grid $(SETTLE_RUN) --corners='$(SETTLE_CORNERS)' \
	    > $(SETTLE_RUN)/settle_grid.md
	cat $(SETTLE_RUN)/settle_grid.md

# ============================================================================
# Clean
# ============================================================================

clean:
	rm -rf build
