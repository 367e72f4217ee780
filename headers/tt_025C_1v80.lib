/* ---------------------------------------------------------------------- */
/* tt_025C_1v80.lib   Library header, tt corner at 25 C and 1.8 V        */
/* ---------------------------------------------------------------------- */
library (alder_leak__tt_025C_1v80) {
    /* cell_leakage_power is the mean of the cell's leakage_power groups, every state taken as equally likely */
    /* leakage_power values are the power from VPWR, VPB and the inputs held high */
    technology (cmos);
    delay_model : table_lookup;
    revision : 1;

    /* units */
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, pf);

    /* operating conditions */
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
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);

    /* thresholds */
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;

    /* defaults */
    default_cell_leakage_power : 0;
    default_leakage_power_density : 0;
    default_fanout_load : 1;
    default_inout_pin_cap : 0;
    default_input_pin_cap : 0;
    default_output_pin_cap : 0;
    default_max_transition : 1.5;
}
