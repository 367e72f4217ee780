/* Test input written by hand for the support-cell and pin-capacitance checks, values made up, not the kit library */
library ("test_kit_pins") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1.0000000000, "ff");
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
        pin ("A") {
            capacitance : 2.5;
            direction : "input";
            rise_capacitance : 2.6;
        }
        pin ("Y") {
            direction : "output";
        }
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
        pin ("D") {
            capacitance : 1.6;
            direction : "input";
            fall_capacitance : 1.5;
            rise_capacitance : 1.7;
        }
        pin ("GATE") {
            capacitance : 1.8;
            direction : "input";
            fall_capacitance : 1.7;
            rise_capacitance : 1.9;
        }
        pin ("Q") {
            direction : "output";
        }
    }
}
