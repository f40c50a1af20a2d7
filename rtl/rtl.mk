# Wake sequencer build and testbench

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/wake_sequencer.sv

# Compiled model that d_cosim loads through ivlng
rtl-build: $(RTL_BUILD)/wake_sequencer.vvp

$(RTL_BUILD)/wake_sequencer.vvp: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $@ $(RTL_SOURCES)

seq-bench:
	bash tb/seq_bench.sh
