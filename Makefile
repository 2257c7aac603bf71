# ------------------------------------------------------------------------------
# Makefile: simulation, tests and sign-off of saccade-tank
# ------------------------------------------------------------------------------
CONFIG  := signoff/saccade_tank.toml
SIGNOFF := signoff
CORNERS := ss tt ff

.PHONY: all typ corners mc f0 blocks test signoff lock layout pex model sweep-f datasheet clean

all: test signoff

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

typ:
	$(SIGNOFF) sim $(CONFIG) vco --corner tt --out build/typ

corners: $(addprefix corner-,$(CORNERS))
	@for corner in $(CORNERS); do cat build/corners/$$corner/vco.txt; done

corner-%:
	@mkdir -p build/corners/$*
	$(SIGNOFF) sim $(CONFIG) vco --corner $* --out build/corners/$* > build/corners/$*/vco.txt

mc:
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 --out build/mc

# vco bench with both Gm2 inputs on ERRN, so F = 0 at the same standing current
f0:
	@mkdir -p build/sweeps
	sed -e 's/^XGM2  ERRP  ERRN/XGM2  ERRN  ERRN/' \
	    -e 's/^\.subckt saccade_tank /.subckt saccade_tank_f0 /' \
	    -e 's/^\.ends saccade_tank$$/.ends saccade_tank_f0/' \
	    cells/saccade_tank.spice > build/sweeps/saccade_tank_f0.spice
	$(SIGNOFF) sim sweeps/sweeps.toml vco_f0 --corner tt --out build/f0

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
	$(SIGNOFF) run $(CONFIG)

lock:
	$(SIGNOFF) lock

# ------------------------------------------------------------------------------
# Parts not built yet
# ------------------------------------------------------------------------------
# Each target fails until its part exists, and signoff/pending lists it.

layout pex model sweep-f datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
