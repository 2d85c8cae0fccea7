// ---------------------------------------------------------------------------
// ro2.v
// Two-stage loop that latches
// ---------------------------------------------------------------------------

module ro2 (en);
  input en;

  wire n0, n1;

  sky130_fd_sc_hd__nand3_1 u_nand (.A(n1), .B(en), .C(en), .Y(n0));
  sky130_fd_sc_hd__inv_1   u_inv1 (.A(n0), .Y(n1));
endmodule
