# Codmon build, main job and checks
SHELL := bash
.SHELLFLAGS := -eo pipefail -c
CONFIG := signoff/codmon.toml
# Run half as many jobs again as cores, so that a core freed by a short run is taken at once
# while the whole-circuit runs share the rest.
JOBS ?= $(shell echo $$(( $$(nproc) * 3 / 2 )))
VVP := build/rtl/codmon_ctrl.vvp build/rtl/ctrl_ring.vvp build/rtl/model_tb.vvp build/rtl/place_tb.vvp
GDS := build/layout/ro_pair.gds build/layout/tdc.gds build/layout/codmon_ana.gds
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: setup all layout demo test logic watchdog-sweep check blocks stall crossings analysis flow noise thermometer-sweep dvs-example model-table clean

all: $(VVP) layout

# Python packages that the project imports
setup:
	python3 -m pip install -q --disable-pip-version-check pytest numpy klayout

layout: $(GDS) build/layout/codmon_ana.lef

build/layout/ro_pair.gds: layout/ro_pair.py layout/picture.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/ro_pair.py

build/layout/tdc.gds: layout/tdc.py layout/picture.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/tdc.py

# macro and its LEF, from both blocks
build/layout/codmon_ana.gds build/layout/codmon_ana.lef &: layout/codmon_ana.py layout/picture.py build/layout/ro_pair.gds build/layout/tdc.gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/codmon_ana.py

build/rtl/codmon_ctrl.vvp: rtl/codmon_ctrl.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s codmon_ctrl -o $@ $<

# controller around the real-number model, and the placement check
MODEL := model/codmon_table.sv model/codmon_model.sv
build/rtl/model_tb.vvp: $(MODEL) rtl/codmon_ctrl.sv benches/model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $^

build/rtl/place_tb.vvp: $(MODEL) model/codmon_place.sv rtl/codmon_ctrl.sv benches/place_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s place_tb -o $@ $^

# controller around a behavioural ring, for ctrl_stall
build/rtl/ctrl_ring.vvp: rtl/codmon_ctrl.sv benches/blocks/ctrl_ring.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s ctrl_ring -o $@ $^

demo: setup all
	signoff sim $(CONFIG) conversion --corner tt | tee build/demo.log
	@grep -E '^conversion tt' build/demo.log >/dev/null || { echo "demo: no conversion figures" >&2; exit 1; }

test:
	python3 -m pytest -q tests

logic:
	python3 benches/logic/run_logic.py

# watchdog rings without a stop, and some with the gap search, in normal and thermometer mode
WATCHDOG_RTL ?= rtl/codmon_ctrl.sv
WATCHDOG_PHASES := 1.5e8 1.8e8 2.7e8 2.3e9 2.42e9 2.7e9 3.0e9
WATCHDOG_GAPS := 3.2e8 7.3256e8 1.33e9 2.0e9
WATCHDOG_THERM_PHASES := 1.0e8 1.1e8 1.2e8 1.35e8 2.5e8 3.0e8 5.0e8 7.0e8 1.0e9 1.33e9 2.3e9 2.42e9
WATCHDOG_THERM_GAPS := 2.0e8 3.5e8 8.0e8

watchdog-sweep:
	mkdir -p build/watchdog
	sweep() { \
	  iverilog -g2012 -Wall -s watchdog_sweep -P watchdog_sweep.F=$$1 -P watchdog_sweep.GAPS=$$2 \
	    -P watchdog_sweep.THERM=$$3 -o build/watchdog/sweep_$$1_$$3.vvp $(WATCHDOG_RTL) \
	    benches/logic/watchdog_sweep.sv; \
	  vvp -n build/watchdog/sweep_$$1_$$3.vvp | grep '^watchdog'; \
	}; \
	{ for f in $(WATCHDOG_PHASES); do sweep $$f 0 0; done; \
	  for f in $(WATCHDOG_GAPS); do sweep $$f 1 0; done; \
	  for f in $(WATCHDOG_THERM_PHASES); do sweep $$f 0 1; done; \
	  for f in $(WATCHDOG_THERM_GAPS); do sweep $$f 1 1; done; } | tee build/watchdog_sweep.txt

check: setup all test
	for gds in $(GDS); do $(PYTHON_EXE) scripts/layout_rules.py $$gds; done
	signoff run -j 2 signoff/ro_pair.toml
	signoff run -j 3 signoff/tdc.toml
	signoff run -j 3 signoff/codmon_ana.toml
	signoff run -j $(JOBS) $(CONFIG)

blocks: all
	for deck in $(filter-out benches/blocks/conversion_stall.sp,$(wildcard benches/blocks/*.sp)); do \
	  scripts/run_block.sh $$deck tt 1.2 27; done

stall: all
	scripts/run_block.sh benches/blocks/conversion_stall.sp tt 1.2 27

dvs-example: $(MODEL) model/codmon_place.sv rtl/codmon_ctrl.sv model/dvs_example.sv
	mkdir -p build/rtl
	iverilog -g2012 -s dvs_example -o build/rtl/dvs_example.vvp $^
	vvp -n build/rtl/dvs_example.vvp

# model table from one model bench run at each corner and the rppd bench at tt
model-table: all
	python3 scripts/model_table.py

noise:
	scripts/run_block.sh benches/blocks/ring_noise.sp tt 1.2 27

crossings: all
	scripts/crossings.sh | tee build/crossings.txt

analysis:
	python3 scripts/ring_analysis.py

flow:
	mkdir -p build
	flow/run.sh | tee build/flow.txt
	$(PYTHON_EXE) flow/picture.py

thermometer-sweep: all
	python3 scripts/thermometer_sweep.py

clean:
	rm -rf build
