// The cell models that yoke sdf wrote for ro11 at tt_025C_1v80, kept for the ring check's tests.
// Written in ps, because Icarus applies SDF delays in the time unit of the module that it
// annotates; compile the netlist after this file or under the same timescale.

// tt_025C_1v80/verilog/sky130_fd_sc_hd__inv_1.v, with its specify delays in ps
`timescale 1ps/1fs

module sky130_fd_sc_hd__inv_1 (Y, A);
  input  A;
  output Y;

  assign Y = ~A;

  specify
    (A => Y) = (93.1, 68.1);
  endspecify
endmodule

// tt_025C_1v80/verilog/sky130_fd_sc_hd__nand3_1.v, with its specify delays in ps
`timescale 1ps/1fs

module sky130_fd_sc_hd__nand3_1 (Y, A, B, C);
  input  A;
  input  B;
  input  C;
  output Y;

  assign Y = ~(A & B & C);

  specify
    (A => Y) = (154.1, 169.9);
    (B => Y) = (160.8, 170.0);
    (C => Y) = (181.3, 169.7);
  endspecify
endmodule
