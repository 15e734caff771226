// -----------------------------------------------------------------------------
// colsar_seq.sv  --  colsar frame sequencer, SAR logic and power-down
// -----------------------------------------------------------------------------

module colsar_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       c1,
  input  logic       c2,

  output logic       smp1,
  output logic       tsw1,
  output logic       hsw1,
  output logic [6:0] dp1,
  output logic [6:0] dn1,
  output logic       c1clk,
  output logic       rst_amp,
  output logic       pd_ana,

  output logic       smp2,
  output logic       tsw2,
  output logic       fix2,
  output logic [5:0] dp2,
  output logic [5:0] dn2,
  output logic       c2clk,

  output logic [9:0] dout,
  output logic       dvalid,
  output logic       ready,
  output logic [4:0] d1,
  output logic [5:0] d2
);

  // ---------------------------------------------------------------- constants

  localparam logic [4:0] WAKE_CLOCKS = 5'd30;   // k = 0 lands 32 to 33 clocks after the pd pin falls
  localparam int         HALF_A      = 5;       // dp1/dn1 index of half-unit A
  localparam int         HALF_B      = 6;

  // ---------------------------------------------------------------- reset and pd synchronisers

  logic [1:0] rst_sync;
  logic       rsn;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rsn = rst_sync[1];

  logic [1:0] pd_sync;
  logic       pd_s;

  // The synchroniser starts high, so a reset release runs the same wake sequence as a pd release.
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) pd_sync <= 2'b11;
    else      pd_sync <= {pd_sync[0], pd};

  assign pd_s = pd_sync[1];

  // ---------------------------------------------------------------- frame state

  logic [4:0] k;          // clock index in the frame
  logic [4:0] wake;       // clocks left before the first frame after a wake
  logic       run;        // stage 1 converting
  logic       flush;      // stage 2 finishing its residue after power-down entry
  logic       valid;      // a residue is in stage 2 and its code is owed

  logic       counting;
  logic       enter_pd;
  logic       wake_done;

  assign counting  = run | flush;
  assign enter_pd  = run && k == 5'd25 && pd_s;
  assign wake_done = !pd_ana && wake == 5'd1;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      k      <= 5'd8;
      wake   <= 5'd0;
      run    <= 1'b0;
      flush  <= 1'b0;
      pd_ana <= 1'b1;
    end else begin
      if (wake_done) begin
        k   <= 5'd0;
        run <= 1'b1;
      end else if (counting && !(flush && k == 5'd7)) begin
        k <= k + 5'd1;
      end else if (flush) begin
        k <= 5'd8;
      end

      if (enter_pd) begin
        run    <= 1'b0;
        flush  <= 1'b1;
        pd_ana <= 1'b1;
      end else if (flush && k == 5'd7) begin
        flush <= 1'b0;
      end

      // Release is taken only while powered down, and the count never cuts the flush short.
      if (pd_ana && !enter_pd && !pd_s) begin
        pd_ana <= 1'b0;
        wake   <= WAKE_CLOCKS;
      end else if (wake != 5'd0) begin
        wake <= wake - 5'd1;
      end
    end

  logic waking;
  assign waking = !pd_ana && !run;

  // ---------------------------------------------------------------- half-clock phase flags

  // Each flag is one register on the falling edge, so every mid-clock edge of a
  // switch control comes from a single register, not from a decode of k.
  logic fall7, fall8, fall17, fall25, fall26;

  always_ff @(negedge clk or negedge rsn)
    if (!rsn) {fall7, fall8, fall17, fall25, fall26} <= '0;
    else begin
      fall7  <= run && k == 5'd7;
      fall8  <= run && k == 5'd8;
      fall17 <= run && k == 5'd17;
      fall25 <= run && k == 5'd25;
      fall26 <= counting && k == 5'd26;
    end

  // ---------------------------------------------------------------- stage 1 SAR

  logic [4:0] code1;
  logic [4:0] trial1;
  logic [4:0] d1_pipe;
  logic       decide1;

  assign decide1 = run && (k == 5'd9 || k == 5'd11 || k == 5'd13 || k == 5'd15 || k == 5'd17);

  // c1 high means the top plates sit above C_h, so the trial level is above the input.
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      code1   <= '0;
      trial1  <= '0;
      d1_pipe <= '0;
    end else if (run) begin
      if (k == 5'd7) begin
        code1  <= 5'b10000;
        trial1 <= 5'b10000;
      end else if (decide1) begin
        code1  <= (c1 ? code1 & ~trial1 : code1) | (trial1 >> 1);
        trial1 <= trial1 >> 1;
      end
      if (k == 5'd25) d1_pipe <= code1;
    end

  // ---------------------------------------------------------------- stage 1 switches

  logic track1, hold1, amp, dac1_on;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) {track1, hold1, amp} <= '0;
    else begin
      track1 <= wake_done || (run && (k == 5'd31 || k < 5'd7));
      hold1  <= run && k >= 5'd17 && k <= 5'd30;
      amp    <= run && k >= 5'd17 && k <= 5'd24;
    end

  // The reference switches are enabled by a register, not by a decode of k,
  // which in gates can glitch where several bits of k change at once (7 to 8).
  logic dac1_span;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) dac1_span <= 1'b0;
    else      dac1_span <= run && !enter_pd && k >= 5'd8 && k <= 5'd29;

  assign dac1_on = dac1_span || fall8;

  // In power-down the top plates and C_h stay on the summing node, so parking
  // the bottom plates at VSS cannot pull the top plates below ground.
  assign smp1    = track1 || waking;
  assign tsw1    = (track1 && !fall7) || hold1 || waking || pd_ana;
  assign hsw1    = (track1 && !fall7) || waking || pd_ana;
  assign rst_amp = !(amp || fall17);

  always_comb begin
    dp1 = '0;
    dn1 = '0;
    if (pd_ana) begin
      dn1 = '1;
    end else if (dac1_on) begin
      dp1[4:0]    = code1;
      dn1[4:0]    = ~code1;
      dp1[HALF_A] = 1'b1;
      dp1[HALF_B] = amp;
      dn1[HALF_B] = !amp;
    end
  end

  // ---------------------------------------------------------------- stage 2 SAR

  logic [5:0] code2;
  logic [5:0] trial2;
  logic       decide2;

  assign decide2 = counting && (k == 5'd27 || k == 5'd29 || k == 5'd31 ||
                                k == 5'd1  || k == 5'd3  || k == 5'd5);

  // The code is cleared while stage 2 is idle. The first frame after a wake
  // runs stage 2 at k = 0..5 with no residue, and a code left by the flush
  // would lift the floating CDAC2 top plate by up to 0.4 V there. The top
  // switch then dumps that charge into vcm at k = 7, just as CDAC1 samples.
  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      code2  <= '0;
      trial2 <= '0;
    end else if (counting) begin
      if (k == 5'd25) begin
        code2  <= 6'b100000;
        trial2 <= 6'b100000;
      end else if (decide2) begin
        code2  <= (c2 ? code2 & ~trial2 : code2) | (trial2 >> 1);
        trial2 <= trial2 >> 1;
      end
    end else begin
      code2  <= '0;
      trial2 <= '0;
    end

  // ---------------------------------------------------------------- stage 2 switches

  logic track2, top2, dac2_span;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) {track2, top2, dac2_span} <= '0;
    else begin
      track2    <= run && k >= 5'd7 && k <= 5'd24;
      top2      <= run && k >= 5'd6 && k <= 5'd24;
      dac2_span <= counting && (k >= 5'd26 || k <= 5'd5);
    end

  // park2 is the registered complement of counting. As the OR of run and flush,
  // which change together at power-down entry, it could glitch in gates and
  // close the CDAC2 top switch on a sampled residue.
  logic dac2_on, park2;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) park2 <= 1'b1;
    else      park2 <= !(wake_done || run || (flush && k != 5'd7));

  assign dac2_on = dac2_span || fall26;

  assign smp2 = track2;
  assign tsw2 = (top2 && !fall25) || park2;
  assign fix2 = dac2_on || park2;

  always_comb begin
    dp2 = '0;
    dn2 = '0;
    if (park2) begin
      dn2 = '1;
    end else if (dac2_on) begin
      dp2 = code2;
      dn2 = ~code2;
    end
  end

  // ---------------------------------------------------------------- correction and output

  logic [10:0] sum;
  assign sum = {1'b0, d1_pipe, 5'b00000} + {5'b00000, code2};

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) begin
      valid  <= 1'b0;
      dvalid <= 1'b0;
      dout   <= '0;
      d1     <= '0;
      d2     <= '0;
    end else begin
      dvalid <= 1'b0;
      if (run && k == 5'd17) valid <= 1'b1;
      if (counting && k == 5'd6) begin
        dvalid <= valid;
        valid  <= 1'b0;
        if (valid) begin
          dout <= sum > 11'd1023 ? 10'd1023 : sum[9:0];
          d1   <= d1_pipe;
          d2   <= code2;
        end
      end
    end

  assign ready = run;

  // ---------------------------------------------------------------- comparator strobes

  // Enables change on the rising edge while clk is high, so the low-phase strobe is clean.
  logic strobe1, strobe2;

  always_ff @(posedge clk or negedge rsn)
    if (!rsn) {strobe1, strobe2} <= '0;
    else begin
      strobe1 <= run && (k == 5'd8 || k == 5'd10 || k == 5'd12 || k == 5'd14 || k == 5'd16);
      strobe2 <= counting && (k == 5'd26 || k == 5'd28 || k == 5'd30 ||
                              k == 5'd0  || k == 5'd2  || k == 5'd4);
    end

  // Each strobe is the low phase of clk, gated by a latch-based cell, so the
  // flow times it as a clock and no resizing of a plain AND can glitch it.
  logic clk_n;
  assign clk_n = !clk;

  colsar_icg gate1 (.clk (clk_n), .enable (strobe1), .gclk (c1clk));
  colsar_icg gate2 (.clk (clk_n), .enable (strobe2), .gclk (c2clk));

endmodule

// -----------------------------------------------------------------------------
// colsar_icg  --  latch-based clock gate for the comparator strobes
// -----------------------------------------------------------------------------

// The flow defines COLSAR_KIT_ICG and gets the kit's gating cell. Simulation
// uses the same latch-and-AND function.
module colsar_icg (
  input  logic clk,
  input  logic enable,
  output logic gclk
);

`ifdef COLSAR_KIT_ICG
  sky130_fd_sc_hd__dlclkp_1 cell (.CLK (clk), .GATE (enable), .GCLK (gclk));
`else
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gclk = clk && enable_latched;
`endif

endmodule
