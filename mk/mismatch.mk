MISMATCH_DEVICES := $(shell $(PYTHON) -m novum.mismatch --limits $(TABLE_LIMITS) devices)
MISMATCH_FILE := $(TABLE_DIR)/mismatch.json
MISMATCH_PARTS := $(foreach device,$(MISMATCH_DEVICES),$(TABLE_DIR)/mismatch/$(device).json)

.PHONY: mismatch

mismatch: $(MISMATCH_FILE)

# one ngspice process per device, so make -j runs them side by side
$(TABLE_DIR)/mismatch/%.json: novum/mismatch.py novum/spice.py novum/kits/sky130.py $(TABLE_LIMITS)
	@mkdir -p $(@D)
	@$(PYTHON) -m novum.mismatch --limits $(TABLE_LIMITS) --out $(TABLE_DIR) device $* > $(@D)/$*.log 2>&1 \
		|| { cat $(@D)/$*.log; exit 1; }
	@cat $(@D)/$*.log

$(MISMATCH_FILE): $(MISMATCH_PARTS)
	@test -n "$(MISMATCH_DEVICES)" || { echo "no devices from python3 -m novum.mismatch"; exit 1; }
	$(PYTHON) -m novum.mismatch --limits $(TABLE_LIMITS) --out $(TABLE_DIR) combine
