// -----------------------------------------------------------------------------
// colsar_seq_tb.sv  --  sequencer bench around a behavioural converter
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The message is formatted only when the check fails, which keeps the run short.
`define CHECK(cond, message)           if (cond) checks++; else fail(current, message)
`define CHECK_IN(which, cond, message) if (cond) checks++; else fail(which, message)

`define WANT(name, high_half, low_half, want_high, want_low) \
  begin \
    `CHECK((high_half) === ((want_high) ? 1'b1 : 1'b0), \
           $sformatf("%s is %b early in k = %0d, want %0d", name, high_half, phase, want_high)); \
    `CHECK((low_half) === ((want_low) ? 1'b1 : 1'b0), \
           $sformatf("%s is %b late in k = %0d, want %0d", name, low_half, phase, want_low)); \
  end

`define WANT_BOTH(name, high_half, low_half, value) `WANT(name, high_half, low_half, value, value)

module colsar_seq_tb;

  // ---------------------------------------------------------------- converter model

  localparam real VREF        = 1.0;
  localparam real VCM         = 0.75;
  localparam real LSB         = VREF / 1024.0;
  localparam real AMP_GAIN    = 8.0;
  localparam real DECISION_NS = 2.0;

  // ---------------------------------------------------------------- bench modes and cases

  localparam int RESET      = 0;
  localparam int RESET_WAKE = 1;
  localparam int RUN        = 2;
  localparam int DOWN       = 3;
  localparam int WAKE       = 4;
  localparam int LOST       = 5;

  localparam int POWER_UP   = 0;
  localparam int FULL_SCALE = 1;
  localparam int LEVELS     = 2;
  localparam int REDUNDANCY = 3;
  localparam int PD_SHORT   = 4;
  localparam int PD_RELEASE = 5;
  localparam int RESET_MID  = 6;
  localparam int LAST_CODE  = 7;
  localparam int CASES      = 8;

  localparam int SLOTS       = 8;
  localparam int CYCLE_LIMIT = 1_000_000;

  // ---------------------------------------------------------------- device under test

  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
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

  // ---------------------------------------------------------------- clock

  real half_period = 31.25;
  real rise_time      = 0.0;
  real fall_time      = 0.0;

  // The edge times are stored before clk moves, so a strobe handler in the same
  // time step always sees the edge that caused it.
  initial forever begin
    #(half_period);
    rise_time = $realtime;
    clk    = 1'b1;
    #(half_period);
    fall_time = $realtime;
    clk    = 1'b0;
  end

  // ---------------------------------------------------------------- bookkeeping

  int    cycle    = 0;
  int    seed     = 32'h5eed_c015;
  int    rate     = 0;
  int    mhz      = 16;
  int    current  = POWER_UP;
  int    failures = 0;
  int    checks   = 0;
  bit    checking = 1'b0;

  string case_names       [0:CASES-1];
  int    case_checks      [0:2*CASES-1];
  int    case_failures    [0:2*CASES-1];
  int    case_conversions [0:2*CASES-1];

  initial begin
    case_names[POWER_UP]   = "power_up";
    case_names[FULL_SCALE] = "full_scale";
    case_names[LEVELS]     = "stage1_levels";
    case_names[REDUNDANCY] = "redundancy";
    case_names[PD_SHORT]   = "pd_short_pulses";
    case_names[PD_RELEASE] = "pd_release_phase";
    case_names[RESET_MID]  = "reset_mid_conversion";
    case_names[LAST_CODE]  = "logic_bench_last_code";
    for (int i = 0; i < 2 * CASES; i++) begin
      case_checks[i]      = 0;
      case_failures[i]    = 0;
      case_conversions[i] = 0;
    end
  end

  function automatic int case_slot(input int which);
    return which + CASES * rate;
  endfunction

  task automatic fail(input int which, input string message);
    checks++;
    failures++;
    case_failures[case_slot(which)]++;
    $display("FAIL %s %0d MHz cycle %0d: %s", case_names[which], mhz, cycle, message);
  endtask

  // ---------------------------------------------------------------- analog model

  real vin       = 0.0;     // input in LSB
  real vin_held    = 0.0;     // input on the CDAC1 bottom plates
  real residue      = VCM;     // residue on CDAC2
  real c1_offset = 0.0;     // comparator 1 offset in LSB, positive towards "level above"

  function automatic real level1_lsb();
    real units = 0.0;
    for (int i = 0; i < 7; i++)
      if (dp1[i] === 1'b1 && dn1[i] === 1'b0) units += (i < 5) ? real'(1 << i) : 0.5;
    return 32.0 * units;
  endfunction

  function automatic real level2_volts();
    real units = (fix2 === 1'b1) ? 64.0 : 0.0;
    for (int i = 0; i < 6; i++)
      if (dp2[i] === 1'b1 && dn2[i] === 1'b0) units += real'(1 << i);
    return VREF * units / 128.0;
  endfunction

  function automatic real amplifier_out();
    if (rst_amp !== 1'b0 || tsw1 !== 1'b1 || hsw1 !== 1'b0) return VCM;
    return VCM + AMP_GAIN * (vin_held - level1_lsb()) * LSB;
  endfunction

  always @(negedge smp1) vin_held = vin;

  always @(negedge tsw2)
    if (smp2 === 1'b1) begin
      if (checking) begin
        `CHECK(rst_amp === 1'b0 && tsw1 === 1'b1 && hsw1 === 1'b0 && smp1 === 1'b0,
              "residue sampled while the amplifier is not amplifying");
        `CHECK(dp1[6:5] === 2'b11 && dn1[6:5] === 2'b00, "residue sampled without both half-units at VREF");
      end
      residue = amplifier_out();
    end

  // ---------------------------------------------------------------- strobes and comparators

  function automatic bit same(input real a, input real b);
    return a - b < 1.0e-6 && b - a < 1.0e-6;
  endfunction

  real c1clk_rise = 0.0;
  real c2clk_rise = 0.0;

  always @(posedge c1clk) begin
    if (checking) stage1_strobe();
    c1 <= #(DECISION_NS) (level1_lsb() + c1_offset > vin_held);
  end

  always @(negedge c1clk)
    if (checking)
      `CHECK(clk === 1'b1 && same($realtime, rise_time) && same($realtime - c1clk_rise, half_period),
            $sformatf("c1clk pulse of %.3f ns is not the low phase of the clock", $realtime - c1clk_rise));

  always @(posedge c2clk) begin
    if (checking) stage2_strobe();
    c2 <= #(DECISION_NS) (level2_volts() > residue);
  end

  always @(negedge c2clk)
    if (checking)
      `CHECK(clk === 1'b1 && same($realtime, rise_time) && same($realtime - c2clk_rise, half_period),
            $sformatf("c2clk pulse of %.3f ns is not the low phase of the clock", $realtime - c2clk_rise));

  always @(dvalid)
    if (checking) `CHECK(same($realtime, rise_time) || rst_n !== 1'b1, "dvalid moves away from a rising clock edge");

  // ---------------------------------------------------------------- expected sequence

  int  mode          = RESET;
  real cycle_time       = 0.0;
  int  frame_start        = -1000;     // cycle of k = 0 of the current frame
  int  previous_start       = -1000;
  int  phase         = 0;
  bit  entering      = 1'b0;
  int  wake_start    = 0;
  int  release_edge  = 0;
  int  lost_since    = 0;
  real pd_fall_time     = 0.0;
  real reset_release_time    = 0.0;
  int  frame_c1      = 0;
  int  frame_c2      = 0;
  bit  frame_counted = 1'b0;
  int  pd_entries    = 0;

  logic pd_first  = 1'b0;
  logic pd_synced = 1'b0;

  real wake_min  = 1.0e9, wake_max  = 0.0;
  real reset_min = 1.0e9, reset_max = 0.0;

  event cycle_done;

  logic       high_smp1, high_tsw1, high_hsw1, high_rst_amp, high_smp2, high_tsw2, high_fix2;
  logic       high_ready, high_pd_ana, high_rst_n;
  logic [6:0] high_dp1, high_dn1;
  logic [5:0] high_dp2, high_dn2;
  logic       previous_ready = 1'b0, previous_smp1 = 1'b0, previous_dvalid = 1'b0;

  // ---------------------------------------------------------------- conversions in flight

  real pending_input      [0:SLOTS-1];
  real pending_offset [0:SLOTS-1];
  int  pending_start     [0:SLOTS-1];
  int  pending_case   [0:SLOTS-1];
  int  pending_serial [0:SLOTS-1];
  int  pending_c1     [0:SLOTS-1];
  int  pending_c2     [0:SLOTS-1];
  int  pending_head  = 0;
  int  pending_count = 0;

  int  samples   = 0;
  int  resolved  = 0;
  int  discarded = 0;
  int  forced    = 0;
  int  last_serial    = -1;
  int  last_delivered = 0;

  real input_x      [$];
  real input_offset [$];
  int  input_case     = POWER_UP;

  function automatic int pending_slot(input int index);
    return (pending_head + index) % SLOTS;
  endfunction

  task automatic record_sample();
    int index;
    `CHECK(vin_held == vin, $sformatf("input %.4f held, %.4f applied", vin_held, vin));
    if (pending_count == SLOTS) begin
      `CHECK(1'b0, "more conversions in flight than the pipeline holds");
      return;
    end
    index = pending_slot(pending_count);
    pending_input[index]      = vin_held;
    pending_offset[index] = c1_offset;
    pending_start[index]     = frame_start;
    pending_case[index]   = input_case;
    pending_c1[index]     = 0;
    pending_c2[index]     = 0;
    samples++;
    pending_serial[index] = samples;
    pending_count++;
    case_conversions[case_slot(input_case)]++;
  endtask

  task automatic drop_head();
    pending_head = (pending_head + 1) % SLOTS;
    pending_count--;
    resolved++;
  endtask

  task automatic discard_all();
    discarded += pending_count;
    pending_head  = 0;
    pending_count = 0;
  endtask

  // Expected codes come from the input alone. D1 is what a SAR finds with a
  // comparator whose levels sit at 32k + 16 + offset, and D2 the residue left.
  task automatic check_code(input int index);
    real x      = pending_input[index];
    real offset = pending_offset[index];
    int  which  = pending_case[index];
    int  want_code, want_d1, nominal_d1, want_d2;

    want_code  = x < 0.0 ? 0 : x >= 1023.0 ? 1023 : $rtoi($floor(x));
    want_d1    = 0;
    nominal_d1 = 0;
    for (int k = 1; k < 32; k++) begin
      if (32.0 * k + 16.0 + offset <= x) want_d1++;
      if (32.0 * k + 16.0 <= x) nominal_d1++;
    end
    want_d2 = $rtoi($floor(x - 32.0 * want_d1));
    if (x - 32.0 * want_d1 < 0.0) want_d2 = 0;
    if (want_d2 > 63) want_d2 = 63;
    if (want_d1 != nominal_d1) forced++;

    `CHECK_IN(which, dout === want_code,
             $sformatf("input %.4f LSB (offset %.2f): dout %0d, want %0d", x, offset, dout, want_code));
    if (pending_serial[index] == last_serial && dout === want_code) last_delivered++;
    `CHECK_IN(which, d1 === want_d1 && d2 === want_d2,
             $sformatf("input %.4f LSB (offset %.2f): d1 %0d d2 %0d, want %0d %0d", x, offset, d1, d2, want_d1, want_d2));
    `CHECK_IN(which, pending_c1[index] == 5, $sformatf("%0d c1clk pulses for the sample of cycle %0d", pending_c1[index], pending_start[index] + 8));
    `CHECK_IN(which, pending_c2[index] == 6, $sformatf("%0d c2clk pulses for the residue of cycle %0d", pending_c2[index], pending_start[index] + 25));
  endtask

  task automatic scoreboard();
    int index;
    if (dvalid === 1'b1) begin
      index = pending_slot(0);
      if (previous_dvalid === 1'b1)
        `CHECK(1'b0, "dvalid high for more than one clock");
      else if (pending_count == 0 || pending_start[index] + 39 > cycle)
        `CHECK(1'b0, $sformatf("dvalid with code %0d and no sample due", dout));
      else if (pending_start[index] + 39 == cycle) begin
        check_code(index);
        drop_head();
      end
    end
    while (pending_count > 0 && pending_start[pending_slot(0)] + 39 <= cycle) begin
      index = pending_slot(0);
      `CHECK_IN(pending_case[index], 1'b0,
               $sformatf("no code for the input %.4f sampled at cycle %0d", pending_input[index], pending_start[index] + 8));
      drop_head();
    end
  endtask

  // ---------------------------------------------------------------- strobe rules

  function automatic bit odd_between(input int value, input int low, input int high);
    return value >= low && value <= high && value % 2 == 1;
  endfunction

  task automatic stage1_strobe();
    int offset_in_frame = cycle - frame_start;
    c1clk_rise = $realtime;
    `CHECK(clk === 1'b0 && same($realtime, fall_time), "c1clk rises away from a falling clock edge");
    `CHECK(mode == RUN && odd_between(offset_in_frame, 9, 17),
          $sformatf("c1clk pulse at k = %0d outside the stage-1 decisions (mode %0d)", offset_in_frame, mode));
    `CHECK(smp1 === 1'b0 && tsw1 === 1'b0 && hsw1 === 1'b0, "comparator 1 strobed with an input or top switch closed");
    `CHECK((dp1 ^ dn1) === 7'h7f && dp1[5] === 1'b1 && dp1[6] === 1'b0,
          $sformatf("comparator 1 strobed with dp1 %b dn1 %b", dp1, dn1));
    if (offset_in_frame >= 0 && offset_in_frame < 32) frame_c1++;
    for (int i = 0; i < pending_count; i++)
      if (cycle - pending_start[pending_slot(i)] >= 8 && cycle - pending_start[pending_slot(i)] <= 18) pending_c1[pending_slot(i)]++;
  endtask

  task automatic stage2_strobe();
    int offset_in_frame = cycle - frame_start;
    bit allowed;
    c2clk_rise = $realtime;
    `CHECK(clk === 1'b0 && same($realtime, fall_time), "c2clk rises away from a falling clock edge");
    allowed = (mode != RESET && mode != RESET_WAKE) &&
              (odd_between(offset_in_frame, 1, 5) || odd_between(offset_in_frame, 27, 37) ||
               odd_between(cycle - previous_start, 33, 37));
    `CHECK(allowed, $sformatf("c2clk pulse at k = %0d outside the stage-2 decisions (mode %0d)", offset_in_frame, mode));
    `CHECK(smp2 === 1'b0 && tsw2 === 1'b0 && fix2 === 1'b1, "comparator 2 strobed with CDAC2 not on its references");
    `CHECK((dp2 ^ dn2) === 6'h3f, $sformatf("comparator 2 strobed with dp2 %b dn2 %b", dp2, dn2));
    if (offset_in_frame >= 0 && offset_in_frame < 32) frame_c2++;
    for (int i = 0; i < pending_count; i++)
      if (cycle - pending_start[pending_slot(i)] >= 26 && cycle - pending_start[pending_slot(i)] <= 38) pending_c2[pending_slot(i)]++;
  endtask

  // ---------------------------------------------------------------- snapshots

  task automatic take_snapshot();
    high_smp1  = smp1;  high_tsw1 = tsw1; high_hsw1 = hsw1; high_rst_amp = rst_amp;
    high_smp2  = smp2;  high_tsw2 = tsw2; high_fix2 = fix2;
    high_dp1   = dp1;   high_dn1  = dn1;  high_dp2  = dp2;  high_dn2     = dn2;
    high_ready = ready; high_pd_ana = pd_ana; high_rst_n = rst_n;
  endtask

  // ---------------------------------------------------------------- per-clock checks

  task automatic check_static();
    // Icarus returns 1 for $isunknown of a concatenation, so the reduction XOR is used.
    `CHECK((^{smp1, tsw1, hsw1, dp1, dn1, c1clk, rst_amp, pd_ana, smp2, tsw2, fix2,
             dp2, dn2, c2clk, dout, dvalid, ready, d1, d2}) !== 1'bx,
          $sformatf("an output is unknown: dp1 %b dn1 %b dp2 %b dn2 %b dout %b d1 %b d2 %b, others %b",
                    dp1, dn1, dp2, dn2, dout, d1, d2,
                    {smp1, tsw1, hsw1, c1clk, rst_amp, pd_ana, smp2, tsw2, fix2, c2clk, dvalid, ready}));
    `CHECK((high_dp1 & high_dn1) == 0 && (dp1 & dn1) == 0, "a CDAC1 group is on VREF and VSS at once");
    `CHECK((high_dp2 & high_dn2) == 0 && (dp2 & dn2) == 0, "a CDAC2 group is on VREF and VSS at once");
    `CHECK(!(high_smp1 && (high_dp1 | high_dn1)) && !(smp1 && (dp1 | dn1)), "CDAC1 bottom plates on VIN and a reference at once");
    `CHECK(!(high_smp2 && (high_fix2 || high_dp2 || high_dn2)) && !(smp2 && (fix2 || dp2 || dn2)),
          "CDAC2 bottom plates on the amplifier and a reference at once");
  endtask

  task automatic stage1_powered_down();
    `WANT_BOTH("smp1", high_smp1, smp1, 0)
    `WANT_BOTH("tsw1", high_tsw1, tsw1, 1)
    `WANT_BOTH("hsw1", high_hsw1, hsw1, 1)
    `WANT_BOTH("rst_amp", high_rst_amp, rst_amp, 1)
    `WANT_BOTH("pd_ana", high_pd_ana, pd_ana, 1)
    `WANT_BOTH("ready", high_ready, ready, 0)
    `CHECK(high_dp1 === 7'h00 && high_dn1 === 7'h7f && dp1 === 7'h00 && dn1 === 7'h7f,
          $sformatf("CDAC1 bottom plates not on VSS in power-down (dp1 %b dn1 %b)", dp1, dn1));
  endtask

  task automatic stage1_tracking();
    `WANT_BOTH("smp1", high_smp1, smp1, 1)
    `WANT_BOTH("tsw1", high_tsw1, tsw1, 1)
    `WANT_BOTH("hsw1", high_hsw1, hsw1, 1)
    `WANT_BOTH("rst_amp", high_rst_amp, rst_amp, 1)
    `WANT_BOTH("pd_ana", high_pd_ana, pd_ana, 0)
    `WANT_BOTH("ready", high_ready, ready, 0)
    `CHECK(high_dp1 === 7'h00 && high_dn1 === 7'h00 && dp1 === 7'h00 && dn1 === 7'h00,
          $sformatf("CDAC1 bottom plates off VIN during wake-up (dp1 %b dn1 %b)", dp1, dn1));
  endtask

  task automatic stage2_parked();
    `WANT_BOTH("smp2", high_smp2, smp2, 0)
    `WANT_BOTH("tsw2", high_tsw2, tsw2, 1)
    `WANT_BOTH("fix2", high_fix2, fix2, 1)
    `CHECK(high_dp2 === 6'h00 && high_dn2 === 6'h3f && dp2 === 6'h00 && dn2 === 6'h3f,
          $sformatf("CDAC2 bottom plates not on VSS while idle (dp2 %b dn2 %b)", dp2, dn2));
  endtask

  // Stage 2 of frame k, continuing into the next frame's k = 0..6 or the flush.
  task automatic stage2_frame(input int k);
    if (k >= 1 && k <= 6 || k >= 32 && k <= 38) begin
      `WANT_BOTH("smp2", high_smp2, smp2, 0)
      `WANT_BOTH("tsw2", high_tsw2, tsw2, 0)
      `WANT_BOTH("fix2", high_fix2, fix2, 1)
    end else if (k >= 8 && k <= 25) begin
      `WANT_BOTH("smp2", high_smp2, smp2, 1)
      `WANT("tsw2", high_tsw2, tsw2, 1, k <= 24)
      `WANT_BOTH("fix2", high_fix2, fix2, 0)
    end else if (k >= 26 && k <= 31) begin
      `WANT_BOTH("smp2", high_smp2, smp2, 0)
      `WANT_BOTH("tsw2", high_tsw2, tsw2, 0)
      `WANT("fix2", high_fix2, fix2, k >= 27, 1)
    end
  endtask

  task automatic stage1_frame(input int k);
    `WANT_BOTH("smp1", high_smp1, smp1, k <= 7)
    `WANT("tsw1", high_tsw1, tsw1, k <= 7 || k >= 18, k <= 6 || k >= 18)
    `WANT("hsw1", high_hsw1, hsw1, k <= 7, k <= 6)
    `WANT("rst_amp", high_rst_amp, rst_amp, !(k >= 18 && k <= 25), !(k >= 17 && k <= 25))
    `WANT_BOTH("pd_ana", high_pd_ana, pd_ana, 0)
    if (k <= 7)
      `CHECK(high_dp1 === 7'h00 && high_dn1 === 7'h00 && dp1 === 7'h00 && dn1 === 7'h00,
            $sformatf("CDAC1 bottom plates off VIN while tracking (dp1 %b dn1 %b)", dp1, dn1));
    else if (k >= 9 && k <= 30)
      `CHECK((high_dp1 ^ high_dn1) === 7'h7f && (dp1 ^ dn1) === 7'h7f && dp1[5] === 1'b1 &&
            high_dp1[6] === (k >= 18 && k <= 25) && dp1[6] === (k >= 18 && k <= 25),
            $sformatf("CDAC1 groups at k = %0d: dp1 %b dn1 %b", k, dp1, dn1));
  endtask

  task automatic start_frame();
    previous_start       = frame_start;
    frame_start        = cycle;
    frame_c1      = 0;
    frame_c2      = 0;
    frame_counted = 1'b1;
    entering      = 1'b0;
  endtask

  task automatic end_of_frame();
    if (frame_counted) begin
      `CHECK(frame_c1 == 5, $sformatf("%0d c1clk pulses in the frame of cycle %0d", frame_c1, frame_start));
      `CHECK(frame_c2 == 6, $sformatf("%0d c2clk pulses in the frame of cycle %0d", frame_c2, frame_start));
    end
    frame_counted = 1'b0;
  endtask

  task automatic end_of_cycle();
    bit started;
    started = high_ready === 1'b1 && high_smp1 === 1'b1 && !(previous_ready === 1'b1 && previous_smp1 === 1'b1);

    check_static();
    scoreboard();

    if (mode == RESET) begin
      if (high_rst_n === 1'b0 && rst_n === 1'b0) begin
        stage1_powered_down();
        stage2_parked();
        `CHECK(dvalid === 1'b0, "dvalid high in reset");
      end
    end

    if (mode == RESET_WAKE) begin
      if (started) begin
        `CHECK(cycle >= release_edge + 32 && cycle <= release_edge + 34,
              $sformatf("first frame %0d clocks after the reset release edge", cycle - release_edge));
        if (cycle - release_edge < 100) begin
          real clocks = (cycle_time - reset_release_time) / (2.0 * half_period);
          if (clocks < reset_min) reset_min = clocks;
          if (clocks > reset_max) reset_max = clocks;
        end
        start_frame();
        mode = RUN;
      end else if (cycle > release_edge + 34) begin
        `CHECK(1'b0, "no frame 34 clocks after the reset release edge");
        mode       = LOST;
        lost_since = cycle;
      end else begin
        if (pd_ana === 1'b1) stage1_powered_down(); else stage1_tracking();
        stage2_parked();
      end
    end

    if (mode == WAKE) begin
      phase = cycle - frame_start;
      if (started) begin
        real clocks = (cycle_time - pd_fall_time) / (2.0 * half_period);
        `CHECK(cycle == wake_start, $sformatf("first frame at cycle %0d, want %0d", cycle, wake_start));
        `CHECK(clocks > 32.0 && clocks <= 33.0, $sformatf("first frame %.3f clocks after the pd edge", clocks));
        if (clocks < wake_min) wake_min = clocks;
        if (clocks > wake_max) wake_max = clocks;
        start_frame();
        mode = RUN;
      end else if (cycle >= wake_start) begin
        `CHECK(1'b0, $sformatf("no frame at cycle %0d after the pd release", wake_start));
        mode       = LOST;
        lost_since = cycle;
      end else begin
        stage1_tracking();
        if (phase <= 38) stage2_frame(phase);
        else if (phase >= 40) stage2_parked();
      end
    end

    if (mode == RUN) begin
      phase = cycle - frame_start;
      if (started && phase != 0) begin
        `CHECK(phase == 32, $sformatf("frame started %0d clocks after the last", phase));
        if (phase < 32) end_of_frame();
        start_frame();
        phase = 0;
      end else if (phase >= 32) begin
        `CHECK(1'b0, "no frame 32 clocks after the last");
        mode       = LOST;
        lost_since = cycle;
      end
    end

    if (mode == RUN) begin
      if (phase == 25) entering = pd_synced;
      if (phase == 26 && entering) begin
        mode = DOWN;
        pd_entries++;
        last_serial = samples;
      end else begin
        stage1_frame(phase);
        stage2_frame(phase);
        `WANT("ready", high_ready, ready, 1, 1)
        if (phase == 8) record_sample();
        if (phase == 31) end_of_frame();
      end
    end

    if (mode == DOWN) begin
      phase = cycle - frame_start;
      `CHECK(!started, "frame started while powered down");
      stage1_powered_down();
      if (phase <= 38) stage2_frame(phase);
      else if (phase >= 40) stage2_parked();
      if (phase == 31) end_of_frame();
      if (pd_synced === 1'b0) begin
        mode       = WAKE;
        wake_start = cycle + 31;
      end
    end

    if (mode == LOST) begin
      if (started) begin
        start_frame();
        frame_counted = 1'b0;
        mode          = RUN;
      end else if (cycle - lost_since > 400) begin
        `CHECK(1'b0, "no frame for 400 clocks");
        lost_since = cycle;
      end
    end

    previous_ready = high_ready;
    previous_smp1  = high_smp1;
    previous_dvalid   = dvalid;
  endtask

  // ---------------------------------------------------------------- clock-by-clock monitor

  always @(posedge clk) begin
    cycle     = cycle + 1;
    cycle_time   = $realtime;
    pd_synced = pd_first;
    pd_first  = pd;
    if (cycle > CYCLE_LIMIT) $fatal(1, "bench ran past %0d clocks", CYCLE_LIMIT);
    #(half_period / 2.0);
    take_snapshot();
    #(half_period);
    if (checking) end_of_cycle();
    -> cycle_done;
  end

  // Reset is asynchronous, so its effect is checked just after the edge.
  always @(negedge rst_n) begin
    mode = RESET;
    discard_all();
    frame_start  = -1000;
    previous_start = -1000;
    frame_counted = 1'b0;
    #0.001;
    if (checking)
      `CHECK(ready === 1'b0 && dvalid === 1'b0 && pd_ana === 1'b1, "ready, dvalid or pd_ana not forced by rst_n");
  end

  always @(posedge rst_n) begin
    mode         = RESET_WAKE;
    release_edge = cycle + 1;
    reset_release_time   = $realtime;
  end

  always @(negedge pd) pd_fall_time = $realtime;

  // ---------------------------------------------------------------- inputs

  always @(cycle_done)
    if (mode == RUN && cycle - frame_start == 20) begin
      if (input_x.size() > 0) begin
        vin       = input_x.pop_front();
        c1_offset = input_offset.pop_front();
      end else begin
        vin       = real'($urandom(seed) % (1024 * 64)) / 64.0;
        c1_offset = 0.0;
      end
      input_case = current;
    end

  task automatic push_input(input real x, input real offset);
    input_x.push_back(x);
    input_offset.push_back(offset);
  endtask

  // ---------------------------------------------------------------- stimulus timing

  task automatic wait_clocks(input int count);
    repeat (count) @(cycle_done);
  endtask

  // Returns at the given fraction of the next clock whose k is the one given.
  task automatic at_phase(input int k, input real fraction);
    int previous_k = (k + 31) % 32;
    for (int waited = 0; waited < 200; waited++) begin
      @(cycle_done);
      if (mode == RUN && cycle - frame_start == previous_k && !(previous_k >= 25 && entering)) begin
        #(half_period / 2.0 + fraction * 2.0 * half_period);
        return;
      end
    end
    `CHECK(1'b0, $sformatf("converter never reached k = %0d", k));
  endtask

  task automatic at_cycle(input int target, input real fraction);
    while (cycle < target - 1) @(cycle_done);
    #(half_period / 2.0 + fraction * 2.0 * half_period);
  endtask

  // Waits until the given number of further samples have their codes checked.
  task automatic settle(input int count);
    int target = samples + count;
    for (int waited = 0; waited < 100 + 64 * count; waited++) begin
      @(cycle_done);
      if (resolved + discarded >= target) return;
    end
    `CHECK(1'b0, $sformatf("%0d conversions not delivered", target - resolved - discarded));
  endtask

  task automatic drain_inputs();
    int limit = 200 + 48 * input_x.size();
    for (int waited = 0; input_x.size() > 0; waited++) begin
      @(cycle_done);
      if (waited > limit) begin
        `CHECK(1'b0, "inputs not taken by the converter");
        input_x.delete();
        input_offset.delete();
      end
    end
    settle(1);
  endtask

  int checks_at_start = 0;

  function automatic string clocks_text(input real low, input real high);
    if (low > high) return "never measured";
    return $sformatf("%.2f to %.2f clocks", low, high);
  endfunction

  task automatic begin_case(input int which);
    current         = which;
    checks_at_start = checks;
  endtask

  task automatic end_case(input string note);
    int index = case_slot(current);
    case_checks[index] = checks - checks_at_start;
    $display("case %-22s %2d MHz  conversions %4d  checks %7d  failures %0d  %s",
             case_names[current], mhz, case_conversions[index], case_checks[index], case_failures[index], note);
  endtask

  // ---------------------------------------------------------------- cases

  task automatic case_full_scale();
    real ends [0:12] = '{0.0, 0.015625, 0.5, 1.0, 1022.984375, 1023.0, 1023.5, 1023.984375,
                         -0.5, -20.0, 1024.0, 1030.25, 1060.0};
    begin_case(FULL_SCALE);
    foreach (ends[i]) push_input(ends[i], 0.0);
    for (int i = 0; i < 256; i++) push_input(real'($urandom(seed) % (1024 * 64)) / 64.0, 0.0);
    drain_inputs();
    end_case("256 fixed-seed inputs, 0 to 1023.98, and 5 outside the range");
  endtask

  task automatic case_levels();
    real steps [0:4] = '{-1.0, -0.015625, 0.0, 0.015625, 1.0};
    begin_case(LEVELS);
    for (int k = 1; k < 32; k++) begin
      real level = 32.0 * k + 16.0;
      foreach (steps[i]) push_input(level + steps[i], 0.0);
      if (rate == 0)
        $display("level %4.0f: inputs %8.3f %8.3f %8.3f %8.3f %8.3f  codes %4d %4d %4d %4d %4d",
                 level, level - 1.0, level - 0.015625, level, level + 0.015625, level + 1.0,
                 32 * k + 15, 32 * k + 15, 32 * k + 16, 32 * k + 16, 32 * k + 17);
    end
    drain_inputs();
    end_case("levels 32k+16 for k = 1..31, and 1/64 and 1 LSB either side");
  endtask

  task automatic case_redundancy();
    real offsets [0:5] = '{-13.5, -13.0, -7.0, 7.0, 13.0, 13.5};
    int  forced_before = forced;
    begin_case(REDUNDANCY);
    foreach (offsets[j]) begin
      real o = offsets[j];
      for (int k = 1; k < 32; k++) begin
        real level = 32.0 * k + 16.0;
        if (o > 0.0) begin
          push_input(level, o);
          push_input(level + $floor(o * 32.0) / 64.0, o);
          push_input(level + o - 0.015625, o);
          push_input(level - 0.015625, o);
        end else begin
          push_input(level + o, o);
          push_input(level + $floor(o * 32.0) / 64.0, o);
          push_input(level - 0.015625, o);
          push_input(level, o);
        end
      end
    end
    for (int i = 0; i < 64; i++)
      push_input(real'($urandom(seed) % (1024 * 64)) / 64.0, real'($urandom(seed) % 55) / 2.0 - 13.5);
    drain_inputs();
    `CHECK(forced - forced_before > 300, $sformatf("only %0d stage-1 decisions forced wrong", forced - forced_before));
    end_case($sformatf("comparator 1 offset up to 13.5 LSB either way, %0d stage-1 codes forced wrong",
                       forced - forced_before));
  endtask

  task automatic case_pd_short();
    real widths    [0:3] = '{0.3, 0.3, 1.0, 3.0};
    real fractions [0:3] = '{0.1, 0.8, 0.4, 0.6};
    int  entries_before = pd_entries;
    begin_case(PD_SHORT);
    foreach (widths[j])
      for (int k = 0; k < 32; k++) begin
        at_phase(k, fractions[j]);
        pd = 1'b1;
        #(widths[j] * 2.0 * half_period);
        pd = 1'b0;
        settle(2);
      end
    // Only pulses seen at the clock edge that starts k = 24 reach k = 25 through the
    // synchroniser: one from each of the shorter pulses and three from the longest.
    `CHECK(pd_entries - entries_before == 5, $sformatf("%0d power-down entries, want 5", pd_entries - entries_before));
    end_case($sformatf("pulses of 0.3, 1 and 3 clocks at every k, %0d power-down entries", pd_entries - entries_before));
  endtask

  task automatic case_pd_release();
    real fractions [0:1] = '{0.3, 0.7};
    int  entries_before = pd_entries;
    wake_min = 1.0e9;
    wake_max = 0.0;
    begin_case(PD_RELEASE);
    foreach (fractions[j])
      for (int k = 0; k < 32; k++) begin
        int frame;
        at_phase(20, 0.5);
        frame = frame_start;
        pd = 1'b1;
        at_cycle(frame + 26 + (k + 6) % 32, fractions[j]);
        pd = 1'b0;
        settle(2);
      end
    `CHECK(pd_entries - entries_before == 64, $sformatf("%0d power-down entries, want 64", pd_entries - entries_before));
    end_case($sformatf("release at every k, first frame %s after the pd edge", clocks_text(wake_min, wake_max)));
  endtask

  task automatic case_reset_mid();
    real widths    [0:2] = '{0.3, 2.0, 5.0};
    real fractions [0:2] = '{0.1, 0.6, 0.3};
    int  discarded_before = discarded;
    reset_min = 1.0e9;
    reset_max = 0.0;
    begin_case(RESET_MID);
    foreach (widths[j])
      for (int k = 0; k < 32; k++) begin
        at_phase(k, fractions[j]);
        rst_n = 1'b0;
        #(widths[j] * 2.0 * half_period);
        rst_n = 1'b1;
        settle(2);
      end
    end_case($sformatf("reset of 0.3, 2 and 5 clocks at every k, %0d samples dropped, first frame %s after release",
                       discarded - discarded_before, clocks_text(reset_min, reset_max)));
  endtask

  // pd rises in the last frame of a line, as late as k = 23 (seen at k = 24),
  // and once at k = 24, which is seen too late and takes one more frame.
  task automatic case_last_code();
    int rises [0:5] = '{2, 12, 20, 22, 23, 24};
    int entries_before = pd_entries;
    int delivered_before = last_delivered;
    begin_case(LAST_CODE);
    foreach (rises[j]) begin
      for (int i = 0; i < 6; i++) push_input(real'($urandom(seed) % (1024 * 64)) / 64.0, 0.0);
      for (int waited = 0; input_x.size() > 0 && waited < 500; waited++) @(cycle_done);
      at_phase(rises[j], 0.5);
      pd = 1'b1;
      for (int waited = 0; mode == RUN && waited < 100; waited++) @(cycle_done);
      wait_clocks(80);
      pd = 1'b0;
      settle(2);
    end
    `CHECK(pd_entries - entries_before == 6, $sformatf("%0d power-down entries, want 6", pd_entries - entries_before));
    `CHECK(last_delivered - delivered_before == 6,
          $sformatf("%0d of 6 last codes delivered", last_delivered - delivered_before));
    end_case($sformatf("6 lines, pd rising at k = 2 to 24 of the last frame, %0d last codes delivered",
                       last_delivered - delivered_before));
  endtask

  // ---------------------------------------------------------------- runs

  task automatic run_all(input int which_rate);
    rate = which_rate;
    mhz  = which_rate == 0 ? 16 : 32;
    begin_case(POWER_UP);
    rst_n = 1'b0;
    wait_clocks(2);
    half_period = which_rate == 0 ? 31.25 : 15.625;
    wait_clocks(4);
    #(half_period * 0.8);
    rst_n    = 1'b1;
    checking = 1'b1;
    settle(3);
    end_case("reset release and first conversions");

    case_full_scale();
    case_levels();
    case_redundancy();
    case_pd_short();
    case_pd_release();
    case_reset_mid();
    case_last_code();
  endtask

  initial begin
    wait_clocks(3);
    run_all(0);
    run_all(1);

    for (int i = 0; i < 2 * CASES; i++)
      if (case_conversions[i] == 0) begin
        failures++;
        $display("FAIL %s %0d MHz: no conversion checked", case_names[i % CASES], i < CASES ? 16 : 32);
      end
    $display("checks %0d, clocks %0d", checks, cycle);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
