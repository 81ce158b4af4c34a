ROOT ?= .

FLOW_CONFIG := $(abspath $(ROOT)/flow/config.mk)
FLOW_WORK ?= $(abspath $(ROOT)/build/flow)
FLOW_RESULTS = $(FLOW_WORK)/results/sky130hd/sar_ctrl/base
NUM_CORES ?= $(shell nproc)
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The flow's steps also write into the folder they run in, and must not see this make's variables
ORFS = cd $(FLOW_WORK) && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL $(MAKE) --no-print-directory \
	-f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(FLOW_CONFIG) WORK_HOME=$(FLOW_WORK) NUM_CORES=$(NUM_CORES)

.PHONY: logic logic-plot

# CONTROLLER: STOCK FLOW ON SKY130HD, THEN TIMING, POWER AND DRC
# The flow's lvs target is left out: KLayout stops reading the platform's CDL,
# taking the '/' before the cell name in macro_sparecell's calls for a seventh pin of conb_1.
logic:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -n "$(FLOW_HOME)" || { echo "error: FLOW_HOME is not set"; exit 1; }
	rm -rf $(addprefix $(FLOW_WORK)/,logs objects reports results 7_drc.log)
	mkdir -p $(FLOW_WORK)
	$(ORFS) finish
	$(ORFS) run RUN_SCRIPT=$(abspath $(ROOT)/flow/report.tcl) RUN_LOG_NAME_STEM=7_report
	DRC_GDS=$(FLOW_RESULTS)/6_final.gds magic -dnull -noconsole -rcfile $(MAGIC_RC) \
		$(abspath $(ROOT)/flow/drc.tcl) > $(FLOW_WORK)/7_drc.log 2>&1 || { tail -5 $(FLOW_WORK)/7_drc.log; exit 1; }
	@grep -E '^drc_errors = |\): [0-9]+$$' $(FLOW_WORK)/7_drc.log

# the datasheet's plot of the routed controller, from the last make logic
logic-plot:
	klayout -zz -r $(ROOT)/layout/plot.py -rd gds=$(FLOW_RESULTS)/6_final.gds -rd png=$(ROOT)/doc/controller_layout.png -rd size=640x640
