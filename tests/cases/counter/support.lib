/* ---------------------------------------------------------------------- */
/* support.lib   Support cells and dfrtp_1 for the counter tests          */
/* ---------------------------------------------------------------------- */
/* Test input with made-up values. Only the cell names, pins and functions are those of sky130_fd_sc_hd. */
library (counter_support) {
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
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    default_operating_conditions : tt_025C_1v80;
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    lu_table_template (delay_2x2) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    power_lut_template (power_2x2) {
        variable_1 : input_transition_time;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.2");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 0.0020;
        pin (A) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (Y) {
            direction : output;
            function : "!A";
            max_capacitance : 0.2;
            internal_power () {
                related_pin : "A";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0500, 1.2000", \
                            "0.1000, 1.3000");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0400, 0.9000", \
                            "0.0800, 1.0000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0300, 2.0000", \
                            "0.0600, 2.1000");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0200, 1.4000", \
                            "0.0500, 1.5000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536;
        cell_leakage_power : 0.0020;
        pin (A) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (X) {
            direction : output;
            function : "A";
            max_capacitance : 0.2;
            internal_power () {
                related_pin : "A";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0750, 1.8000", \
                            "0.1500, 1.9500");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0600, 1.3500", \
                            "0.1200, 1.5000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0450, 3.0000", \
                            "0.0900, 3.1500");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0300, 2.1000", \
                            "0.0750, 2.2500");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.7536;
        cell_leakage_power : 0.0020;
        pin (A) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (Y) {
            direction : output;
            function : "!(A&B)";
            max_capacitance : 0.2;
            internal_power () {
                related_pin : "A";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0600, 1.4400", \
                            "0.1200, 1.5600");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0480, 1.0800", \
                            "0.0960, 1.2000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0360, 2.4000", \
                            "0.0720, 2.5200");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0240, 1.6800", \
                            "0.0600, 1.8000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0600, 1.4400", \
                            "0.1200, 1.5600");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0480, 1.0800", \
                            "0.0960, 1.2000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0360, 2.4000", \
                            "0.0720, 2.5200");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0240, 1.6800", \
                            "0.0600, 1.8000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__nor2_1") {
        area : 3.7536;
        cell_leakage_power : 0.0020;
        pin (A) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (B) {
            direction : input;
            capacitance : 0.0020;
        }
        pin (Y) {
            direction : output;
            function : "!(A|B)";
            max_capacitance : 0.2;
            internal_power () {
                related_pin : "A";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0800, 1.9200", \
                            "0.1600, 2.0800");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0640, 1.4400", \
                            "0.1280, 1.6000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0480, 3.2000", \
                            "0.0960, 3.3600");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0320, 2.2400", \
                            "0.0800, 2.4000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0020, 0.0021", \
                            "0.0030, 0.0031");
                }
                fall_power (power_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0010, 0.0011", \
                            "0.0020, 0.0021");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0800, 1.9200", \
                            "0.1600, 2.0800");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0640, 1.4400", \
                            "0.1280, 1.6000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0480, 3.2000", \
                            "0.0960, 3.3600");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0320, 2.2400", \
                            "0.0800, 2.4000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        cell_leakage_power : 0.0100;
        ff (IQ, IQ_N) {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin (CLK) {
            direction : input;
            clock : true;
            capacitance : 0.0018;
        }
        pin (D) {
            direction : input;
            capacitance : 0.0017;
        }
        pin (RESET_B) {
            direction : input;
            capacitance : 0.0016;
        }
        pin (Q) {
            direction : output;
            function : "IQ";
            max_capacitance : 0.2;
            timing () {
                related_pin : "CLK";
                timing_sense : non_unate;
                timing_type : rising_edge;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.1500, 3.6000", \
                            "0.3000, 3.9000");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.1200, 2.7000", \
                            "0.2400, 3.0000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0900, 6.0000", \
                            "0.1800, 6.3000");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0600, 4.2000", \
                            "0.1500, 4.5000");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : positive_unate;
                timing_type : clear;
                cell_rise (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.1250, 3.0000", \
                            "0.2500, 3.2500");
                }
                cell_fall (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.1000, 2.2500", \
                            "0.2000, 2.5000");
                }
                rise_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0750, 5.0000", \
                            "0.1500, 5.2500");
                }
                fall_transition (delay_2x2) {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.2");
                    values ("0.0500, 3.5000", \
                            "0.1250, 3.7500");
                }
            }
        }
    }
}
