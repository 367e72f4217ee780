/* Index values written for the kit-grid reader's test; the table values are made up. */
library (grid_case) {
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, ff);
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    operating_conditions (tt) {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    cell ("case_nand2") {
        pin ("Y") {
            direction : output;
            function : "!(A&B)";
            timing () {
                related_pin : "A";
                cell_rise (del) {
                    index_1 ("10, 20, 40");
                    index_2 ("1, 3");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
            timing () {
                related_pin : "B";
                cell_rise (del) {
                    index_1 ("15, 25");
                    index_2 ("2, 5, 9");
                    values ("1, 2, 3", "4, 5, 6");
                }
            }
        }
    }
}
