// ---------------------------------------------------------------------------
// chain.v
// A nand3_1 on one port into an inverter to another
// ---------------------------------------------------------------------------

module chain (en, y);
  input  en;
  output y;

  wire n1;

  sky130_fd_sc_hd__nand3_1 u1 (.A(en), .B(en), .C(en), .Y(n1));
  sky130_fd_sc_hd__inv_1   u2 (.A(n1), .Y(y));
endmodule
