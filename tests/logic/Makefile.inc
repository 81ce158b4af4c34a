ROOT ?= .
PYTHON ?= python3

.PHONY: logic-test

# COCOTB CASES AND RESET TEST
# the cases need the cocotb package (pip) beside Icarus
logic-test:
	cd $(ROOT) && $(PYTHON) -m camber.logic --check
