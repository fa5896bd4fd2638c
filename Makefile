#------------------------------------------------------------------------------
# Makefile  Build, calibrate and test burnish
#------------------------------------------------------------------------------
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/burnish.toml
COSIM   := build/cosim/burnish_cal.so
RTL     := rtl/burnish_cal.sv rtl/burnish_cal_cosim.sv
DRAWN   := burnish_core burnish_startup burnish_trim
GDS     := $(DRAWN:%=build/gds/%.gds)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all cosim netlists layout calibrate test unit signoff clean

all: netlists layout cosim

#------------------------------------------------------------------------------
# Build
#------------------------------------------------------------------------------
# vlnggen names its library after the first .v file, and there is none, so the
# library it leaves as .so is renamed.
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -- vlnggen --top-module burnish_cal_cosim \
	    $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	test -f build/cosim/.so || (cat build/cosim/vlnggen.log; exit 1)
	mv build/cosim/.so $@

cosim: $(COSIM)

netlists: spice/burnish_trim.spice

spice/burnish_trim.spice: spice/burnish_trim.py
	$(PYTHON) spice/burnish_trim.py

# PCells are created one at a time in one process.
$(GDS) &: layout/*.py spice/burnish_trim.py
	$(KLAYOUT_PYTHON) layout/burnish_layout.py build/gds $(DRAWN)

layout: $(GDS)

#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
calibrate: all
	$(SIGNOFF) sim $(CONFIG) powerup --corner tt --samples 0 --out build/calibrate

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

unit: build/.deps
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: all unit signoff

clean:
	rm -rf build

#------------------------------------------------------------------------------
# Own layout rules
#------------------------------------------------------------------------------
.PHONY: rules

rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)
