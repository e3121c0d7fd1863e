#-------------------------------------------------------------------------------
# Makefile  giatherm build, tests and sign-off
#-------------------------------------------------------------------------------

CONFIG := signoff/giatherm.toml
CORNER ?= typical

LAYOUT         := build/layout/int1_core.gds
LAYOUT_SOURCES := layout/int1_core.tcl layout/rhigh_marks.py layout/wiring.tcl \
                  layout/wiring.py cells/int1_core.spice cells/ota.spice \
                  cells/cmfb.spice cells/int1_switches.spice cells/int1_caps.spice

.PHONY: all test generated caps clock scaling channel sim signoff clean \
        model-error channel-model

all: generated test

#--- project tests -------------------------------------------------------------
test:
	tclsh tests/run.tcl

#--- generated files -----------------------------------------------------------
# Rebuilds each generated file in build/ and fails if the committed copy differs.
generated: $(LAYOUT)
	mkdir -p build
	tclsh scripts/gen_int1_caps.tcl > build/int1_caps.spice
	cmp build/int1_caps.spice cells/int1_caps.spice
	$(SCALING_SIM)
	tclsh scripts/fit_scaling.tcl --model $(SCALING_PARAMS) build/scaling.spice
	cmp build/scaling.spice model/scaling.spice
	tclsh scripts/gen_clock.tcl > build/clock.inc
	cmp build/clock.inc benches/clock.inc
	tclsh scripts/gen_ripple.tcl > build/ripple_stimulus.inc
	cmp build/ripple_stimulus.inc benches/ripple_stimulus.inc

caps:
	tclsh scripts/gen_int1_caps.tcl > cells/int1_caps.spice

clock:
	tclsh scripts/gen_clock.tcl > benches/clock.inc

# The scaling is fitted on the model with the parameters that model_error
# takes at the typical corner without mismatch (about 100 s of simulation).
SCALING_RUN    := build/signoff/scaling
SCALING_PARAMS := $(SCALING_RUN)/spec/model_error/typical/model_params.txt
SCALING_SIM    := signoff sim -j 1 --out $(SCALING_RUN) $(CONFIG) model_error --corner typical --samples 0

scaling: $(LAYOUT)
	$(SCALING_SIM)
	tclsh scripts/fit_scaling.tcl --model $(SCALING_PARAMS)

#--- simulation ----------------------------------------------------------------
# make channel: the whole channel at one corner; make sim BENCH=ota_ac CORNER=fast_hot
# The drawn leaves are simulated from their extraction, so each target builds
# the layout first when it is missing or older than its sources.
channel: $(LAYOUT)
	signoff sim $(CONFIG) channel --corner $(CORNER)

sim: $(LAYOUT)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: $(LAYOUT)
	signoff run $(CONFIG)

#--- model ---------------------------------------------------------------------
# make model-error CORNER=slow_cold SAMPLES=6: trim error on the model, two
# samples at a time; make channel-model: the whole channel against the model.
SAMPLES ?= 0

model-error: $(LAYOUT)
	signoff sim -j 2 $(CONFIG) model_error --corner $(CORNER) --samples $(SAMPLES)

channel-model: $(LAYOUT)
	signoff sim -j 1 $(CONFIG) channel_model --corner $(CORNER)

#--- layout --------------------------------------------------------------------
# The drawn first-integrator core in build/layout/, the capacitance of its
# wiring between leaves for int1_loop, and its picture for the datasheet
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1_core.tcl
	cd build/layout && klayout -zz -r ../../layout/rhigh_marks.py -rd files="ota.gds int1_core.gds"
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wiring.tcl
	python3 layout/wiring.py build/layout/wiring/int1_core_hier.spice cells/int1_core.spice \
	    build/layout/int1_wiring.spice

$(LAYOUT): $(LAYOUT_SOURCES)
	$(MAKE) layout

layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/layout/int1_core.gds -rd png=doc/int1_core_layout.png

#--- own rule checks -----------------------------------------------------------
# LU.b and wide-metal spacing on the drawn first-integrator core
.PHONY: rules
PYTHON ?= $(or $(PYTHON_EXE),python3)

rules:
	$(PYTHON) layout/rules.py build/layout/int1_core.gds int1_core

#--- corner crossings ----------------------------------------------------------
# Outside CI. Two benches run at a time, each through every crossing in turn,
# since the runs of one bench share a build folder. Each log in build/crossings/
# ends with the head of its deck, which shows the models, supply and temperature.
CROSSINGS        := benches/crossings/crossings.toml
CROSSING_BENCHES := headroom ota_ac int1_loop int2_loop phase_timing \
                    comparator_decision int1_settle
CROSSING_CORNERS := slow_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_RUNS    := $(CROSSING_BENCHES:%=crossing-%)
.PHONY: crossings $(CROSSING_RUNS)

crossings:
	$(MAKE) -k -j2 $(CROSSING_RUNS)

$(CROSSING_RUNS): crossing-%:
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSING_CORNERS); do \
	    log=build/crossings/$*.$$corner.log; \
	    signoff sim $(CROSSINGS) $* --corner $$corner > $$log 2>&1 || status=1; \
	    head -n 11 build/signoff/crossings.sim.$*/spec/$*/$$corner/run.sp >> $$log; \
	    echo "--- $* $$corner"; grep -E '^($*|row) ' $$log || tail -n 5 $$log; \
	done; exit $$status

#--- iref line -----------------------------------------------------------------
# Outside CI. The ripple bench at its worst phase (IREF_PHASE, ns before a clk
# falling edge), corner and mismatch samples 1 to IREF_SAMPLES, with the iref
# line's capacitance to vss at 1, 5 and 10 pF (doc/failures.rst 7.6). The
# defaults are the runs of that section: fast_hot samples 1 and 2, in the
# segment whose edges land 0 ns before a clk falling edge. The deck is
# benches/ripple.sp with that one segment of ripple and cref = {cline}.
IREF_PHASE   ?= 0
IREF_CORNER  ?= fast_hot
IREF_SAMPLES ?= 2
IREF_LINE    ?= 1e-12,5e-12,10e-12
.PHONY: iref-line

iref-line: $(LAYOUT)
	mkdir -p build/iref_line
	tclsh scripts/gen_ripple.tcl $(IREF_PHASE) > build/iref_line/ripple_stimulus.inc
	stop=$$(sed -n 's/^\* The bench.s transient ends at \(.*\) us\.$$/\1/p' build/iref_line/ripple_stimulus.inc); \
	sed -e 's|^cref .*|cref   iref  0     {cline}|' \
	    -e 's|benches/ripple_stimulus.inc|build/iref_line/ripple_stimulus.inc|' \
	    -e "s|^tran 20n [0-9.]*u uic|tran 20n $${stop}u uic|" benches/ripple.sp > build/iref_line/ripple_line.sp
	grep -q '^cref   iref  0     {cline}' build/iref_line/ripple_line.sp
	grep -q 'build/iref_line/ripple_stimulus.inc' build/iref_line/ripple_line.sp
	signoff sim benches/iref_line/iref_line.toml ripple_line --corner $(IREF_CORNER) \
	    --samples $(IREF_SAMPLES) --at cline=$(IREF_LINE)

clean:
	rm -rf build
