# Drawn cells, written by Magic from the kit's device generators

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/integrator1.gds

build/layout/integrator1.gds: layout/integrator1.tcl
	@mkdir -p build/layout
	@echo "layout integrator1"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/integrator1.tcl > build/layout/integrator1.log 2>&1 \
	  || { tail -20 build/layout/integrator1.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

# Plot for the block note, committed beside it
.PHONY: layout-plot
layout-plot: build/layout/integrator1.gds tools/plot_layout.py
	$${PYTHON_EXE:-python3} tools/plot_layout.py build/layout/integrator1.gds doc/integrator1_layout.png --width 900 --height 950
