# Zaro build: netlists from the xschem leaves, the main function run and the tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
PYTHON ?= python3
CONFIG := signoff/zaro.toml

LEAVES := zaro_input zaro_summing zaro_boost_a zaro_boost_b zaro_output
CELLS := zaro_bias $(LEAVES)
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/zaro_core.spice
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice) build/lvs/zaro_core.spice

.PHONY: all netlists function test plots datasheet records crossings model clean

VENV := build/venv
RUN := PATH=$(abspath $(VENV))/bin:$$PATH
FUNCTION_RUN := build/signoff/zaro.sim.function/spec/function/tt

all: netlists model

# Verilog-A model, compiled for ngspice
model: build/model/zaro.osdi

build/model/zaro.osdi: model/zaro.va
	@mkdir -p build/model
	openvaf $< -o $@

# Python for the measurement package, its tests and the plots
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# Main job: power-up and eight samples at the typical corner, and their plot
function: netlists $(VENV)/ready
	$(RUN) signoff sim $(CONFIG) function --corner tt
	$(RUN) python3 -m zaro.plot function $(FUNCTION_RUN) build/function_tt.png --vdd 1.8
	@echo "plot: build/function_tt.png"

# Datasheet curves at the typical corner, committed under doc/plots
PLOTTED := offset loop settle function model
plots: netlists layout model $(VENV)/ready
	mkdir -p doc/plots
	for bench in $(PLOTTED); do \
	  $(RUN) signoff sim $(CONFIG) $$bench --corner tt >/dev/null || [ $$bench = model ] || exit 1; \
	  $(RUN) python3 -m zaro.plot $$bench build/signoff/zaro.sim.$$bench/spec/$$bench/tt doc/plots/$${bench}_tt.png --vdd 1.8 || exit 1; \
	done

# Noise and supply rejection at the three corners, for the datasheet. No row uses them, so
# the sign-off run leaves them out.
DATASHEET_RUN := build/signoff/datasheet
datasheet: netlists layout $(VENV)/ready
	@mkdir -p build/signoff
	$(RUN) signoff sim $(CONFIG) noise psrr --corner tt,ss_cold,ff_hot --out $(DATASHEET_RUN) \
	  > $(DATASHEET_RUN).log || { cat $(DATASHEET_RUN).log; exit 1; }
	cat $(DATASHEET_RUN).log

# Records too long for CI, on the model fitted at each corner; written to doc/model_records.md
RECORD_CORNERS := tt,ss_cold,ff_hot
# signoff sim exits 1 on a missed row (model_holdout is one) as on a failed bench, so
# zaro.records and zaro.plot themselves refuse a model run that did not finish.
records: netlists layout model $(VENV)/ready
	-$(RUN) signoff sim $(CONFIG) model --corner $(RECORD_CORNERS) --out build/records/fit
	$(RUN) python3 -m zaro.records build/records/fit/spec/model build/records doc/model_records.md

# Tests and the whole sign-off run of the drawn core and of the buffer
test: netlists layout model $(VENV)/ready
	$(RUN) python3 -m pytest -q tests
	$(RUN) signoff run signoff/zaro_core.toml
	$(RUN) signoff run $(CONFIG)

# Each block's shortest bench at the crossings of the ranges in the Zaro specification, on the
# extracted core. Outside CI; the results are recorded in doc/crossings.md.
CROSSINGS := ss_hot,ff_cold_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high,tt_rc_low,tt_rc_high
CROSSING_BENCHES := startup offset cascode saturation gain loop
crossings: netlists layout $(VENV)/ready
	$(RUN) signoff sim signoff/zaro_crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --out build/signoff/crossings
	@echo "table: build/signoff/crossings/spec/table.md"

netlists: $(NETLISTS) $(LVS_NETLISTS)

# Simulation netlists keep the estimated wire loads; the LVS netlists drop every
# element marked lvs_ignore.
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* is incomplete"; rm -f $@; exit 1; }

build/lvs/%.spice: cells/%.sch
	@mkdir -p build/lvs $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_netlist 1; set lvs_ignore 1; set undo_type memory' -o build/lvs -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "LVS netlist of $* is incomplete"; rm -f $@; exit 1; }

# The core level carries its leaves. Its LVS netlist drops the estimated wire loads
# (the element lines that start with c).
build/netlist/zaro_core.spice: $(LEAVES:%=build/netlist/%.spice) spice/zaro_core.spice
	cat $^ > $@

build/lvs/zaro_core.spice: $(LEAVES:%=build/lvs/%.spice) spice/zaro_core.spice
	cat $(LEAVES:%=build/lvs/%.spice) > $@
	grep -v '^c' spice/zaro_core.spice >> $@

# Leaf layouts: every layout/zaro_*.tcl but the core's, run in Magic batch mode.
# A script deletes its old .mag first, so a missing .mag means the run failed.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LAYOUT_SCRIPTS := $(filter-out layout/zaro_core.tcl,$(wildcard layout/zaro_*.tcl))
LAYOUTS := $(LAYOUT_SCRIPTS:layout/%.tcl=build/layout/%.mag)

.PHONY: layout layout_plot
layout: netlists $(LAYOUTS) build/layout/zaro_core.mag

define draw
	@mkdir -p build/layout
	$(MAGIC) $< </dev/null >$(@:.mag=.log) 2>&1 || { tail -20 $(@:.mag=.log); exit 1; }
	@if grep -q '^Error' $(@:.mag=.log) || [ ! -f $@ ]; then \
	  tail -20 $(@:.mag=.log); rm -f $@; echo "layout failed, see $(@:.mag=.log)"; exit 1; \
	fi
endef

build/layout/%.mag: layout/%.tcl layout/lib.tcl build/lvs/%.spice
	$(draw)

# The core places the finished leaves as subcells, so it is drawn last.
build/layout/zaro_core.mag: layout/zaro_core.tcl layout/lib.tcl build/lvs/zaro_core.spice $(LAYOUTS)
	$(draw)

# Picture of the core layout, committed under doc/plots
build/layout/zaro_core.gds: build/layout/zaro_core.mag
	cd build/layout && printf 'load zaro_core\ngds write zaro_core.gds\nquit -noprompt\n' | $(MAGIC) >/dev/null 2>&1
	@test -s $@ || { echo "no GDS written for zaro_core"; exit 1; }

layout_plot: build/layout/zaro_core.gds
	@mkdir -p doc/plots
	klayout -zz -rd gds=$< -rd out=doc/plots/zaro_core_layout.png -r layout/plot_core.py

clean:
	rm -rf build
