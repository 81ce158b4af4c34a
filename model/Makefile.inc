ROOT ?= .
PYTHON ?= python3
CORNER ?= tt

MODEL_ARGS = --corner $(CORNER) --vdd "$(VDD)" --temp "$(TEMP)"

.PHONY: model sndr inl

# THE MODEL FITTED FROM BLOCK RUNS AT ONE CORNER
model:
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record none --sources

# LONG RECORDS, each on a fit of its own
sndr:
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record sndr --plot doc/spectrum.png

inl:
	cd $(ROOT) && $(PYTHON) -m camber.model_bench $(MODEL_ARGS) --record inl --plot doc/inl.png
