// ----------------------------------------------------------------------
// counter_hand.v  Hand-mapped counter of kit cells
// ----------------------------------------------------------------------

module counter (clk, reset_n, count);
    input clk, reset_n;
    output [3:0] count;
    wire [3:0] next;
    wire carry_1, carry_2;

    // Next count
    sky130_fd_sc_hd__inv_1  next_0      (.A(count[0]), .Y(next[0]));
    sky130_fd_sc_hd__xor2_1 next_1      (.A(count[1]), .B(count[0]), .X(next[1]));
    sky130_fd_sc_hd__and2_1 carry_1_and (.A(count[1]), .B(count[0]), .X(carry_1));
    sky130_fd_sc_hd__xor2_1 next_2      (.A(count[2]), .B(carry_1), .X(next[2]));
    sky130_fd_sc_hd__and2_1 carry_2_and (.A(count[2]), .B(carry_1), .X(carry_2));
    sky130_fd_sc_hd__xor2_1 next_3      (.A(count[3]), .B(carry_2), .X(next[3]));

    // Flops
    sky130_fd_sc_hd__dfrtp_1 flop_0 (.CLK(clk), .D(next[0]), .RESET_B(reset_n), .Q(count[0]));
    sky130_fd_sc_hd__dfrtp_1 flop_1 (.CLK(clk), .D(next[1]), .RESET_B(reset_n), .Q(count[1]));
    sky130_fd_sc_hd__dfrtp_1 flop_2 (.CLK(clk), .D(next[2]), .RESET_B(reset_n), .Q(count[2]));
    sky130_fd_sc_hd__dfrtp_1 flop_3 (.CLK(clk), .D(next[3]), .RESET_B(reset_n), .Q(count[3]));
endmodule
