# Logic checks and the d_cosim model

PYTHON ?= python3

# Override as make cosim COSIM_DIR=build/loop COSIM_PARAMETERS="PRESET_FINE=480 KP_MANTISSA=120"
COSIM_DIR ?= build/cosim
COSIM_PARAMETERS ?=

BUILD_TARGETS += cosim

.PHONY: rtl-check cosim

rtl-check:
	$(PYTHON) -m pytest -q tests/test_rtl.py tests/test_rtl_cosim.py

cosim:
	$(PYTHON) scripts/build_cosim.py $(COSIM_DIR) $(addprefix -P,$(COSIM_PARAMETERS))
