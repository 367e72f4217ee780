# Support-cell timing tables

## 1. Method

Every arc of inv_1, buf_1, nand2_1 and nor2_1 is measured by `alder-leak timing` on the kit's layout extracted with capacitance, with a straight input ramp whose 20 % to 80 % time is the index value, the side inputs at the level where the arc's pin moves the output, and the header's thresholds. Nominal starts from the kit's index of the arc and simulates every point between two grid points in both axes. Where a look-up misses its own run by more than 5 % or 2 ps, the midpoint of that interval joins the grid, at most 12 points an axis, and the new intervals are checked again. Each scenario is measured on the nominal's final grid, and its points between grid points are not simulated. The ratio below is the look-up error over that bound, so a ratio above 1 is a miss.

## 2. Grids and between-point errors

The arcs of every case are given in the following table. Runs are the transients and operating points of a record, given on its first arc.

| cell    | case    | arc    | grid    | points added | points between | worst ratio | worst point                                                                 | misses | runs             |
| ------- | ------- | ------ | ------- | ------------ | -------------- | ----------- | --------------------------------------------------------------------------- | ------ | ---------------- |
| inv_1   | nominal | A to Y | 9 by 12 | 2 and 5      | 283            | 0.700       | cell_fall at 0.202392 ns, 0.00505415 pF: 0.0749532 ns against 0.0776701 ns  | 0      | 35 run, 0 cached |
| buf_1   | nominal | A to X | 7 by 7  | 0 and 0      | 120            | 0.756       | cell_rise at 1.07537 ns, 0.000881605 pF: 0.138881 ns against 0.144333 ns    | 0      | 14 run, 0 cached |
| nand2_1 | nominal | A to Y | 8 by 12 | 1 and 5      | 249            | 0.800       | cell_fall at 0.466527 ns, 0.000704138 pF: 0.0602463 ns against 0.0627551 ns | 0      | 62 run, 0 cached |
| nand2_1 | nominal | B to Y | 8 by 11 | 1 and 4      | 227            | 0.790       | cell_fall at 0.466527 ns, 0.0005 pF: 0.0664246 ns against 0.069156 ns       | 0      |                  |
| nor2_1  | nominal | A to Y | 8 by 12 | 1 and 5      | 249            | 0.807       | cell_fall at 0.466527 ns, 0.00066982 pF: 0.0664262 ns against 0.0692202 ns  | 0      | 66 run, 0 cached |
| nor2_1  | nominal | B to Y | 9 by 12 | 2 and 5      | 283            | 0.659       | cell_fall at 0.202392 ns, 0.00066982 pF: 0.0412483 ns against 0.0426527 ns  | 0      |                  |
| inv_1   | wpe_p3  | A to Y | 9 by 12 | 0 and 0      | 0              | -           | not checked                                                                 | 0      | 10 run, 0 cached |
| buf_1   | wpe_p3  | A to X | 7 by 7  | 0 and 0      | 0              | -           | not checked                                                                 | 0      | 8 run, 0 cached  |
| nand2_1 | wpe_p3  | A to Y | 8 by 12 | 0 and 0      | 0              | -           | not checked                                                                 | 0      | 18 run, 0 cached |
| nand2_1 | wpe_p3  | B to Y | 8 by 11 | 0 and 0      | 0              | -           | not checked                                                                 | 0      |                  |
| nor2_1  | wpe_p3  | A to Y | 8 by 12 | 0 and 0      | 0              | -           | not checked                                                                 | 0      | 19 run, 0 cached |
| nor2_1  | wpe_p3  | B to Y | 9 by 12 | 0 and 0      | 0              | -           | not checked                                                                 | 0      |                  |

## 3. Worst arc of each cell

The worst between-point look-up of each cell over its arcs at nominal is given in the following table.

| cell    | arc    | worst ratio | worst point                                                                 |
| ------- | ------ | ----------- | --------------------------------------------------------------------------- |
| inv_1   | A to Y | 0.700       | cell_fall at 0.202392 ns, 0.00505415 pF: 0.0749532 ns against 0.0776701 ns  |
| buf_1   | A to X | 0.756       | cell_rise at 1.07537 ns, 0.000881605 pF: 0.138881 ns against 0.144333 ns    |
| nand2_1 | A to Y | 0.800       | cell_fall at 0.466527 ns, 0.000704138 pF: 0.0602463 ns against 0.0627551 ns |
| nor2_1  | A to Y | 0.807       | cell_fall at 0.466527 ns, 0.00066982 pF: 0.0664262 ns against 0.0692202 ns  |

## 4. Records read

`build/timing/nominal/sky130_fd_sc_hd__inv_1.json`, `build/timing/nominal/sky130_fd_sc_hd__buf_1.json`, `build/timing/nominal/sky130_fd_sc_hd__nand2_1.json`, `build/timing/nominal/sky130_fd_sc_hd__nor2_1.json`, `build/timing/wpe_p3/sky130_fd_sc_hd__inv_1.json`, `build/timing/wpe_p3/sky130_fd_sc_hd__buf_1.json`, `build/timing/wpe_p3/sky130_fd_sc_hd__nand2_1.json`, `build/timing/wpe_p3/sky130_fd_sc_hd__nor2_1.json`

