# Self-test logic flow

.PHONY: flow

# Take the logic through the OpenROAD flow into build/flow
flow: rtl/selftest.sv flow/config.mk flow/constraint.sdc flow/run.sh flow/figures.py
	bash flow/run.sh
