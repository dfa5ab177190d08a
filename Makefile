# Recoda build and run targets

PYTHON ?= /usr/bin/python3
CONFIG := signoff/recoda.toml
BUILD := build
SV := $(sort $(wildcard logic/*.sv))
BENCHES := band drift dac pump sampler window divider buffer buffer_top startup startup_bias

.PHONY: all lock build model test test-measure test-logic test-model test-jitter logic-bench signoff benches crossings plots clean

all: lock

# Build the controller for the loop simulation, and the loop model
build: $(BUILD)/logic/recoda_controller.vvp model

$(BUILD)/logic/recoda_controller.vvp: $(SV)
	@mkdir -p $(dir $@)
	iverilog -g2012 -s recoda_controller -o $@ $(SV)

model:
	$(MAKE) -C model

# Run the transistor loop at the typical corner
lock: build
	signoff sim $(CONFIG) lock --corner tt -j 1

# Run the tests
test: test-measure test-logic test-model test-jitter

test-measure:
	$(PYTHON) -m pytest -q tests

test-logic:
	bash tests/logic/run.sh

test-model:
	$(MAKE) -C model test

# Check the jitter estimate on spectra with known answers
test-jitter: model
	$(BUILD)/model/recoda_jitter --test
	@mkdir -p $(BUILD)/noise_test
	$(PYTHON) benches/noise.py --test $(BUILD)/noise_test

# Run the controller's bench around the loop model
logic-bench: build
	bash tests/logic/bench.sh

# Run every block bench once at the typical corner
benches:
	for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt -j 1 || exit 1; \
	done

# Run the shortest block benches at the passive-against-transistor crossings
CROSSING_BENCHES ?= sampler window dac drift divider pump startup startup_bias
CROSSINGS ?= ss_passive_low ff_passive_high ff_cold_passive_high
crossings: build
	@mkdir -p $(BUILD)/crossings
	for corner in $(CROSSINGS); do \
		for bench in $(CROSSING_BENCHES); do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 -j 1 \
				--out $(BUILD)/crossings/$$bench.$$corner > $(BUILD)/crossings/$$bench.$$corner.log 2>&1; \
			echo "crossings: $$bench at $$corner exit $$?"; \
		done; \
	done

# Run the whole sign-off
signoff: build
	signoff run $(CONFIG)
	signoff run signoff/pump.toml

clean:
	rm -rf $(BUILD)

# Redraw the datasheet plots from a band bench run and a lock bench run
BAND_LOG ?= build/signoff/recoda.sim.band/spec/band/tt/run.log
LOCK_RUN ?= build/signoff/recoda.sim.lock/spec/lock/tt/lock
plots:
	$(PYTHON) tools/plots.py --band-log $(BAND_LOG) --lock-folder $(LOCK_RUN) --out doc
