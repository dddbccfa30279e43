# Picquad

SIGNOFF ?= signoff
CONFIG := signoff/picquad.toml
CONFIGS := signoff/picquad.toml signoff/gilbert_core.toml signoff/gilbert_core_rc.toml
BENCHES := gain gain_lo p1db sign skew selftest noise headroom bias_loop testcopy_loop logic model flow

.PHONY: all typical build test pytest signoff pending blocks crossings clean

all: typical

include mk/rtl.mk
include mk/gmid.mk
include mk/layout.mk
include mk/flow.mk
include mk/datasheet.mk

# Build everything that the benches read
build: rtl gmid gds

# Run the whole circuit at the typical corner
typical: build
	@echo "typical: every bench of the whole circuit at tt"
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/typical
	@echo "typical: results"
	@cat build/typical/spec/table.md

# Build from source, test, sign off, and list what is still open
test: build pytest signoff

pytest:
	python3 -m pytest -v tests

# Sign off every configuration, then report the wall time and the CPU time
# /usr/bin/time gives each signoff run's process CPU, and bench_times.py the
# CPU of each bench's runs from their logs.
signoff:
	@start=$$(date +%s); status=0; mkdir -p build/cpu; \
	for config in $(CONFIGS); do \
		/usr/bin/time -f "%U %S" -o build/cpu/$$(basename $$config .toml).txt \
			$(SIGNOFF) run $$config || status=$$?; \
	done; \
	wall=$$(( $$(date +%s) - start )); \
	echo "signoff: wall time $$wall s"; \
	python3 tools/bench_times.py --wall $$wall --process-dir build/cpu \
		$(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

# Run the comparator's block benches at every corner, outside CI
blocks:
	$(SIGNOFF) sim bench/blocks/blocks.toml comparator comparator_offset comparator_resolve --out build/blocks
	@cat build/blocks/spec/table.md

# Run the gain, the skew, GSEL driven by a logic cell, the replica loop and,
# with the core's wiring resistance, the quad standing current at every
# crossing of process, supply, temperature and passives, outside CI; a
# missed row in the first run still lets the second run
CROSSINGS := --corner tt_low,tt_high,ss_low,ss_high,ff_low,ff_high --at vdd=1.62,1.8,1.98 --at temp=-40,27,85
crossings: build
	@status=0; \
	$(SIGNOFF) sim bench/crossings/crossings.toml gain_op skew_op gsel_drive bias_loop $(CROSSINGS) --out build/crossings || status=1; \
	$(SIGNOFF) sim bench/crossings/crossings_rc.toml headroom $(CROSSINGS) --out build/crossings_rc || status=1; \
	exit $$status

pending:
	@echo "pending: open items in signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
