// ----------------------------------------------------------------------
// mixed_six.v  Six-stage path of design review finding 16
// ----------------------------------------------------------------------

module mixed_six (in, out);
    input  in;
    output out;
    wire   n1, n2, n3, n4, n5;

    sky130_fd_sc_hd__inv_1   u1 (.A(in), .Y(n1));
    sky130_fd_sc_hd__nand2_1 u2 (.A(n1), .B(1'b1), .Y(n2));
    sky130_fd_sc_hd__inv_1   u3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__nor2_1  u4 (.A(n3), .B(1'b0), .Y(n4));
    sky130_fd_sc_hd__buf_1   u5 (.A(n4), .X(n5));
    sky130_fd_sc_hd__inv_1   u6 (.A(n5), .Y(out));
endmodule
