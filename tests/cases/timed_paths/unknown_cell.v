// ----------------------------------------------------------------------
// unknown_cell.v  Test input: a path through a cell that no kit holds
// ----------------------------------------------------------------------

module unknown_cell (in, out);
    input  in;
    output out;
    wire   n1;

    sky130_fd_sc_hd__inv_1   u1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__nokit_1 u2 (.A(n1), .Y(out));
endmodule
