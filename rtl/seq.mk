SEQ_KIT   := /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_BUILD := build/rtl
SEQ_CELLS := $(SEQ_KIT)/verilog/sg13g2_stdcell.v $(SEQ_KIT)/verilog/sg13g2_udp.v

# a bench passes when both counts are zero
SEQ_PASS = grep -qx 'failures = 0' $(1) && grep -qx 'unknowns = 0' $(1)

.PHONY: seq-netlist seq-test seq-gatesim

seq-netlist: cells/indmux_seq.spice

$(SEQ_BUILD)/indmux_seq.v: rtl/indmux_seq.sv rtl/synth.ys
	mkdir -p $(SEQ_BUILD)
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log rtl/synth.ys

cells/indmux_seq.spice: $(SEQ_BUILD)/indmux_seq.v tools/verilog_to_spice.py
	python3 tools/verilog_to_spice.py $(SEQ_BUILD)/indmux_seq.v -o $@

seq-test: rtl/indmux_seq.sv rtl/indmux_seq_tb.sv
	mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -o $(SEQ_BUILD)/seq_rtl.vvp rtl/indmux_seq_tb.sv rtl/indmux_seq.sv
	vvp -n $(SEQ_BUILD)/seq_rtl.vvp | tee $(SEQ_BUILD)/seq_rtl.log
	$(call SEQ_PASS,$(SEQ_BUILD)/seq_rtl.log)

# the kit models draw harmless "sorry" notes from Icarus, kept in the compile log
seq-gatesim: $(SEQ_BUILD)/indmux_seq.v rtl/indmux_seq_tb.sv
	iverilog -g2012 -DGATES -o $(SEQ_BUILD)/seq_gates.vvp rtl/indmux_seq_tb.sv \
	  $(SEQ_BUILD)/indmux_seq.v $(SEQ_CELLS) 2> $(SEQ_BUILD)/seq_gates_compile.log \
	  || { cat $(SEQ_BUILD)/seq_gates_compile.log; false; }
	vvp -n $(SEQ_BUILD)/seq_gates.vvp | tee $(SEQ_BUILD)/seq_gates.log
	$(call SEQ_PASS,$(SEQ_BUILD)/seq_gates.log)
