// ---------------------------------------------------------------------------
// tb_ro11.v
// Icarus testbench of the ring's period from its SDF
// ---------------------------------------------------------------------------

// The netlist has no timescale and takes 1ps/1fs from the cell models compiled
// ahead of it, so SDF values land in ps. This module keeps the same unit.
`timescale 1ps/1fs

module tb_ro11;

  // Cycles averaged
  localparam integer FIRST = 3;
  localparam integer LAST  = 8;
  localparam integer RISES = LAST + 1;

  reg            en;
  reg [8*1024:1] sdf_path;
  real           expected_ps;
  integer        periods;
  real           limit_ps;
  real           rises [1:RISES];
  real           falls [1:RISES];
  integer        rise_count;
  integer        counting;
  real           period_ps;
  real           high_ps;
  integer        cycle;

  ro11 ring (.en(en));

  // Edges at u_nand's output
  always @(posedge ring.n0)
    if (counting && rise_count < RISES) begin
      rise_count = rise_count + 1;
      rises[rise_count] = $realtime;
      $display("rise_ps=%.3f", $realtime);
    end

  always @(negedge ring.n0)
    if (counting && rise_count >= 1 && rise_count < RISES) begin
      falls[rise_count] = $realtime;
      $display("fall_ps=%.3f", $realtime);
    end

  initial begin
    en         = 1'b0;
    counting   = 0;
    rise_count = 0;

    // Plusargs
    if (!$value$plusargs("sdf=%s", sdf_path))
      $fatal(1, "tb_ro11: error: no +sdf=PATH given");
    if (!$value$plusargs("expected_ps=%f", expected_ps) || !(expected_ps > 0.0))
      $fatal(1, "tb_ro11: error: +expected_ps=PERIOD must give the expected period in ps, above zero");
    if (!$value$plusargs("periods=%d", periods) || periods < RISES)
      $fatal(1, "tb_ro11: error: +periods=COUNT must give at least %0d expected periods", RISES);
    limit_ps = periods * expected_ps;

    $sdf_annotate(sdf_path, ring);

    // Rest with the enable low
    // Two expected periods clear the X states from time zero, because one
    // pass down the ring takes about half a period.
    #(2.0 * expected_ps);
    if (ring.n0 !== 1'b1 || ring.n10 !== 1'b1)
      $fatal(1, "tb_ro11: error: the ring did not rest with en low (n0=%b, n10=%b)", ring.n0, ring.n10);
    counting = 1;
    if (!$test$plusargs("hold"))
      en = 1'b1;
    $display("en_ps=%.3f", $realtime);

    // Cycles or the limit
    fork : watch
      begin
        wait (rise_count >= RISES);
        disable watch;
      end
      begin
        #(limit_ps);
        disable watch;
      end
    join
    if (rise_count < RISES)
      $fatal(1, "tb_ro11: error: only %0d of %0d cycles came within %0d expected periods (%.3f ps) of en",
             rise_count > 1 ? rise_count - 1 : 0, LAST, periods, limit_ps);

    // Period and high time over cycles FIRST to LAST
    period_ps = (rises[LAST + 1] - rises[FIRST]) / (LAST - FIRST + 1);
    high_ps   = 0.0;
    for (cycle = FIRST; cycle <= LAST; cycle = cycle + 1)
      high_ps = high_ps + falls[cycle] - rises[cycle];
    high_ps = high_ps / (LAST - FIRST + 1);
    $display("period_ps=%.4f", period_ps);
    $display("high_ps=%.4f", high_ps);
    $finish;
  end

endmodule
