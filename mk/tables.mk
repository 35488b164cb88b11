PYTHON ?= python3
TABLE_DIR := build/tables
LIMITS ?= signoff/focv_asi.limits.toml
TABLE_LIMITS := $(LIMITS)
TABLE_DEVICES := $(shell $(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) devices)
TABLE_CORNERS := $(shell $(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) corners)
TABLE_FILES := $(foreach device,$(TABLE_DEVICES),$(foreach corner,$(TABLE_CORNERS),$(TABLE_DIR)/$(device)_$(corner).npz))

.PHONY: tables spot-check

tables: $(TABLE_FILES)
	@test -n "$(TABLE_CORNERS)" || { echo "no corners read from $(TABLE_LIMITS)"; exit 1; }

# one ngspice process per table, so make -j runs them side by side
$(TABLE_DIR)/%.npz: novum/tables.py novum/lookup.py novum/spice.py novum/kits/sky130.py $(TABLE_LIMITS)
	@mkdir -p $(@D)
	@$(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) --out $(@D) build $* > $(@D)/$*.log 2>&1 \
		|| { cat $(@D)/$*.log; exit 1; }
	@cat $(@D)/$*.log

spot-check: $(TABLE_FILES)
	@$(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) --out $(TABLE_DIR) spot-check > $(TABLE_DIR)/spot_check.log 2>&1; \
		status=$$?; cat $(TABLE_DIR)/spot_check.log; exit $$status
