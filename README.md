# alder-leak

alder-leak is a Liberty toolkit for reliability work on sky130_fd_sc_hd. It parses, edits and
writes Liberty, and it characterises the state-dependent leakage of sequential cells in
libngspice, so that each stored state of a flip-flop or latch gets its own `leakage_power` group,
at nominal and under well edge proximity (WPE) scenarios. Four support cells carry NLDM delay,
slew and internal power tables of its own runs, so that the written libraries map logic and time
paths. Later releases add clock-to-Q and hold timing.

## 1. Set-up

The kit is read in place from `$PDK_ROOT` (sky130A). On a fresh machine two commands are needed:

    make          # builds build/lib/CASE/alder_leak_CASE__tt_025C_1v80.lib for nominal and every scenario
    make test     # runs every test and check on the CI sample, ending with signoff

`make` builds the whole product: every cell at nominal and under the three scenarios, and the
direct-run, direct timing and leakage reports of wpe_equal and wpe_p2, and the shifted netlists
of every scenario. `make test` builds, checks and signs off
the CI sample, which is every cell at nominal and under wpe_p3 (the make variable `TEST_CASES`).
Every step of `make test` iterates over those two cases, and so do the reports that it writes
afresh. `make signoff` signs off every case of the whole product. The cases that a command builds
can be narrowed with `CASES`, which must hold nominal (for example `make CASES="nominal wpe_p3"`).

`make` and `make test` run as many jobs at once as the cores that the process may use (`nproc`,
which honours an affinity mask, so `taskset -c 0,1 make` runs two), without a `-j` of the user's.
`make JOBS=N` sets another count. A characterisation or timing job is one process with one
ngspice thread. The kit comparison starts as many ngspice processes as the job count itself once
every nominal record is written, beside any timing job that is still running. The stages of `make test` whose commands start a process a core themselves (the
direct runs, the direct timing runs, the timed paths and signoff) run their targets one at a time,
each with `--jobs` set to the job count, and the unit tests run that many test threads.

`make bench` times the parse of the kit's tt library against Yosys and OpenSTA, and the
characterisation with an empty and with a warm cache, with the count of simulations in each. It
is a benchmark and is not part of `make test`. CI runs `.ci/run`, which installs what is missing,
calls `make test` and prints `signoff/pending`.

## 2. Tools

The following tools must be on the machine.

| tool | used for |
|---|---|
| Rust (cargo) | the `alder-leak` program and its tests |
| ngspice 45 with libngspice, pkg-config | characterisation (shared library) and direct runs (`ngspice -b`) |
| signoff | the project's sign-off, `signoff run signoff/alder_leak.toml` for nominal and `signoff/alder_leak_wpe.toml` for each scenario |
| OpenSTA (`sta`) | reads every written library state by state (`opensta-states`) and compares scaled libraries (`opensta-compare`); also used by signoff |
| Yosys | maps the counter of `synth/` onto the nominal library (`yosys-counter`); reads the written libraries inside signoff; peer tool of `make bench` |
| Icarus Verilog (`iverilog`, `vvp`) | simulates the mapped counter on the kit's Verilog models, read in place |
| patch, bash, GNU time | signoff's planted faults; `make bench` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, which lists what is not met or not built yet.

## 3. Flow

Each cell is described in `cells/` (pins, supply pins, storage group). One `alder-leak
characterise` run a cell loads the combined device models and the kit's plain cell netlist once,
enumerates the states from the storage group, reaches each by a short input sequence and settles
its leakage over transients of 1 ms to 1 s. It runs nominal first and then every scenario in
`scenarios/` on the same loaded circuit, altering each transistor's `delvto` by its shift and
reading it back, and restoring every instance after each scenario. It writes a one-cell library
to `build/cells/SCENARIO/` and a record of every measured current to `build/records/SCENARIO/`.
Each state's result is cached in `build/cache/` under a SHA-256 of the deck, the run's commands,
the `.spiceinit`, the ngspice version and every model file that the deck opens, so a rerun with
unchanged inputs simulates nothing. The scenario's name and file hash in a library are read
from the scenario file, never from the cache.

Every deck that the tool fills, for characterisation and for its own checks alike, carries the
lines of the model library's section (tt of the combined models, or of the older set for the
kit comparison) with their include paths made absolute, in place of `.lib FILE tt`. ngspice reads
the includes of every section of a library given to `.lib`, so an `ngspice -b` operating point of
one nfet_01v8 took 10.4 s that way and 0.43 s from the section's lines, with the same model cards
(`tests/model_section.rs` holds three device currents equal to 16 digits). Records and reports
still name the kit's library and section, and the deck holds no path of the checkout, so copies
of the project at other paths hit the same cache entries.

While it runs, the process prints one line a state to standard error (cell, case, state i of n,
value and settle windows used), and make frames each cell with a line at its start and end.
`build/log/CELL.log` keeps the same lines.

Pin capacitance is measured on the kit's layout extracted with capacitance, because the plain
netlist holds transistors with W and L only and so has no junction or wiring capacitance
(architecture, section 12.1). `make` writes `build/extracted/CELL.spice` for every characterised
cell with `signoff extract`. These files are built and never committed, and characterise stops
with the name of the make target when one is missing. A device map pairs each extracted device
with one kit instance by device type, W, L, gate net and the unordered pair of channel nets, with
the plain netlist's trailing `#` dropped. Devices in parallel with equal type and size pair as a
group and take one shift. A device that pairs with nothing, or a map that is not one to one up to
such twins, stops the run before any simulation. Scenario files keep naming kit instances, and
each shift reaches its extracted device through the map.

Characterise runs the extracted netlist in a second process of its own before the plain one, because
a second circuit loaded into one libngspice took 38 s here against 13 s for the first. Every input
pin is ramped from rail to rail in 1 ns, and the current of its source is integrated over the ramp
and 20 ns after it. A sequential cell's pin is ramped from the first state where the edge moves
neither the stored value nor the output. A support cell's pin is ramped from the first state in
which its edge switches the output, as on its timing arc. The rise and fall values and their mean
are written as `rise_capacitance`, `fall_capacitance` and `capacitance`, and the writer refuses an
input pin without them, because OpenSTA reads a missing capacitance as 0. The same pins are measured
on the plain netlist at nominal for the kit report, and every state is settled again on the
extracted netlist for the extracted-leakage study. Neither goes into a library. Each device's
nominal `delvto` is cached with the figures, so a process whose every figure is in the cache loads
no circuit.

The six sequential cells are sky130_fd_sc_hd__dfrtp_1, __sdfxtp_1, __edfxtp_1, __dlxtp_1,
__dlclkp_1 (an integrated clock gate, modelled by its `statetable`) and __dfxtp_4, with 12, 32,
16, 6, 6 and 8 states. `alder-leak kit-leakage` compares the nominal states with the kit's tt
library and decides which cells the merged libraries hold, and `alder-leak merge` joins them for
nominal and for each scenario. In `make test` dfrtp_1, dlxtp_1 and dlclkp_1 pass, and sdfxtp_1
(median 71.6 %), edfxtp_1 (57.1 %) and dfxtp_4 (137.2 %) miss the bound, so they are left out of
every written library and stand in `signoff/pending` with their medians. The kit comparison and
its rules are given in "alder-leak kit leakage comparison".

Four support cells without storage, sky130_fd_sc_hd__inv_1, __buf_1, __nand2_1 and __nor2_1,
join every written library with NLDM tables, so that Yosys's `abc` can map logic onto it and
OpenSTA can time paths through it. `alder-leak timing` measures `cell_rise`, `cell_fall`,
`rise_transition`, `fall_transition`, `rise_power` and `fall_power` of every arc on the extracted
netlist, in one libngspice process a cell, with 13 loaded instances in one transient.
Nominal starts from the kit's index and gains points between grid points where a look-up misses
its own run by more than 5 % or 2 ps, at most 12 an axis, and each scenario is measured on the
nominal's grid. The method is given in "alder-leak support-cell timing". A support cell's leakage
is judged like any other's, and where its kit median misses the bound, merge leaves its
`leakage_power` groups and `cell_leakage_power` out of the merged libraries and the cell keeps its
timing. In `make test` all four miss (inv_1 44.4 %, buf_1 136.3 %, nand2_1 25.4 %, nor2_1
64.7 %), so each stands in `signoff/pending` as `left_out:leakage:CELL`.

The three shipped scenarios are constructed, because no open kit ships WPE parameters.
`wpe_equal` shifts both polarities of inv_1 by about 15 mV, `wpe_p2` gives its pMOS twice the
nMOS shift and `wpe_p3` three times. Their files are written by `alder-leak scenario-generate`
from `scenarios/generator.toml`, and their format, the shift and its sign are given in
"alder-leak WPE scenarios".

## 4. Edit operations

The toolkit edits Liberty as well as writing it. Each operation reads units and operating
conditions from the library's own header and writes a file that parses back to the same tree.
The rules, errors and the dimension table of every attribute are given in "alder-leak Liberty
edit operations".

| command | does |
|---|---|
| `alder-leak subset LIB --cells NAME,... --output FILE` | keeps the header and the named cells (names or globs) |
| `alder-leak merge --name NAME --output FILE [--leakage-left-out LIST] LIB...` | joins libraries split by cell; headers must agree, table templates are joined, and listed support cells lose their leakage groups |
| `alder-leak scale LIB --time-unit 1ps --capacitive-load-unit 1ff --leakage-power-unit 1pW --output FILE` | converts units, table indices and `internal_power` energy included |
| `alder-leak replace-leakage --target LIB --source LIB --output FILE` | puts the source's `leakage_power` groups and `cell_leakage_power` into the target, in the target's unit |

## 5. Checks

`make test` runs the following stages in order on the CI sample (nominal and wpe_p3). Each stage
prints its wall time and the line of the CI budget that it counts against.

| stage | what it proves |
|---|---|
| unit tests | `cargo test`: parser, writer and round trip over every installed corner, a fuzz test of the parser, edit operations with their hand conversions, state enumeration, settle rule, scenario files and their generator, the sign of the shift, the cache |
| build | the tool in the release profile, and the first build of the fault profile that the planted faults rebuild from |
| models | characterisation of the cells at nominal and under wpe_p3, and the kit comparison (`reports/kit_leakage.md`) |
| direct runs | every state of nominal and wpe_p3 against an `ngspice -b` operating point whose deck applies the shift with ngspice's own expressions (`reports/direct_runs.md`, `reports/direct_runs_wpe_p3.md`) |
| hand check | one state a cell and the cell mean against the rail currents; one pin's charge on the extracted netlist against small-signal AC runs over its swing (`capacitance-check`, 5 %); dfrtp_1's D capacitance on the extracted netlist less the plain one against the sum of the capacitors on D (`wiring-check`, 20 %); inv_1's internal energy at its first slew and lightest load on both edges against an `ngspice -b` run of its own deck (`power-hand-check`, 5 % or 0.02 fJ) |
| wpe hand check | inv_1's channel currents under wpe_p3 against a second run with one device moved by 10 mV |
| wpe reports | every state on the extracted netlist against its written plain value, nominal and under wpe_p3 (`reports/leakage_extracted.md`); every state's nominal and scenario power, histograms of the total and channel ratios, each cell's highest and lowest state read back from the written one-cell libraries, the channel current balance and one state against a run with one polarity shifted (`reports/leakage_wpe_p3.md` and `.svg`) |
| support timing | every support-cell arc's grid and worst between-point error, failing where a point still misses with its axis at the cap (`reports/support_timing.md`); the support cells' tables and their WPE shifts at a grid point and two points between grid points of every arc against `ngspice -b` runs of their own deck with the shifts applied by ngspice's expressions, value within 5 % or 2 ps and shift at the grid point within 10 % or 0.5 ps (`reports/direct_timing.md`); a 4-bit counter mapped by Yosys with `dfflibmap` and `abc` onto the nominal library, every cell from it and the flops as dfrtp_1, counting and resetting in Icarus (`reports/counter.md`); three fixed support-cell paths timed in OpenSTA against whole-path and stage-wise `ngspice -b` runs on the extracted netlists (`reports/timed_paths.md`) |
| opensta states | OpenSTA reads each written library with no warning, and an instance held in each state reads that state's value within 0.1 %; the scaled library and the kit's tt library with our leakage put in (from 1nW, 1pW and 1uW sources) read the merged library's values |
| opensta compare | the kit's tt library and its copy scaled to ps, fF and pW give the same path timing and power split on a flop-to-flop path, within one unit of the last printed digit |
| signoff | `signoff run signoff/alder_leak.toml`, planted faults included, and `signoff run signoff/alder_leak_wpe.toml -D scenario=wpe_p3`; `make signoff` runs the second for every scenario |

`make test` ends with the time of each budget line against its minutes (the architecture, section
14) and the size of `lib/` and `reports/` against 300 KB. It does not fail on time, because its
limits are set by count. The planted faults' share is read from signoff's own faults line.

Each planted fault is a patch that signoff applies to a copy of the project at a new path, where
the tool must be built again. The faults build it with the cargo profile `fault`, which inherits
the release profile at optimisation level 0 and writes no incremental data, because incremental
data does not carry to a new path. The build stage makes the profile's first build, so that every
copy carries the compiled dependencies, and each fault's command makes only the cases and cells
that its checks read, because signoff runs it twice (clean and planted).

Both signoff configurations set `parasitics = "c"`, so signoff replays every library on the kit's
layout extracted with capacitance, the netlist of the pin capacitance. Its leakage replay then
compares plain-netlist leakage with extracted runs inside its factor of 1.35.

A scenario library is replayed on the shifted netlist of its scenario (architecture, section
12.7), so every scenario item of signoff, the support cells' arcs included, is judged with each
device's Vth shift in the circuit. `make` writes the netlists with `alder-leak shifted-netlist`.
`build/shifted/devices.spice` holds a copy of the kit's subcircuit of each device type, read in
place from the files that the combined models' tt section opens, with a parameter `dvth` added to
its `delvto`. `build/shifted/SCENARIO/CELL.spice` is the extracted netlist with every device on
that copy and its own `dvth` (+dVth for nMOS, -dVth for pMOS), taken through the device map.
`signoff/alder_leak_wpe.toml` names both (`[library] netlist` and `[spice] include`). The
characterisation still alters `delvto` on the loaded circuit. On inv_1 under wpe_p3, with a
0.2 ns ramp into 5 fF, both routes give the same `delvto` and the same 50 % crossings
(`tests/shifted_netlist.rs`).

A shift moves each state's total leakage by about 1 %, because most of it is VPB current that a
Vth shift does not move, so signoff's leakage replay, inside its factor of 1.35, cannot tell a
wrong shift. Only the rail and channel currents show one, and the direct runs and the WPE hand
check compare them.

## 6. Reports

`reports/kit_leakage.md`, `reports/direct_runs.md`, `reports/direct_runs_wpe_p3.md`,
`reports/leakage_wpe_p3.md` with its picture `reports/leakage_wpe_p3.svg`,
`reports/leakage_extracted.md`, `reports/support_timing.md`, `reports/direct_timing.md`,
`reports/timed_paths.md` and `reports/counter.md` are written afresh by `make test` on the CI
sample and committed, so the last four and the extracted-leakage report cover nominal and wpe_p3.
`reports/direct_runs_wpe_equal.md`, `reports/direct_runs_wpe_p2.md`,
`reports/direct_timing_wpe_equal.md`, `reports/direct_timing_wpe_p2.md`, and
`reports/leakage_wpe_equal.md` and `reports/leakage_wpe_p2.md` with their pictures are written by
`make` and committed, and CI does not write them. Each report's first line names the run that
wrote it (`make test` on the CI cases, or `make` on every case). Each report names the command and run that made it, and each scenario report
starts with the scenario's name and file hash. The direct
runs, scenario and extracted-leakage reports give a row a cell and every failing state, and their
state-by-state rows go to `build/reports/*.csv`, as do the point-by-point checks of the direct
timing runs. These files are not committed, to keep the committed
samples and reports under 300 KB (the architecture, section 14).

The kit report gives, beside the kit comparison of every state, the drive-strength sweep of its
measured reason (inv_1 to inv_16 in both input states, run by `kit-leakage` itself on the plain
netlist) and a table of every input pin's rise and fall capacitance on the plain and the
extracted netlist against the kit's value. `reports/leakage_extracted.md` sets every state's
extracted-netlist leakage beside its written plain value for nominal and each scenario, with the
median and the worst difference of each cell and case. Its values go into no library.

A scenario's leakage report leads with a summary table that names every cell's highest and lowest
state under the scenario, by the value in its one-cell library, with the cell's median total and
channel ratios. Cells left out of the libraries are marked with their kit median, and equal
values name the state that comes first in the record. Two histograms over every state of every
characterised cell follow. The total ratio is counted in bins of 0.005 from 0.95 to 1 and the
channel ratio in bins of 0.05 from 0.25 to 0.7, each with one bin below and one above, and a
value on an edge counts in the bin that starts at it. `alder-leak wpe-report` then reads the
summary back from the report's text and fails where a named state does not hold the greatest or
least value of its one-cell library, or where a printed value differs from the written one. The
signoff fault `summary_swap` exchanges every cell's highest and lowest state in the summary, and
this check then fails on the values.

`lib/alder_leak_nominal__tt_025C_1v80.lib` is a committed copy of the merged nominal library,
and signoff checks that it equals the one just built. With the support cells' tables each merged
library is about 73 KB, so the scenario libraries are not committed and their sign-off has no
rebuilt check. They are written by `make` to `build/lib/SCENARIO/`.
