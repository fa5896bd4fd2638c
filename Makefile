#------------------------------------------------------------------------------
# Makefile  Build, calibrate and test burnish
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/burnish.toml
BLOCKS  := signoff/burnish_core.toml signoff/burnish_startup.toml signoff/burnish_trim.toml \
           signoff/burnish_dist.toml signoff/burnish_comp.toml
COSIM   := build/cosim/burnish_cal.so
RTL     := rtl/burnish_cal.sv rtl/burnish_cal_cosim.sv rtl/sim/sg13g2_lgcp_1.sv
HEADERS := rtl/burnish_band.svh
DRAWN   := burnish_core burnish_startup burnish_trim burnish_dist burnish_comp
GDS     := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all cosim netlists layout calibrate test unit signoff clean

all: netlists layout cosim

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------
# vlnggen names its library after the first .v file, and there is none, so the
# library it leaves as .so is renamed.
$(COSIM): $(RTL) $(HEADERS)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -- vlnggen --top-module burnish_cal_cosim -I../../rtl \
	    $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

cosim: $(COSIM)

# The band table is committed. It is made again whenever its generator or the
# trim array's design changes.
rtl/burnish_band.svh: rtl/burnish_band.py spice/burnish_trim.py
	$(PYTHON) rtl/burnish_band.py

netlists: spice/burnish_trim.spice

spice/burnish_trim.spice: spice/burnish_trim.py
	$(PYTHON) spice/burnish_trim.py

# PCells are created one at a time in one process.
$(GDS) &: layout/*.py spice/burnish_trim.py spice/burnish_dist.spice
	$(KLAYOUT_PYTHON) layout/burnish_layout.py build/gds $(DRAWN)

layout: $(GDS)

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
calibrate: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 --out build/calibrate > build/calibrate.log \
	    || (cat build/calibrate.log; exit 1)
	$(PYTHON) benches/powerup.py --table build/calibrate/spec/powerup/tt

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: build/.deps
	$(PYTHON) -m pytest -q tests

# The whole circuit runs on three quarters of the cores while the drawn
# blocks are signed off alone, one after another, on the rest. Every
# configuration runs, and any failure fails the target.
CORES      := $(shell nproc)
MAIN_CORES := $(shell echo $$(( $(CORES) * 3 / 4 > 1 ? $(CORES) * 3 / 4 : 1 )))
REST_CORES := $(shell echo $$(( $(CORES) - $(MAIN_CORES) > 1 ? $(CORES) - $(MAIN_CORES) : 1 )))

signoff: all flow
	mkdir -p build
	start=$$(date +%s); \
	( $(SIGNOFF) run -j $(MAIN_CORES) $(CONFIG); code=$$?; \
	  echo "time: $(CONFIG) $$(( $$(date +%s) - start )) s"; exit $$code ) > build/signoff_main.log 2>&1 & main=$$!; \
	status=0; \
	for config in $(BLOCKS); do \
	    begun=$$(date +%s); \
	    $(SIGNOFF) run -j $(REST_CORES) $$config || status=1; \
	    echo "time: $$config $$(( $$(date +%s) - begun )) s"; \
	done; \
	wait $$main || status=1; \
	cat build/signoff_main.log; \
	exit $$status

test: all unit rules signoff

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Own layout rules
#------------------------------------------------------------------------------
.PHONY: rules

rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

#------------------------------------------------------------------------------
# Layout pictures for the datasheet (committed, made by layout/plot.py)
#------------------------------------------------------------------------------
.PHONY: plots

plots: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/gds doc $(DRAWN)

#------------------------------------------------------------------------------
# Power-up at the corner crossings (gates nothing)
#------------------------------------------------------------------------------
.PHONY: crossings

# The 1 ms ramp is the longest run, so it goes first.
CROSSINGS := tt_ramp1ms,slow_bcs,fast_low,fast_wcs

crossings: all
	mkdir -p build/crossings
	$(SIGNOFF) sim crossings/burnish_crossings.toml powerup --corner $(CROSSINGS) \
	    --samples 0 -j 2 --out build/crossings/runs > build/crossings/summary.log 2>&1 \
	    || (cat build/crossings/summary.log; exit 1)
	cat build/crossings/summary.log

#------------------------------------------------------------------------------
# Block benches with mismatch at every corner (gates nothing)
#------------------------------------------------------------------------------
.PHONY: blocks

blocks: all
	$(SIGNOFF) sim $(CONFIG) core dist comp --corner tt,slow,fast --samples 8 -j 3 \
	    --out build/blocks/mismatch
	$(SIGNOFF) sim $(CONFIG) threshold --corner tt,slow,fast --at vdd=1.08,1.32 --samples 8 -j 3 \
	    --out build/blocks/threshold

#------------------------------------------------------------------------------
# Power-up at a 10 ns maximum step and trtol 1 (gates nothing)
#------------------------------------------------------------------------------
.PHONY: fine

# The benches run at 200 ns and trtol 7. These were the settings before, and
# the figures must not move between the two.
fine: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt,slow,fast --samples 0 --at tmax=10n --at trtol=1 \
	    -j 3 --out build/fine

#------------------------------------------------------------------------------
# Branches while the replica and comparator wake (gates nothing)
#------------------------------------------------------------------------------
.PHONY: wake

wake: all
	$(SIGNOFF) sim $(CONFIG) wake --corner tt,slow,fast -j 3 --out build/wake

#------------------------------------------------------------------------------
# Tracking steps at every corner, as in CI
#------------------------------------------------------------------------------
.PHONY: tracking

tracking: all flow
	$(SIGNOFF) sim $(CONFIG) tracking --corner tt,slow,fast --at vstep=-0.03,0.03 -j 6 --out build/tracking

#------------------------------------------------------------------------------
# OpenROAD flow of the FSM (read by the fsm_flow bench)
#------------------------------------------------------------------------------
.PHONY: flow

FLOW_DIR := build/flow

$(FLOW_DIR)/done: rtl/burnish_cal.sv $(HEADERS) tb/burnish_cal_power_tb.sv tb/burnish_cal_dut.svh flow/config.mk \
                  flow/constraint.sdc flow/run_flow.sh
	bash flow/run_flow.sh $(FLOW_DIR)
	touch $@

flow: $(FLOW_DIR)/done

#------------------------------------------------------------------------------
# Error model at every corner (gates nothing)
#------------------------------------------------------------------------------
.PHONY: model

model: all
	$(SIGNOFF) sim $(CONFIG) model --corner tt,slow,fast -j 3 --out build/model

#------------------------------------------------------------------------------
# Datasheet plots (committed, made by doc/plots.py)
#------------------------------------------------------------------------------
.PHONY: datasheet

# reads the last sign-off run of signoff/burnish.toml and `make model`; each
# plot names its run by SIGNOFF_RUN and MODEL_RUN, which the caller gives
# (for example SIGNOFF_RUN="sign-off run, commit abc1234"), since the build
# folder does not record which commit made it
datasheet: build/.deps
	@test -n "$(SIGNOFF_RUN)" -a -n "$(MODEL_RUN)" || \
	    (echo "make datasheet SIGNOFF_RUN=... MODEL_RUN=...: name both runs"; exit 1)
	$(PYTHON) doc/plots.py build/signoff/burnish/spec "$(SIGNOFF_RUN)" build/model "$(MODEL_RUN)" doc
