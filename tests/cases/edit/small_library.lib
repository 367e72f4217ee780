/* Header of the nominal tt library and one cell, for the scale command test */
library ("small_library") {
    technology(cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1, pf);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (tt_025C_1v80) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
        tree_type : balanced_tree;
    }
    default_operating_conditions : tt_025C_1v80;
    voltage_map(VPWR, 1.8);
    voltage_map(VGND, 0);
    input_threshold_pct_rise : 50;
    slew_derate_from_library : 1;
    default_cell_leakage_power : 0;
    default_max_transition : 1.5;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        cell_leakage_power : 0.0177853;
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0166223;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        pin ("CLK") {
            capacitance : 0.001788;
            clock : true;
            direction : input;
        }
    }
}
