/* Test input: a one-cell library with made-up leakage for the hand check */
library (hand_check_demo) {
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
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
    cell ("demo_latch") {
        cell_leakage_power : 0.015;
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.019804;
            when : "D&GATE&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.010196;
            when : "!D&!GATE&!Q";
        }
    }
}
