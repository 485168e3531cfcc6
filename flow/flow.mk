# FLOW
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sequencer/base

.PHONY: flow

# Icarus prints a "sorry" for each ifnone edge path in the cell models and then ignores the specify
# blocks, so its messages go to a log that is shown only when compiling fails.
flow:
	flow/run.sh
	$(IVERILOG) -g2012 -o build/flow/sequencer_gates.vvp rtl/sequencer_tb.sv $(FLOW_RESULTS)/6_final.v \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v 2>build/flow/gate_compile.log \
	  || { cat build/flow/gate_compile.log; exit 1; }
	vvp -n build/flow/sequencer_gates.vvp >build/flow/gate_level.log
