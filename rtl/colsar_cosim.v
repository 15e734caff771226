// -----------------------------------------------------------------------------
// colsar_cosim.v  --  d_cosim wrapper with packed input and outputs
// -----------------------------------------------------------------------------

// The ngspice Verilator shim lists ports by storage size and shifts with a plain
// int, so each output vector stays under 32 bits and both share one size class.
// The Makefile checks the order that the build really gives.

module colsar_cosim (
  input  wire [4:0]  din,
  output wire [29:0] ctl_a,
  output wire [28:0] ctl_b
);

  wire       smp1, tsw1, hsw1, c1clk, rst_amp, pd_ana;
  wire       smp2, tsw2, fix2, c2clk, dvalid, ready;
  wire [6:0] dp1, dn1;
  wire [5:0] dp2, dn2, d2;
  wire [9:0] dout;
  wire [4:0] d1;

  colsar_seq seq (
    .clk   (din[4]), .rst_n (din[3]), .pd (din[2]), .c1 (din[1]), .c2 (din[0]),
    .smp1  (smp1),   .tsw1  (tsw1),   .hsw1 (hsw1), .dp1 (dp1),   .dn1 (dn1),
    .c1clk (c1clk),  .rst_amp (rst_amp), .pd_ana (pd_ana),
    .smp2  (smp2),   .tsw2  (tsw2),   .fix2 (fix2), .dp2 (dp2),   .dn2 (dn2),
    .c2clk (c2clk),  .dout  (dout),   .dvalid (dvalid), .ready (ready),
    .d1    (d1),     .d2    (d2)
  );

  assign ctl_a = {smp1, tsw1, hsw1, dp1, dn1, c1clk, rst_amp, pd_ana,
                  smp2, tsw2, fix2, c2clk, dp2};
  assign ctl_b = {dn2, dout, dvalid, ready, d1, d2};

endmodule
