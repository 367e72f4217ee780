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
and three lists.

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

4. Outputs
==========

The outputs are listed in the following table. The report and the three lists are written before the
command's exit status is decided, so a failed run still shows every cell's median. The folder of the
left-out list must exist, and it is checked before any ngspice run.

=============================  =======================================================================
Option                         Content
=============================  =======================================================================
``--report FILE``              Markdown report: the method, each cell's states with the rail split
                               and their medians (all states, output low and output high), the
                               measured reason, the verdicts and, where support cells are given,
                               their section.
``--passing FILE``             The cells that keep their leakage, one name a line.
``--failing FILE``             The sequential cells left out whole: the name, a space and the
                               median absolute error in percent with one decimal.
``--leakage-left-out FILE``    The support cells whose ``leakage_power`` groups are left out: the
                               name, a tab and the median absolute error in percent with one decimal.
=============================  =======================================================================

The command fails when an older-model run fails, when no cell keeps its leakage, or when the
class misses its bound.
