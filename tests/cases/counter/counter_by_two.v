// ----------------------------------------------------------------------
// counter_by_two.v  Counter of kit cells that steps by two
// ----------------------------------------------------------------------

module counter (clk, reset_n, count);
    input clk, reset_n;
    output [3:0] count;
    wire [3:0] next;
    wire carry_2;

    // Bit 0 holds its reset value, so every step adds two
    sky130_fd_sc_hd__buf_1  next_0      (.A(count[0]), .X(next[0]));
    sky130_fd_sc_hd__inv_1  next_1      (.A(count[1]), .Y(next[1]));
    sky130_fd_sc_hd__xor2_1 next_2      (.A(count[2]), .B(count[1]), .X(next[2]));
    sky130_fd_sc_hd__and2_1 carry_2_and (.A(count[2]), .B(count[1]), .X(carry_2));
    sky130_fd_sc_hd__xor2_1 next_3      (.A(count[3]), .B(carry_2), .X(next[3]));

    // Flops
    sky130_fd_sc_hd__dfrtp_1 flop_0 (.CLK(clk), .D(next[0]), .RESET_B(reset_n), .Q(count[0]));
    sky130_fd_sc_hd__dfrtp_1 flop_1 (.CLK(clk), .D(next[1]), .RESET_B(reset_n), .Q(count[1]));
    sky130_fd_sc_hd__dfrtp_1 flop_2 (.CLK(clk), .D(next[2]), .RESET_B(reset_n), .Q(count[2]));
    sky130_fd_sc_hd__dfrtp_1 flop_3 (.CLK(clk), .D(next[3]), .RESET_B(reset_n), .Q(count[3]));
endmodule
