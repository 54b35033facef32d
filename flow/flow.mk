# Sequencer flow

# Run the stock OpenROAD flow on the sequencer
# The run lands in build/flow and its log in build/runs/flow.log.
.PHONY: flow
flow: SHELL := bash
flow: .SHELLFLAGS := -o pipefail -c
flow: | build/runs
	SIGNOFF_DIR=build/flow bash flow/run.sh 2>&1 | tee build/runs/flow.log
