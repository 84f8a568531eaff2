# ---------------------------------------------------------------------------
# Makefile  elevon-spot demo, own tests and sign-off
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo plots test signoff pending check clean

all: check

# whole front end at typical, width 1.00, through signoff for the kit. A
# missed row does not stop these targets; a missing sweep file does.
PEAKRUN := build/signoff/spot.sim.peak/spec/peak
demo:
	-$(SIGNOFF) sim signoff/spot.toml peak --corner typical --at width=1.00 --samples 0
	$(TCLSH) scripts/table.tcl $(PEAKRUN)/typical_width_1.0/peak_sweep.txt

# peak error against position at typical for the four widths, as committed
# in doc/peak_error_typical.png
plots:
	-$(SIGNOFF) sim signoff/spot.toml peak --corner typical --at width=0.30,0.50,1.00,2.00 --samples 0
	$(TCLSH) scripts/plot.tcl doc/peak_error_typical.png \
	    "width 0.30=$(PEAKRUN)/typical_width_0.3/peak_sweep.txt" \
	    "width 0.50=$(PEAKRUN)/typical_width_0.5/peak_sweep.txt" \
	    "width 1.00=$(PEAKRUN)/typical_width_1.0/peak_sweep.txt" \
	    "width 2.00=$(PEAKRUN)/typical_width_2.0/peak_sweep.txt"

test:
	$(TCLSH) tests/run.tcl

# every configuration, whole; a FAIL verdict stops make
signoff:
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
