// Start-up and calibration sequencer on the divided clock.
//
// After reset (held while the IP is disabled or the watchdog has fired) we wait 1 us
// for bias and VCO, search the band with vctrl preset to 0.85 V, count at 0.55 and
// 1.15 V to check the band and set the pump trim, precharge vctrl to 0.85 V and ask
// the reference domain to close the loop by restarting the MMD on a reference edge.
// The lock detector then runs, and spread is allowed once it reports lock. A loss of
// lock, or no lock within the time-out, starts the calibration again. The programmed
// ratio is checked against the VCO range at the start, and a ratio outside it is
// replaced by integer 16 and flagged.

module sequencer (
  input  logic        clk_i,
  input  logic        rst_ni,

  // configuration
  input  logic        spread_i,
  input  logic        frac_i,
  input  logic [4:0]  nint_i,
  input  logic [14:0] nfrac_i,
  input  logic [1:0]  depth_i,
  input  logic        band_override_i,
  input  logic [4:0]  band_i,
  input  logic        trim_override_i,
  input  logic [3:0]  trim_i,

  // counter window, through the reference domain
  output logic        win_req_o,
  output logic [8:0]  win_len_o,
  input  logic        win_ack_i,
  input  logic [13:0] count_i,

  // loop closing and preset
  output logic        close_req_o,
  input  logic        closed_i,
  output logic        preset_req_o,
  output logic [1:0]  pre_sel_o,

  // lock detector
  output logic        detect_run_o,
  input  logic        detect_req_i,
  input  logic [8:0]  detect_len_i,
  input  logic        lock_i,
  input  logic        loss_i,

  output logic [4:0]  band_o,
  output logic [3:0]  trim_o,
  output logic [13:0] kvco_o,
  output logic        cal_fail_o,
  output logic        ratio_error_o,
  output logic        spread_en_o,
  output logic        frac_en_o,
  output logic [4:0]  nint_o,
  output logic [14:0] nfrac_o,
  output logic [1:0]  depth_o
);

  // Timers count divided cycles of 7.3 to 10.9 ns, so they are sized for the fastest.
  localparam int unsigned StartCycles   = 140;
  localparam int unsigned PresetCycles  = 42;
  localparam int unsigned LockTimeout   = 8191;
  localparam logic [8:0]  SearchWindow  = 9'd128;
  localparam logic [8:0]  KvcoWindow    = 9'd256;
  localparam logic [4:0]  StartBand     = 5'd8;
  localparam logic [4:0]  TopBand       = 5'd16;

  // Ratios in 1/32768. The VCO range of 3.12 to 3.28 GHz is 15.6 to 16.4.
  localparam logic [19:0] RatioLow     = 20'd511181;
  localparam logic [19:0] RatioHigh    = 20'd537395;
  localparam logic [4:0]  IntegerRatio = 5'd16;

  localparam logic [1:0] Tap055 = 2'b00;
  localparam logic [1:0] Tap085 = 2'b01;
  localparam logic [1:0] Tap115 = 2'b10;

  typedef enum logic [3:0] {
    SeqStart,
    SeqSettle,
    SeqCount,
    SeqRelease,
    SeqNext,
    SeqTrim,
    SeqCheck,
    SeqPrecharge,
    SeqClose,
    SeqWait,
    SeqLocked
  } seq_state_e;

  typedef enum logic [1:0] {
    PhaseSearch,
    PhaseLow,
    PhaseHigh
  } phase_e;

  seq_state_e  state_q, state_d;
  phase_e      phase_q, phase_d;
  logic [12:0] timer_q, timer_d;
  logic [4:0]  band_d;
  logic [3:0]  trim_d;
  logic [13:0] kvco_d;
  logic        cal_fail_d;
  logic        moved_q, moved_d;
  logic [13:0] count_q, count_d;
  logic [13:0] count_low_q, count_low_d;
  logic [13:0] count_high_q, count_high_d;
  logic [13:0] target_q, target_d;
  logic [13:0] low_limit_q, low_limit_d;
  logic [13:0] high_limit_q, high_limit_d;
  logic        frac_cfg_q, frac_cfg_d;
  logic [4:0]  nint_d;
  logic [14:0] nfrac_d;
  logic [1:0]  depth_d;
  logic        ratio_error_d;
  logic        band_fixed_q, band_fixed_d;
  logic        trim_fixed_q, trim_fixed_d;
  logic [3:0]  trim_fixed_value_q, trim_fixed_value_d;
  logic        seq_req;
  logic        search_start;
  logic        search_result;

  // Band search and trim
  logic [4:0]  search_code;
  logic        search_done;

  // Programmed ratio and its counts
  // span is the distance from 16 to the triangle's floor at each depth, so the spread
  // covers the ratios from top - span to top. We check the whole spread against the VCO
  // range, and the band check covers it, even with spread off, because spread can be
  // turned on at any time.
  //
  // The ratio's check and the counts derived from it are two flop stages apart, because
  // together they take longer than the 7.0 ns of the fastest divided clock on the slow
  // library. The configuration is held for the 140 cycles of the start state before it is
  // sampled, so both stages have settled on the same values by then.
  logic [19:0] requested;
  logic [19:0] span;
  logic        accepted;
  logic [19:0] ratio;
  logic [19:0] ratio_q;
  logic [19:0] span_q;
  logic        accepted_q;
  logic        frac_q;
  logic        spread_q;
  logic [1:0]  depth_q;
  logic [20:0] centre_twice;
  logic [19:0] bottom;
  logic [13:0] target;
  logic [13:0] low_limit;
  logic [13:0] high_limit;

  always_comb begin
    unique case (depth_i)
      2'd1:    span = 20'd1964;
      2'd2:    span = 20'd1314;
      2'd3:    span = 20'd658;
      default: span = 20'd2620;
    endcase

    requested = {nint_i, frac_i ? nfrac_i : 15'd0};
    if (frac_i) begin
      accepted = (requested <= RatioHigh) && (requested >= RatioLow + span);
    end else begin
      accepted = (nint_i == IntegerRatio);
    end
    ratio  = accepted ? requested : {IntegerRatio, 15'd0};
    bottom = ratio_q - span_q;

    // The band search aims at the middle of the triangle, (top + floor) / 2, with spread
    // on. Its window is 128 reference cycles, so the target is ratio x 128, rounded.
    centre_twice = spread_q ? {ratio_q, 1'b0} - 21'(span_q) - 21'd1 : {ratio_q, 1'b0};
    target       = 14'((centre_twice + 21'd256) >> 9);

    // The band check counts 256 reference cycles and keeps 2 counts of margin.
    low_limit  = 14'(bottom >> 7) - 14'd2;
    high_limit = 14'((ratio_q + 20'd127) >> 7) + 14'd2;
  end

  band_search u_band_search (
    .clk_i,
    .rst_ni,
    .start_i  (search_start),
    .result_i (search_result),
    .count_i  (count_q),
    .target_i (target_q),
    .code_o   (search_code),
    .done_o   (search_done)
  );

  // The band check's verdicts come from flops, taken in SeqTrim, so that the counts reach
  // the sequencer's next state through the compares alone.
  logic [13:0] difference, difference_q;
  logic        too_fast, too_slow, no_gain, clipped;
  logic        too_fast_q, too_slow_q, no_gain_q, clipped_q;
  logic [3:0]  trim_computed, trim_computed_q;

  pump_trim u_pump_trim (
    .count_low_i  (count_low_q),
    .count_high_i (count_high_q),
    .low_limit_i  (low_limit_q),
    .high_limit_i (high_limit_q),
    .difference_o (difference),
    .too_fast_o   (too_fast),
    .too_slow_o   (too_slow),
    .no_gain_o    (no_gain),
    .clipped_o    (clipped),
    .trim_o       (trim_computed)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_q         <= {IntegerRatio, 15'd0};
      span_q          <= 20'd2620;
      accepted_q      <= 1'b1;
      frac_q          <= 1'b0;
      spread_q        <= 1'b0;
      depth_q         <= 2'd0;
      difference_q    <= '0;
      too_fast_q      <= 1'b0;
      too_slow_q      <= 1'b0;
      no_gain_q       <= 1'b0;
      clipped_q       <= 1'b0;
      trim_computed_q <= 4'd4;
    end else begin
      ratio_q         <= ratio;
      span_q          <= span;
      accepted_q      <= accepted;
      frac_q          <= frac_i;
      spread_q        <= spread_i;
      depth_q         <= depth_i;
      difference_q    <= difference;
      too_fast_q      <= too_fast;
      too_slow_q      <= too_slow;
      no_gain_q       <= no_gain;
      clipped_q       <= clipped;
      trim_computed_q <= trim_computed;
    end
  end

  // Next state
  always_comb begin
    state_d            = state_q;
    phase_d            = phase_q;
    timer_d            = timer_q;
    band_d             = band_o;
    trim_d             = trim_o;
    kvco_d             = kvco_o;
    cal_fail_d         = cal_fail_o;
    moved_d            = moved_q;
    count_d            = count_q;
    count_low_d        = count_low_q;
    count_high_d       = count_high_q;
    target_d           = target_q;
    low_limit_d        = low_limit_q;
    high_limit_d       = high_limit_q;
    frac_cfg_d         = frac_cfg_q;
    nint_d             = nint_o;
    nfrac_d            = nfrac_o;
    depth_d            = depth_o;
    ratio_error_d      = ratio_error_o;
    band_fixed_d       = band_fixed_q;
    trim_fixed_d       = trim_fixed_q;
    trim_fixed_value_d = trim_fixed_value_q;
    seq_req            = 1'b0;
    search_start       = 1'b0;
    search_result      = 1'b0;

    if (timer_q != '0) timer_d = timer_q - 1'b1;

    unique case (state_q)
      SeqStart: begin
        // Configuration is sampled here, and only spread is followed later on.
        frac_cfg_d         = frac_q && accepted_q;
        nint_d             = ratio_q[19:15];
        nfrac_d            = ratio_q[14:0];
        depth_d            = depth_q;
        ratio_error_d      = !accepted_q;
        target_d           = target;
        low_limit_d        = low_limit;
        high_limit_d       = high_limit;
        band_fixed_d       = band_override_i;
        trim_fixed_d       = trim_override_i;
        trim_fixed_value_d = trim_i;
        moved_d            = 1'b0;

        if (timer_q == '0) begin
          timer_d = 13'(PresetCycles - 1);
          if (band_override_i) begin
            band_d = (band_i > TopBand) ? TopBand : band_i;
            if (trim_override_i) begin
              trim_d  = trim_i;
              state_d = SeqPrecharge;
            end else begin
              phase_d = PhaseLow;
              state_d = SeqSettle;
            end
          end else begin
            search_start = 1'b1;
            phase_d      = PhaseSearch;
            state_d      = SeqSettle;
          end
        end
      end

      SeqSettle: begin
        if (phase_q == PhaseSearch) band_d = search_code;
        if (timer_q == '0 && !win_ack_i) begin
          state_d = SeqCount;
          seq_req = 1'b1;
        end
      end

      SeqCount: begin
        seq_req = 1'b1;
        if (win_ack_i) begin
          seq_req = 1'b0;
          count_d = count_i;
          state_d = SeqRelease;
        end
      end

      // The search takes the count from its flop, so the crossing ends on that flop alone.
      SeqRelease: begin
        if (!win_ack_i) begin
          search_result = (phase_q == PhaseSearch);
          state_d       = SeqNext;
        end
      end

      SeqNext: begin
        timer_d = 13'(PresetCycles - 1);
        state_d = SeqSettle;
        unique case (phase_q)
          PhaseSearch: begin
            if (search_done) begin
              band_d  = search_code;
              phase_d = PhaseLow;
            end
          end
          PhaseLow: begin
            count_low_d = count_q;
            phase_d     = PhaseHigh;
          end
          default: begin
            count_high_d = count_q;
            state_d      = SeqTrim;
          end
        endcase
      end

      SeqTrim: begin
        state_d = SeqCheck;
      end

      SeqCheck: begin
        kvco_d     = difference_q;
        timer_d    = 13'(PresetCycles - 1);
        state_d    = SeqPrecharge;
        cal_fail_d = 1'b0;
        trim_d     = trim_fixed_q ? trim_fixed_value_q : trim_computed_q;

        if (no_gain_q) begin
          cal_fail_d = 1'b1;
        end else if ((too_fast_q ^ too_slow_q) && !band_fixed_q && !moved_q
                     && !(too_fast_q && band_o == TopBand) && !(too_slow_q && band_o == '0)) begin
          // The band misses the spread window on one side, so try its neighbour once.
          band_d  = too_fast_q ? band_o + 1'b1 : band_o - 1'b1;
          moved_d = 1'b1;
          phase_d = PhaseLow;
          state_d = SeqSettle;
        end else begin
          if ((too_fast_q || too_slow_q) && !band_fixed_q) cal_fail_d = 1'b1;
          if (clipped_q && !trim_fixed_q) cal_fail_d = 1'b1;
        end
      end

      SeqPrecharge: begin
        if (timer_q == '0) state_d = SeqClose;
      end

      SeqClose: begin
        if (closed_i) begin
          state_d = SeqWait;
          timer_d = 13'(LockTimeout);
        end
      end

      SeqWait: begin
        if (lock_i) begin
          state_d = SeqLocked;
        end else if (timer_q == '0) begin
          state_d = SeqStart;
          timer_d = 13'(StartCycles - 1);
        end
      end

      SeqLocked: begin
        if (loss_i || !lock_i) begin
          state_d = SeqStart;
          timer_d = 13'(StartCycles - 1);
        end
      end

      default: state_d = SeqStart;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= SeqStart;
      phase_q            <= PhaseSearch;
      timer_q            <= 13'(StartCycles - 1);
      band_o             <= StartBand;
      trim_o             <= 4'd4;
      kvco_o             <= '0;
      cal_fail_o         <= 1'b0;
      moved_q            <= 1'b0;
      count_q            <= '0;
      count_low_q        <= '0;
      count_high_q       <= '0;
      target_q           <= 14'd2048;
      low_limit_q        <= 14'd4073;
      high_limit_q       <= 14'd4098;
      frac_cfg_q         <= 1'b0;
      nint_o             <= IntegerRatio;
      nfrac_o            <= 15'd0;
      depth_o            <= 2'd0;
      ratio_error_o      <= 1'b0;
      band_fixed_q       <= 1'b0;
      trim_fixed_q       <= 1'b0;
      trim_fixed_value_q <= 4'd4;
      win_req_o          <= 1'b0;
      win_len_o          <= SearchWindow;
      close_req_o        <= 1'b0;
      preset_req_o       <= 1'b1;
      pre_sel_o          <= Tap085;
      detect_run_o       <= 1'b0;
      spread_en_o        <= 1'b0;
      frac_en_o          <= 1'b0;
    end else begin
      state_q            <= state_d;
      phase_q            <= phase_d;
      timer_q            <= timer_d;
      band_o             <= band_d;
      trim_o             <= trim_d;
      kvco_o             <= kvco_d;
      cal_fail_o         <= cal_fail_d;
      moved_q            <= moved_d;
      count_q            <= count_d;
      count_low_q        <= count_low_d;
      count_high_q       <= count_high_d;
      target_q           <= target_d;
      low_limit_q        <= low_limit_d;
      high_limit_q       <= high_limit_d;
      frac_cfg_q         <= frac_cfg_d;
      nint_o             <= nint_d;
      nfrac_o            <= nfrac_d;
      depth_o            <= depth_d;
      ratio_error_o      <= ratio_error_d;
      band_fixed_q       <= band_fixed_d;
      trim_fixed_q       <= trim_fixed_d;
      trim_fixed_value_q <= trim_fixed_value_d;

      // Outputs that cross to the reference domain come straight from flops.
      detect_run_o <= (state_d == SeqWait) || (state_d == SeqLocked);
      win_req_o    <= detect_run_o ? detect_req_i : seq_req;
      win_len_o    <= detect_run_o ? detect_len_i
                    : (phase_d == PhaseSearch) ? SearchWindow : KvcoWindow;
      close_req_o  <= (state_d == SeqClose) || (state_d == SeqWait) || (state_d == SeqLocked);
      preset_req_o <= !((state_d == SeqWait) || (state_d == SeqLocked));
      pre_sel_o    <= (state_d == SeqSettle && phase_d == PhaseLow)  ? Tap055
                    : (state_d == SeqSettle && phase_d == PhaseHigh) ? Tap115
                    : (state_d == SeqCount && phase_q == PhaseLow)   ? Tap055
                    : (state_d == SeqCount && phase_q == PhaseHigh)  ? Tap115
                    : Tap085;
      spread_en_o  <= (state_d == SeqLocked) && spread_i;
      frac_en_o    <= frac_cfg_d && (state_d == SeqPrecharge || state_d == SeqClose
                                     || state_d == SeqWait || state_d == SeqLocked);
    end
  end

endmodule
