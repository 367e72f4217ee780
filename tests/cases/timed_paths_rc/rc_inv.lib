/* Test input written by hand: inv_1 tables that the RC stand-in meets, read by OpenSTA */
library (timed_paths_rc) {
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
    /* The stand-in's delay into c pF is ln 2 * 20 kohm * c = 13.8629436 c ns and its slew
       ln 4 * 20 kohm * c = 27.7258872 c ns, whatever the input slew. Its input holds 2 fF. */
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : input;
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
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
                    values ("0.0138629, 0.6931472", "0.0138629, 0.6931472");
                }
                cell_fall (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0138629, 0.6931472", "0.0138629, 0.6931472");
                }
                rise_transition (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0277259, 1.3862944", "0.0277259, 1.3862944");
                }
                fall_transition (delay_template) {
                    index_1 ("0.01, 1");
                    index_2 ("0.001, 0.05");
                    values ("0.0277259, 1.3862944", "0.0277259, 1.3862944");
                }
            }
        }
    }
}
