# CALIBRATION LOGIC THROUGH OPENROAD
# The stock ORFS flow for ihp-sg13g2 on rtl/turnip_cal.sv, timed at its slow and fast
# corners, with the run in build/flow
.PHONY: flow
flow:
	bash flow/run.sh
