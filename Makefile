ROOT := $(CURDIR)
PYTHON ?= python3
CORNER ?= tt
# the corner's own supply and temperature unless VDD or TEMP is given
VDD ?=
TEMP ?=

.PHONY: all cosim tables size cdac sim test unit review crossings datasheet clean

all: cosim

include rtl/Makefile.inc
include layout/Makefile.inc
include model/Makefile.inc
include tests/logic/Makefile.inc
include flow/Makefile.inc

cosim: ctrl-cosim

# DEVICE TABLES AND SIZES
# tables at tt, at ss_cold where the switches' and the comparator's budgets bind, and at fs_hot where the preamplifier's headroom binds
tables:
	$(PYTHON) -m camber.tables --corner tt
	$(PYTHON) -m camber.tables --corner ss_cold
	$(PYTHON) -m camber.tables --corner fs_hot

size:
	$(PYTHON) -m camber.size

cdac:
	$(PYTHON) -m camber.cdac_netlist

# WHOLE CONVERTER
sim: cosim core
	$(PYTHON) -m camber.sim --corner $(CORNER) --vdd "$(VDD)" --temp "$(TEMP)"

# CHECKS
unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the drawn core's GDS is built here; signoff extracts it for every bench
test: cosim unit ctrl-test $(CORE_GDS)
	@status=0; signoff run signoff/cdac.toml || status=$$?; \
	signoff run signoff/camber-sar.toml || status=$$?; \
	echo; echo "== signoff/pending =="; cat signoff/pending; exit $$status

# DESIGN-REVIEW GUARDS, rows of the sign-off configuration; figures in the design review table
review: cosim core
	$(PYTHON) -m camber.review

# DATASHEET from the figures of the last signoff run in build/signoff, which DATASHEET_RUN names
DATASHEET_RUN ?= signoff run in build/signoff of commit $(shell git rev-parse --short HEAD 2>/dev/null)
DATASHEET_OUT ?= doc/datasheet.md
datasheet:
	$(PYTHON) -m camber.datasheet --run "$(DATASHEET_RUN)" --out $(DATASHEET_OUT)

clean:
	rm -rf build spec

# CROSSINGS OF THE SPECIFICATION'S RANGES (outside CI; results in doc/design-notes.md)
crossings: core
	$(PYTHON) -m camber.crossings
