// ----------------------------------------------------------------------
// inv_chain.v  Four-stage inv_1 chain
// ----------------------------------------------------------------------

module inv_chain (in, out);
    input  in;
    output out;
    wire   n1, n2, n3;

    sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__inv_1 u2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__inv_1 u3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__inv_1 u4 (.A(n3), .Y(out));
endmodule
