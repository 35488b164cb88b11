PYTHON ?= python3
TABLE_DIR := build/tables
LIMITS ?= signoff/focv_asi.limits.toml
TABLE_LIMITS := $(LIMITS)
TABLE_STEMS := $(shell $(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) stems)
TABLE_FILES := $(TABLE_STEMS:%=$(TABLE_DIR)/%.npz)
TABLE_SIZING_FILES := $(patsubst %,$(TABLE_DIR)/%.npz,$(shell $(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) sizing))
TABLE_PLOT := $(TABLE_DIR)/gmid_tt.png
BENCHMARK_DIR := build/benchmark/tables
BENCHMARK_JOBS ?= 2

.PHONY: tables spot-check benchmark

tables: $(TABLE_FILES) $(TABLE_PLOT)
	@test -n "$(TABLE_STEMS)" || { echo "no tables named by $(TABLE_LIMITS)"; exit 1; }

# one ngspice process per table, so make -j runs them side by side
$(TABLE_DIR)/%.npz: novum/tables.py novum/lookup.py novum/spice.py novum/kits/sky130.py
	@mkdir -p $(@D)
	@$(PYTHON) -m novum.tables --out $(@D) build $* > $(@D)/$*.log 2>&1 \
		|| { cat $(@D)/$*.log; exit 1; }
	@cat $(@D)/$*.log

$(TABLE_PLOT): $(TABLE_SIZING_FILES)
	@$(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) --out $(@D) plot --output $@

spot-check: $(TABLE_SIZING_FILES)
	@$(PYTHON) -m novum.tables --limits $(TABLE_LIMITS) --out $(TABLE_DIR) spot-check > $(TABLE_DIR)/spot_check.log 2>&1; \
		status=$$?; cat $(TABLE_DIR)/spot_check.log; exit $$status

# the whole table build from an empty folder, timed
benchmark:
	@rm -rf $(BENCHMARK_DIR)
	@mkdir -p $(BENCHMARK_DIR)
	@start=$$(date +%s.%N); \
	$(MAKE) --no-print-directory -f mk/tables.mk -j$(BENCHMARK_JOBS) TABLE_DIR=$(BENCHMARK_DIR) \
		LIMITS=$(TABLE_LIMITS) tables > $(BENCHMARK_DIR)/make.log 2>&1 || { cat $(BENCHMARK_DIR)/make.log; exit 1; }; \
	end=$$(date +%s.%N); \
	commit=$$(git rev-parse --short HEAD) || exit 1; \
	git diff --quiet HEAD || commit="$$commit with changes"; \
	$(PYTHON) -m novum.tables benchmark --wall $$start $$end --jobs $(BENCHMARK_JOBS) --commit "$$commit" \
		$(TABLE_STEMS:%=$(BENCHMARK_DIR)/%.log) > $(BENCHMARK_DIR)/benchmark.txt || exit 1; \
	cat $(BENCHMARK_DIR)/benchmark.txt
