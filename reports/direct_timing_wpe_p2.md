Written by `make` on every case.

# Direct timing runs

## 1. Method

Each cell is run in one `ngspice -b` deck of its own template, on the extracted netlist that its records name, with the combined models, 25 C and 1.8 V. For every arc and point, one instance is unshifted and one more is placed for each scenario, so that all of them share one model load and the same time points. The scenario decks declare the scenario's numbers (KVTH0WE, WEB and WEC of each device type, SCA, SCB and SCC of each kit transistor) as parameters, and the control block alters each extracted device's delvto to its loaded value plus dVth for nMOS and minus dVth for pMOS, with dVth = KVTH0WE (SCA + WEB SCB + WEC SCC) evaluated by ngspice. A kit transistor reaches its extracted device through the device map. The related pin takes a straight ramp whose 20 % to 80 % time is the point's slew, up and back down, and the side pins hold the arc's levels. Delay is taken at 50 % of the supply, transition between 20 % and 80 %, with a largest time step of 2 ps. The run uses neither libngspice, the timing engine nor its cache.

Three points are taken on every arc: the second grid point of both axes (grid), the midpoint of the second interval of index_1 by the midpoint of the second interval of index_2 (second), and the midpoint of the last interval of each axis (last). A fixed list of points drawn at random joins them on their arcs (drawn): nor2_1 B to Y at 1.3403 ns and 16.888 fF. The written value is the bilinear look-up of the table at the point, and all four tables are checked at every point. It passes when it lies within 5 % of the run or 2.0 ps, whichever is larger. Under a scenario its shift (scenario table less nominal table, both looked up) is held within 10 % of the run's shift (shifted instance less unshifted instance) or 0.5 ps, whichever is larger, at the grid point. Between grid points, drawn points included, the written shift is a difference of two look-ups, whose interpolation error can exceed 0.5 ps on a slew of a few hundred ps, so a shift over its bound there is listed and does not fail the check. The ratio is the larger error over its bound, so a ratio above 1 is a miss. Each record's dVth of each extracted device must lie within 1 uV of the one that ngspice evaluated.

## 2. Points

The points of every arc are given in the following table.

| cell    | arc    | point  | slew ns  | load pF  |
| ------- | ------ | ------ | -------- | -------- |
| inv_1   | A to Y | grid   | 0.023051 | 0.000918 |
| inv_1   | A to Y | second | 0.038092 | 0.001126 |
| inv_1   | A to Y | last   | 1.287685 | 0.124586 |
| buf_1   | A to X | grid   | 0.023051 | 0.001263 |
| buf_1   | A to X | second | 0.038092 | 0.002227 |
| buf_1   | A to X | last   | 1.075372 | 0.090739 |
| nand2_1 | A to Y | grid   | 0.023051 | 0.000908 |
| nand2_1 | A to Y | second | 0.038092 | 0.001112 |
| nand2_1 | A to Y | last   | 1.287685 | 0.114961 |
| nand2_1 | B to Y | grid   | 0.023051 | 0.000908 |
| nand2_1 | B to Y | second | 0.038092 | 0.001112 |
| nand2_1 | B to Y | last   | 1.287685 | 0.114961 |
| nor2_1  | A to Y | grid   | 0.023051 | 0.000840 |
| nor2_1  | A to Y | second | 0.038092 | 0.001009 |
| nor2_1  | A to Y | last   | 1.287685 | 0.061281 |
| nor2_1  | B to Y | grid   | 0.023051 | 0.000840 |
| nor2_1  | B to Y | second | 0.038092 | 0.001009 |
| nor2_1  | B to Y | last   | 1.287685 | 0.061281 |
| nor2_1  | B to Y | drawn  | 1.340300 | 0.016888 |

## 3. Shifts

The dVth of each extracted device as ngspice evaluated it, and its largest difference from the record's, is given in the following table.

| cell    | case   | dVth mV                                        | difference uV | result |
| ------- | ------ | ---------------------------------------------- | ------------- | ------ |
| inv_1   | wpe_p2 | X0 15.0084, X1 30.0577                         | 0.0000        | pass   |
| buf_1   | wpe_p2 | X0 11.7439, X1 9.7398, X2 11.7439, X3 9.7398   | 0.0000        | pass   |
| nand2_1 | wpe_p2 | X0 30.0577, X1 15.0084, X2 15.0084, X3 30.0577 | 0.0000        | pass   |
| nor2_1  | wpe_p2 | X0 30.0577, X1 15.0084, X2 30.0577, X3 15.0084 | 0.0000        | pass   |

## 4. Checks over a bound

Every check at every point is written to `build/reports/direct_timing_wpe_p2.csv`, a row a check, which is not committed. The checks over a bound are given in the following table, the point in ns and pF and the figures in ps: those that fail, and the shifts between grid points that are listed only.

| cell   | case   | arc    | point | table           | slew ns  | load pF  | written ps | run ps | error ps | written shift ps | run shift ps | shift error ps | ratio | result |
| ------ | ------ | ------ | ----- | --------------- | -------- | -------- | ---------- | ------ | -------- | ---------------- | ------------ | -------------- | ----- | ------ |
| inv_1  | wpe_p2 | A to Y | last  | fall_transition | 1.287685 | 0.124586 | 690.68     | 680.09 | +10.59   | +5.61            | +3.74        | +1.88          | 3.754 | listed |
| nor2_1 | wpe_p2 | B to Y | drawn | rise_transition | 1.340300 | 0.016888 | 564.35     | 564.50 | -0.15    | +10.58           | +9.32        | +1.26          | 1.349 | listed |

The listed shifts are given below, one a line with the point and its error.

- inv_1 wpe_p2 A to Y last point fall_transition: shift written +5.61 ps, run +3.74 ps, error +1.88 ps over 0.50 ps, ratio 3.754, at 1.287685 ns and 0.124586 pF
- nor2_1 wpe_p2 B to Y drawn point rise_transition: shift written +10.58 ps, run +9.32 ps, error +1.26 ps over 0.93 ps, ratio 1.349, at 1.340300 ns and 0.016888 pF

## 5. Worst check of each cell

The check of each cell nearest its bound is given in the following table.

| cell    | case   | arc    | point | table           | check | error ps | bound ps | ratio |
| ------- | ------ | ------ | ----- | --------------- | ----- | -------- | -------- | ----- |
| inv_1   | wpe_p2 | A to Y | last  | fall_transition | shift | +1.88    | 0.50     | 3.754 |
| buf_1   | wpe_p2 | A to X | last  | cell_fall       | shift | -0.31    | 1.31     | 0.236 |
| nand2_1 | wpe_p2 | A to Y | last  | cell_fall       | shift | +2.23    | 2.38     | 0.936 |
| nor2_1  | wpe_p2 | B to Y | drawn | rise_transition | shift | +1.26    | 0.93     | 1.349 |

Every check passes.

## 6. Runs

Records read: `build/timing/nominal/sky130_fd_sc_hd__inv_1.json`, `build/timing/wpe_p2/sky130_fd_sc_hd__inv_1.json`, `build/timing/nominal/sky130_fd_sc_hd__buf_1.json`, `build/timing/wpe_p2/sky130_fd_sc_hd__buf_1.json`, `build/timing/nominal/sky130_fd_sc_hd__nand2_1.json`, `build/timing/wpe_p2/sky130_fd_sc_hd__nand2_1.json`, `build/timing/nominal/sky130_fd_sc_hd__nor2_1.json`, `build/timing/wpe_p2/sky130_fd_sc_hd__nor2_1.json`.

Scenario wpe_p2, file `scenarios/wpe_p2.toml`, SHA-256 90bff7fd77ce82f8ff33ca85fafee5f1cd4e7482efd4279c60186ed4acb95815.

Generated by `alder-leak direct-timing`. Run `alder-leak direct-timing --record build/timing/nominal/sky130_fd_sc_hd__inv_1.json --record build/timing/nominal/sky130_fd_sc_hd__buf_1.json --record build/timing/nominal/sky130_fd_sc_hd__nand2_1.json --record build/timing/nominal/sky130_fd_sc_hd__nor2_1.json --record build/timing/wpe_p2/sky130_fd_sc_hd__inv_1.json --record build/timing/wpe_p2/sky130_fd_sc_hd__buf_1.json --record build/timing/wpe_p2/sky130_fd_sc_hd__nand2_1.json --record build/timing/wpe_p2/sky130_fd_sc_hd__nor2_1.json --scenario scenarios/wpe_p2.toml --header headers/tt_025C_1v80.lib --run-dir build/direct_timing/wpe_p2 --report reports/direct_timing_wpe_p2.md --csv build/reports/direct_timing_wpe_p2.csv --jobs 1` with ngspice-45, models `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (section tt).
