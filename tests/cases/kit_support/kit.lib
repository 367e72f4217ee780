/* Test input written by hand for the support-cell checks, values made up, not the kit library */
library ("test_kit") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.000000000;
        voltage : 1.8000000000;
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        leakage_power () {
            value : 0.5;
            when : "!A";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 5;
            when : "A";
            related_pg_pin : VPWR;
        }
        cell_leakage_power : 2.75;
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        leakage_power () {
            value : 4;
            when : "!D&!GATE&!Q";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 5;
            when : "!D&!GATE&Q";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 6;
            when : "!D&GATE&!Q";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 7;
            when : "D&!GATE&!Q";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 8;
            when : "D&!GATE&Q";
            related_pg_pin : VPWR;
        }
        leakage_power () {
            value : 9;
            when : "D&GATE&Q";
            related_pg_pin : VPWR;
        }
        cell_leakage_power : 6.5;
    }
}
