PYTHON ?= python3
VIEWS := build/views
CELLS := focv_bias focv_sample_hold
BENCHES := tb_sample

.PHONY: all views netlists gds test signoff clean commit-views

all: netlists gds spot-check

include mk/tables.mk
include mk/layout.mk

views: $(VIEWS)/sizes.json

$(VIEWS)/sizes.json: $(TABLE_FILES) $(wildcard novum/*.py) pv/asi.toml xschem/xschemrc
	@mkdir -p $(VIEWS)
	$(PYTHON) -m novum views --out $(VIEWS) > $(VIEWS)/views.log 2>&1 || { cat $(VIEWS)/views.log; exit 1; }

netlists: $(patsubst %,build/netlist/%.spice,$(CELLS) $(BENCHES))

build/netlist/%.spice: $(VIEWS)/sizes.json
	$(PYTHON) -m novum.schematic --output build/netlist $(VIEWS)/xschem/$*.sch

gds: $(patsubst %,build/gds/%.gds,$(CELLS))

test:
	@$(PYTHON) -m pytest --version > /dev/null 2>&1 || $(PYTHON) -m pip install --quiet -e ".[test]"
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/focv_asi.toml

clean:
	rm -rf build

commit-views: $(VIEWS)/sizes.json
	cp $(VIEWS)/xschem/*.sch $(VIEWS)/xschem/*.sym xschem/
	cp $(VIEWS)/magic/*.tcl magic/
