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

# Edit operations on the kit's tt library and on the merged library, written under build/ only
KIT_TT    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
EDIT      := $(BUILD)/edit
PASSING   := $(BUILD)/check/kit_leakage.passing
COMPARE   := tests/cases/opensta_compare
KIT_SCALED     := $(EDIT)/kit_tt_ps_ff_pw.lib
NOMINAL_SCALED := $(EDIT)/$(NOMINAL)_ps_ff_pw.lib
REPLACED  := $(EDIT)/kit_tt_leakage_from_1nW.lib $(EDIT)/kit_tt_leakage_from_1pW.lib \
             $(EDIT)/kit_tt_leakage_from_1uW.lib

.PHONY: all test unit models direct-runs hand-check opensta-states opensta-compare signoff bench \
        clean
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

# ----------------------------------------------------------------------
# Edit operations
# ----------------------------------------------------------------------

$(KIT_SCALED): $(TOOL)
	mkdir -p $(dir $@)
	$(TOOL) scale $(KIT_TT) --time-unit 1ps --capacitive-load-unit 1ff --leakage-power-unit 1pW \
	    --output $@

$(NOMINAL_SCALED): $(LIBRARY)
	mkdir -p $(dir $@)
	$(TOOL) scale $< --time-unit 1ps --capacitive-load-unit 1ff --leakage-power-unit 1pW --output $@

# Leakage sources in 1pW and 1uW, because every installed corner and the header use 1nW
$(EDIT)/$(NOMINAL)_%.lib: $(LIBRARY)
	mkdir -p $(dir $@)
	$(TOOL) scale $< --time-unit 1ns --capacitive-load-unit 1pf --leakage-power-unit $* --output $@

.SECONDARY: $(EDIT)/$(NOMINAL)_1pW.lib $(EDIT)/$(NOMINAL)_1uW.lib

$(EDIT)/kit_tt_leakage_from_1nW.lib: $(LIBRARY)
	mkdir -p $(dir $@)
	$(TOOL) replace-leakage --target $(KIT_TT) --source $< --output $@

$(EDIT)/kit_tt_leakage_from_%.lib: $(EDIT)/$(NOMINAL)_%.lib
	$(TOOL) replace-leakage --target $(KIT_TT) --source $< --output $@

# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

# Every written library by its own values; the scaled and leakage-replaced ones by the merged
# library's values, so that a wrong conversion shows
opensta-states: $(LIBRARY) $(NOMINAL_SCALED) $(REPLACED) sta/leakage_states.tcl
	$(TOOL) opensta-states $(CELL_LIBS) $(LIBRARY) --cells-dir cells --run-dir $(BUILD)/opensta \
	    --script sta/leakage_states.tcl
	$(TOOL) opensta-states $(NOMINAL_SCALED) $(REPLACED) --expected $(LIBRARY) \
	    --cells $$(paste -sd, $(PASSING)) --cells-dir cells --run-dir $(BUILD)/opensta_edited \
	    --script sta/leakage_states.tcl

opensta-compare: $(KIT_SCALED) sta/compare_libraries.tcl
	$(TOOL) opensta-compare $(KIT_TT) $(KIT_SCALED) --netlist $(COMPARE)/path.v --top path \
	    --sdc $(COMPARE)/path.sdc --reports $(COMPARE)/reports.tcl \
	    --run-dir $(BUILD)/opensta_compare --script sta/compare_libraries.tcl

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
	$(call stage,opensta states,opensta-states)
	$(call stage,opensta compare,opensta-compare)
	$(call stage,signoff,signoff)

unit:
	cargo test --release --locked -j $(JOBS)

# ----------------------------------------------------------------------
# Benchmark: parse of the kit's tt library, never part of test
# ----------------------------------------------------------------------

bench: $(TOOL)
	@: $${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}
	bash bench/parse_speed_test.sh
	bash bench/parse_speed.sh $(TOOL) $(KIT_TT)

clean:
	rm -rf $(BUILD)
