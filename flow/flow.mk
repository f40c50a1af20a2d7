# Wake sequencer through the stock OpenROAD flow

.PHONY: flow seq-flow

FLOW_WORK := build/flow

# Figures with the cell count and run time, outside CI
flow:
	bash flow/run.sh
	python3 benches/seq_flow.py --summary $(FLOW_WORK)

# The command bench's target, which prints the three figures alone
seq-flow:
	@bash flow/run.sh
	@python3 benches/seq_flow.py $(FLOW_WORK)
