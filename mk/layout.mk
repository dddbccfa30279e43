# Gilbert core layout

GDS := build/gds/gilbert_core.gds

.PHONY: gds layout-plot

gds: $(GDS)

# Draw the core from its script
$(GDS): layout/gilbert_core.py
	@mkdir -p $(dir $@)
	python3 layout/gilbert_core.py $@

# Redraw the datasheet plot from the GDS
layout-plot: $(GDS) layout/plot.py
	@mkdir -p doc/img
	python3 layout/plot.py $(GDS) doc/img/gilbert_core.png
