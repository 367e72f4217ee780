/* Test input: the dlxtp_1 latch with leakage in pW, read by OpenSTA */
library (opensta_dlxtp_1) {
    technology (cmos);
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1pW";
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
    voltage_map (VPWR, 1.8);
    voltage_map (VPB, 1.8);
    voltage_map (VGND, 0);
    voltage_map (VNB, 0);
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144;
        cell_leakage_power : 9.18805;
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 9.9811;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 5.91809;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 9.94165;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 12.5084;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 8.39615;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 8.3829;
            when : "D&GATE&Q";
        }
        latch (IQ, IQ_N) {
            data_in : "D";
            enable : "GATE";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("D") {
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("GATE") {
            clock : true;
            direction : input;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Q") {
            direction : output;
            function : "IQ";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
    }
}
