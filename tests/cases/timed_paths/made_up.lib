/* Test input: inv_1 with made-up linear tables, never characterised, read by OpenSTA */
library (timed_paths_made_up) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt_025C_1v80;
    lu_table_template (delay_template) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1");
        index_2 ("0.001, 0.05");
    }
    /* Each table is a plane in slew s (ns) and load c (pF), so any interpolation is exact:
       cell_rise 0.020 + 0.10 s + 4 c, cell_fall 0.015 + 0.08 s + 3 c,
       rise_transition 0.010 + 0.05 s + 6 c, fall_transition 0.008 + 0.04 s + 5 c */
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : output;
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.025, 0.221", "0.124, 0.320");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0188, 0.1658", "0.098, 0.245");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0165, 0.3105", "0.066, 0.36");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0134, 0.2584", "0.053, 0.298");
                }
            }
        }
    }
}
