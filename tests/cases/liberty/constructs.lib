/* Liberty constructs that the parser must keep */
library ("constructs") {
    /* Units and header */
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    // line comment in the header
    default_wire_load_mode : top
    simulation : true;
    revision : 1.0000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    wire_load("Small") {
        capacitance : 1.42e-05;
        fanout_length( 1, 23.2746);
    }
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        index_1("1, 2, 3");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.0154627000;
            when : "RESET_B&CLK&D&!Q";
            related_pg_pin : "VPWR";
        }
        area : 25.024000000;
        cell_leakage_power : 0.0116522800;
        ff (IQ, IQ_N) {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,\
                     H - : - : N";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000");
                    values("0.3101, 0.3123, 0.3160", \
                        "0.3133, 0.3155, 0.3192", \
                        "0.3202, 0.3224, 0.3261");
                }
            }
        }
    }
}
