# ----------------------------------------------------------------------
# Makefile    Characterisation, merge and checks of alder-leak
# ----------------------------------------------------------------------

SHELL    := /bin/bash
JOBS     ?= 2
CORNER   := tt_025C_1v80
TOOL     := target/release/alder-leak
BUILD    := build
NOMINAL  := alder_leak_nominal__$(CORNER)

# Sequential cells, every one characterised in CI
CELLS    := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
            sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dfxtp_4
# Support cells, characterised for leakage only until their timing is built
SUPPORT  := sky130_fd_sc_hd__inv_1
CHARACTERISED := $(CELLS) $(SUPPORT)

# WPE scenarios, each run after nominal in the same process
SCENARIOS      := wpe_equal wpe_p2 wpe_p3
SCENARIO_FILES := $(SCENARIOS:%=scenarios/%.toml)
CASES          := nominal $(SCENARIOS)
CACHE          := $(BUILD)/cache

RECORDS   := $(CHARACTERISED:%=$(BUILD)/records/nominal/%.json)
ALL_RECORDS := $(foreach case,$(CASES),$(CHARACTERISED:%=$(BUILD)/records/$(case)/%.json))
EXTRACTED := $(CHARACTERISED:%=$(BUILD)/extracted/%.spice)
LIBRARY   := $(BUILD)/lib/nominal/$(NOMINAL).lib
LIBRARIES := $(foreach case,$(CASES),$(BUILD)/lib/$(case)/alder_leak_$(case)__$(CORNER).lib)
WRITTEN   := $(foreach case,$(CASES),$(CHARACTERISED:%=$(BUILD)/cells/$(case)/%.lib))
SOURCES   := $(shell find src -name '*.rs') $(wildcard decks/*.sp) Cargo.toml Cargo.lock build.rs

# Edit operations on the kit's tt library and on the merged library, written under build/ only
KIT_TT    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
EDIT      := $(BUILD)/edit
PASSING   := $(BUILD)/check/kit_leakage.passing
COMPARE   := tests/cases/opensta_compare
KIT_SCALED     := $(EDIT)/kit_tt_ps_ff_pw.lib
NOMINAL_SCALED := $(EDIT)/$(NOMINAL)_ps_ff_pw.lib
REPLACED  := $(EDIT)/kit_tt_leakage_from_1nW.lib $(EDIT)/kit_tt_leakage_from_1pW.lib \
             $(EDIT)/kit_tt_leakage_from_1uW.lib

.PHONY: all test unit models kit-leakage direct-runs hand-check capacitance-check wiring-check wpe-hand-check \
        wpe-reports extracted-report opensta-states opensta-compare signoff bench clean
.DELETE_ON_ERROR:

all: $(LIBRARIES)

# ----------------------------------------------------------------------
# Tool
# ----------------------------------------------------------------------

$(TOOL): $(SOURCES)
	cargo build --release --locked -j $(JOBS)
	touch $@

# ----------------------------------------------------------------------
# Extracted netlists: the kit's layout extracted with capacitance by signoff
# ----------------------------------------------------------------------

$(BUILD)/extracted/%.spice:
	signoff extract signoff/alder_leak.toml $* --to $(BUILD)/extracted
	test -s $@

# ----------------------------------------------------------------------
# Characterisation, one ngspice process a cell for nominal and every scenario
# ----------------------------------------------------------------------

CASE_OUTPUTS := $(foreach case,$(CASES),$(BUILD)/cells/$(case)/%.lib $(BUILD)/records/$(case)/%.json)

# Leakage on the plain netlist, pin capacitance and the extracted-leakage study on the extracted
# one. A line a cell at its start and end and one a state as it settles, on the terminal and in
# the log.
$(CASE_OUTPUTS) &: cells/%.toml $(BUILD)/extracted/%.spice headers/$(CORNER).lib decks/leakage_state.sp \
                   $(SCENARIO_FILES) $(TOOL)
	@mkdir -p $(BUILD)/log
	@set -o pipefail; start=$$(date +%s); { \
	    echo "== characterise $*: started $$(date -u +%H:%M:%S), nominal and $(words $(SCENARIOS)) scenarios"; \
	    $(TOOL) characterise --cell $< --header headers/$(CORNER).lib \
	        --library-name 'alder_leak_{scenario}__$(CORNER)' $(SCENARIO_FILES:%=--scenario %) \
	        --extracted $(BUILD)/extracted/$*.spice \
	        --cells-dir $(BUILD)/cells --records-dir $(BUILD)/records --cache $(CACHE) \
	        --run-dir $(BUILD)/run/$* 2>&1; status=$$?; \
	    echo "== characterise $*: ended after $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status; \
	} | tee $(BUILD)/log/$*.log

# ----------------------------------------------------------------------
# Kit comparison decides which cells the libraries hold
# ----------------------------------------------------------------------

$(PASSING): $(RECORDS) $(TOOL)
	mkdir -p $(BUILD)/check
	$(TOOL) kit-leakage $(RECORDS) --liberty-dir $(BUILD)/cells/nominal \
	    --report reports/kit_leakage.md --passing $@ \
	    --failing $(BUILD)/check/kit_leakage.failing \
	    --leakage-left-out $(BUILD)/check/kit_leakage.left_out \
	    --run-dir $(BUILD)/kit_leakage --jobs $(JOBS)

kit-leakage: $(PASSING)

# Sequential cells that pass; support cells join with their timing tables
$(LIBRARIES): $(BUILD)/lib/%.lib: $(PASSING)
	mkdir -p $(dir $@)
	$(TOOL) merge --name $(notdir $*) --output $@ \
	    $$(grep -Fx $(CELLS:%=-e %) $< | sed 's|^\(.*\)$$|$(BUILD)/cells/$(patsubst %/,%,$(dir $*))/\1.lib|')

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# Direct runs read the per-cell files and records, never the merged libraries
direct-runs: direct-runs-nominal $(SCENARIOS:%=direct-runs-%)

direct-runs-nominal: $(RECORDS)
	$(TOOL) direct-runs $(RECORDS) --liberty-dir $(BUILD)/cells/nominal \
	    --report reports/direct_runs.md --run-dir $(BUILD)/direct --jobs $(JOBS)

direct-runs-%: $(RECORDS) scenarios/%.toml
	$(TOOL) direct-runs $(CHARACTERISED:%=$(BUILD)/records/$*/%.json) --scenario scenarios/$*.toml \
	    --liberty-dir $(BUILD)/cells/$* --report reports/direct_runs_$*.md \
	    --run-dir $(BUILD)/direct/$* --jobs $(JOBS)

# Nominal direct runs of one cell, report under build, for the planted faults
direct-nominal-%: $(BUILD)/records/nominal/%.json
	$(TOOL) direct-runs $< --liberty-dir $(BUILD)/cells/nominal \
	    --report $(BUILD)/check/direct_runs_$*.md --run-dir $(BUILD)/direct --jobs 1

# Direct runs of one cell under wpe_p3, report under build, for the planted faults
direct-wpe_p3-%: $(BUILD)/records/wpe_p3/%.json scenarios/wpe_p3.toml
	$(TOOL) direct-runs $< --scenario scenarios/wpe_p3.toml --liberty-dir $(BUILD)/cells/wpe_p3 \
	    --report $(BUILD)/check/direct_runs_wpe_p3_$*.md --run-dir $(BUILD)/direct/wpe_p3 --jobs 1

hand-check: $(LIBRARY)
	$(TOOL) hand-check --library $(LIBRARY) $(CELLS:%=$(BUILD)/records/nominal/%.json)

# One pin's written capacitance against small-signal AC runs over its swing, at nominal and
# under the largest scenario
capacitance-check: $(RECORDS) $(BUILD)/records/wpe_p3/sky130_fd_sc_hd__dlclkp_1.json
	$(TOOL) capacitance-check --record $(BUILD)/records/nominal/sky130_fd_sc_hd__dfrtp_1.json --pin D \
	    --edge rise --run-dir $(BUILD)/capacitance_check/nominal
	$(TOOL) capacitance-check --record $(BUILD)/records/wpe_p3/sky130_fd_sc_hd__dlclkp_1.json --pin CLK \
	    --edge fall --run-dir $(BUILD)/capacitance_check/wpe_p3

# dfrtp_1's D capacitance on the extracted netlist less the plain one against the wiring on D
wiring-check: $(RECORDS)
	$(TOOL) wiring-check --record $(BUILD)/records/nominal/sky130_fd_sc_hd__dfrtp_1.json --pin D

# Channel currents of inv_1 under each scenario against a 10 mV run (design review finding 2)
wpe-hand-check: $(SCENARIOS:%=wpe-hand-check-%)

wpe-hand-check-%: $(BUILD)/records/nominal/sky130_fd_sc_hd__inv_1.json $(BUILD)/records/%/sky130_fd_sc_hd__inv_1.json \
                  scenarios/%.toml
	$(TOOL) wpe-hand-check --nominal $(BUILD)/records/nominal/sky130_fd_sc_hd__inv_1.json \
	    --record $(BUILD)/records/$*/sky130_fd_sc_hd__inv_1.json --scenario scenarios/$*.toml \
	    --run-dir $(BUILD)/wpe_hand_check/$*

wpe-reports: $(SCENARIOS:%=wpe-report-%)

# Cells outside the libraries take their kit median from kit-leakage's lists
wpe-report-%: $(RECORDS) scenarios/%.toml $(LIBRARIES) $(PASSING)
	$(TOOL) wpe-report $(CHARACTERISED:%=$(BUILD)/records/$*/%.json) --scenario scenarios/$*.toml \
	    --liberty-dir $(BUILD)/cells/$* --library $(BUILD)/lib/$*/alder_leak_$*__$(CORNER).lib \
	    --report reports/leakage_$*.md --svg reports/leakage_$*.svg \
	    --kit-list $(BUILD)/check/kit_leakage.failing --kit-list $(BUILD)/check/kit_leakage.left_out \
	    --one-polarity sky130_fd_sc_hd__inv_1:A:pmos --run-dir $(BUILD)/wpe_report/$*

# Every state on the extracted netlist against its written plain value, nominal and every scenario
extracted-report: $(ALL_RECORDS)
	$(TOOL) extracted-report $(ALL_RECORDS) --report reports/leakage_extracted.md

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
opensta-states: $(LIBRARIES) $(NOMINAL_SCALED) $(REPLACED) sta/leakage_states.tcl
	$(TOOL) opensta-states $(WRITTEN) $(LIBRARIES) --cells-dir cells --run-dir $(BUILD)/opensta \
	    --script sta/leakage_states.tcl
	$(TOOL) opensta-states $(NOMINAL_SCALED) $(REPLACED) --expected $(LIBRARY) \
	    --cells $$(paste -sd, $(PASSING)) --cells-dir cells --run-dir $(BUILD)/opensta_edited \
	    --script sta/leakage_states.tcl

opensta-compare: $(KIT_SCALED) sta/compare_libraries.tcl
	$(TOOL) opensta-compare $(KIT_TT) $(KIT_SCALED) --netlist $(COMPARE)/path.v --top path \
	    --sdc $(COMPARE)/path.sdc --reports $(COMPARE)/reports.tcl \
	    --run-dir $(BUILD)/opensta_compare --script sta/compare_libraries.tcl

signoff: signoff-nominal $(SCENARIOS:%=signoff-%)

signoff-nominal: $(LIBRARY)
	signoff run signoff/alder_leak.toml

signoff-%: $(LIBRARIES)
	signoff run signoff/alder_leak_wpe.toml -D scenario=$*

# ----------------------------------------------------------------------
# Test: every test and check, each stage timed
# ----------------------------------------------------------------------

define stage
	@start=$$(date +%s); echo "== stage $(1): started $$(date -u +%H:%M:%S)"; \
	$(MAKE) -k --no-print-directory $(2); status=$$?; \
	echo "== stage $(1): $$(( $$(date +%s) - start )) s wall, exit $$status"; exit $$status
endef

test:
	$(call stage,build,$(TOOL))
	$(call stage,unit tests,unit)
	$(call stage,models,-j $(JOBS) all)
	$(call stage,direct runs,direct-runs)
	$(call stage,hand check,hand-check capacitance-check wiring-check)
	$(call stage,wpe hand check,wpe-hand-check)
	$(call stage,wpe reports,wpe-reports extracted-report)
	$(call stage,opensta states,opensta-states)
	$(call stage,opensta compare,opensta-compare)
	$(call stage,signoff,signoff)

# Tests that run ngspice take one thread each, so the test threads are the job count too
unit:
	cargo test --release --locked -j $(JOBS) -- --test-threads $(JOBS)

# ----------------------------------------------------------------------
# Benchmark: parse of the kit's tt library and the cache, never part of test
# ----------------------------------------------------------------------

bench: $(TOOL) $(EXTRACTED)
	@: $${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}
	bash bench/parse_speed_test.sh
	bash bench/cache_speed_test.sh
	bash bench/parse_speed.sh $(TOOL) $(KIT_TT)
	CELLS="$(CHARACTERISED:%=cells/%.toml)" SCENARIOS="$(SCENARIO_FILES)" EXTRACTED=$(BUILD)/extracted \
	    bash bench/cache_speed.sh $(TOOL)

clean:
	rm -rf $(BUILD)
