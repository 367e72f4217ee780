# ----------------------------------------------------------------------
# Makefile    Characterisation, merge and checks of alder-leak
# ----------------------------------------------------------------------

SHELL    := /bin/bash
CORNER   := tt_025C_1v80
BUILD    := build
NOMINAL  := alder_leak_nominal__$(CORNER)

# Every core that the process may use, without a -j of the user's; nproc honours an affinity
# mask, so CI pinned to two cores runs two jobs
JOBS     ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)

# The planted faults build the tool with PROFILE=fault (level 0, no incremental data)
PROFILE  ?= release
TOOL     := target/$(PROFILE)/alder-leak

# Sequential cells, every one characterised in CI
CELLS    := sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
            sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1 sky130_fd_sc_hd__dfxtp_4
# Support cells without storage, with NLDM tables for mapping and timed paths
SUPPORT  := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
CHARACTERISED := $(CELLS) $(SUPPORT)

# Cases: nominal and the WPE scenarios, each scenario run after nominal in the same process.
# make builds every case; make test builds, checks and signs off the CI sample of TEST_CASES.
ALL_SCENARIOS  := wpe_equal wpe_p2 wpe_p3
CASES          ?= nominal $(ALL_SCENARIOS)
TEST_CASES     := nominal wpe_p3
SCENARIOS      := $(filter-out nominal,$(CASES))
# Named on the first line of the reports that a run writes
MADE_BY        ?= `make`
SCENARIO_FILES := $(SCENARIOS:%=scenarios/%.toml)
CACHE          := $(BUILD)/cache

RECORDS   := $(CHARACTERISED:%=$(BUILD)/records/nominal/%.json)
TIMING    := $(foreach case,$(CASES),$(SUPPORT:%=$(BUILD)/timing/$(case)/%.json))
ALL_RECORDS := $(foreach case,$(CASES),$(CHARACTERISED:%=$(BUILD)/records/$(case)/%.json))
EXTRACTED := $(CHARACTERISED:%=$(BUILD)/extracted/%.spice)
LIBRARY   := $(BUILD)/lib/nominal/$(NOMINAL).lib
SHIFTED   := $(BUILD)/shifted
SHIFTED_DEVICES := $(SHIFTED)/devices.spice
SHIFTED_NETLISTS := $(SHIFTED_DEVICES) $(foreach case,$(SCENARIOS),$(CHARACTERISED:%=$(SHIFTED)/$(case)/%.spice))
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

.PHONY: all tool fault-tool budget test unit models kit-leakage direct-runs hand-check capacitance-check wiring-check power-hand-check yosys-counter timing-report timed-paths direct-timing wpe-hand-check \
        wpe-reports extracted-report opensta-states opensta-compare signoff bench clean
.DELETE_ON_ERROR:

ifeq ($(filter nominal,$(CASES)),)
$(error CASES must hold nominal, got '$(CASES)')
endif
ifneq ($(filter-out $(ALL_SCENARIOS),$(SCENARIOS)),)
$(error CASES names no scenario file: $(filter-out $(ALL_SCENARIOS),$(SCENARIOS)))
endif

# The two-input cells' timing takes longest, so it starts first. The scenario reports of the cases
# outside the CI sample are written here, because make test writes those of its own cases.
PRODUCT_ONLY := $(filter-out $(TEST_CASES),$(SCENARIOS))

all: $(BUILD)/timing/nominal/sky130_fd_sc_hd__nand2_1.json $(BUILD)/timing/nominal/sky130_fd_sc_hd__nor2_1.json \
     $(LIBRARIES) $(PRODUCT_ONLY:%=reports/direct_runs_%.md) $(PRODUCT_ONLY:%=reports/leakage_%.md) \
     $(PRODUCT_ONLY:%=reports/direct_timing_%.md) $(SHIFTED_NETLISTS)

# ----------------------------------------------------------------------
# Tool
# ----------------------------------------------------------------------

$(TOOL): $(SOURCES)
	cargo build --profile $(PROFILE) --locked -j $(JOBS)
	touch $@

tool: $(TOOL)

# ----------------------------------------------------------------------
# Extracted netlists: the kit's layout extracted with capacitance by signoff
# ----------------------------------------------------------------------

$(BUILD)/extracted/%.spice:
	signoff extract signoff/alder_leak.toml $* --to $(BUILD)/extracted
	test -s $@

# ----------------------------------------------------------------------
# Shifted netlists: each scenario's Vth shifts written into the extracted netlists
# ----------------------------------------------------------------------


# The kit's device subcircuits, read in place, each with a dvth parameter in its delvto
$(SHIFTED_DEVICES): $(TOOL)
	$(TOOL) shifted-netlist devices --output $@

define shifted_netlists
$(SHIFTED)/$(1)/%.spice: $(BUILD)/extracted/%.spice scenarios/$(1).toml $(TOOL)
	$(TOOL) shifted-netlist cell --scenario scenarios/$(1).toml --extracted $$< --cell $$* --output $$@

signoff-$(1): $(SHIFTED_DEVICES) $(CHARACTERISED:%=$(SHIFTED)/$(1)/%.spice)
endef
$(foreach scenario,$(SCENARIOS),$(eval $(call shifted_netlists,$(scenario))))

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
	        --extracted $(BUILD)/extracted/$*.spice --timing-records $(BUILD)/timing \
	        --cells-dir $(BUILD)/cells --records-dir $(BUILD)/records --cache $(CACHE) \
	        --run-dir $(BUILD)/run/$* 2>&1; status=$$?; \
	    echo "== characterise $*: ended after $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status; \
	} | tee $(BUILD)/log/$*.log

# Delay, slew and internal power of the support cells on the extracted netlist, nominal on the
# kit's index grown by the between-point rule, each scenario on the nominal's grid
TIMING_OUTPUTS := $(foreach case,$(CASES),$(BUILD)/timing/$(case)/%.json)

$(TIMING_OUTPUTS) &: cells/%.toml $(BUILD)/extracted/%.spice headers/$(CORNER).lib decks/support_timing.sp \
                     $(SCENARIO_FILES) $(TOOL)
	@mkdir -p $(BUILD)/log
	@set -o pipefail; start=$$(date +%s); { \
	    echo "== timing $*: started $$(date -u +%H:%M:%S)"; \
	    $(TOOL) timing --cell $< --header headers/$(CORNER).lib --kit-liberty $(KIT_TT) \
	        --extracted $(BUILD)/extracted/$*.spice $(SCENARIO_FILES:%=--scenario %) \
	        --records-dir $(BUILD)/timing --cache $(CACHE) --run-dir $(BUILD)/run/$*/timing 2>&1; status=$$?; \
	    echo "== timing $*: ended after $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status; \
	} | tee $(BUILD)/log/$*.timing.log

# A support cell's libraries and records wait for its timing records of every case
define support_timing
$(foreach case,$(CASES),$(BUILD)/cells/$(case)/$(1).lib $(BUILD)/records/$(case)/$(1).json): \
    $(foreach case,$(CASES),$(BUILD)/timing/$(case)/$(1).json)
endef
$(foreach cell,$(SUPPORT),$(eval $(call support_timing,$(cell))))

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

# Sequential cells that pass, and every support cell with its timing; a support cell whose
# leakage misses the kit loses its leakage groups
$(LIBRARIES): $(BUILD)/lib/%.lib: $(PASSING)
	mkdir -p $(dir $@)
	$(TOOL) merge --name $(notdir $*) --output $@ --leakage-left-out $(BUILD)/check/kit_leakage.left_out \
	    $$(grep -Fx $(CELLS:%=-e %) $< | sed 's|^\(.*\)$$|$(BUILD)/cells/$(patsubst %/,%,$(dir $*))/\1.lib|') \
	    $(SUPPORT:%=$(BUILD)/cells/$(patsubst %/,%,$(dir $*))/%.lib)

# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

# Direct runs read the per-cell files and records, never the merged libraries. Each report keeps
# a line a cell and every failing state, and its state rows go to a CSV file under build.
direct-runs: direct-runs-nominal $(SCENARIOS:%=direct-runs-%)

direct-runs-nominal: $(RECORDS)
	$(TOOL) direct-runs $(RECORDS) --liberty-dir $(BUILD)/cells/nominal \
	    --report reports/direct_runs.md --csv $(BUILD)/reports/direct_runs.csv \
	    --run-dir $(BUILD)/direct --jobs $(JOBS) --made-by '$(MADE_BY)'

define direct_runs_scenario
	$(TOOL) direct-runs $(CHARACTERISED:%=$(BUILD)/records/$(1)/%.json) --scenario scenarios/$(1).toml \
	    --liberty-dir $(BUILD)/cells/$(1) --report reports/direct_runs_$(1).md \
	    --csv $(BUILD)/reports/direct_runs_$(1).csv --run-dir $(BUILD)/direct/$(1) --jobs $(2) \
	    --made-by '$(3)'
endef

direct-runs-%: $(RECORDS) scenarios/%.toml
	$(call direct_runs_scenario,$*,$(JOBS),$(MADE_BY))

# In make these run beside other jobs, so each takes one
reports/direct_runs_%.md: $(RECORDS) scenarios/%.toml
	$(call direct_runs_scenario,$*,1,`make` on every case)

# Nominal direct runs of one cell, report under build, for the planted faults
direct-nominal-%: $(BUILD)/records/nominal/%.json
	$(TOOL) direct-runs $< --liberty-dir $(BUILD)/cells/nominal \
	    --report $(BUILD)/check/direct_runs_$*.md --csv $(BUILD)/check/direct_runs_$*.csv \
	    --run-dir $(BUILD)/direct --jobs 1

# Direct runs of one cell under wpe_p3, report under build, for the planted faults
direct-wpe_p3-%: $(BUILD)/records/wpe_p3/%.json scenarios/wpe_p3.toml
	$(TOOL) direct-runs $< --scenario scenarios/wpe_p3.toml --liberty-dir $(BUILD)/cells/wpe_p3 \
	    --report $(BUILD)/check/direct_runs_wpe_p3_$*.md --csv $(BUILD)/check/direct_runs_wpe_p3_$*.csv \
	    --run-dir $(BUILD)/direct/wpe_p3 --jobs 1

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

# inv_1's internal energy at its first slew and lightest load against an ngspice -b run of its
# own deck, both output edges (design review finding 19)
power-hand-check: $(BUILD)/timing/nominal/sky130_fd_sc_hd__inv_1.json $(TOOL)
	$(TOOL) power-hand-check --record $< --run-dir $(BUILD)/power_hand_check

# Support-cell tables and their WPE shifts at a grid point and between grid points of every arc
# against ngspice -b runs of their own deck, one deck a cell holding the unshifted and every
# scenario's instances; signoff's replay on the shifted netlists holds each value, these the shift
direct-timing: $(TIMING) $(SCENARIO_FILES) $(TOOL)
	$(TOOL) direct-timing $(TIMING:%=--record %) $(SCENARIO_FILES:%=--scenario %) \
	    --run-dir $(BUILD)/direct_timing --report reports/direct_timing.md \
	    --csv $(BUILD)/reports/direct_timing.csv --jobs $(JOBS) --made-by '$(MADE_BY)'

# The same runs for a scenario outside the CI sample, with nominal, written by make
define product_direct_timing
reports/direct_timing_$(1).md: $(foreach case,nominal $(1),$(SUPPORT:%=$(BUILD)/timing/$(case)/%.json)) scenarios/$(1).toml $(TOOL)
	$(TOOL) direct-timing $(foreach case,nominal $(1),$(SUPPORT:%=--record $(BUILD)/timing/$(case)/%.json)) \
	    --scenario scenarios/$(1).toml --run-dir $(BUILD)/direct_timing/$(1) --report $$@ \
	    --csv $(BUILD)/reports/direct_timing_$(1).csv --jobs 1 --made-by '`make` on every case'
endef
$(foreach scenario,$(PRODUCT_ONLY),$(eval $(call product_direct_timing,$(scenario))))

# Counter mapped by Yosys onto the nominal library and simulated on the kit's models; abc needs
# buf_1 (design review finding 8)
yosys-counter: $(LIBRARY) $(TOOL) synth/counter.v synth/counter.ys synth/counter_tb.v
	$(TOOL) yosys-counter --library $(LIBRARY) --run-dir $(BUILD)/counter --report reports/counter.md

# Channel currents of inv_1 under each scenario against a 10 mV run (design review finding 2)
wpe-hand-check: $(SCENARIOS:%=wpe-hand-check-%)

wpe-hand-check-%: $(BUILD)/records/nominal/sky130_fd_sc_hd__inv_1.json $(BUILD)/records/%/sky130_fd_sc_hd__inv_1.json \
                  scenarios/%.toml
	$(TOOL) wpe-hand-check --nominal $(BUILD)/records/nominal/sky130_fd_sc_hd__inv_1.json \
	    --record $(BUILD)/records/$*/sky130_fd_sc_hd__inv_1.json --scenario scenarios/$*.toml \
	    --run-dir $(BUILD)/wpe_hand_check/$*

wpe-reports: $(SCENARIOS:%=wpe-report-%)

# Cells outside the libraries take their kit median from kit-leakage's lists
define wpe_report
	$(TOOL) wpe-report $(CHARACTERISED:%=$(BUILD)/records/$(1)/%.json) --scenario scenarios/$(1).toml \
	    --liberty-dir $(BUILD)/cells/$(1) --library $(BUILD)/lib/$(1)/alder_leak_$(1)__$(CORNER).lib \
	    --report reports/leakage_$(1).md --csv $(BUILD)/reports/leakage_$(1).csv --svg reports/leakage_$(1).svg \
	    --kit-list $(BUILD)/check/kit_leakage.failing --kit-list $(BUILD)/check/kit_leakage.left_out \
	    --one-polarity sky130_fd_sc_hd__inv_1:A:pmos --run-dir $(BUILD)/wpe_report/$(1) --made-by '$(2)'
endef

wpe-report-%: $(RECORDS) scenarios/%.toml $(LIBRARIES) $(PASSING)
	$(call wpe_report,$*,$(MADE_BY))

reports/leakage_%.md: $(RECORDS) scenarios/%.toml $(LIBRARIES) $(PASSING)
	$(call wpe_report,$*,`make` on every case)

# OpenSTA's path delays on the nominal library against whole-path and stage-wise ngspice runs
# on the extracted netlists (design review findings 16 and 17)
TIMED_PATHS := inv_chain mixed_six mixed_eight

timed-paths: $(LIBRARY) $(SUPPORT:%=$(BUILD)/extracted/%.spice) sta/timed_path.tcl decks/timed_path.sp \
             decks/timed_stage.sp $(TOOL)
	$(TOOL) timed-paths --library $(LIBRARY) --path $(TIMED_PATHS:%=tests/cases/timed_paths/%.v) \
	    --extracted-dir $(BUILD)/extracted --script sta/timed_path.tcl --run-dir $(BUILD)/timed_paths \
	    --report reports/timed_paths.md --jobs $(JOBS)

# Grids and between-point errors of every support-cell arc and case
timing-report: $(TIMING) $(TOOL)
	$(TOOL) timing-report $(TIMING) --report reports/support_timing.md

# Every state on the extracted netlist against its written plain value, nominal and every scenario
extracted-report: $(ALL_RECORDS)
	$(TOOL) extracted-report $(ALL_RECORDS) --report reports/leakage_extracted.md \
	    --csv $(BUILD)/reports/leakage_extracted.csv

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

# The library's cells that hold leakage groups, the source of every replacement; a support cell
# whose leakage misses the kit has none to give
LEAKAGE_SOURCE := $(EDIT)/leakage_source.lib

$(LEAKAGE_SOURCE): $(LIBRARY) $(PASSING)
	mkdir -p $(dir $@)
	$(TOOL) subset $< --cells $$(paste -sd, $(PASSING)) --output $@

# Leakage sources in 1pW and 1uW, because every installed corner and the header use 1nW
$(EDIT)/$(NOMINAL)_%.lib: $(LEAKAGE_SOURCE)
	mkdir -p $(dir $@)
	$(TOOL) scale $< --time-unit 1ns --capacitive-load-unit 1pf --leakage-power-unit $* --output $@

.SECONDARY: $(EDIT)/$(NOMINAL)_1pW.lib $(EDIT)/$(NOMINAL)_1uW.lib

$(EDIT)/kit_tt_leakage_from_1nW.lib: $(LEAKAGE_SOURCE)
	mkdir -p $(dir $@)
	$(TOOL) replace-leakage --target $(KIT_TT) --source $< --output $@

$(EDIT)/kit_tt_leakage_from_%.lib: $(EDIT)/$(NOMINAL)_%.lib
	$(TOOL) replace-leakage --target $(KIT_TT) --source $< --output $@

# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

# Every written library by its own values; the scaled and leakage-replaced ones by the merged
# library's values, so that a wrong conversion shows
# A merged library holds a support cell's leakage groups only where its leakage passes the kit,
# so the merged libraries are checked state by state on the cells of the passing list; OpenSTA
# still reads every cell of them
opensta-states: $(LIBRARIES) $(NOMINAL_SCALED) $(REPLACED) sta/leakage_states.tcl
	$(TOOL) opensta-states $(WRITTEN) --cells-dir cells --run-dir $(BUILD)/opensta \
	    --script sta/leakage_states.tcl
	$(TOOL) opensta-states $(LIBRARIES) --cells $$(paste -sd, $(PASSING)) --cells-dir cells \
	    --run-dir $(BUILD)/opensta_merged --script sta/leakage_states.tcl
	$(TOOL) opensta-states $(NOMINAL_SCALED) $(REPLACED) --expected $(LIBRARY) \
	    --cells $$(paste -sd, $(PASSING)) --cells-dir cells --run-dir $(BUILD)/opensta_edited \
	    --script sta/leakage_states.tcl

opensta-compare: $(KIT_SCALED) sta/compare_libraries.tcl
	$(TOOL) opensta-compare $(KIT_TT) $(KIT_SCALED) --netlist $(COMPARE)/path.v --top path \
	    --sdc $(COMPARE)/path.sdc --reports $(COMPARE)/reports.tcl \
	    --run-dir $(BUILD)/opensta_compare --script sta/compare_libraries.tcl

signoff: signoff-nominal $(SCENARIOS:%=signoff-%)

# The nominal run's lines are kept, because the planted faults' time is read from them. Its
# planted faults copy the project with the fault profile's first build in it.
signoff-nominal: $(LIBRARY) fault-tool
	@mkdir -p $(BUILD)/log
	set -o pipefail; signoff run signoff/alder_leak.toml 2>&1 | tee $(BUILD)/log/signoff_nominal.log

# Each scenario's run also waits for its shifted netlists, which signoff replays
signoff-%: $(LIBRARIES)
	signoff run signoff/alder_leak_wpe.toml -D scenario=$*

# ----------------------------------------------------------------------
# Test: every test and check on the CI sample, each stage timed
# ----------------------------------------------------------------------

# Every stage runs on the cases of TEST_CASES and prints its time against its line of the CI
# budget (architecture, section 14). Nothing fails on time, because limits are set by count.
# Stages whose commands start a job a core themselves (--jobs) run their targets one at a time.
# Each stage line runs under make -n too (+), so a dry run lists every stage's commands.
STAGES := $(BUILD)/test_stages.txt

define stage
	+@start=$$(date +%s); echo "== stage $(1): started $$(date -u +%H:%M:%S)"; \
	$(MAKE) -k --no-print-directory CASES="$(TEST_CASES)" MADE_BY='`make test` on the CI cases ($(TEST_CASES))' $(3); \
	status=$$?; \
	seconds=$$(( $$(date +%s) - start )); echo "$(2)|$(1)|$$seconds" >> $(STAGES); \
	echo "== stage $(1): $$seconds s wall, line '$(2)', exit $$status"; exit $$status
endef

test:
	@mkdir -p $(BUILD) && : > $(STAGES)
	@echo "== test: $(JOBS) jobs, cases $(TEST_CASES)"
	$(call stage,build,build,-j1 tool fault-tool)
	$(call stage,unit tests,unit tests,unit)
	$(call stage,models,models,all)
	$(call stage,direct runs,checks,-j1 direct-runs)
	$(call stage,hand check,checks,hand-check capacitance-check wiring-check power-hand-check)
	$(call stage,wpe hand check,checks,wpe-hand-check)
	$(call stage,wpe reports,checks,wpe-reports extracted-report)
	$(call stage,support timing,checks,-j1 timing-report direct-timing yosys-counter timed-paths)
	$(call stage,opensta states,checks,opensta-states)
	$(call stage,opensta compare,checks,opensta-compare)
	$(call stage,signoff,signoff,-j1 signoff)
	@$(MAKE) --no-print-directory budget

# The fault profile's first build, which every copy of a planted fault then carries
fault-tool:
	$(MAKE) --no-print-directory PROFILE=fault tool

# Tests that run ngspice take one thread each, so the test threads are the job count too
unit:
	cargo test --release --locked -j $(JOBS) -- --test-threads $(JOBS)

# Stage times against their lines, the planted faults' share read from signoff's own line, and
# the size of the committed samples and reports
budget:
	@faults=$$(sed -n 's/^PASS *faults .*, \([0-9.]*\) s$$/\1/p; s/^FAIL *faults .*, \([0-9.]*\) s$$/\1/p' \
	    $(BUILD)/log/signoff_nominal.log 2>/dev/null | head -1); \
	awk -F'|' -v faults="$$faults" -v checks="direct runs, hand checks, reports, timed paths, OpenSTA" ' \
	    { seconds[$$1] += $$3; total += $$3 } \
	    END { \
	        seconds["planted faults"] = faults + 0; seconds["signoff runs"] = seconds["signoff"] - faults; \
	        if (faults == "") { shown_of["planted faults"] = "not read"; shown_of["signoff runs"] = "not read" } \
	        shown_of["Phase 2 sample"] = "not built"; \
	        print "== budget: stage lines of the CI budget (architecture, section 14), printed and not enforced"; \
	        printf "   %-56s %9s %9s\n", "line", "measured", "budget"; \
	        n = split("build|unit tests|models|checks|signoff runs|planted faults|Phase 2 sample", names, "|"); \
	        split("3|5|8|5|1|8|22", minutes, "|"); \
	        for (i = 1; i <= n; i++) { \
	            shown = (names[i] in shown_of) ? shown_of[names[i]] : sprintf("%d s", seconds[names[i]]); \
	            printf "   %-56s %9s %6d min\n", (names[i] == "checks") ? checks : names[i], shown, minutes[i] } \
	        printf "   %-56s %9s %6d min\n", "total", sprintf("%d s", total), 52 }' $(STAGES)
	@lib=$$(cat lib/* | wc -c); reports=$$(cat reports/* | wc -c); \
	echo "== size: lib/ $$lib bytes, reports/ $$reports bytes, $$((lib + reports)) bytes in all against 300 KB (307200 bytes)"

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
