// ---------------------------------------------------------------------------
// ro3.v
// Three-stage ring for the ring deck's tests
// ---------------------------------------------------------------------------

module ro3 (en);
  input en;

  wire n0, n1, n2;

  sky130_fd_sc_hd__nand3_1 u_nand (.A(n2), .B(en), .C(en), .Y(n0));
  sky130_fd_sc_hd__inv_1   u_inv1 (.A(n0), .Y(n1));
  sky130_fd_sc_hd__inv_1   u_inv2 (.A(n1), .Y(n2));
endmodule
