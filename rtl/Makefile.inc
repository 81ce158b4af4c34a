ROOT ?= .

CTRL_RTL := $(ROOT)/rtl/sar_ctrl.sv
CTRL_COSIM := $(ROOT)/build/cosim/sar_ctrl.vvp
CTRL_TB := $(ROOT)/build/ctrl/tb_sar_ctrl.vvp

.PHONY: ctrl-cosim ctrl-test ctrl-synth

# CO-SIMULATION IMAGE
# d_cosim loads libvvp and ivlng.vpi from the ngspice install, so only the vvp file is built here
ctrl-cosim: $(CTRL_COSIM)

$(CTRL_COSIM): $(ROOT)/rtl/sar_ctrl_cosim.sv $(CTRL_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s sar_ctrl_cosim -o $@ $^

# TESTBENCH
$(CTRL_TB): $(ROOT)/tests/ctrl/tb_sar_ctrl.sv $(CTRL_RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -s tb_sar_ctrl -o $@ $^

ctrl-test: $(CTRL_TB) $(CTRL_COSIM) ctrl-synth
	vvp -n $(CTRL_TB)

# SYNTHESIS CHECK: no latch, no unknown construct
ctrl-synth:
	yosys -q -p 'read_slang $(CTRL_RTL); synth -top sar_ctrl; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$sr t:$$_SR_*; check -assert'
