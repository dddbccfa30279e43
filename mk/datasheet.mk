# Datasheet runs, curves and table

SIGNOFF ?= signoff
DATASHEET_CONFIG := bench/datasheet/datasheet.toml
DATASHEET_RUNS ?= build/datasheet/datasheet

# Run folders that the curves are drawn from
DATASHEET_P1DB ?= build/signoff/picquad/spec/p1db/tt
DATASHEET_PHASE ?= $(DATASHEET_RUNS)/spec/phase/tt
DATASHEET_TWO_TONE ?= build/signoff/picquad/spec/model/tt
DATASHEET_TWO_TONE_TRANSISTORS ?= build/signoff/picquad/spec/two_tone/tt

# The commit that the named runs were made from, printed on every curve
DATASHEET_COMMIT ?=

# Run whose values fill the electrical table
DATASHEET_TABLE_RUN ?= build/signoff/picquad

.PHONY: datasheet-runs datasheet-plots datasheet-table

# Run the phase and supply benches at tt, with the supply's mismatch samples
datasheet-runs: build
	@echo "datasheet-runs: phase and supply benches at tt into $(DATASHEET_RUNS)"
	$(SIGNOFF) sim $(DATASHEET_CONFIG) phase supply --corner tt -j 2 --out $(DATASHEET_RUNS)
	@cat $(DATASHEET_RUNS)/spec/table.md

# Draw the curves from the named run folders
datasheet-plots:
	@mkdir -p doc/img
	@[ -n "$(DATASHEET_COMMIT)" ] || { echo "datasheet-plots: name the runs' commit in DATASHEET_COMMIT"; exit 1; }
	python3 tools/datasheet_plots.py --p1db $(DATASHEET_P1DB) --phase $(DATASHEET_PHASE) \
		--two-tone $(DATASHEET_TWO_TONE) --two-tone-transistors $(DATASHEET_TWO_TONE_TRANSISTORS) \
		--commit $(DATASHEET_COMMIT) --out doc/img

# Print the electrical table of a sign-off run
datasheet-table:
	python3 tools/datasheet_table.py $(DATASHEET_TABLE_RUN) --config signoff/picquad.toml
