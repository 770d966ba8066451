# Umbrack build and checks

PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff layout extract layout-picture controller-picture loop loop-full osc supply pump dcc divider ctrl_cap drift model logic ring jitter flow crossings tables plots clean

# Run the tests and the sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# Draw the ring's layout
layout:
	rm -f build/gds/ring.gds
	$(PYTHON) layout/ring.py
	@test -s build/gds/ring.gds || { echo "layout/ring.py wrote no build/gds/ring.gds" >&2; exit 1; }

# Extract the drawn ring, which the benches below simulate as signoff does
# The GDS is drawn again first, so the extraction never lags the script.
extract:
	$(MAKE) layout
	signoff extract signoff/ring.toml ring
	@test build/extracted/ring.spice -nt build/gds/ring.gds || { echo "signoff extract wrote no new build/extracted/ring.spice" >&2; exit 1; }

# Draw the ring's layout picture
layout-picture: layout
	klayout -zz -rd gds=build/gds/ring.gds -rd png=doc/plots/ring_layout.png -r layout/picture.py

# Draw the routed controller's metals from the last make flow, or from FLOW_RUN
controller-picture:
	klayout -zz -rd gds=$(or $(FLOW_RUN),$(RUN)/flow)/results/sky130hd/umbrack_ctrl/base/6_final.gds -rd png=doc/plots/controller_layout.png \
	  -rd width=600 -rd height=600 -rd layers=68/20,69/20,70/20,71/20,72/20,236/0 -r layout/picture.py

# Run one bench at one corner
loop osc supply pump dcc divider ctrl_cap drift model logic ring jitter: extract
	UMBRACK_CORNER=$(CORNER) UMBRACK_DIR=$(RUN)/$@-$(CORNER) $(PYTHON) -m umbrack.bench $@

# Run the controller through the OpenROAD flow and time it
flow:
	UMBRACK_DIR=$(RUN)/flow $(PYTHON) -m umbrack.bench flow

# Settle the whole transistor loop from the step, in place of the two-run form
loop-full: extract
	UMBRACK_CORNER=$(CORNER) UMBRACK_DIR=$(RUN)/$@-$(CORNER) $(PYTHON) -m umbrack.bench loop --full

# Draw the datasheet plots from the last signoff run
SIGNOFF_RUNS ?= build/signoff/umbrack/spec
plots:
	$(PYTHON) -m umbrack.plots --osc $(SIGNOFF_RUNS)/osc/tt --loop $(SIGNOFF_RUNS)/loop/tt --supply $(SIGNOFF_RUNS)/supply/tt \
	  --label "extracted ring, signoff run at tt" \
	  --loop-label "signoff run at tt, transistor blocks with oscillator and divider models"

# Run each block's shortest bench at the corner crossings, outside the sign-off
crossings: extract
	$(PYTHON) -m umbrack.crossings

# Regenerate the kit tables
tables:
	$(PYTHON) -m umbrack.tables

clean:
	rm -rf build
