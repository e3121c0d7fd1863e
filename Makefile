#-------------------------------------------------------------------------------
# Makefile  giatherm build, tests and sign-off
#-------------------------------------------------------------------------------

CONFIG := signoff/giatherm.toml
CORNER ?= typical

.PHONY: all test generated caps scaling channel sim signoff clean

all: generated test

#--- project tests -------------------------------------------------------------
test:
	tclsh tests/run.tcl

#--- generated files -----------------------------------------------------------
# Rebuilds each generated file in build/ and fails if the committed copy differs.
generated:
	mkdir -p build
	tclsh scripts/gen_int1_caps.tcl > build/int1_caps.spice
	cmp build/int1_caps.spice cells/int1_caps.spice
	tclsh scripts/fit_scaling.tcl build/scaling.spice
	cmp build/scaling.spice model/scaling.spice

caps:
	tclsh scripts/gen_int1_caps.tcl > cells/int1_caps.spice

scaling:
	tclsh scripts/fit_scaling.tcl

#--- simulation ----------------------------------------------------------------
# make channel: the whole channel at one corner; make sim BENCH=ota_ac CORNER=fast_hot
channel:
	signoff sim $(CONFIG) channel --corner $(CORNER)

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
