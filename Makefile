# ---------------------------------------------------------------------------
# Makefile  elevon-spot demo, own tests and sign-off
# ---------------------------------------------------------------------------

SIGNOFF    ?= signoff
TCLSH      ?= tclsh
MAGIC      ?= magic
PYTHON_EXE ?= python3
OPENVAF    ?= openvaf
PDK_ROOT   ?= /opt/pdk
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS    := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all demo plots plot-peak plot-shift plot-settling crossings layout layout-plot model records test signoff pending check clean

all: check

# whole front end at typical, width 1.00, through signoff for the kit. A
# missed row does not stop these targets; a missing sweep file does.
PEAKRUN := build/signoff/spot.sim.peak/spec/peak
demo: layout
	-$(SIGNOFF) sim signoff/spot.toml peak --corner typical --at width=1.00 --samples 0
	$(TCLSH) scripts/table.tcl $(PEAKRUN)/typical_width_1.0/peak_sweep.txt

# datasheet curves, as committed in doc/, each run held to the corners,
# widths and samples that its curve reads. A missed row does not stop these
# targets, but a missing or garbled data file does, before doc/ is touched.
# Each run's folder is removed first, so that a run that never starts
# leaves no old data behind. The two peak runs share one folder, so each
# curve is drawn before the next run. make -j3 plots runs the three benches
# side by side.
PLOT_CORNERS     := typical,slow_cold,fast_hot
PLOT_WIDTHS      := 0.30,0.50,1.00,2.00
MISMATCH_WIDTH   := 0.50
MISMATCH_SAMPLES := 30
SHIFTRUN         := build/signoff/spot.sim.shift/spec/shift
SETTLINGRUN      := build/signoff/spot.sim.settling/spec/settling
plots: layout-plot plot-peak plot-shift plot-settling
	cp build/plot/peak_error.png build/plot/mismatch.png build/plot/shift.png build/plot/settling.png doc/

plot-peak: layout
	rm -rf build/signoff/spot.sim.peak
	-$(SIGNOFF) sim signoff/spot.toml peak --corner $(PLOT_CORNERS) --at width=$(PLOT_WIDTHS) --samples 0
	$(TCLSH) scripts/plot.tcl peak_error build/plot/peak_error.png $(PEAKRUN) $(PLOT_CORNERS) $(PLOT_WIDTHS)
	rm -rf build/signoff/spot.sim.peak
	-$(SIGNOFF) sim signoff/spot.toml peak --corner typical --at width=$(MISMATCH_WIDTH) --samples $(MISMATCH_SAMPLES)
	$(TCLSH) scripts/plot.tcl mismatch build/plot/mismatch.png $(PEAKRUN) $(MISMATCH_WIDTH) $(MISMATCH_SAMPLES)

plot-shift: layout
	rm -rf build/signoff/spot.sim.shift
	-$(SIGNOFF) sim signoff/spot.toml shift --corner typical --samples 0
	$(TCLSH) scripts/plot.tcl shift build/plot/shift.png $(SHIFTRUN)/typical/shift_sweep.txt

plot-settling: layout
	rm -rf build/signoff/spot.sim.settling
	-$(SIGNOFF) sim signoff/spot.toml settling --corner slow_cold --samples 0
	$(TCLSH) scripts/plot.tcl settling build/plot/settling.png $(SETTLINGRUN)/slow_cold/settling_steps.txt

# each block's shortest bench and every row's bench at the crossings of the
# ranges, outside CI; a missed row is recorded in the table, a bench that
# gives no figure is not. The peak bench runs at its four widths without
# samples, and the rows that name typical alone run at every crossing.
CROSSINGS := slow_cold,fast_hot_1v62,slow_hot_1v62,fast_cold_1v98,slow_cold_rc_low,fast_hot_rc_high
CROSSING_BENCHES := mean loop_conveyor loop_end loop_divider loop_reference loop_output loop_servo startup function \
    peak shift settling supply
crossings: layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    $(SIGNOFF) sim signoff/crossings/spot.toml $$bench --corner $(CROSSINGS) --samples 0 \
	        > build/crossings/$$bench.log 2>&1; \
	    cp build/signoff/spot.sim.$$bench/spec/values.csv build/crossings/$$bench.csv || exit 1; \
	done
	$(TCLSH) scripts/crossings.tcl doc/crossings.rst build/crossings $(CROSSING_BENCHES)

# behavioural model; every lint that OpenVAF warns about stops the build
model: build/model/spot_front.osdi

build/model/spot_front.osdi: model/spot_front.va
	mkdir -p build/model
	$(OPENVAF) --deny warnings --target_cpu generic model/spot_front.va -o $@

# records of the model too long for CI, written to doc/records.rst, from
# the parameters that the model bench fits at each corner
MODELRUN = build/signoff/spot.sim.model/spec/model
RECORD_PARAMETERS ?= typical=$(MODELRUN)/typical/model_parameters.spice \
    slow_cold=$(MODELRUN)/slow_cold/model_parameters.spice \
    fast_hot=$(MODELRUN)/fast_hot/model_parameters.spice
records: model layout
	-$(SIGNOFF) sim signoff/spot.toml model --corner typical,slow_cold,fast_hot
	$(TCLSH) scripts/model_records.tcl $(RECORD_PARAMETERS)

test: model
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
