/* Test input written by hand for the drive-strength sweep checks, values made up, not the kit library */
library ("test_kit_sweep") {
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
            value : 10.0;
            when : "A";
        }
        leakage_power () {
            value : 0.2;
            when : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__inv_2") {
        leakage_power () {
            value : 0.5;
            when : "!A";
        }
        leakage_power () {
            value : 8.0;
            when : "A";
        }
    }
    cell ("sky130_fd_sc_hd__inv_4") {
        leakage_power () {
            value : 7.5;
            when : "A";
        }
        leakage_power () {
            value : 7.6;
            when : "A";
        }
        leakage_power () {
            value : 1.5;
            when : "!A";
        }
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        leakage_power () {
            value : 8.0;
            when : "A";
        }
    }
    cell ("sky130_fd_sc_hd__inv_16") {
        leakage_power () {
            value : 10.5;
            when : "A";
        }
        leakage_power () {
            value : 9.0;
            when : "!A";
        }
    }
}
