// -----------------------------------------------------------------------------
// colsar_reset_tb.sv  --  unknown sequencer outputs around reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module colsar_reset_tb;

  localparam int  WIDTH       = 59;
  localparam int  WINDOW      = 120;
  localparam real HALF_PERIOD = 31.25;

  // ---------------------------------------------------------------- device under test

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd    = 1'b0;
  logic       c1    = 1'b0;
  logic       c2    = 1'b0;

  logic       smp1, tsw1, hsw1, c1clk, rst_amp, pd_ana;
  logic       smp2, tsw2, fix2, c2clk, dvalid, ready;
  logic [6:0] dp1, dn1;
  logic [5:0] dp2, dn2, d2;
  logic [9:0] dout;
  logic [4:0] d1;

  colsar_seq dut (
    .clk   (clk),   .rst_n   (rst_n),   .pd     (pd),     .c1    (c1),   .c2  (c2),
    .smp1  (smp1),  .tsw1    (tsw1),    .hsw1   (hsw1),   .dp1   (dp1),  .dn1 (dn1),
    .c1clk (c1clk), .rst_amp (rst_amp), .pd_ana (pd_ana),
    .smp2  (smp2),  .tsw2    (tsw2),    .fix2   (fix2),   .dp2   (dp2),  .dn2 (dn2),
    .c2clk (c2clk), .dout    (dout),    .dvalid (dvalid), .ready (ready),
    .d1    (d1),    .d2      (d2)
  );

  always #(HALF_PERIOD) clk = !clk;

  // ---------------------------------------------------------------- output bits and their names

  logic [WIDTH-1:0] outputs;
  string            names [0:WIDTH-1];

  assign outputs = {smp1, tsw1, hsw1, dp1, dn1, c1clk, rst_amp, pd_ana,
                    smp2, tsw2, fix2, dp2, dn2, c2clk, dout, dvalid, ready, d1, d2};

  task automatic name_bus(inout int next, input string bus, input int width);
    for (int i = width - 1; i >= 0; i--) begin
      if (width == 1) names[next] = bus;
      else            names[next] = $sformatf("%s[%0d]", bus, i);
      next--;
    end
  endtask

  initial begin
    int next;
    next = WIDTH - 1;
    name_bus(next, "smp1", 1);  name_bus(next, "tsw1", 1);    name_bus(next, "hsw1", 1);
    name_bus(next, "dp1", 7);   name_bus(next, "dn1", 7);     name_bus(next, "c1clk", 1);
    name_bus(next, "rst_amp", 1); name_bus(next, "pd_ana", 1);
    name_bus(next, "smp2", 1);  name_bus(next, "tsw2", 1);    name_bus(next, "fix2", 1);
    name_bus(next, "dp2", 6);   name_bus(next, "dn2", 6);     name_bus(next, "c2clk", 1);
    name_bus(next, "dout", 10); name_bus(next, "dvalid", 1);  name_bus(next, "ready", 1);
    name_bus(next, "d1", 5);    name_bus(next, "d2", 6);
    if (next != -1) $fatal(1, "output names do not cover the %0d bits", WIDTH);
  end

  // ---------------------------------------------------------------- unknown bits

  bit [WIDTH-1:0] unknown = '0;
  int             samples = 0;

  task automatic look(input string when);
    samples++;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown %s is %b %s, at %.3f ns", names[i], outputs[i], when, $realtime);
      end
  endtask

  task automatic at_fraction(input real fraction);
    @(posedge clk);
    #(fraction * 2.0 * HALF_PERIOD);
  endtask

  // Reset is held for four clocks, then every output is looked at just after the
  // release and twice a clock, in each half, for the window that follows.
  task automatic reset_and_watch(input string name, input real assert_at, input real release_at);
    at_fraction(assert_at);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(HALF_PERIOD / 2.0);
    look({"in reset, ", name});
    #(HALF_PERIOD);
    look({"in reset, ", name});
    at_fraction(release_at);
    rst_n = 1'b1;
    #0.001;
    look({"just after release, ", name});
    for (int i = 0; i < WINDOW; i++) begin
      @(posedge clk);
      #(HALF_PERIOD / 2.0);
      look({"after release, ", name});
      #(HALF_PERIOD);
      look({"after release, ", name});
    end
  endtask

  // ---------------------------------------------------------------- sequences

  initial begin
    int count;

    repeat (3) @(posedge clk);
    reset_and_watch("from power-up, released in the low phase", 0.3, 0.6);

    reset_and_watch("mid-conversion, released in the high phase", 0.7, 0.2);

    pd = 1'b1;
    reset_and_watch("pd high through the release", 0.4, 0.9);
    pd = 1'b0;
    repeat (40) @(posedge clk);

    c1 = 1'b1;
    c2 = 1'b1;
    reset_and_watch("comparator outputs high", 0.1, 0.45);

    count = 0;
    for (int i = 0; i < WIDTH; i++) count += unknown[i];
    if (samples < 4 * (2 * WINDOW + 3)) $fatal(1, "only %0d samples of the outputs were taken", samples);
    $display("reset test: 4 sequences, %0d samples of %0d output bits", samples, WIDTH);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
