# Ormsel build and checks

PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps build test signoff check loop clean divider-sweep fine-carry plots model

all: build

include $(wildcard mk/*.mk)

# Install the Python packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build: deps $(BUILD_TARGETS)

# Run the unit tests of the measurements, model and logic
test: build
	$(PYTHON) -m pytest -q tests

# Run sign-off on every configuration side by side, then list what is still pending
# Each configuration's output goes to its own log and is printed once all have ended.
signoff: build
	@status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config, output in build/$$name.signoff.log"; \
	  signoff run $$config > build/$$name.signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/$$name.signoff.log; \
	done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

check: test signoff

# Close the loop at the typical corner and plot its lock transient
loop: build
	signoff sim signoff/ormsel.toml loop --corner tt
	$(PYTHON) scripts/plot_lock.py build/signoff/ormsel.sim.loop/spec/loop/tt doc/plots/lock_transient.png

clean:
	rm -rf build

# Sweep the divider from 2.2 to 3.1 GHz in 20 MHz steps at one corner (long; not part of CI)
CORNER ?= tt
divider-sweep: build
	signoff sim signoff/ormsel.toml divider --corner $(CORNER)
	$(PYTHON) benches/divider_sweep.py $(CORNER) --table doc/sweeps/divider_$(CORNER).csv

# Take the fine DAC's step at every carry of the two end bands at one corner (long; not part of CI)
fine-carry: build
	signoff sim signoff/ormsel.toml dco --corner $(CORNER)
	$(PYTHON) benches/dco_carry.py $(CORNER) --table doc/sweeps/fine_carry_$(CORNER).csv

# Run the model bench at one corner and plot its phase noise by source
model: build
	signoff sim signoff/ormsel.toml model --corner $(CORNER)
	$(PYTHON) scripts/plot_phase_noise.py build/signoff/ormsel.sim.model/spec/model/$(CORNER) doc/phase_noise.png

# Plot the tuning curves and the lock transient of the last whole signoff run
RUN_DIR ?= build/signoff/ormsel/spec
plots:
	$(PYTHON) scripts/plot_tuning.py doc/plots/tuning.png $(RUN_DIR)/dco/tt $(RUN_DIR)/dco/ss_hot $(RUN_DIR)/dco/ff_cold $(RUN_DIR)/dco/ss_cold
	$(PYTHON) scripts/plot_lock.py $(RUN_DIR)/loop/tt doc/plots/lock_transient.png
	$(PYTHON) scripts/plot_phase_noise.py $(RUN_DIR)/model/tt doc/phase_noise.png
