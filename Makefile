BUILD := build/model
VENV := build/venv

# every command below runs with the project's own python packages
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: build test lock figures model clean-model venv

build: venv model

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: build
	python3 -m pytest -q tests

# the closed loop on transistors at tt, as signoff runs it
lock: build
	signoff sim signoff/lizendo.toml loop --corner tt

# lock transient of the run that make lock leaves
LOCK_RUN ?= build/signoff/lizendo.sim.loop/spec/loop/tt/transistors
figures: venv
	python3 -m lizendo.plots $(LOCK_RUN) doc/figures/lock_tt.png \
		--label "lock at 5.1 GHz on transistors, tt, schematic (bench loop, lizendo/plots.py)"

model: $(BUILD)/lz_phase.osdi $(BUILD)/lz_cosim.so

# openvaf tunes for the host cpu unless told otherwise
$(BUILD)/lz_phase.osdi: model/lz_phase.va
	mkdir -p $(BUILD)
	openvaf --target_cpu generic -o $@ $<

# vlnggen names the library after the first .v file it is given, so the wrapper goes in under that suffix
$(BUILD)/lz_cosim.so: model/lz_cosim.sv rtl/lz_ctrl.sv
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp model/lz_cosim.sv $(BUILD)/cosim/lz_cosim.v
	cd $(BUILD)/cosim && ngspice vlnggen -- -Wno-fatal --top-module lz_cosim \
		$(CURDIR)/rtl/lz_ctrl.sv lz_cosim.v
	test -f $(BUILD)/cosim/lz_cosim.so
	cp $(BUILD)/cosim/lz_cosim.so $@

clean-model:
	rm -rf $(BUILD)

.PHONY: model-lock model-r1

model-lock: build
	python3 -m lizendo.model lock

model-r1: build
	python3 -m lizendo.model r1
