library ("unbalanced") {
    time_unit : "1ns";
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023;
    }
}
