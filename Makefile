# ------------------------------------------------------------------------------
# Makefile: simulation, tests and sign-off of saccade-tank
# ------------------------------------------------------------------------------
CONFIG  := signoff/saccade_tank.toml
SIGNOFF := signoff
CORNERS := ss tt ff

.PHONY: all typ corners mc f0 crossings blocks test signoff lock layout netlist pex layout-png model sweep-f datasheet plotting clean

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

# block benches at the crossed corners, once before the corners count as closed
crossings: netlist
	@mkdir -p build/crossings
	for bench in core_cv offset ota gm2_dc; do \
	    $(SIGNOFF) sim sweeps/crossings.toml $$bench --out build/crossings/$$bench \
	        > build/crossings/$$bench.txt || exit 1; \
	done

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

signoff:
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

# Magic's netlist with parallel fingers folded, which the macro's benches simulate
netlist: layout
	$(SIGNOFF) extract signoff/vco_core.toml vco_core
	@mkdir -p build/pex
	tclsh layout/merge_fingers.tcl build/extracted/vco_core.spice build/pex/vco_core.spice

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
