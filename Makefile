PYTHON ?= python3
VIEWS := build/views
CELLS := focv_bias focv_sample_hold
BENCHES := tb_sample
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all views netlists gds test signoff clean commit-views

all: netlists gds

include mk/tables.mk

views: $(VIEWS)/sizes.json

$(VIEWS)/sizes.json: $(TABLE_FILES) $(wildcard novum/*.py) pv/asi.toml xschem/xschemrc
	@mkdir -p $(VIEWS)
	$(PYTHON) -m novum views --out $(VIEWS) > $(VIEWS)/views.log 2>&1 || { cat $(VIEWS)/views.log; exit 1; }

netlists: $(patsubst %,build/netlist/%.spice,$(CELLS) $(BENCHES))

build/netlist/%.spice: $(VIEWS)/sizes.json
	$(PYTHON) -m novum.schematic --output build/netlist $(VIEWS)/xschem/$*.sch

gds: $(patsubst %,build/gds/%.gds,$(CELLS))

build/gds/%.gds: $(VIEWS)/sizes.json magic/novum.tcl
	@mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $(VIEWS)/magic/$*.tcl < /dev/null > build/gds/$*.log 2>&1 \
		|| { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@ || { tail -20 build/gds/$*.log; echo "no GDS for $*"; exit 1; }

test:
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/focv_asi.toml

clean:
	rm -rf build

commit-views: $(VIEWS)/sizes.json
	cp $(VIEWS)/xschem/*.sch $(VIEWS)/xschem/*.sym xschem/
	cp $(VIEWS)/magic/*.tcl magic/
