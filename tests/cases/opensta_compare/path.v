// ----------------------------------------------------------------------
// path.v      Flop launch through nand2_1 and inv_1 to a flop
// ----------------------------------------------------------------------

module path (clk, d, b, q);
    input clk, d, b;
    output q;
    wire launch, stage_1, stage_2;

    sky130_fd_sc_hd__dfxtp_1 launch_flop (.CLK(clk), .D(d), .Q(launch));
    sky130_fd_sc_hd__nand2_1 gate_nand (.A(launch), .B(b), .Y(stage_1));
    sky130_fd_sc_hd__inv_1 gate_inv (.A(stage_1), .Y(stage_2));
    sky130_fd_sc_hd__dfxtp_1 capture_flop (.CLK(clk), .D(stage_2), .Q(q));
endmodule
