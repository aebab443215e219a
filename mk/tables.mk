# Device and delay tables

PYTHON ?= python3
TABLES_CORNERS ?= tt ss_hot ff_cold

.PHONY: tables

tables:
	$(PYTHON) scripts/tables.py $(TABLES_CORNERS)
