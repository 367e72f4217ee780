.. ----------------------------------------------------------------------
.. edit_operations.rst   Liberty subset, merge, scale and leakage replacement
.. ----------------------------------------------------------------------

==================================
alder-leak Liberty edit operations
==================================

1. Design
=========

Each edit operation parses its inputs whole into the generic syntax tree, checks them, edits the
tree and writes it in the canonical form of the writer. The output is written to a temporary file
beside the target and renamed, so a failed run leaves no partial file. Every output parses again
to a tree that compares equal with the written one. Comments, header items and cells that an
operation does not touch keep their file order.

The commands are listed in the following table.

=================  ===============================================================================
Command            Arguments
=================  ===============================================================================
subset             ``LIB --cells NAME[,NAME...] --output FILE``
merge              ``--name NAME --output FILE LIB...``
scale              ``LIB --time-unit U --capacitive-load-unit U --leakage-power-unit U``
                   ``[--voltage-unit U] [--current-unit U] [--pulling-resistance-unit U]``
                   ``--output FILE``
replace-leakage    ``--target LIB --source LIB --output FILE``
=================  ===============================================================================

2. Subset
=========

Subset keeps the named cells of a library and every item that is not a cell, comments and
templates included, in file order. The library name is unchanged. A name may be a glob, in which
``*`` matches any run of characters and ``?`` matches one character, and it must match the whole
cell name. Cells are written in their file order, whatever the order of the names, and a cell
named twice is written once.

The errors are listed in the following table.

====================================================  ============================================
Message                                               Cause
====================================================  ============================================
``subset needs at least one cell name or glob``       The cell list is empty.
``library L has no cell matching "P"``                A name or glob matches no cell of the library.
====================================================  ============================================

3. Merge
========

Merge joins libraries that were split by cell, such as the single-cell libraries of the
characterisation. The header of each input, meaning every item that is not a cell or a table
template, must compare equal with that of the first input, comments included. Numbers compare as
doubles, so an operating condition of 1.8 and one of 1.8000000000000003 differ. Each input holds
the ``lu_table_template`` and ``power_lut_template`` groups of its own table sizes, because
Yosys's ``abc`` reads a table only where its template's index has the table's size. The merged
library holds the first header under the given name, then every input's templates once, ordered
by kind and name, then the cells of every input in input order. A template that two inputs give
differently is an error.

With ``--leakage-left-out FILE``, each support cell listed in FILE (a line ``CELL<TAB>MEDIAN``, as
``kit-leakage`` writes it) loses its ``leakage_power`` groups and ``cell_leakage_power`` in the
merged library, and a comment in its place names the kit median and the pending row. A listed
cell that is not merged, has no leakage or has a storage group is an error.

The errors are listed in the following table.

====================================================  ============================================
Message                                               Cause
====================================================  ============================================
``merge needs at least one input library``            No input is given.
``header of I differs from that of F: P: D``          A header item differs. P is the path of the
                                                      item and D names the attribute and both
                                                      values.
``cell C is present in both F and I``                 Two inputs hold the same cell.
``K T of I differs from that of F: D``                Two inputs give template T of kind K
                                                      differently.
``L line N: ...``                                     A line of the left-out list is garbled, or
                                                      its cell is not merged, has no leakage or
                                                      has a storage group.
====================================================  ============================================

4. Scale
========

4.1 Units
---------

Scale converts a library to other units. The units it converts from are read from the library's
own header and are never assumed. Every unit is 1, 10 or 100, then an SI prefix, then the symbol
of the quantity. The symbol may be written in either case, the prefix may not, because ``m`` and
``M`` differ. The units are listed in the following table.

========================  ================================  ===================  =================
Quantity                  Header attribute                  Prefixes             Example
========================  ================================  ===================  =================
time                      ``time_unit``                     f p n u m k, none    ``1ps``
capacitance               ``capacitive_load_unit``          f p                  ``1ff``
voltage                   ``voltage_unit``                  f p n u m k, none    ``1mV``
current                   ``current_unit``                  f p n u m k, none    ``1uA``
resistance                ``pulling_resistance_unit``       f p n u m k, none    ``1ohm``
leakage power             ``leakage_power_unit``            f p n u m k, none    ``1pW``
========================  ================================  ===================  =================

The time, capacitance and leakage power units are required on the command line, the others are
converted only when given. A unit that is converted must be present in the header. The header's
unit attributes are rewritten in Liberty's spelling (``time_unit : "1ps"``,
``capacitive_load_unit(1, "ff")``), quoted where the original was quoted.

4.2 Conversion
--------------

Each value is moved by a power of ten, which is the sum over the six quantities of the value's
power of that quantity times the change of its unit. The decimal point is moved in the number's
own text, so the result is exact (0.0154627 nW is written as 15.4627 pW). Trailing zeros are
dropped. The plain decimal form is kept up to 21 digits before the point and six zeros after
it, and the exponent form is used beyond. Each element of a quoted number list is moved, and the
elements are joined by ``", "``.

The dimension of every attribute, group and template variable comes from the table in section
6. Normal operation covers these cases:

- Simple and complex attributes carry the dimension of their row. ``voltage_map`` keeps its first
  value, the supply name, and moves the second.
- A table group (``cell_rise``, ``rise_power``, ``vector``) names its template as its argument.
  Its ``values`` carry the dimension of the table's row. Each ``index_N`` carries the dimension
  of ``variable_N`` in the named template. A table's own ``index_N`` overrides the template's
  values but not its variables. The template ``scalar`` has no variables.
- Templates are moved too, each ``index_N`` in the dimension of its own ``variable_N``.
- Internal power tables hold energy in the capacitance unit times the square of the voltage unit.
  Their values move when either unit changes, so pF to fF multiplies them by 1000.
- ``k_volt_*`` derating factors are per volt and move inversely with the voltage unit.
  Temperatures, ``k_temp_*``, ``k_process_*``, ``*_pct`` attributes, areas, fanouts and lengths
  have no dimension among the six and are not moved.

A value whose dimension does not change is left exactly as written.

4.3 Errors
----------

Every item of the library is looked up in the dimension table, whether its value moves or not.
Unknown names are reported once each, with the line of the first place and the count of the
others. The errors are listed in the following table.

==========================================================  ======================================
Message                                                     Cause
==========================================================  ======================================
``"U" is not a Liberty Q unit (...)``                       A unit on the command line or in the
                                                            header is not of the form above
                                                            (``1xs``, ``2ns``).
``library header has no A``                                 A unit to be converted is missing.
``library header capacitive_load_unit count "N" is not``    The count of the capacitance unit is
``1, 10 or 100``                                            other than 1, 10 and 100.
``attribute A of G has no entry in the dimension table``    An attribute, group or template
                                                            variable is not in the table.
``A value "V" at line L in P is not a number``              A value that moves is not a number.
``table at line L in P names template "T", which is not``   A table names a template that the
``a K of the library``                                      library does not define.
``index_N at line L in P has no variable_N in its``         A table or template has more indexes
``template``                                                than its template has variables.
``values at line L in P is outside a table``                ``values`` stands in a group that is
                                                            not a table.
``T unit is given twice``                                   A quantity is converted twice.
==========================================================  ======================================

5. Replace leakage
==================

Replace-leakage puts the leakage of every cell of a source library into the cell of the same
name in a target library. The nominal conditions ``nom_voltage``, ``nom_temperature`` and
``nom_process`` must be present in both headers and equal as doubles. The source is first scaled
to the target's ``leakage_power_unit`` as in section 4, so the whole source must pass the
dimension table.

For each source cell, every ``leakage_power`` group of the target cell is removed and the source
cell's groups are placed where the first old one stood. When the target cell had none, they are
placed after its ``cell_leakage_power``. The target's ``cell_leakage_power`` takes the source's
value in place, or is added after ``area`` when the target cell had none. Every other cell and
attribute of the target, its header and its name included, is left untouched.

The errors are listed in the following table.

==========================================================  ======================================
Message                                                     Cause
==========================================================  ======================================
``A is X in the target and Y in the source``                A nominal condition differs, even in
                                                            the last digit.
``target library header has no A``                          A nominal condition is missing. The
                                                            message names the source when the
                                                            source lacks it.
``cell C of the source is not in the target library L``     The target lacks a source cell.
``source cell C has no cell_leakage_power``                 The source cell has no total.
``... has when "W", which names pin P that target cell``    A ``when`` string names a pin that the
``C lacks``                                                 target cell does not have.
``... has when "W", which does not parse``                  A ``when`` string is not a Boolean
                                                            expression.
``... has related_pg_pin P, which target cell C has no``    The target cell has no ``pg_pin`` of
``pg_pin of``                                               that name.
==========================================================  ======================================

6. Dimension table
==================

The dimension of every attribute, group and template variable that scale and replace-leakage
accept is given in the following table. It is written by ``dimension::rst_table`` from the table
in ``src/edit/dimension.rs``, and the test ``document_holds_the_dimension_table`` fails when this
section differs from it. The context is the kind of the enclosing group, or of the template for
a variable, and ``any`` matches every group. A name with ``*`` or ``?`` is a glob. The form of a
table group names the kind of its template, and its dimension is that of its values. A dimension is
a product of powers of time, capacitance, voltage, current, resistance and leakage power, and
``none`` marks a number that is never moved. The table covers every item of the 18 installed
``sky130_fd_sc_hd`` corner files, ccsnoise files included, which the test
``every_installed_corner_round_trips`` walks.

==========================  ============================================  ==========================  =======================
Context                     Name                                          Form                        Dimension
==========================  ============================================  ==========================  =======================
library                     ``bus_naming_style``                          attribute                   not a quantity
library                     ``capacitive_load_unit``                      attribute                   unit, rewritten
library                     ``clk_width``                                 attribute                   not a quantity
library                     ``comment``                                   attribute                   not a quantity
library                     ``current_unit``                              attribute                   unit, rewritten
library                     ``date``                                      attribute                   not a quantity
library                     ``default_arc_mode``                          attribute                   not a quantity
library                     ``default_cell_leakage_power``                attribute                   leakage power
library                     ``default_constraint_arc_mode``               attribute                   not a quantity
library                     ``default_fanout_load``                       attribute                   none
library                     ``default_inout_pin_cap``                     attribute                   capacitance
library                     ``default_input_pin_cap``                     attribute                   capacitance
library                     ``default_leakage_power_density``             attribute                   leakage power
library                     ``default_max_capacitance``                   attribute                   capacitance
library                     ``default_max_fanout``                        attribute                   none
library                     ``default_max_transition``                    attribute                   time
library                     ``default_operating_conditions``              attribute                   not a quantity
library                     ``default_output_pin_cap``                    attribute                   capacitance
library                     ``default_wire_load``                         attribute                   not a quantity
library                     ``default_wire_load_mode``                    attribute                   not a quantity
library                     ``define``                                    attribute                   not a quantity
library                     ``delay_model``                               attribute                   not a quantity
library                     ``driver_model``                              attribute                   not a quantity
library                     ``in_place_swap_mode``                        attribute                   not a quantity
library                     ``input_threshold_pct_fall``                  attribute                   none
library                     ``input_threshold_pct_rise``                  attribute                   none
library                     ``k_process_*``                               attribute                   none
library                     ``k_temp_*``                                  attribute                   none
library                     ``k_volt_*``                                  attribute                   1 / voltage
library                     ``leakage_power_unit``                        attribute                   unit, rewritten
library                     ``library_features``                          attribute                   not a quantity
library                     ``min_pulse_width_mode``                      attribute                   not a quantity
library                     ``nom_process``                               attribute                   none
library                     ``nom_temperature``                           attribute                   none
library                     ``nom_voltage``                               attribute                   voltage
library                     ``output_threshold_pct_fall``                 attribute                   none
library                     ``output_threshold_pct_rise``                 attribute                   none
library                     ``pulling_resistance_unit``                   attribute                   unit, rewritten
library                     ``revision``                                  attribute                   not a quantity
library                     ``simulation``                                attribute                   not a quantity
library                     ``slew_derate_from_library``                  attribute                   none
library                     ``slew_lower_threshold_pct_fall``             attribute                   none
library                     ``slew_lower_threshold_pct_rise``             attribute                   none
library                     ``slew_upper_threshold_pct_fall``             attribute                   none
library                     ``slew_upper_threshold_pct_rise``             attribute                   none
library                     ``switching_power_split_model``               attribute                   not a quantity
library                     ``technology``                                attribute                   not a quantity
library                     ``time_unit``                                 attribute                   unit, rewritten
library                     ``voltage_map``                               attribute                   name, then voltage
library                     ``voltage_unit``                              attribute                   unit, rewritten
library                     ``operating_conditions``                      group                       not a quantity
operating_conditions        ``process``                                   attribute                   none
operating_conditions        ``temperature``                               attribute                   none
operating_conditions        ``tree_type``                                 attribute                   not a quantity
operating_conditions        ``voltage``                                   attribute                   voltage
library                     ``wire_load``                                 group                       not a quantity
wire_load                   ``area``                                      attribute                   none
wire_load                   ``capacitance``                               attribute                   capacitance
wire_load                   ``fanout_length``                             attribute                   none
wire_load                   ``resistance``                                attribute                   resistance
wire_load                   ``slope``                                     attribute                   none
library                     ``input_voltage``                             group                       not a quantity
input_voltage               ``vih``                                       attribute                   voltage
input_voltage               ``vil``                                       attribute                   voltage
input_voltage               ``vimax``                                     attribute                   voltage
input_voltage               ``vimin``                                     attribute                   voltage
library                     ``output_voltage``                            group                       not a quantity
output_voltage              ``voh``                                       attribute                   voltage
output_voltage              ``vol``                                       attribute                   voltage
output_voltage              ``vomax``                                     attribute                   voltage
output_voltage              ``vomin``                                     attribute                   voltage
library                     ``normalized_driver_waveform``                table (lu_table_template)   time
normalized_driver_waveform  ``driver_waveform_name``                      attribute                   not a quantity
library                     ``lu_table_template``                         template                    not a quantity
library                     ``power_lut_template``                        template                    not a quantity
library                     ``output_current_template``                   template                    not a quantity
lu_table_template           ``variable_?``                                attribute                   variable name
power_lut_template          ``variable_?``                                attribute                   variable name
output_current_template     ``variable_?``                                attribute                   variable name
any                         ``index_?``                                   attribute                   that of its variable
any                         ``values``                                    attribute                   that of its table
lu_table_template           ``input_net_transition``                      variable                    time
output_current_template     ``input_net_transition``                      variable                    time
lu_table_template           ``total_output_net_capacitance``              variable                    capacitance
power_lut_template          ``total_output_net_capacitance``              variable                    capacitance
output_current_template     ``total_output_net_capacitance``              variable                    capacitance
lu_table_template           ``output_net_length``                         variable                    none
lu_table_template           ``output_net_wire_cap``                       variable                    capacitance
lu_table_template           ``output_net_pin_cap``                        variable                    capacitance
lu_table_template           ``related_out_total_output_net_capacitance``  variable                    capacitance
lu_table_template           ``related_pin_transition``                    variable                    time
lu_table_template           ``constrained_pin_transition``                variable                    time
lu_table_template           ``time``                                      variable                    time
output_current_template     ``time``                                      variable                    time
lu_table_template           ``input_voltage``                             variable                    voltage
lu_table_template           ``output_voltage``                            variable                    voltage
lu_table_template           ``input_noise_width``                         variable                    time
lu_table_template           ``input_noise_height``                        variable                    voltage
lu_table_template           ``normalized_voltage``                        variable                    none
power_lut_template          ``input_transition_time``                     variable                    time
library                     ``cell``                                      group                       not a quantity
cell                        ``always_on``                                 attribute                   not a quantity
cell                        ``area``                                      attribute                   none
cell                        ``cell_footprint``                            attribute                   not a quantity
cell                        ``cell_leakage_power``                        attribute                   leakage power
cell                        ``clock_gating_integrated_cell``              attribute                   not a quantity
cell                        ``dont_touch``                                attribute                   not a quantity
cell                        ``dont_use``                                  attribute                   not a quantity
cell                        ``driver_waveform_fall``                      attribute                   not a quantity
cell                        ``driver_waveform_rise``                      attribute                   not a quantity
cell                        ``input_voltage_range``                       attribute                   voltage
cell                        ``is_isolation_cell``                         attribute                   not a quantity
cell                        ``is_level_shifter``                          attribute                   not a quantity
cell                        ``level_shifter_type``                        attribute                   not a quantity
cell                        ``output_voltage_range``                      attribute                   voltage
cell                        ``ff``                                        group                       not a quantity
test_cell                   ``ff``                                        group                       not a quantity
cell                        ``latch``                                     group                       not a quantity
ff                          ``clear``                                     attribute                   not a quantity
latch                       ``clear``                                     attribute                   not a quantity
ff                          ``clear_preset_var1``                         attribute                   not a quantity
latch                       ``clear_preset_var1``                         attribute                   not a quantity
ff                          ``clear_preset_var2``                         attribute                   not a quantity
latch                       ``clear_preset_var2``                         attribute                   not a quantity
ff                          ``preset``                                    attribute                   not a quantity
latch                       ``preset``                                    attribute                   not a quantity
ff                          ``clocked_on``                                attribute                   not a quantity
ff                          ``next_state``                                attribute                   not a quantity
latch                       ``data_in``                                   attribute                   not a quantity
latch                       ``enable``                                    attribute                   not a quantity
cell                        ``statetable``                                group                       not a quantity
statetable                  ``table``                                     attribute                   not a quantity
cell                        ``test_cell``                                 group                       not a quantity
cell                        ``leakage_power``                             group                       not a quantity
leakage_power               ``value``                                     attribute                   leakage power
leakage_power               ``related_pg_pin``                            attribute                   not a quantity
internal_power              ``related_pg_pin``                            attribute                   not a quantity
leakage_power               ``when``                                      attribute                   not a quantity
internal_power              ``when``                                      attribute                   not a quantity
timing                      ``when``                                      attribute                   not a quantity
ccsn_first_stage            ``when``                                      attribute                   not a quantity
ccsn_last_stage             ``when``                                      attribute                   not a quantity
cell                        ``pg_pin``                                    group                       not a quantity
pg_pin                      ``pg_type``                                   attribute                   not a quantity
pg_pin                      ``physical_connection``                       attribute                   not a quantity
pg_pin                      ``related_bias_pin``                          attribute                   not a quantity
pg_pin                      ``voltage_name``                              attribute                   not a quantity
cell                        ``pin``                                       group                       not a quantity
test_cell                   ``pin``                                       group                       not a quantity
pin                         ``always_on``                                 attribute                   not a quantity
pin                         ``capacitance``                               attribute                   capacitance
pin                         ``clock``                                     attribute                   not a quantity
pin                         ``clock_gate_clock_pin``                      attribute                   not a quantity
pin                         ``clock_gate_enable_pin``                     attribute                   not a quantity
pin                         ``clock_gate_out_pin``                        attribute                   not a quantity
pin                         ``clock_gate_test_pin``                       attribute                   not a quantity
pin                         ``direction``                                 attribute                   not a quantity
pin                         ``fall_capacitance``                          attribute                   capacitance
pin                         ``fall_capacitance_range``                    attribute                   capacitance
pin                         ``fanout_load``                               attribute                   none
pin                         ``function``                                  attribute                   not a quantity
pin                         ``input_signal_level``                        attribute                   not a quantity
pin                         ``input_voltage``                             attribute                   not a quantity
pin                         ``internal_node``                             attribute                   not a quantity
pin                         ``isolation_cell_data_pin``                   attribute                   not a quantity
pin                         ``isolation_cell_enable_pin``                 attribute                   not a quantity
pin                         ``level_shifter_data_pin``                    attribute                   not a quantity
pin                         ``max_capacitance``                           attribute                   capacitance
pin                         ``max_fanout``                                attribute                   none
pin                         ``max_transition``                            attribute                   time
pin                         ``min_capacitance``                           attribute                   capacitance
pin                         ``min_fanout``                                attribute                   none
pin                         ``min_period``                                attribute                   time
pin                         ``min_pulse_width_high``                      attribute                   time
pin                         ``min_pulse_width_low``                       attribute                   time
pin                         ``min_transition``                            attribute                   time
pin                         ``nextstate_type``                            attribute                   not a quantity
pin                         ``output_voltage``                            attribute                   not a quantity
pin                         ``power_down_function``                       attribute                   not a quantity
pin                         ``related_ground_pin``                        attribute                   not a quantity
pin                         ``related_power_pin``                         attribute                   not a quantity
pin                         ``rise_capacitance``                          attribute                   capacitance
pin                         ``rise_capacitance_range``                    attribute                   capacitance
pin                         ``signal_type``                               attribute                   not a quantity
pin                         ``state_function``                            attribute                   not a quantity
pin                         ``three_state``                               attribute                   not a quantity
pin                         ``internal_power``                            group                       not a quantity
internal_power              ``related_pin``                               attribute                   not a quantity
internal_power              ``fall_power``                                table (power_lut_template)  capacitance * voltage^2
internal_power              ``power``                                     table (power_lut_template)  capacitance * voltage^2
internal_power              ``rise_power``                                table (power_lut_template)  capacitance * voltage^2
pin                         ``timing``                                    group                       not a quantity
timing                      ``related_output_pin``                        attribute                   not a quantity
timing                      ``related_pin``                               attribute                   not a quantity
timing                      ``sim_opt``                                   attribute                   not a quantity
timing                      ``timing_sense``                              attribute                   not a quantity
timing                      ``timing_type``                               attribute                   not a quantity
timing                      ``violation_delay_degrade_pct``               attribute                   none
timing                      ``cell_fall``                                 table (lu_table_template)   time
timing                      ``cell_rise``                                 table (lu_table_template)   time
timing                      ``fall_constraint``                           table (lu_table_template)   time
timing                      ``fall_transition``                           table (lu_table_template)   time
timing                      ``rise_constraint``                           table (lu_table_template)   time
timing                      ``rise_transition``                           table (lu_table_template)   time
pin                         ``ccsn_first_stage``                          group                       not a quantity
timing                      ``ccsn_first_stage``                          group                       not a quantity
pin                         ``ccsn_last_stage``                           group                       not a quantity
timing                      ``ccsn_last_stage``                           group                       not a quantity
ccsn_first_stage            ``is_inverting``                              attribute                   not a quantity
ccsn_last_stage             ``is_inverting``                              attribute                   not a quantity
ccsn_first_stage            ``is_needed``                                 attribute                   not a quantity
ccsn_last_stage             ``is_needed``                                 attribute                   not a quantity
ccsn_first_stage            ``miller_cap_fall``                           attribute                   capacitance
ccsn_last_stage             ``miller_cap_fall``                           attribute                   capacitance
ccsn_first_stage            ``miller_cap_rise``                           attribute                   capacitance
ccsn_last_stage             ``miller_cap_rise``                           attribute                   capacitance
ccsn_first_stage            ``stage_type``                                attribute                   not a quantity
ccsn_last_stage             ``stage_type``                                attribute                   not a quantity
ccsn_first_stage            ``dc_current``                                table (lu_table_template)   current
ccsn_last_stage             ``dc_current``                                table (lu_table_template)   current
ccsn_first_stage            ``output_voltage_fall``                       group                       not a quantity
ccsn_last_stage             ``output_voltage_fall``                       group                       not a quantity
ccsn_first_stage            ``output_voltage_rise``                       group                       not a quantity
ccsn_last_stage             ``output_voltage_rise``                       group                       not a quantity
ccsn_first_stage            ``propagated_noise_high``                     group                       not a quantity
ccsn_last_stage             ``propagated_noise_high``                     group                       not a quantity
ccsn_first_stage            ``propagated_noise_low``                      group                       not a quantity
ccsn_last_stage             ``propagated_noise_low``                      group                       not a quantity
output_voltage_fall         ``vector``                                    table (lu_table_template)   voltage
output_voltage_rise         ``vector``                                    table (lu_table_template)   voltage
propagated_noise_high       ``vector``                                    table (lu_table_template)   voltage
propagated_noise_low        ``vector``                                    table (lu_table_template)   voltage
==========================  ============================================  ==========================  =======================
