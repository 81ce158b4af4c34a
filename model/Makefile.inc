ROOT ?= .
PYTHON ?= python3
CORNER ?= tt

MODEL_ARGS = --corner $(CORNER) --vdd "$(VDD)" --temp "$(TEMP)"

.PHONY: model sndr inl

# THE MODEL FITTED FROM BLOCK RUNS AT ONE CORNER
# on the extracted array, which make core leaves in build/extracted
model: core
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record none --sources

# LONG RECORDS, each on a fit of its own
sndr: core
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record sndr --plot doc/spectrum.png

inl: core
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record inl --plot doc/inl.png
