// ----------------------------------------------------------------------
// mixed_eight.v  Eight-stage path through the B pins
// ----------------------------------------------------------------------

module mixed_eight (in, out);
    input  in;
    output out;
    wire   n1, n2, n3, n4, n5, n6, n7;

    sky130_fd_sc_hd__buf_1   u1 (.A(in), .X(n1));
    sky130_fd_sc_hd__nand2_1 u2 (.A(1'b1), .B(n1), .Y(n2));
    sky130_fd_sc_hd__nor2_1  u3 (.A(1'b0), .B(n2), .Y(n3));
    sky130_fd_sc_hd__inv_1   u4 (.A(n3), .Y(n4));
    sky130_fd_sc_hd__nand2_1 u5 (.A(n4), .B(1'b1), .Y(n5));
    sky130_fd_sc_hd__buf_1   u6 (.A(n5), .X(n6));
    sky130_fd_sc_hd__nor2_1  u7 (.A(1'b0), .B(n6), .Y(n7));
    sky130_fd_sc_hd__inv_1   u8 (.A(n7), .Y(out));
endmodule
