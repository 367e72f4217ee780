library ("extra") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        }
    }
    cell ("sky130_fd_sc_hd__buf_1") {
        area : 3.7536000000;
    }
}
