// ----------------------------------------------------------------------
// counter_sync_reset.v  Counter of kit cells with a synchronous reset
// ----------------------------------------------------------------------

module counter (clk, reset_n, count);
    input clk, reset_n;
    output [3:0] count;
    wire [3:0] next, held;
    wire carry_1, carry_2;

    // Next count
    sky130_fd_sc_hd__inv_1  next_0      (.A(count[0]), .Y(next[0]));
    sky130_fd_sc_hd__xor2_1 next_1      (.A(count[1]), .B(count[0]), .X(next[1]));
    sky130_fd_sc_hd__and2_1 carry_1_and (.A(count[1]), .B(count[0]), .X(carry_1));
    sky130_fd_sc_hd__xor2_1 next_2      (.A(count[2]), .B(carry_1), .X(next[2]));
    sky130_fd_sc_hd__and2_1 carry_2_and (.A(count[2]), .B(carry_1), .X(carry_2));
    sky130_fd_sc_hd__xor2_1 next_3      (.A(count[3]), .B(carry_2), .X(next[3]));

    // Reset gated into D, so it acts only on a rising edge
    sky130_fd_sc_hd__and2_1 reset_0 (.A(next[0]), .B(reset_n), .X(held[0]));
    sky130_fd_sc_hd__and2_1 reset_1 (.A(next[1]), .B(reset_n), .X(held[1]));
    sky130_fd_sc_hd__and2_1 reset_2 (.A(next[2]), .B(reset_n), .X(held[2]));
    sky130_fd_sc_hd__and2_1 reset_3 (.A(next[3]), .B(reset_n), .X(held[3]));

    // Flops
    sky130_fd_sc_hd__dfxtp_1 flop_0 (.CLK(clk), .D(held[0]), .Q(count[0]));
    sky130_fd_sc_hd__dfxtp_1 flop_1 (.CLK(clk), .D(held[1]), .Q(count[1]));
    sky130_fd_sc_hd__dfxtp_1 flop_2 (.CLK(clk), .D(held[2]), .Q(count[2]));
    sky130_fd_sc_hd__dfxtp_1 flop_3 (.CLK(clk), .D(held[3]), .Q(count[3]));
endmodule
