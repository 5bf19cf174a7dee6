# TAIBS: the whole circuit, its tests and the sign-off run.

SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
BENCH ?= regulation

.PHONY: typical test tcltest signoff bench divider review-runs

# The whole circuit at the typical corner, with its figures.
typical:
	$(SIGNOFF) sim signoff/taibs.toml regulation startup stress --corner tt --samples 0 --out build/typical

# The Tcl tests, then every configuration signed off whole.
test: tcltest signoff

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

# The divider is typed out by its script.
divider: cells/taibs_divider.spice

cells/taibs_divider.spice: scripts/divider_netlist.tcl
	tclsh scripts/divider_netlist.tcl

# Runs kept outside CI for the design review, recorded in doc/design_review.rst.
review-runs:
	$(SIGNOFF) sim signoff/taibs.toml startup --corner ss_cold --out build/review/startup-ss_cold
	$(SIGNOFF) sim signoff/taibs.toml stress regulation --corner ff_hot --samples 0 --out build/review/ff_hot
	$(SIGNOFF) sim signoff/taibs.toml ron --corner ss_cold,ff_hot --out build/review/ron
