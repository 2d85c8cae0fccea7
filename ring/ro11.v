// ---------------------------------------------------------------------------
// ro11.v
// Eleven-stage ring oscillator with an enable
// ---------------------------------------------------------------------------

module ro11 (en);
  input en;

  wire n0, n1, n2, n3, n4, n5, n6, n7, n8, n9, n10;

  // the loop runs through A to Y, the NMOS input nearest the output
  sky130_fd_sc_hd__nand3_1 u_nand  (.A(n10), .B(en), .C(en), .Y(n0));

  sky130_fd_sc_hd__inv_1   u_inv1  (.A(n0),  .Y(n1));
  sky130_fd_sc_hd__inv_1   u_inv2  (.A(n1),  .Y(n2));
  sky130_fd_sc_hd__inv_1   u_inv3  (.A(n2),  .Y(n3));
  sky130_fd_sc_hd__inv_1   u_inv4  (.A(n3),  .Y(n4));
  sky130_fd_sc_hd__inv_1   u_inv5  (.A(n4),  .Y(n5));
  sky130_fd_sc_hd__inv_1   u_inv6  (.A(n5),  .Y(n6));
  sky130_fd_sc_hd__inv_1   u_inv7  (.A(n6),  .Y(n7));
  sky130_fd_sc_hd__inv_1   u_inv8  (.A(n7),  .Y(n8));
  sky130_fd_sc_hd__inv_1   u_inv9  (.A(n8),  .Y(n9));
  sky130_fd_sc_hd__inv_1   u_inv10 (.A(n9),  .Y(n10));
endmodule
