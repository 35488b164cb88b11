# xschem netlists of every schematic in xschem/, each with its log beside it

PYTHON ?= python3
NETLIST_DIR := build/netlist
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(SCHEMATICS:xschem/%.sch=$(NETLIST_DIR)/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# a cell's netlist holds the cells below it, so every schematic and symbol is a prerequisite
$(NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc novum/schematic.py
	$(PYTHON) -m novum.schematic --output $(NETLIST_DIR) $<
