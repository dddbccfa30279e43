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

# Run the gain bench once on the core extracted with resistance, at the
# least-gain corner, outside CI (it takes 30 minutes or more)
SIGNOFF ?= signoff
RC_CORNER ?= slow_hot
.PHONY: core-rc-gain
core-rc-gain: $(GDS)
	@echo "core-rc-gain: gain with the core's wiring resistance at $(RC_CORNER)"
	$(SIGNOFF) sim signoff/gilbert_core_rc.toml gain --corner $(RC_CORNER) -j 1 --out build/layout/rc_gain
