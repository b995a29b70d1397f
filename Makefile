# shelf-ladder build, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TT_BENCHES := function ac thd noise psrr idd
CORNERS := tt slow_cold fast_hot

MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all deps build layout plots datasheet test tt signoff crossings blocks clean

all: build

# Install the Python packages that the benches and tests import
deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# Draw the core with Magic; the GDS is built, never committed
layout: build/layout/wave_core.gds

build/layout/wave_core.gds: layout/wave_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	cd build/layout && { LAYOUT_OUT=. magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/wave_core.tcl \
	    > magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Picture of the drawn core for the documents
plots: layout
	$(PYTHON) layout/plot_layout.py build/layout/wave_core.gds doc/wave_core_layout.png

# The datasheet's generated tables and curves, from the last whole sign-off
# run of the filter (make signoff first); RUN_LABEL names that run in them
RUN_LABEL ?= the sign-off run of this revision
datasheet: build
	@test -s build/signoff/shelf_ladder/spec/values.csv || { echo "no sign-off run of the filter in build/signoff/shelf_ladder"; exit 1; }
	$(PYTHON) -m shelf_ladder.datasheet --run build/signoff/shelf_ladder --label "$(RUN_LABEL)"

# Regenerate the tuning netlist and check it against the committed one
build: deps layout
	@mkdir -p build/cells
	$(PYTHON) cells/gen_tune_gen.py build/cells/tune_gen.spice
	@cmp -s build/cells/tune_gen.spice cells/tune_gen.spice || \
	    { echo "cells/tune_gen.spice differs from its generator's output"; exit 1; }

test: build
	$(PYTHON) -m pytest -v tests

# The filter at the typical corner, printing its figures; a missed row
# makes the exit status non-zero once every bench has run
tt: build
	@status=0; for bench in $(TT_BENCHES); do \
	    signoff sim signoff/shelf_ladder.toml $$bench --corner tt --samples 0 || status=1; \
	done; exit $$status

# Every configuration, whole
signoff: build
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; exit $$status

# Block benches at every corner, outside sign-off
blocks: build
	$(PYTHON) -m shelf_ladder.blocks --corners $(CORNERS)

# The crossings of the specification's ranges, once, outside sign-off
crossings: build
	$(PYTHON) -m shelf_ladder.blocks --crossings

clean:
	rm -rf build
