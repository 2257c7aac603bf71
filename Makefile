# ------------------------------------------------------------------------------
# Makefile: simulation, tests and sign-off of saccade-tank
# ------------------------------------------------------------------------------
CONFIG  := signoff/saccade_tank.toml
SIGNOFF := signoff
CORNERS := ss tt ff

.PHONY: all typ corners mc f0 crossings crossing-blocks route-bounds blocks test signoff lock layout netlist route pex layout-png model sweep-f datasheet plotting clean

all: test netlist signoff

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ: netlist
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --out build/typ

corners: $(addprefix corner-,$(CORNERS))
	@for corner in $(CORNERS); do cat build/corners/$$corner/vco.txt; done

corner-%: netlist
	@mkdir -p build/corners/$*
	$(SIGNOFF) sim $(CONFIG) vco --corner $* --out build/corners/$* > build/corners/$*/vco.txt

mc: netlist
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --out build/mc

# vco bench on the F = 0 top cell, both Gm2 inputs on ERRN, at ss, tt and ff
f0: netlist
	@mkdir -p build
	$(SIGNOFF) sim sweeps/sweeps.toml vco_f0 --out build/f0 > build/f0.txt || { cat build/f0.txt; exit 1; }
	@cat build/f0.txt

# settling, overshoot and Gm2 current over F, on transistors and on the model
F_RATIOS := 6.875,13.75,20.625,27.5,34.375,41.25
F_SCALES := 0 0.125 0.25 0.5 0.75 1 1.25 1.5 2
SWEEP_F  := build/sweep_f

sweep-f: netlist model plotting
	@rm -rf $(SWEEP_F) && mkdir -p $(SWEEP_F)
	$(SIGNOFF) sim sweeps/sweeps.toml vco_f --at ratio=$(F_RATIOS) --out $(SWEEP_F)/transistors \
	    > $(SWEEP_F)/vco_f.txt || { cat $(SWEEP_F)/vco_f.txt; exit 1; }
	$(SIGNOFF) sim sweeps/sweeps.toml vco_f0 --out $(SWEEP_F)/f0 \
	    > $(SWEEP_F)/f0.txt || { cat $(SWEEP_F)/f0.txt; exit 1; }
	$(SIGNOFF) sim $(CONFIG) model --out $(SWEEP_F)/model \
	    > $(SWEEP_F)/model.txt || { cat $(SWEEP_F)/model.txt; exit 1; }
	tclsh sweeps/model_f.tcl $(SWEEP_F)/model/spec/model $(F_SCALES) > $(SWEEP_F)/model_f.txt
	/usr/bin/python3 sweeps/collect_f.py $(SWEEP_F)

# block benches and the whole macro at the crossed corners, once before the
# corners count as closed
CROSSED      := ff_low_hot ss_high_cold ss_hot ff_cold ss_rc_low ff_rc_high
BAND_CROSSED := ss_rc_low ff_rc_high
CROSSINGS    := build/crossings

crossings: crossing-blocks $(addprefix crossing-vco-,$(CROSSED)) $(addprefix crossing-band-,$(BAND_CROSSED))

crossing-blocks: netlist
	@mkdir -p $(CROSSINGS)
	for bench in core_cv offset ota gm2_dc; do \
	    $(SIGNOFF) sim sweeps/crossings.toml $$bench --out $(CROSSINGS)/$$bench \
	        > $(CROSSINGS)/$$bench.txt || exit 1; \
	done

crossing-vco-%: netlist
	@mkdir -p $(CROSSINGS)
	$(SIGNOFF) sim sweeps/crossings.toml vco --corner $* --out $(CROSSINGS)/vco_$* \
	    > $(CROSSINGS)/vco_$*.txt || { cat $(CROSSINGS)/vco_$*.txt; exit 1; }

crossing-band-%: netlist
	@mkdir -p $(CROSSINGS)
	$(SIGNOFF) sim sweeps/crossings.toml band --corner $* --out $(CROSSINGS)/band_$* \
	    > $(CROSSINGS)/band_$*.txt || { cat $(CROSSINGS)/band_$*.txt; exit 1; }

# tuning at both bounds of the route inductance: none, and the straps' full
# self-inductance with no mutual (scale 1 / (1 - k), with k from benches/route.spice)
ROUTE_FULL = $(shell awk '$$1 == "KR" { printf "%.4f", 1 / (1 - $$4) }' benches/route.spice)

route-bounds: netlist
	@mkdir -p build/route_bounds
	$(SIGNOFF) sim sweeps/sweeps.toml tuning --at route=1e-6,$(ROUTE_FULL) --out build/route_bounds/runs \
	    > build/route_bounds/tuning.txt || { cat build/route_bounds/tuning.txt; exit 1; }
	@cat build/route_bounds/tuning.txt

# block benches at tt, run while a block is designed
blocks:
	for bench in tank_caps_cv integrator_step; do \
	    $(SIGNOFF) sim sweeps/sweeps.toml $$bench --corner tt --out build/blocks/$$bench || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

signoff: netlist model
	$(SIGNOFF) run signoff/vco_core.toml
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

# ------------------------------------------------------------------------------
# Layout of the core
# ------------------------------------------------------------------------------

PDK_ROOT   ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@rm -f build/layout/vco_core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco_core.tcl build/layout/vco_core.gds \
	    > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s build/layout/vco_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# Magic's capacitance-only netlist with parallel fingers folded, which the
# macro's benches simulate. The core's own configuration extracts with
# resistance, so the capacitance-only run overrides it. The old netlist is
# removed first, so that a failed extraction leaves none to simulate.
netlist: layout
	@rm -f build/pex/vco_core.spice
	$(SIGNOFF) extract signoff/vco_core.toml vco_core -D parasitics=c
	@mkdir -p build/pex
	tclsh layout/merge_fingers.tcl build/extracted/vco_core.spice build/pex/vco_core.spice

# inductance of the tank straps, from the drawn layout into the macro's hookup
route: layout
	tclsh layout/route_inductance.tcl build/layout/vco_core.straps benches/route.spice

pex: netlist
	$(SIGNOFF) run signoff/vco_core.toml

layout-png:
	$(PYTHON_EXE) layout/plot_layout.py build/layout/vco_core.gds doc/vco_core_layout.png

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------
# DATASHEET_RUNS names signoff sim output folders whose rows the sign-off run lacks.

DATASHEET_RUNS ?=

SPEC_TABLE := build/signoff/saccade_tank/spec/table.md

datasheet: $(SPEC_TABLE) plotting
	/usr/bin/python3 doc/datasheet.py $(addprefix --run ,$(DATASHEET_RUNS))

# matplotlib from Debian, for the datasheet and the F sweep
plotting:
	@/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || \
	    { apt-get update -q && apt-get install -y -q python3-matplotlib; }

# the macro's sign-off, when no run is there to read
$(SPEC_TABLE):
	$(MAKE) netlist model
	$(SIGNOFF) run $(CONFIG)

# ------------------------------------------------------------------------------
# Envelope model
# ------------------------------------------------------------------------------

# Compiled model and a smoke run at its default parameters. The defaults set
# the reference's gain into the error equal to the amplitude's, so the
# amplitude must follow the 60 mV reference step.
model: build/model/loss_loop.osdi
	ngspice -b model/step.sp > build/model/step.log 2>&1 || { tail -20 build/model/step.log; exit 1; }
	@if grep -Eq '^[[:space:]]*(Error|ERROR)' build/model/step.log; then \
	    grep -E '^[[:space:]]*(Error|ERROR)' build/model/step.log; exit 1; fi
	@awk '$$1 == "step_v" && $$2 == "=" { found = 1; if ($$3 + 0 < 0.055 || $$3 + 0 > 0.065) bad = 1; print } \
	    END { if (!found) print "make model: no step_v in build/model/step.log"; exit !found || bad }' \
	    build/model/step.log

build/model/loss_loop.osdi: model/loss_loop.va
	@mkdir -p build/model
	openvaf model/loss_loop.va -o $@

clean:
	rm -rf build
