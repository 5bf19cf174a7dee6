# TAIBS: the whole circuit, its tests and the sign-off run.

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= regulation

.PHONY: typical test tcltest signoff bench divider review-runs layout crossings plots

# The whole circuit at the typical corner, with its figures.
typical:
	$(SIGNOFF) sim signoff/taibs.toml regulation startup stress --corner tt --samples 0 --out build/typical

# The Tcl tests, then every configuration signed off whole, on a fresh layout.
test: tcltest layout signoff

tcltest:
	tclsh tests/all.tcl

signoff:
	@set -e; for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config; \
	    echo "signoff run $$config took $$(( $$(date +%s) - start )) s of wall time"; \
	done

# One bench at one corner: make bench BENCH=ron CORNER=ss_cold
bench:
	$(SIGNOFF) sim signoff/taibs.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/bench/$(BENCH)-$(CORNER)

# The pump core's layout, drawn by its script into build/layout.
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/taibs_core.tcl

# The divider is typed out by its script.
divider: cells/taibs_divider.spice

cells/taibs_divider.spice: scripts/divider_netlist.tcl
	tclsh scripts/divider_netlist.tcl

# Runs kept outside CI for the design review, recorded in doc/design_review.rst.
review-runs:
	$(SIGNOFF) sim signoff/taibs.toml startup --corner ss_cold --out build/review/startup-ss_cold
	$(SIGNOFF) sim signoff/taibs.toml stress regulation --corner ff_hot --samples 0 --out build/review/ff_hot
	$(SIGNOFF) sim signoff/taibs.toml ron --corner ss_cold,ff_hot --out build/review/ron

# Each block's shortest bench at the crossings of the ranges, outside CI;
# the figures are recorded in doc/crossings.rst with the run.
CROSSINGS := slow_cold,fast_hot_low,slow_passives_fast,fast_passives_slow
crossings:
	$(SIGNOFF) sim signoff/crossings/taibs_crossings.toml clkin nonoverlap cvsl switch comparator ctrl ron core --corner $(CROSSINGS) --samples 0 --out build/crossings

# The datasheet's curves: start-up and Ron at three corners, regulation at tt,
# then the PNGs in doc/ (needs matplotlib in PYTHON).
PYTHON ?= python3
plots:
	$(SIGNOFF) sim signoff/taibs.toml startup ron --corner tt,ss_cold,ff_hot --samples 0 --out build/plots/corners
	$(SIGNOFF) sim signoff/taibs.toml regulation --corner tt --samples 0 --out build/plots/typical
	$(PYTHON) doc/datasheet_plots.py
