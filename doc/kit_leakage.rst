.. ----------------------------------------------------------------------
.. kit_leakage.rst   Nominal leakage held against the kit's Liberty
.. ----------------------------------------------------------------------

=================================
alder-leak kit leakage comparison
=================================

1. Design
=========

The ``kit-leakage`` command compares the written nominal leakage of every state with the kit's
shipped tt Liberty
(``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`` unless
``--kit`` names another). It reads each cell's record and its single-cell library, converts both
libraries' values with their own header's ``leakage_power_unit``, and matches states by the meaning
of their ``when`` strings, so every state on either side must be matched exactly once. The error of
a state is (ours - kit) / kit, and a cell is judged by the median of the absolute error over its
states. For an even count the median is the mean of the middle two.

Every state of every cell is also run on the kit's older model set (``libs.tech/ngspice``) by the
direct-run method, and the report gives those values beside the written and the kit values. The
command then decides which cells the written library holds with their leakage, and writes the report
and three lists. The report also carries a drive-strength sweep of the inverters (section 4) and a
comparison of every input pin's capacitance with the kit's (section 5). Neither one judges a cell.

2. Bound and widening
=====================

A cell passes when its median absolute error is at most 25 %. The bound widens to 50 % for a
sequential cell only, and only where both parts of the measured reason hold. The first part is the
rail split of the record, which holds when the median share of the cell's state power drawn from VPB
is over 80 %. The second is the older model set, which holds when its own median absolute error
against the kit over the cell's states is over 25 %. The report's Measured reason section gives both
parts for each cell and for the class, and its ``reason`` column reads either ``holds`` or
``does not hold``. A cell that does not hold both parts is judged at 25 %, whatever its median, and
a median over 50 % fails with both parts holding.

The class is every cell that keeps its leakage. Its median is taken over all states of those cells
and judged under the same rule, with the older set's median pooled over the same states.

A sequential cell whose median misses its bound is left out of the written library whole, since its
leakage is its model, and it is listed with its measured median.

3. Support cells
================

A support cell is a cell without a storage group, such as inv_1. The characteriser writes
``"combinational": true`` in its record, and the command takes the support role from that field. A
record without the field is read as a sequential cell.

A support cell is judged at 25 % only. The widening cannot apply, because a two-state cell with one
state nearly free of VPB current, such as inv_1 with A low, keeps its median VPB share near 50 %. A
support cell within 25 % keeps its leakage and joins the class like any other cell.

A support cell whose median misses 25 % is handled as a missed arc. It does not fail. Its
``leakage_power`` groups are left out of the written library, the cell keeps its timing, and it is
named in the left-out list with its measured median. The command itself edits no library, so the
left-out list names the cells whose groups must be left out when the library is merged. The report
gives every support cell's median in its Support cells section, and names the pending row
``left_out:leakage:CELL`` of each left-out cell. Such a cell does not join the class.

4. Drive-strength sweep
=======================

The Measured reason section of the report ends with a sweep of inv_1, inv_2, inv_4, inv_8 and
inv_16, each with A high and with A low. It shows how the pMOS-off leakage of ours and of the kit
follows the pMOS width, the effect described in the architecture, section 11.

Every cell is run on the kit's plain netlist with the characterisation's model set
(``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, section ``tt``, unless ``--models`` and
``--section`` name others) by the direct-run method. A is held at its level from power-up through a
state-setting transient, and the operating point that follows starts from the settled nodes. Both
decks set ``gmin=1e-15``. The voltage, temperature and stepping are taken from the records, which
must agree. The cells are dealt into ``--jobs`` groups, and each group is one ngspice run with
every state of its cells, in a folder of ``RUN_DIR/drive_sweep`` named after its cells joined by
``+``, because a model load takes longer than the runs it serves. The older-model runs are grouped
in the same way under ``RUN_DIR/old_models``.

The kit's value of a state is the cell's ``leakage_power`` group whose ``when`` means A, or !A, in
the kit Liberty read in place. Ours is the power delivered by VPWR, VPB and the input held high, as
in the direct runs. The sweep table holds the following columns, with the A-high rows first and
each state in order of drive strength.

=================  ==================================================================
Column             Content
=================  ==================================================================
``A``              Level of the input (1 or 0)
``cell``           Cell name
``pMOS width um``  Summed drawn width of the cell's pMOS devices in the netlist
``kit pW``         The kit's value
``ours pW``        Power delivered by VPWR, VPB and A where high
``ours / kit``     Ratio of the two
``VPB %``          Share of ours delivered by VPB
=================  ==================================================================

The sentence under the table is computed from the same values. It gives how many times ours and
the kit's value grow from inv_1 to inv_16 against the growth of the pMOS width, and the range of
ours per unit of pMOS width relative to inv_1.

The kit values and the pMOS widths are read before any run. A cell whose kit entry lacks either
group, or holds two groups of the same meaning, therefore fails the command before ngspice starts.
A failed run, or an output off its rail, fails the command with no value put in its place. The
report is still written, with the ngspice errors in place of the table.

``--skip-drive-sweep`` leaves the sweep out, and the section then says that it was not run. The
checks of the comparison use it, because the sweep takes ten ngspice processes.

5. Pin capacitance
==================

The last section of the report compares every input pin of every record with the kit's Liberty.
Each pin has three rows, for its rise value, its fall value and their mean. A row gives the value
on the plain netlist (the record's ``plain_capacitance``), the value on the extracted netlist (its
``capacitance``, which is written to Liberty) and the kit's value, all in fF, with the ratios
extracted / kit and plain / kit. A rise or fall value is compared with the kit pin's
``rise_capacitance`` or ``fall_capacitance``, or with its ``capacitance`` where the pin has no such
attribute. The mean is compared with ``capacitance``. The row names the kit attribute used, and a
second table lists the two netlists of each record.

The record's values are converted with its ``capacitive_load_unit`` and the kit's with its own
header. The command fails before any run, naming the record and the pin, in these cases:

* An input of the record has no capacitance on one of the netlists.
* A pin is measured on one netlist and not on the other, or twice on one.
* The kit cell has no such pin, or the pin has no ``capacitance``.
* A value is not a positive number.

6. Outputs
==========

The outputs are listed in the following table. The report and the three lists are written before the
command's exit status is decided, so a failed run still shows every cell's median. The folder of the
left-out list must exist, and it is checked before any ngspice run.

=============================  =======================================================================
Option                         Content
=============================  =======================================================================
``--report FILE``              Markdown report: the method, each cell's states with the rail split
                               and their medians (all states, output low and output high), the
                               measured reason with the drive-strength sweep, the verdicts, the
                               support cells where any are given, and the pin capacitance.
``--passing FILE``             The cells that keep their leakage, one name a line.
``--failing FILE``             The sequential cells left out whole: the name, a space and the
                               median absolute error in percent with one decimal.
``--leakage-left-out FILE``    The support cells whose ``leakage_power`` groups are left out: the
                               name, a tab and the median absolute error in percent with one decimal.
=============================  =======================================================================

The runs are set by the options in the following table.

=============================  =======================================================================
Option                         Content
=============================  =======================================================================
``--run-dir DIR``              Run folders ``old_models/CELLS`` and ``drive_sweep/CELLS``
                               (default ``build/kit_leakage``).
``--jobs N``                   Groups of cells run at once in each set of runs, one ngspice run a
                               group with one thread.
``--netlist FILE``             Kit cell netlist of both sets of runs, read in place.
``--old-models FILE``          Older model library and its section (``--old-section``, default
                               ``tt``).
``--models FILE``              The characterisation's model library for the sweep and its section
                               (``--section``, default ``tt``).
``--skip-drive-sweep``         Leaves the sweep out.
=============================  =======================================================================

The command fails when an older-model or drive-strength run fails, when no cell keeps its leakage,
or when the class misses its bound.
