# Datasheet and its plots, from the last signoff run of the channel and the make wake-counts runs
DATASHEET_RUN ?= build/signoff/piewake
DATASHEET_WAKE_COUNTS ?= $(wildcard build/wake_counts_*)

datasheet:
	python3 doc/datasheet.py $(DATASHEET_RUN) $(addprefix --wake-counts ,$(DATASHEET_WAKE_COUNTS))
