# Drawn core: GDS from the block netlists, and its picture for the documents

ifndef LAYOUT_MK
LAYOUT_MK := 1

CORE_GDS := build/gds/core.gds
CORE_NETLISTS := spice/core.spice spice/vg.spice spice/cmem.spice spice/outmirror.spice spice/latch.spice

.PHONY: layout layout-plot

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py $(CORE_NETLISTS) $(PYTHON_READY)
	$(PYTHON) layout/core.py --out $@

# Committed picture, rewritten only on request
layout-plot: $(CORE_GDS) layout/plot.py
	$(PYTHON) layout/plot.py --gds $(CORE_GDS) --out doc/img/core_layout.png

endif
