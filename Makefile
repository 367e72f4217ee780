# ----------------------------------------------------------------------
# Makefile    Characterisation, merge and checks of alder-leak
# ----------------------------------------------------------------------

SHELL    := /bin/bash
JOBS     ?= 2
CORNER   := tt_025C_1v80
TOOL     := target/release/alder-leak
BUILD    := build
NOMINAL  := alder_leak_nominal__$(CORNER)

# Cells characterised; CI runs this fixed sample whole
CELLS    := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dlxtp_1

CELL_LIBS := $(CELLS:%=$(BUILD)/cells/nominal/%.lib)
RECORDS   := $(CELLS:%=$(BUILD)/records/nominal/%.json)
LIBRARY   := $(BUILD)/lib/nominal/$(NOMINAL).lib
SOURCES   := $(shell find src -name '*.rs') Cargo.toml Cargo.lock build.rs

.PHONY: all test unit models direct-runs hand-check signoff bench clean
.DELETE_ON_ERROR:

all: $(LIBRARY)

# ----------------------------------------------------------------------
# Tool
# ----------------------------------------------------------------------

$(TOOL): $(SOURCES)
	cargo build --release --locked -j $(JOBS)
	touch $@

# ----------------------------------------------------------------------
# Characterisation, one ngspice process a cell
# ----------------------------------------------------------------------

$(BUILD)/cells/nominal/%.lib $(BUILD)/records/nominal/%.json &: cells/%.toml headers/$(CORNER).lib decks/leakage_state.sp $(TOOL)
	$(TOOL) characterise --cell $< --header headers/$(CORNER).lib \
	    --library-name $(NOMINAL) --scenario nominal \
	    --output $(BUILD)/cells/nominal/$*.lib --record $(BUILD)/records/nominal/$*.json \
	    --run-dir $(BUILD)/run/nominal/$* > $(BUILD)/cells/nominal/$*.log 2>&1 \
	    || { tail -n 20 $(BUILD)/cells/nominal/$*.log; exit 1; }

$(CELL_LIBS): | $(BUILD)/cells/nominal

$(BUILD)/cells/nominal:
	mkdir -p $@

# ----------------------------------------------------------------------
# Kit comparison decides which cells the library holds
# ----------------------------------------------------------------------

$(BUILD)/check/kit_leakage.passing: $(CELL_LIBS) $(RECORDS) $(TOOL)
	mkdir -p $(BUILD)/check
	$(TOOL) kit-leakage $(RECORDS) --liberty-dir $(BUILD)/cells/nominal \
	    --report reports/kit_leakage.md --passing $@ \
	    --failing $(BUILD)/check/kit_leakage.failing --run-dir $(BUILD)/kit_leakage --jobs $(JOBS)

$(LIBRARY): $(BUILD)/check/kit_leakage.passing
	mkdir -p $(dir $@)
	$(TOOL) merge --name $(NOMINAL) --output $@ \
	    $$(sed 's|^\(.*\)$$|$(BUILD)/cells/nominal/\1.lib|' $<)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

direct-runs: $(LIBRARY)
	$(TOOL) direct-runs $(RECORDS) --liberty-dir $(BUILD)/cells/nominal \
	    --report reports/direct_runs.md --run-dir $(BUILD)/direct --jobs $(JOBS)

hand-check: $(LIBRARY)
	$(TOOL) hand-check --library $(LIBRARY) $(RECORDS)

signoff: $(LIBRARY)
	signoff run signoff/alder_leak.toml

# ----------------------------------------------------------------------
# Test: every test and check, each stage timed
# ----------------------------------------------------------------------

define stage
	@start=$$(date +%s); echo "== stage $(1): started $$(date -u +%H:%M:%S)"; \
	$(MAKE) --no-print-directory $(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s wall, exit $$status"; exit $$status
endef

test:
	$(call stage,build,$(TOOL))
	$(call stage,unit tests,unit)
	$(call stage,models,-j $(JOBS) all)
	$(call stage,direct runs,direct-runs)
	$(call stage,hand check,hand-check)
	$(call stage,signoff,signoff)

unit:
	cargo test --release --locked -j $(JOBS)

# ----------------------------------------------------------------------
# Benchmark: parse of the kit's tt library, never part of test
# ----------------------------------------------------------------------

bench: $(TOOL)
	bash bench/parse_speed_test.sh
	bash bench/parse_speed.sh $(TOOL) \
	    $${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(CORNER).lib

clean:
	rm -rf $(BUILD)
