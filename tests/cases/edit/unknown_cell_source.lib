/* Leakage of a cell that the kit does not have, which replace-leakage must refuse */
library ("unknown_cell_source") {
    leakage_power_unit : "1nW";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    cell ("sky130_fd_sc_hd__nokit_1") {
        cell_leakage_power : 0.01;
        leakage_power () {
            value : 0.01;
            when : "A";
        }
    }
}
