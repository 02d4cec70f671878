# Boost pump build and checks

PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CORNER ?= tt
CONFIG := signoff/boostpump.toml

VVP := build/rtl/controller.vvp
RTL := rtl/controller.sv rtl/controller_cosim.sv

.PHONY: all setup rtl test test-python test-logic test-cosim layout layout-files rules crossings openloop-presets datasheet startup steady openloop trim model logic flow ci clean

all: rtl

# Debian packages that the benches, tests and plots import, as CI installs them
PACKAGES := $(shell cat tools/debian-packages.txt)

setup:
	@echo "make: checking the Debian packages $(PACKAGES)"
	@dpkg -s $(PACKAGES) > /dev/null 2>&1 || { \
	  echo "make: installing them with apt-get"; \
	  apt-get update -q && DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends $(PACKAGES); }

# controller for co-simulation
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -s controller_cosim -o $@ $(RTL)

# own tests: measurement code and controller benches
test: setup
	$(MAKE) test-python test-logic test-cosim

test-python: build/tests/cases/raw_kit_bin.raw
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

test-logic: build/tests/controller_tb.vvp build/tests/controller_reset_tb.vvp build/tests/logic_model_tb.vvp
	vvp -n build/tests/controller_tb.vvp
	vvp -n build/tests/controller_reset_tb.vvp
	vvp -n build/tests/logic_model_tb.vvp

# kit raw and listing files for the measurement tests
build/tests/cases/raw_kit_bin.raw: tests/cases/raw_kit_deck.cir tests/cases/raw_kit_generate.sh
	sh tests/cases/raw_kit_generate.sh build/tests/cases

test-cosim: rtl
	bash tests/run_controller_io_check.sh

build/tests/%.vvp: tests/%.sv rtl/controller.sv
	mkdir -p build/tests
	iverilog -g2012 -Wall -o $@ rtl/controller.sv $<

build/tests/logic_model_tb.vvp: tests/logic_model_tb.sv rtl/controller.sv model/boostpump_model.sv
	mkdir -p build/tests
	iverilog -g2012 -Wall -o $@ rtl/controller.sv model/boostpump_model.sv $<

# drawn pump core and the own LU.b and wide-line spacing measurements
layout: build/gds/pump_core.gds

# The script also writes the well junctions, which must equal the committed copy.
build/gds/pump_core.gds: layout/pump_core.py circuit/pump_core.sp
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pump_core.py \
	  -rd out=$@ -rd loads=build/gds/pump_core_loads.sp
	cmp build/gds/pump_core_loads.sp circuit/pump_core_loads.sp || \
	  { echo "circuit/pump_core_loads.sp differs from what layout/pump_core.py writes" >&2; rm -f $@; exit 1; }

# Redraw the committed junctions and picture after a layout change
# This runs the script directly, because the GDS rule stops while the junctions differ.
layout-files:
	mkdir -p build/gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pump_core.py \
	  -rd out=build/gds/pump_core.gds -rd png=doc/layout.png

rules: layout
	$(PYTHON_EXE) tools/layout_rules.py build/gds/pump_core.gds --cell pump_core

# each block's shortest bench at the crossings of the corners, outside CI
CROSSINGS := ss_hot,ff_cold_low,ss_res_bcs_cap_wcs,ff_res_wcs_cap_bcs

crossings: setup rtl layout
	@echo "make: every bench of signoff/crossings.toml at $(CROSSINGS), about an hour on 8 cores"
	signoff sim signoff/crossings.toml core openloop trim startup steady --corner $(CROSSINGS)

# settled open-loop outputs and the starts that reach them, at every corner, outside CI
SIGNOFF_CORNERS := tt,ss_cold,ff_hot,ff_cold
PRESETS := build/signoff/presets
PRESETS_RUN ?= make openloop-presets

openloop-presets: rtl layout
	signoff sim signoff/boostpump.toml openloop -j 2 --corner $(SIGNOFF_CORNERS) --out $(PRESETS)/whole
	signoff sim signoff/pump_core.toml openloop -j 2 --corner $(SIGNOFF_CORNERS) --out $(PRESETS)/core
	signoff sim signoff/crossings.toml core openloop -j 2 --corner $(CROSSINGS) --out $(PRESETS)/crossings
	$(PYTHON) tools/openloop.py --run "$(PRESETS_RUN)" $(PRESETS)/whole/spec/openloop \
	  $(PRESETS)/crossings/spec/openloop $(PRESETS)/core/spec/openloop $(PRESETS)/crossings/spec/core

# datasheet plots and results table from the last whole sign-off run, named by RUN
RUN ?= the last sign-off run
datasheet:
	python3 tools/datasheet_plots.py build/signoff/boostpump/spec doc
	python3 tools/datasheet_table.py build/signoff/boostpump/spec/values.csv "$(RUN)" \
	  signoff/boostpump.limits.toml signoff/boostpump.toml > doc/datasheet_results.rst

# one bench at one corner while designing, after building what it simulates
startup steady openloop trim model logic flow: setup rtl layout
	@echo "make: signoff sim $(CONFIG) $@ at $(CORNER)"
	signoff sim $(CONFIG) $@ --corner $(CORNER)

ci:
	.ci/run

clean:
	rm -rf build
