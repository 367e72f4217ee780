/* Leakage states of dfrtp_1 and dlxtp_1 for the replace-leakage tests */
/* Values and when strings are those of lib/alder_leak_nominal__tt_025C_1v80.lib, nom_* those of the kit tt header */
library ("leakage_source") {
    leakage_power_unit : "1nW";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        cell_leakage_power : 0.0177853;
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0166223;
            when : "!RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0182258;
            when : "!RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0124347;
            when : "!RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0205565;
            when : "!RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0166551;
            when : "RESET_B&!CLK&!D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0181542;
            when : "RESET_B&!CLK&!D&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0182581;
            when : "RESET_B&!CLK&D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0196024;
            when : "RESET_B&!CLK&D&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.012489;
            when : "RESET_B&CLK&!D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0159237;
            when : "RESET_B&CLK&!D&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0206109;
            when : "RESET_B&CLK&D&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.023891;
            when : "RESET_B&CLK&D&Q";
        }
    }
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        cell_leakage_power : 0.00918805;
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0099811;
            when : "!D&!GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.00591809;
            when : "!D&!GATE&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.00994165;
            when : "!D&GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0125084;
            when : "D&!GATE&!Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.00839615;
            when : "D&!GATE&Q";
        }
        leakage_power () {
            related_pg_pin : "VPWR";
            value : 0.0083829;
            when : "D&GATE&Q";
        }
    }
}
