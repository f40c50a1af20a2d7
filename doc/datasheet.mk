# Datasheet and its plots, from the last signoff run of the channel
DATASHEET_RUN ?= build/signoff/piewake

datasheet:
	python3 doc/datasheet.py $(DATASHEET_RUN)
