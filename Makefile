CONFIG := signoff/readout.toml
VDD ?= 1.08
JOBS ?= $(shell nproc)
PYTHON ?= python3
DRAWN := core ota feedback injector legs bias channel
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
NETLISTS := $(DRAWN:%=build/merged/%.spice)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all rtl typ corners mc powerup crossings bus injector-mc faststart array array-mc crosstalk array-rail merge-check test unit rtl-test logic flow signoff layout antenna model-check scan-sim repeatability datasheet clean

all: typ

# RTL
build/rtl/scan_ctrl.vvp: rtl/scan_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/scan_ctrl.vvp

# SIMULATION
typ: rtl $(NETLISTS)
	signoff sim $(CONFIG) scan --corner tt -j $(JOBS) --out build/typ

corners: rtl $(NETLISTS)
	signoff sim $(CONFIG) noise gain settling stability power scan -j $(JOBS) --out build/corners

mc: $(NETLISTS)
	signoff sim $(CONFIG) mismatch --corner ss_cold --at vdd=$(VDD) -j $(JOBS) --out build/mc

powerup: rtl $(NETLISTS)
	signoff sim $(CONFIG) powerup powerup_scan -j $(JOBS) --out build/powerup

# Crossed corners of benches/crossings.toml, outside CI
CROSSINGS := ff_lowv_hot,ss_highv_cold,sf_lowv_cold,sf_lowv_hot,sf_highv_cold,sf_highv_hot,fs_lowv_cold,fs_lowv_hot,fs_highv_cold,fs_highv_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot

crossings: $(NETLISTS)
	signoff sim benches/crossings.toml noise gain settling stability --corner $(CROSSINGS) -j $(JOBS) --out build/crossings/corners

# Bus resistance against the schematic core, the same 10 samples, outside CI
bus: $(NETLISTS)
	signoff sim benches/bus.toml mismatch --corner ss_cold --at vdd=1.08 --samples 10 -j $(JOBS) --out build/bus/with
	signoff sim $(CONFIG) mismatch --schematic --corner ss_cold --at vdd=1.08 --samples 10 -j $(JOBS) --out build/bus/without

# One injector's spread over 30 samples at ss_cold, and its current and glitch at the five
# corners, on the drawn injector, outside CI
injector-mc: build/merged/injector.spice
	signoff sim benches/injector_mc.toml current --corner ss_cold --samples 30 -j $(JOBS) --out build/injector-mc/spread
	signoff sim benches/injector_mc.toml current glitch --samples 0 -j $(JOBS) --out build/injector-mc/corners

# Leakage and opening step of every fast-start switch at ff_hot and ss_cold, outside CI
faststart: $(NETLISTS)
	signoff sim benches/faststart.toml faststart --schematic --corner ff_hot,ss_cold -j $(JOBS) --out build/faststart/leakage
	signoff sim benches/faststart.toml faststart_step --corner ff_hot,ss_cold -j $(JOBS) --out build/faststart/step

# ARRAY
# The parallel scan of the 4 by 8 array at tt, each of the 32 amplitudes and pixels_ok
array: rtl $(NETLISTS)
	signoff sim benches/array_scan.toml array_scan --corner tt -j $(JOBS) --out build/array/typ

# 30 samples of the array's mismatch bench at ss_cold, outside CI
array-mc: $(NETLISTS)
	signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 30 -j $(JOBS) --out build/array/mc

# Noise, gain, settling and stability at tt and ss_hot on Magic's own netlists against the
# merged ones, outside CI
merge-check: $(NETLISTS)
	signoff sim benches/split.toml noise gain settling stability --corner tt,ss_hot -j $(JOBS) --out build/merge-check/split
	signoff sim $(CONFIG) noise gain settling stability --corner tt,ss_hot -j $(JOBS) --out build/merge-check/merged

# Crosstalk at the five corners from the .ac run and from the isolation scan, outside CI
crosstalk: rtl $(NETLISTS)
	signoff sim benches/crosstalk.toml array_gain array_isolation -j $(JOBS) --out build/array/crosstalk

# The vdd rail's resistance against the same 3 samples without it, outside CI
array-rail: $(NETLISTS)
	signoff sim benches/array_rail.toml array_mismatch_rail --corner ss_cold --samples 3 -j $(JOBS) --out build/array/rail/with
	signoff sim signoff/readout.toml array_mismatch --corner ss_cold --samples 3 -j $(JOBS) --out build/array/rail/without

# PYTHON PACKAGES
build/python.stamp:
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir pytest numpy matplotlib
	touch $@

# TESTS
unit: build/python.stamp
	$(PYTHON) -m pytest -q tests

# The controller's testbench around the slice model, and the reset test
logic:
	$(PYTHON) scripts/logic_check.py --work build/logic --require-pass

rtl-test: logic

# The controller through the stock OpenROAD flow, with its slacks and violations
flow:
	$(PYTHON) scripts/flow_figures.py

# Every configuration runs, and the target fails afterwards if any of them failed.
signoff: rtl $(NETLISTS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: unit rtl-test antenna coupling signoff

# LAYOUT
# Each drawn block is extracted by Magic, and its parallel fingers are merged back into
# one device for the benches.
# The layouts and Magic's netlists stay after make ends, for the single-bench commands.
.SECONDARY: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py layout/draw.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<

build/merged/%.spice: build/layout/%.gds circuits/%.spice layout/extract.toml scripts/merge_fingers.py
	signoff extract layout/extract.toml $*
	mkdir -p build/merged
	$(PYTHON) scripts/merge_fingers.py build/extracted/$*.spice $@

# The channel places the four drawn blocks' layouts and is extracted as one.
CHANNEL_BLOCKS := core ota feedback injector

.SECONDARY: build/layout/channel.gds

build/layout/channel.gds: $(CHANNEL_BLOCKS:%=build/layout/%.gds)

build/merged/channel.spice: $(CHANNEL_BLOCKS:%=circuits/%.spice) circuits/pixel.spice

# inj and the selects against vbp, vcm and inm in the channel's extraction
.PHONY: coupling
coupling: build/merged/channel.spice
	$(PYTHON) scripts/coupling_check.py build/extracted/channel.spice

layout: $(NETLISTS) antenna coupling
	status=0; for cell in $(DRAWN); do signoff run signoff/$$cell.toml || status=1; done; exit $$status

# The kit's antenna deck on every drawn block, which signoff does not run. It fails on a
# violation and on a deck that wrote no whole report.
antenna: $(DRAWN:%=build/layout/%.gds)
	$(PYTHON) scripts/antenna.py $(DRAWN)

# MODEL
model-check: $(NETLISTS)
	signoff sim $(CONFIG) model_check --corner tt --out build/model-check

build/model/scan_sim.vvp: rtl/scan_ctrl.sv model/readout_model.sv model/lockin.sv model/scan_sim.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

build/model/array_scan_sim.vvp: rtl/scan_ctrl.sv model/readout_model.sv model/array_model.sv model/lockin.sv model/array_scan_sim.sv
	mkdir -p build/model
	iverilog -g2012 -o $@ $^

scan-sim: build/model/scan_sim.vvp build/model/array_scan_sim.vvp
	vvp -n build/model/scan_sim.vvp
	vvp -n build/model/array_scan_sim.vvp

# Spread of the slice's pixel amplitudes with the model's noise, short and long read, seeds 1 to 8,
# outside CI
repeatability: build/model/scan_sim.vvp
	mkdir -p build/repeatability
	$(PYTHON) scripts/repeatability.py build/model/scan_sim.vvp --work build/repeatability --jobs $(JOBS) > build/repeatability/run.txt
	mv build/repeatability/run.txt build/repeatability/repeatability.txt
	cat build/repeatability/repeatability.txt

# DATASHEET
# Each run that the datasheet reads is made only when its folder is missing. The isolation
# scan of `make crosstalk` is read where it has been run.
build/signoff/readout/spec/values.csv: | rtl $(NETLISTS)
	signoff run $(CONFIG)

$(DRAWN:%=build/signoff/%/report.json): build/signoff/%/report.json: | $(NETLISTS)
	signoff run signoff/$*.toml

build/schematic/spec/values.csv: | rtl
	signoff sim $(CONFIG) noise gain settling stability power scan --schematic -j $(JOBS) --out build/schematic

build/powerup/spec/values.csv: | rtl $(NETLISTS)
	signoff sim $(CONFIG) powerup powerup_scan -j $(JOBS) --out build/powerup

build/repeatability/repeatability.txt:
	$(MAKE) repeatability

datasheet: build/python.stamp build/signoff/readout/spec/values.csv $(DRAWN:%=build/signoff/%/report.json) build/schematic/spec/values.csv build/powerup/spec/values.csv build/repeatability/repeatability.txt | $(NETLISTS)
	$(PYTHON) scripts/datasheet.py

clean:
	rm -rf build
