# Sequencer bench and reset test

# Run both in build/tb
# signoff runs the same script as the command bench sequencer, in its own folder.
.PHONY: sequencer-bench
sequencer-bench:
	bash tb/run.sh
