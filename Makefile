# Umbrack build and checks

PYTHON ?= python3
CORNER ?= tt
RUN ?= build/run
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: check test signoff loop osc pump dcc divider ctrl_cap tables plots clean

# Run the tests and the sign-off
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# Run one bench at one corner
loop osc pump dcc divider ctrl_cap:
	UMBRACK_CORNER=$(CORNER) UMBRACK_DIR=$(RUN)/$@-$(CORNER) $(PYTHON) -m umbrack.bench $@

# Draw the datasheet plots from the last signoff run
SIGNOFF_RUNS ?= build/signoff/umbrack/spec
plots:
	$(PYTHON) -m umbrack.plots --osc $(SIGNOFF_RUNS)/osc/tt --loop $(SIGNOFF_RUNS)/loop/tt \
	  --label "schematic, signoff run at tt"

# Regenerate the kit tables
tables:
	$(PYTHON) -m umbrack.tables

clean:
	rm -rf build
