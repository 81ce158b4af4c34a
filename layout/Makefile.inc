# CORE LAYOUT
CORE_GDS := build/layout/cdac.gds

.PHONY: core core-plot

# the GDS, then Magic DRC, Magic extraction and netgen LVS through the sign-off tool
core: $(CORE_GDS)
	$(PYTHON) -m camber.tools signoff magic netgen klayout --kit magic netgen
	signoff extract signoff/cdac.toml cdac
	signoff run signoff/cdac.toml --only drc,lvs,pex

$(CORE_GDS): layout/cdac.py
	$(PYTHON) layout/cdac.py --out $@

# the datasheet's layout plot
core-plot: $(CORE_GDS)
	klayout -zz -r layout/plot.py -rd gds=$(CORE_GDS) -rd png=doc/cdac_layout.png
