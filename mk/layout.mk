# Drawn divider front end

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

BUILD_TARGETS += layout

.PHONY: layout layout-plot

layout: build/layout/div_frontend.gds

build/layout/div_frontend.gds: layout/div_frontend.py
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/div_frontend.py -rd out=$@

# Plot the drawn block for the documents
layout-plot:
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/div_frontend.py -rd out=build/layout/div_frontend.gds -rd png=doc/frontend_layout.png
