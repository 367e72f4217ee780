# alder-leak

alder-leak is a Liberty toolkit for reliability work on sky130_fd_sc_hd. It parses, edits and
writes Liberty, and it characterises the state-dependent leakage of sequential cells in
libngspice, so that each stored state of a flip-flop or latch gets its own `leakage_power` group.
Later releases add well edge proximity (WPE) scenarios and clock-to-Q and hold timing.

## 1. Set-up

The kit is read in place from `$PDK_ROOT` (sky130A). On a fresh machine two commands are needed:

    make          # builds build/lib/nominal/alder_leak_nominal__tt_025C_1v80.lib
    make test     # runs every test and check, ending with signoff

`make JOBS=N` runs N characterisation processes at once, each with one ngspice thread. CI runs
`.ci/run`, which installs what is missing, calls `make test` and prints `signoff/pending`.

## 2. Tools

The following tools must be on the machine.

| tool | used for |
|---|---|
| Rust (cargo) | the `alder-leak` program and its tests |
| ngspice 45 with libngspice, pkg-config | characterisation (shared library) and direct runs (`ngspice -b`) |
| signoff | the project's sign-off, `signoff run signoff/alder_leak.toml` |
| OpenSTA, Yosys | read the written libraries inside signoff |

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

## 4. Reports

`reports/kit_leakage.md` and `reports/direct_runs.md` are written by `make test` and committed.
Each names the command and run that made it. `lib/alder_leak_nominal__tt_025C_1v80.lib` is a
committed copy of the merged library, and signoff checks that it equals the one just built.
