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

# Run the gain bench from the operating point on the core extracted with
# resistance, in both ranges at the two least-gain corners, outside CI
# (each run takes some 1,500 s of CPU)
SIGNOFF ?= signoff
RC_CORNERS ?= slow_hot,fast_low_supply
.PHONY: core-rc-gain
core-rc-gain: $(GDS)
	@echo "core-rc-gain: gain with the core's wiring resistance at $(RC_CORNERS), GSEL low and high"
	$(SIGNOFF) sim signoff/gilbert_core_rc.toml gain --corner $(RC_CORNERS) --at gsel=0,1 -j 4 --out build/layout/rc_gain
	@cat build/layout/rc_gain/spec/table.md
