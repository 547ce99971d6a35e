# Sequencer builds: co-simulation image, gate netlist and logic testbench
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys
PDK_ROOT ?= /opt/pdk

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
SEQUENCER_RTL := rtl/sequencer.sv
CELL_MODELS := $(BUILD)/rtl/sg13g2_lgcp_1.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: rtl sequencer-tb sequencer-gates-tb

rtl: $(BUILD)/rtl/sequencer.vvp $(BUILD)/synth/sequencer.v $(BUILD)/synth/sequencer.spice

# Take the clock-gate model alone from the kit
# Icarus prints a warning for every ifnone path of the other cells, so only
# the one cell that the RTL instantiates is compiled.
$(BUILD)/rtl/sg13g2_lgcp_1.v: $(STDCELL)/verilog/sg13g2_stdcell.v
	@mkdir -p $(@D)
	{ echo '`timescale 1ns/10ps'; sed -n '/^module sg13g2_lgcp_1 /,/^endmodule/p' $<; } > $@
	@grep -q '^endmodule' $@ || { echo "no sg13g2_lgcp_1 in $<"; exit 1; }

# Build the image that d_cosim loads
# ngspice's ivlng shim takes the one top module's ports as the pins, so the
# wrapper with one input and one output vector is named as the root.
$(BUILD)/rtl/sequencer.vvp: rtl/sequencer_cosim.sv $(SEQUENCER_RTL) $(CELL_MODELS)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

# Synthesise onto the standard cells
$(BUILD)/synth/sequencer.v $(BUILD)/synth/sequencer.json &: $(SEQUENCER_RTL) $(STDCELL_LIB)
	@mkdir -p $(BUILD)/synth
	TMPDIR=/tmp $(YOSYS) -q -l $(BUILD)/synth/sequencer.log -p " \
		read_liberty -lib $(STDCELL_LIB); \
		read_slang $(SEQUENCER_RTL); \
		hierarchy -check -top sequencer; \
		synth -top sequencer -flatten; \
		dfflibmap -liberty $(STDCELL_LIB); \
		opt; \
		abc -liberty $(STDCELL_LIB); \
		opt_clean; \
		hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; \
		tee -o $(BUILD)/synth/sequencer.stat stat -liberty $(STDCELL_LIB); \
		write_verilog -noattr $(BUILD)/synth/sequencer.v; \
		write_json $(BUILD)/synth/sequencer.json"
	@grep -E "cells$$|Chip area" $(BUILD)/synth/sequencer.stat

# Write the gate netlist as a SPICE subcircuit
$(BUILD)/synth/sequencer.spice: $(BUILD)/synth/sequencer.json rtl/gate_netlist.py $(STDCELL_SPICE)
	$(PYTHON) rtl/gate_netlist.py $< $(STDCELL_SPICE) $@

# Run the logic testbench
sequencer-tb: $(SEQUENCER_RTL) tb/sequencer_tb.sv $(CELL_MODELS)
	@mkdir -p $(BUILD)/tb
	$(IVERILOG) -g2012 -s sequencer_tb -o $(BUILD)/tb/sequencer_tb.vvp tb/sequencer_tb.sv $(SEQUENCER_RTL) $(CELL_MODELS)
	$(VVP) -n $(BUILD)/tb/sequencer_tb.vvp | tee $(BUILD)/tb/sequencer_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tb/sequencer_tb.log

# Run the same testbench on the gate netlist
# The kit's full cell library is needed here; Icarus's warnings about its
# ifnone paths go to the compile log.
sequencer-gates-tb: $(BUILD)/synth/sequencer.v tb/sequencer_tb.sv
	@mkdir -p $(BUILD)/tb
	$(IVERILOG) -g2012 -s sequencer_tb -o $(BUILD)/tb/sequencer_gates_tb.vvp tb/sequencer_tb.sv $< \
		$(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v 2>$(BUILD)/tb/sequencer_gates_tb.compile.log
	$(VVP) -n $(BUILD)/tb/sequencer_gates_tb.vvp | tee $(BUILD)/tb/sequencer_gates_tb.log
	@grep -q '^[0-9]* passed, 0 failed$$' $(BUILD)/tb/sequencer_gates_tb.log
