.. ----------------------------------------------------------------------
.. support_timing.rst   NLDM tables of the support cells
.. ----------------------------------------------------------------------

===================================
alder-leak support-cell timing
===================================

1. Design
=========

sky130_fd_sc_hd__inv_1, __buf_1, __nand2_1 and __nor2_1 join every written library with NLDM
delay, slew and internal power tables, so that Yosys's ``abc`` can map logic onto the library and
OpenSTA can time paths through it. ``alder-leak timing`` measures them in one libngspice process
a cell on the kit's layout extracted with capacitance (``build/extracted/CELL.spice``), the
netlist that signoff replays with ``parasitics = "c"``. It writes one record a case to
``build/timing/CASE/CELL.json``, and ``characterise`` writes the tables from it into the cell's
output pin. Leakage and pin capacitance come from ``characterise``. Each input pin is ramped
from the first state in which its edge switches the output, as on its timing arc, so its
capacitance is measured with the output switching.

The deck (``decks/support_timing.sp``) holds 13 instances of the cell. Each drives its own load
capacitor and has its own VPWR and VPB sources, so that its supply energy is measured apart. All
instances share one pulse source a pin. A run ramps the arc's pin up and back down and holds the
other inputs at the level where the arc's pin moves the output, so a row of up to 13 loads at one
input transition costs one transient. Between runs only the pulse and the load capacitors are
altered, and under a scenario each instance's devices take their shifts through the device map.
Each run is cached under a hash of the deck, the commands and every file ngspice opens.

Each table names a template of its own size, ``delay_template_RxC`` or ``power_template_RxC``,
and gives its own index. Yosys's ``abc`` (0.69) crashes on a template without an index and stops
on a table whose size differs from its template's, so ``characterise`` writes into each library
the templates of the sizes that its tables hold, and ``merge`` joins them.

2. Arcs
=======

An arc runs from every input named in the output's function. ``timing_sense`` follows from the
function over every side state, and ``timing_type`` is ``combinational``. The arc is measured in
the one side state in which its pin moves the output. The writer checks the written sense
against the function once more and refuses a record that lacks an arc.

The arcs of the four cells are given in the following table.

=========  ======  ==========  ================  ===================
cell       output  function    arc pins          side input level
=========  ======  ==========  ================  ===================
inv_1      Y       ``!A``      A                 none
buf_1      X       ``A``       A                 none
nand2_1    Y       ``!(A&B)``  A, B              the other pin high
nor2_1     Y       ``!(A|B)``  A, B              the other pin low
=========  ======  ==========  ================  ===================

3. Measurement
==============

The input is a straight ramp whose 20 % to 80 % time equals the index value, so the full ramp
is the index value over 0.6. Delay runs from the input's 50 % point to the output's, and
transition is the output's 20 % to 80 % time, the header's thresholds. A delay can be negative at
slow ramps and light loads, and it is written as measured. The output must sit within 1 % of the
supply on its starting rail before each edge and on its final rail at the end of the window,
otherwise the run fails.

Each edge's window runs from the start of its ramp to the start of the next one. The window is
the ramp plus a settling time of 1 ns and 100 ps per femtofarad of the run's heaviest load, at
most 10 ns. The loads of a row are taken lightest first, 13 to a run. The time step is at most a
tenth of the ramp, within 1 ps and 5 ps, because a 5 ps step on a 16.7 ps ramp put inv_1's light-load
fall energy 4 % off its converged value.

Internal energy is the energy drawn from VPWR and VPB over the window, less the leakage power of
the state after the edge times the window, less C V^2 of the load on an output rise only,
because a falling output discharges its load to ground and draws nothing from the supply for it.
The leakage power of both states comes from an operating point. ``rise_power`` and
``fall_power`` are written in the header's derived energy unit (capacitive load unit times
voltage unit squared, pJ for pF and V). A fall energy can be negative (inv_1 at 0.01 ns and
0.5 fF: -0.567 fJ in ``make test``), and it is written as measured.

4. Grid
=======

Nominal starts from the kit's index of the arc's ``cell_rise`` table, read in place from the
kit's tt Liberty, and simulates every point between two grid points in both axes. A point misses
where the bilinear look-up of one of the four timing tables differs from its own run by more than
5 % or 2 ps, whichever is larger. The midpoint of each interval that holds a miss joins the grid,
the worst interval first, until the axis holds 12 points, and the new intervals are checked again.
Each scenario is measured on the nominal's final grid, and its points between grid points are not
simulated. ``alder-leak timing-report`` writes ``reports/support_timing.md`` with every arc's grid,
the points added and the worst between-point error, and fails where a point still misses with
its axis at the cap.

5. Checks
=========

signoff replays the nominal library's tables on the same extracted netlists at a grid point, a
point between grid points and any sharp bend, and compares its delay and slew tables with the
kit's (median 10 %). The project's own checks of the tables are given in the following table.

=====================  ==========================================================  =================
check                  what it compares                                            bound
=====================  ==========================================================  =================
``timing-report``      every point between grid points against its own run         5 % or 2 ps
``power-hand-check``   inv_1's internal energy at its first slew and lightest       5 % or 0.02 fJ
                       load, both edges, against an ``ngspice -b`` run
``direct-timing``      every arc at a grid point, two points between grid          value 5 % or
                       points and each drawn point, nominal and under each         2 ps; shift at
                       scenario, against ``ngspice -b`` runs with the shifts       the grid point
                       applied by ngspice's expressions                            10 % or 0.5 ps
``timed-paths``        three fixed paths in OpenSTA against whole-path and         10 %, the 0.65 ns
                       stage-wise ``ngspice -b`` runs                              class 20 %
``yosys-counter``      a 4-bit counter mapped with ``dfflibmap`` and ``abc``,      every cell from
                       simulated in Icarus on the kit's Verilog models             the library
=====================  ==========================================================  =================

signoff replays a scenario library on the scenario's shifted netlist, so its arcs check holds
each scenario table's values, and ``direct-timing`` holds the shift itself. Between grid points the written shift is a
difference of two look-ups, and its interpolation error can pass 0.5 ps on a slew of a few
hundred picoseconds, so a shift over its bound there is listed in the report and does not fail
the check. A fixed list in ``src/report/direct_timing.rs`` adds points drawn at random to their
arcs, and each is checked in all four tables like a point between grid points. It holds
nor2_1's B arc at 1.3403 ns and 16.888 fF, where the shift of the rise transition under a
scenario bends inside its interval. On the records of ``make test`` the check lists inv_1's fall
transition in the last interval of both axes under every scenario (1.9 ps), and nor2_1's rise
transition at the drawn point under wpe_p2 and wpe_p3 (1.3 ps and 2.3 ps).
