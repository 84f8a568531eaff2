# ---------------------------------------------------------------------------
# Makefile  elevon-spot demo, own tests and sign-off
# ---------------------------------------------------------------------------

SIGNOFF    ?= signoff
NGSPICE    ?= ngspice
TCLSH      ?= tclsh
MAGIC      ?= magic
PYTHON_EXE ?= python3
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo plots layout layout-plot test signoff pending check clean

all: check

# whole front end at typical, width 1.00
demo:
	mkdir -p build/demo
	cd build/demo && $(NGSPICE) -b ../../benches/peak.sp > peak.log 2>&1 || { tail -20 peak.log; exit 1; }
	$(TCLSH) scripts/table.tcl build/demo/peak_sweep.txt

# peak error against position at typical for the four widths, as committed
# in doc/peak_error_typical.png
WIDTHS := 0.30 0.50 1.00 2.00
plots: layout-plot
	mkdir -p build/plots
	for width in $(WIDTHS); do \
	    sed -e "s/width=1.00/width=$$width/" \
	        -e "s#^.include #.include $(CURDIR)/benches/#" \
	        -e "s#peak_sweep.txt#sweep_$$width.txt#" benches/peak.sp > build/plots/peak_$$width.sp; \
	    (cd build/plots && $(NGSPICE) -b peak_$$width.sp > peak_$$width.log 2>&1) || exit 1; \
	done
	$(TCLSH) scripts/plot.tcl doc/peak_error_typical.png -0.3 0.3 0.1 \
	    $(foreach width,$(WIDTHS),build/plots/sweep_$(width).txt)

test:
	$(TCLSH) tests/run.tcl

# drawn core; Magic exits with 0 even when the script stops on an error,
# so the GDS is removed first and must be there afterwards
layout:
	mkdir -p build/layout
	rm -f build/layout/spot_core.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/core.log 2>&1
	@test -s build/layout/spot_core.gds || { tail -20 build/layout/core.log; exit 1; }
	@grep '^spot_core:' build/layout/core.log

# picture of the drawn core, as committed in doc/core_layout.png
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/spot_core.gds doc/core_layout.png

# every configuration, whole; a FAIL verdict stops make
signoff: layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test layout signoff pending

clean:
	rm -rf build
