# alder-leak

alder-leak is a Liberty toolkit for reliability work on sky130_fd_sc_hd. It parses, edits and
writes Liberty, and it characterises the state-dependent leakage of sequential cells in
libngspice, so that each stored state of a flip-flop or latch gets its own `leakage_power` group.
Later releases add well edge proximity (WPE) scenarios and clock-to-Q and hold timing.

## 1. Set-up

The kit is read in place from `$PDK_ROOT` (sky130A). On a fresh machine two commands are needed:

    make          # builds build/lib/nominal/alder_leak_nominal__tt_025C_1v80.lib
    make test     # runs every test and check, ending with signoff

`make bench` times the parse of the kit's tt library against Yosys and OpenSTA. It is a
benchmark and is not part of `make test`.

`make JOBS=N` runs N characterisation processes at once, each with one ngspice thread. CI runs
`.ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.

## 2. Tools

The following tools must be on the machine.

| tool | used for |
|---|---|
| Rust (cargo) | the `alder-leak` program and its tests |
| ngspice 45 with libngspice, pkg-config | characterisation (shared library) and direct runs (`ngspice -b`) |
| signoff | the project's sign-off, `signoff run signoff/alder_leak.toml` |
| OpenSTA (`sta`) | reads every written library state by state (`opensta-states`) and compares scaled libraries (`opensta-compare`); also used by signoff |
| Yosys | reads the written libraries inside signoff; peer tool of `make bench` |
| patch, bash, GNU time | signoff's planted faults; `make bench` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands in `signoff/pending`, which lists what is not met or not built yet.

## 3. Flow

Each cell is described in `cells/` (pins, supply pins, storage group). One `alder-leak
characterise` process a cell loads the combined device models and the kit's cell netlist once,
enumerates the states from the storage group, reaches each by a short input sequence and settles
its leakage over transients of 1 ms to 1 s. It writes a one-cell library to
`build/cells/nominal/` and a record of every measured current to `build/records/nominal/`.
`alder-leak kit-leakage` compares the states with the kit's tt library and decides which cells the
merged library holds, and `alder-leak merge` joins them. `alder-leak direct-runs` then checks every
state against `ngspice -b` operating points.

## 4. Edit operations

The toolkit edits Liberty as well as writing it. Each operation reads units and operating
conditions from the library's own header and writes a file that parses back to the same tree.
The rules, errors and the dimension table of every attribute are given in "alder-leak Liberty
edit operations".

| command | does |
|---|---|
| `alder-leak subset LIB --cells NAME,... --output FILE` | keeps the header and the named cells (names or globs) |
| `alder-leak merge --name NAME --output FILE LIB...` | joins libraries split by cell; headers must agree |
| `alder-leak scale LIB --time-unit 1ps --capacitive-load-unit 1ff --leakage-power-unit 1pW --output FILE` | converts units, table indices and `internal_power` energy included |
| `alder-leak replace-leakage --target LIB --source LIB --output FILE` | puts the source's `leakage_power` groups and `cell_leakage_power` into the target, in the target's unit |

## 5. Checks

`make test` runs the following stages in order and prints the wall time of each.

| stage | what it proves |
|---|---|
| unit tests | `cargo test`: parser, writer and round trip over every installed corner, a fuzz test of the parser, edit operations with their hand conversions, state enumeration, settle rule |
| models | characterisation of the cells and the kit comparison (`reports/kit_leakage.md`) |
| direct runs | every state against an `ngspice -b` operating point (`reports/direct_runs.md`) |
| hand check | one state a cell and the cell mean against the rail currents |
| opensta states | OpenSTA reads each written library with no warning, and an instance held in each state reads that state's value within 0.1 %; the scaled library and the kit's tt library with our leakage put in (from 1nW, 1pW and 1uW sources) read the merged library's values |
| opensta compare | the kit's tt library and its copy scaled to ps, fF and pW give the same path timing and power split on a flop-to-flop path, within one unit of the last printed digit |
| signoff | `signoff run signoff/alder_leak.toml`, planted faults included |

## 6. Reports

`reports/kit_leakage.md` and `reports/direct_runs.md` are written by `make test` and committed.
Each names the command and run that made it. `lib/alder_leak_nominal__tt_025C_1v80.lib` is a
committed copy of the merged library, and signoff checks that it equals the one just built.
