IVERILOG    ?= iverilog
VVP_RUNTIME ?= vvp
YOSYS       ?= yosys
NGSPICE     ?= ngspice

RTL_SOURCES := $(sort $(wildcard rtl/*.sv))
RTL_BENCHES := telsil_tdc_value telsil_pi_filter telsil_dll_ctrl telsil_code_gen telsil_loop \
               telsil_calibrate telsil_gain telsil_regs telsil_band_search telsil_ctrl telsil_ctrl_reset
RTL_BUILD   := build/rtl
RTL_MODEL   := tests/rtl/telsil_loop_model.sv
COSIM_TOP   := benches/cosim/telsil_loop_cosim.sv
CTRL_COSIM_TOP := benches/cosim/telsil_ctrl_cosim.sv

# Output and parameters of cosim-vvp, e.g.
# make cosim-vvp VVP=build/loop/telsil.vvp PARAMS="-Ptelsil_loop_cosim.PRESET_FINE=70"
VVP    ?= $(RTL_BUILD)/telsil_loop_cosim.vvp
PARAMS ?=

DEMO_PARAMS := -Ptelsil_loop_cosim.MODE=3 -Ptelsil_loop_cosim.KI_SHIFT=5

.PHONY: rtl-test rtl-synth cosim-vvp cosim-demo rtl-clean rtl-test-ctrl-cosim logic-bench \
        $(addprefix rtl-test-,$(RTL_BENCHES))

rtl-test: $(addprefix rtl-test-,$(RTL_BENCHES)) rtl-test-ctrl-cosim

# A bench passes only when vvp exits cleanly and its last count shows no failure.
$(addprefix rtl-test-,$(RTL_BENCHES)): rtl-test-%: $(RTL_SOURCES) tests/rtl/%_tb.sv tests/rtl/check.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I tests/rtl -s $*_tb -o $(RTL_BUILD)/$*_tb.vvp tests/rtl/$*_tb.sv $(RTL_SOURCES) $(RTL_MODEL)
	@$(VVP_RUNTIME) -n $(RTL_BUILD)/$*_tb.vvp > $(RTL_BUILD)/$*_tb.log; status=$$?; \
	  cat $(RTL_BUILD)/$*_tb.log; \
	  test $$status -eq 0 && grep -q '^[0-9]* passed, 0 failed, [0-9]* listed misses$$' $(RTL_BUILD)/$*_tb.log

rtl-test-ctrl-cosim: $(RTL_SOURCES) $(CTRL_COSIM_TOP) tests/rtl/telsil_ctrl_cosim_tb.sv tests/rtl/check.svh
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -I tests/rtl -s telsil_ctrl_cosim_tb -o $(RTL_BUILD)/telsil_ctrl_cosim_tb.vvp \
	  tests/rtl/telsil_ctrl_cosim_tb.sv $(CTRL_COSIM_TOP) $(RTL_SOURCES)
	@$(VVP_RUNTIME) -n $(RTL_BUILD)/telsil_ctrl_cosim_tb.vvp > $(RTL_BUILD)/telsil_ctrl_cosim_tb.log; status=$$?; \
	  cat $(RTL_BUILD)/telsil_ctrl_cosim_tb.log; \
	  test $$status -eq 0 && grep -q '^[0-9]* passed, 0 failed, [0-9]* listed misses$$' $(RTL_BUILD)/telsil_ctrl_cosim_tb.log

rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log \
	  -p "read_slang $(RTL_SOURCES); synth -top telsil_ctrl; \
	      select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_*; stat"

# The wrapper goes first so the RTL takes its timescale.
cosim-vvp: $(RTL_SOURCES) $(COSIM_TOP)
	@mkdir -p $(dir $(VVP))
	$(IVERILOG) -g2012 $(PARAMS) -s telsil_loop_cosim -o $(VVP) $(COSIM_TOP) $(RTL_SOURCES)

cosim-demo: $(RTL_SOURCES) $(COSIM_TOP) benches/cosim/demo.sp
	$(MAKE) --no-print-directory cosim-vvp VVP=$(RTL_BUILD)/telsil_loop_demo.vvp PARAMS="$(DEMO_PARAMS)"
	$(NGSPICE) -b benches/cosim/demo.sp

rtl-clean:
	rm -rf $(RTL_BUILD)

BUILD_TARGETS += rtl-synth
TEST_TARGETS += rtl-test

# The logic bench outside sign-off, with its files in build/logic.
logic-bench: $(RTL_SOURCES) $(RTL_MODEL) tests/rtl/telsil_logic_tb.sv tests/rtl/telsil_ctrl_reset_tb.sv
	$(PYTHON) benches/logic.py
