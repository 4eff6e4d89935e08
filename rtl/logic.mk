# SETTINGS

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/clock_gate.sv rtl/reset_synchroniser.sv rtl/frame_sequencer.sv rtl/sar_register.sv \
             rtl/output_register.sv rtl/gansa_logic.sv
LOGIC_PORTS := clk rst_n comp b8 b7 b6 b5 b4 b3 b2 b1 b0 start stop sample trim_step \
               code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
LOGIC_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY := $(LOGIC_CELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_KIT_SPICE := $(LOGIC_CELLS)/spice/sky130_fd_sc_hd.spice
LOGIC_DONT_USE := -dont_use *lpflow* -dont_use *probe*
LOGIC_IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: logic test-logic test-logic-cosim

logic: $(LOGIC_BUILD)/gansa_logic.vvp $(LOGIC_BUILD)/gansa_logic_gates.spice $(LOGIC_BUILD)/gansa_logic_gates.v

# D_COSIM IMAGE
$(LOGIC_BUILD)/gansa_logic.vvp: $(LOGIC_RTL) rtl/gansa_logic_cosim.sv
	@mkdir -p $(@D)
	iverilog $(LOGIC_IVERILOG_FLAGS) -s gansa_logic_cosim -o $@ $^

# GATES ON SKY130_FD_SC_HD
LOGIC_SYNTH = read_liberty -lib $(LOGIC_LIBERTY); \
  read_slang --top gansa_logic $(LOGIC_RTL); \
  synth -top gansa_logic -flatten; \
  dfflibmap -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
  abc -liberty $(LOGIC_LIBERTY) $(LOGIC_DONT_USE); \
  opt_clean -purge; \
  hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
  opt_clean -purge; \
  check -assert; \
  tee -q -o $(LOGIC_BUILD)/gansa_logic_gates.stat stat -liberty $(LOGIC_LIBERTY); \
  write_json $(LOGIC_BUILD)/gansa_logic_gates.json; \
  write_verilog -noattr -noexpr -nohex -nodec $(LOGIC_BUILD)/gansa_logic_gates.v

# The OpenROAD flow hardens the Verilog copy, so it places the gates that the benches simulate.
$(LOGIC_BUILD)/gansa_logic_gates.json $(LOGIC_BUILD)/gansa_logic_gates.v &: $(LOGIC_RTL)
	@mkdir -p $(@D)
	yosys -q -l $(LOGIC_BUILD)/yosys.log -p '$(LOGIC_SYNTH)'

$(LOGIC_BUILD)/gansa_logic_gates.spice: $(LOGIC_BUILD)/gansa_logic_gates.json tools/gates_spice.py
	python3 tools/gates_spice.py $< $(LOGIC_KIT_SPICE) $@ --ports "$(LOGIC_PORTS)"

# ROUTED LOGIC
# The flow's final netlist with its clock gates and port buffers, each net loaded with its
# routed wire capacitance, for the window bench. The flow bench reruns the same flow.
LOGIC_FLOW_RESULTS := build/flow/results/sky130hd/gansa_logic/base
LOGIC_FLOW_SOURCES := flow/harden.py flow/config.mk flow/gansa_logic.sdc $(wildcard flow/*.tcl)

.PHONY: logic-routed

logic-routed: $(LOGIC_BUILD)/gansa_logic_routed.spice

# harden.py makes the logic first, so it waits for all of it, not to race a parallel make.
$(LOGIC_FLOW_RESULTS)/6_final.v $(LOGIC_FLOW_RESULTS)/6_final.spef &: $(LOGIC_BUILD)/gansa_logic_gates.v \
  $(LOGIC_BUILD)/gansa_logic_gates.spice $(LOGIC_BUILD)/gansa_logic.vvp $(LOGIC_FLOW_SOURCES)
	python3 flow/harden.py

$(LOGIC_BUILD)/gansa_logic_routed.json: $(LOGIC_FLOW_RESULTS)/6_final.v
	yosys -q -p 'read_liberty -lib $(LOGIC_LIBERTY); read_verilog $<; hierarchy -top gansa_logic; write_json $@'

$(LOGIC_BUILD)/gansa_logic_routed.spice: $(LOGIC_BUILD)/gansa_logic_routed.json $(LOGIC_FLOW_RESULTS)/6_final.spef tools/gates_spice.py
	python3 tools/gates_spice.py $< $(LOGIC_KIT_SPICE) $@ --name gansa_logic_routed \
	  --spef $(LOGIC_FLOW_RESULTS)/6_final.spef --ports "$(LOGIC_PORTS)"

# RESET AND CONVERSION TEST IN ICARUS
$(LOGIC_BUILD)/gansa_logic_tb.vvp: $(LOGIC_RTL) tests/logic/gansa_logic_tb.sv
	@mkdir -p $(@D)
	iverilog $(LOGIC_IVERILOG_FLAGS) -s gansa_logic_tb -o $@ $^

test-logic: $(LOGIC_BUILD)/gansa_logic_tb.vvp
	vvp -n $<

# MODEL BENCH IN ICARUS
LOGIC_MODEL := model/gansa_frontend.sv model/gansa_model.sv
LOGIC_MODEL_PARAMS := tests/cases/model_ideal.params

.PHONY: test-logic-model

$(LOGIC_BUILD)/gansa_model_tb.vvp: $(LOGIC_RTL) $(LOGIC_MODEL) tests/logic/gansa_model_tb.sv
	@mkdir -p $(@D)
	iverilog $(LOGIC_IVERILOG_FLAGS) -s gansa_model_tb -o $@ $^

test-logic-model: $(LOGIC_BUILD)/gansa_model_tb.vvp $(LOGIC_MODEL_PARAMS)
	vvp -n $< +params=$(LOGIC_MODEL_PARAMS)

# D_COSIM TEST IN NGSPICE
# signoff puts the project root in place of $ROOT. Outside it we write copies
# of the cell and the deck with the root filled in.
LOGIC_COSIM := $(LOGIC_BUILD)/cosim

test-logic-cosim: $(LOGIC_BUILD)/gansa_logic.vvp cells/gansa_logic.spice tests/cases/logic_cosim.sp
	@mkdir -p $(LOGIC_COSIM)
	sed 's|$$ROOT|$(CURDIR)|g' cells/gansa_logic.spice > $(LOGIC_COSIM)/gansa_logic.spice
	sed -e 's|$$ROOT/cells/gansa_logic.spice|$(CURDIR)/$(LOGIC_COSIM)/gansa_logic.spice|' \
	    -e 's|$$ROOT|$(CURDIR)|g' tests/cases/logic_cosim.sp > $(LOGIC_COSIM)/logic_cosim.sp
	cd $(LOGIC_COSIM) && ngspice -b logic_cosim.sp > logic_cosim.log 2>&1 || { cat logic_cosim.log; exit 1; }
	grep -E '^(code_|first_valid_delay_ns|codes_wrong)' $(LOGIC_COSIM)/logic_cosim.log
	grep -q '^codes_wrong = 0$$' $(LOGIC_COSIM)/logic_cosim.log
