# ---------------------------------------------------------------------------
# Makefile  elevon-spot demo, own tests and sign-off
# ---------------------------------------------------------------------------

SIGNOFF  ?= signoff
NGSPICE  ?= ngspice
TCLSH    ?= tclsh
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo test signoff pending check clean

all: check

# whole front end at typical, width 1.00
demo:
	mkdir -p build/demo
	cd build/demo && $(NGSPICE) -b ../../benches/peak.sp > peak.log 2>&1 || { tail -20 peak.log; exit 1; }
	$(TCLSH) scripts/table.tcl build/demo/peak_sweep.txt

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
