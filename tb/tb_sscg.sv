// Self-checking testbench of sscg_ctrl around the behavioural loop. Run with +case=NAME.

`timescale 1ns / 1ps

module tb_sscg;

  localparam real SckHalf      = 50.0;
  localparam real LockBudget   = 40000.0;
  localparam real Window       = 2640.0;
  localparam real TrianglePeriod = 32000.0;

  localparam logic [6:0] AddrControl  = 7'h00;
  localparam logic [6:0] AddrFraction = 7'h01;
  localparam logic [6:0] AddrBand     = 7'h02;
  localparam logic [6:0] AddrTrim     = 7'h03;
  localparam logic [6:0] AddrStatus   = 7'h04;
  localparam logic [6:0] AddrBandRead = 7'h05;
  localparam logic [6:0] AddrTrimRead = 7'h06;
  localparam logic [6:0] AddrKvco     = 7'h07;
  localparam logic [6:0] AddrInteger  = 7'h08;
  localparam logic [6:0] AddrDepth    = 7'h09;

  logic        rst_n;
  logic        clk_ref;
  logic        clk_div;
  logic        sck;
  logic        csn;
  logic        mosi;
  logic        miso;
  logic        bias_en;
  logic        pump_en;
  logic        pre_en;
  logic [1:0]  pre_sel;
  logic        pfd_rst;
  logic [15:0] band;
  logic [3:0]  trim;
  logic        mmd_restart;
  logic [3:0]  p;
  logic        bypass;
  logic        count_gate;
  logic        count_clear;
  logic [13:0] count_q;
  logic        lock;
  logic        no_clock;
  logic        cal_fail;

  sscg_ctrl dut (
    .rst_ni        (rst_n),
    .clk_ref_i     (clk_ref),
    .clk_div_i     (clk_div),
    .sck_i         (sck),
    .csn_i         (csn),
    .mosi_i        (mosi),
    .miso_o        (miso),
    .bias_en_o     (bias_en),
    .pump_en_o     (pump_en),
    .pre_en_o      (pre_en),
    .pre_sel_o     (pre_sel),
    .pfd_rst_o     (pfd_rst),
    .band_o        (band),
    .trim_o        (trim),
    .mmd_restart_o (mmd_restart),
    .p_o           (p),
    .bypass_o      (bypass),
    .count_gate_o  (count_gate),
    .count_clear_o (count_clear),
    .count_q_i     (count_q),
    .lock_o        (lock),
    .no_clock_o    (no_clock),
    .cal_fail_o    (cal_fail)
  );

  sscg_env env (
    .clk_ref,
    .clk_div,
    .count_q,
    .bias_en,
    .pump_en,
    .pre_en,
    .pre_sel,
    .pfd_rst,
    .band,
    .trim,
    .mmd_restart,
    .p,
    .bypass,
    .count_gate,
    .count_clear
  );

  int passed;
  int failed;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %.0f ns: %s", $realtime, what);
    end
  endtask

  // Unknown outputs, sampled every 2 ns from 1 ns into the first reset
  bit monitor_on;
  int unknown_samples;

  always #2 begin
    if (monitor_on) begin
      if ((^{miso, bias_en, pump_en, pre_en, pre_sel, pfd_rst, band, trim, mmd_restart, p,
             bypass, count_gate, count_clear, lock, no_clock, cal_fail}) === 1'bx) begin
        if (unknown_samples < 5) $display("UNKNOWN output at %.0f ns", $realtime);
        unknown_samples++;
      end
    end
  end

  // Loss of lock and lock edges
  int  lock_rises;
  int  lock_falls;
  real lock_rise_at;
  real lock_fall_at;

  always @(posedge lock) begin
    lock_rises++;
    lock_rise_at = $realtime;
  end

  real longest_lock;

  always @(negedge lock) begin
    if (rst_n === 1'b1) begin
      lock_falls++;
      lock_fall_at = $realtime;
      if (lock_fall_at - lock_rise_at > longest_lock) longest_lock = lock_fall_at - lock_rise_at;
    end
  end

  // Register port
  task automatic spi_frame(input bit write, input logic [6:0] address, input logic [15:0] data,
                           output logic [15:0] read_data);
    logic [23:0] frame;
    frame     = {write, address, data};
    read_data = '0;
    csn = 1'b0;
    #(SckHalf);
    for (int i = 23; i >= 0; i--) begin
      mosi = frame[i];
      #(SckHalf);
      sck = 1'b1;
      if (i < 16) read_data[i] = miso;
      #(SckHalf);
      sck = 1'b0;
    end
    #(SckHalf);
    csn  = 1'b1;
    mosi = 1'b0;
    #(SckHalf);
  endtask

  task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
    logic [15:0] unused;
    spi_frame(1'b1, address, data, unused);
  endtask

  // Status words cross by a handshake that moves with sck, so the second read is fresh.
  task automatic spi_read(input logic [6:0] address, output logic [15:0] data);
    spi_frame(1'b0, address, 16'd0, data);
    spi_frame(1'b0, address, 16'd0, data);
  endtask

  // Helpers
  real reset_released_at;

  task automatic power_up();
    rst_n = 1'b0;
    #100;
    rst_n = 1'b1;
    reset_released_at = $realtime;
  endtask

  // Spread is written with enable low, so the band search aims at the spread's centre.
  task automatic start_with_spread();
    spi_write(AddrControl, 16'h0002);
    #500;
    spi_write(AddrControl, 16'h0003);
  endtask

  task automatic wait_lock(input real limit, output real lock_time);
    real start;
    start = $realtime;
    lock_time = -1.0;
    while ($realtime - start < limit) begin
      #10;
      if (lock === 1'b1) begin
        lock_time = $realtime - start;
        return;
      end
    end
  endtask

  // Frequency of the VCO averaged over a span, in ppm from a target
  task automatic measure_ppm(input real span, input real target, output real ppm);
    real phase0;
    phase0 = env.phase_now();
    #(span);
    ppm = ((env.phase_now() - phase0) * 2.0 / (span * 1e-9) / target - 1.0) * 1e6;
  endtask

  task automatic expect_lock_from_reset(input string what, output real lock_time);
    wait_lock(LockBudget, lock_time);
    check(lock_time > 0.0, $sformatf("%s: no lock within %.1f us", what, LockBudget / 1000.0));
    if (lock_time > 0.0) $display("%s: lock after %.2f us", what, lock_time / 1000.0);
  endtask

  task automatic expect_no_loss(input real span, input string what);
    int falls;
    falls = lock_falls;
    #(span);
    check(lock_falls == falls && lock === 1'b1,
          $sformatf("%s: %0d losses of lock in %.1f us", what, lock_falls - falls, span / 1000.0));
  endtask

  task automatic expect_loss_within(input real span, input string what);
    int  falls;
    real start;
    falls = lock_falls;
    start = $realtime;
    while ($realtime - start < span && lock_falls == falls) #10;
    check(lock_falls != falls,
          $sformatf("%s: lock held for %.1f us", what, span / 1000.0));
    if (lock_falls != falls) $display("%s: loss of lock after %.2f us", what,
                                      (lock_fall_at - start) / 1000.0);
  endtask

  // Largest window error and accumulated error seen in lock, in sixteenths of a count
  int worst_error;
  int worst_drift;

  always @(posedge clk_div) begin
    if (dut.u_lock_detect.evaluate === 1'b1 && dut.u_lock_detect.lock_o === 1'b1) begin
      if (dut.u_lock_detect.magnitude > worst_error) worst_error = dut.u_lock_detect.magnitude;
      if (dut.u_lock_detect.drift_magnitude > worst_drift) begin
        worst_drift = dut.u_lock_detect.drift_magnitude;
      end
    end
  end

  // Window starts against the triangle, in 16 bins of its 3200 cycles
  bit  alignment_on;
  bit  alignment_bin [16];

  always @(posedge count_gate) begin
    if (alignment_on && dut.u_spread.spread_en_i) begin
      alignment_bin[(dut.u_spread.u_triangle.ramp_q * 1600
                     + dut.u_spread.u_triangle.count_q) / 200] = 1'b1;
    end
  end

  // Cases
  string       test_case;
  string       case_names [20] = '{"power_up", "registers", "enable_cycle", "spread_toggle", "no_vco", "vco_stop", "zero_gain", "half_step", "out_of_reach", "clipped_trim", "lock_skew", "lock_align", "lock_slow", "lock_step_rail", "lock_step", "frac_mode", "frac_nint", "nint_range", "spread_depth", "spread_frac"};
  int          case_index;
  logic [15:0] value;
  real         lock_time;
  real         ppm;
  real         start;
  int          covered;
  int          falls;
  int          lowest;
  real         expected_ppm;

  initial begin
    rst_n = 1'b0;
    sck   = 1'b0;
    csn   = 1'b1;
    mosi  = 1'b0;
    #1 monitor_on = 1'b1;

    if (!$value$plusargs("case=%s", test_case)) test_case = "power_up";
    $display("case %s", test_case);
    case_index = -1;
    foreach (case_names[i]) if (case_names[i] == test_case) case_index = i;

    case (case_index)

      // power_up
      // Lock at 3.2 GHz with spread off and no register write, then hold it
      0: begin
        power_up();
        expect_lock_from_reset("power-up", lock_time);
        measure_ppm(2560.0, 3.2e9, ppm);
        $display("power-up: VCO %.2f ppm from 3.2 GHz over 2.56 us after lock", ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("power-up: VCO %.2f ppm from 3.2 GHz", ppm));
        check(band === 16'h00ff && cal_fail === 1'b0 && no_clock === 1'b0,
              $sformatf("power-up: band %h cal_fail %b no_clock %b", band, cal_fail, no_clock));
        spi_read(AddrStatus, value);
        check(value === 16'h0001, $sformatf("power-up: status reads %h", value));
        spi_read(AddrBandRead, value);
        check(value === 16'd8, $sformatf("power-up: band reads %0d", value));
        spi_read(AddrTrimRead, value);
        check(value === 16'(trim), $sformatf("power-up: trim reads %0d, trim_o %0d", value, trim));
        spi_read(AddrKvco, value);
        $display("power-up: Kvco count %0d, trim %0d", value, trim);
        check(value >= 70 && value <= 85, $sformatf("power-up: Kvco count %0d", value));
        spi_read(AddrControl, value);
        check(value === 16'h0001, $sformatf("power-up: control reads %h", value));
        expect_no_loss(20000.0, "power-up");
      end

      // registers
      // Out-of-range writes, overrides and a restart
      1: begin
        power_up();
        #2000;
        spi_write(AddrFraction, 16'd100);
        spi_read(AddrFraction, value);
        check(value === 16'd100, $sformatf("registers: NFRAC 100 reads %0d", value));
        spi_read(AddrInteger, value);
        check(value === 16'd16, $sformatf("registers: NINT reads %0d after reset", value));
        spi_write(AddrInteger, 16'hffff);
        spi_read(AddrInteger, value);
        check(value === 16'd31, $sformatf("registers: NINT ffff reads %0d", value));
        spi_write(AddrDepth, 16'hffff);
        spi_read(AddrDepth, value);
        check(value === 16'd3, $sformatf("registers: depth ffff reads %0d", value));
        spi_write(AddrInteger, 16'd16);
        spi_write(AddrDepth, 16'd0);
        spi_write(AddrBand, 16'd31);
        spi_read(AddrBand, value);
        check(value === 16'd16, $sformatf("registers: band 31 reads %0d", value));
        spi_read(7'h55, value);
        check(value === 16'd0, $sformatf("registers: unused address reads %h", value));
        spi_write(AddrFraction, 16'd32767);
        spi_write(AddrBand, 16'd8);
        spi_write(AddrTrim, 16'd5);
        spi_write(AddrControl, 16'h0018);
        check(bias_en === 1'b0 && lock === 1'b0, "registers: enable 0 leaves bias on or lock high");
        #1000;
        spi_write(AddrControl, 16'h0019);
        expect_lock_from_reset("registers, band and trim given", lock_time);
        check(trim === 4'd5 && band === 16'h00ff,
              $sformatf("registers: trim %0d band %h with overrides 5 and 8", trim, band));
      end

      // enable_cycle
      // Enable written 0 and then 1
      2: begin
        power_up();
        expect_lock_from_reset("first lock", lock_time);
        spi_write(AddrControl, 16'h0000);
        #200;
        check(bias_en === 1'b0 && pump_en === 1'b0 && lock === 1'b0 && no_clock === 1'b0,
              $sformatf("enable 0: bias %b pump %b lock %b no_clock %b", bias_en, pump_en,
                        lock, no_clock));
        #3000;
        spi_write(AddrControl, 16'h0001);
        expect_lock_from_reset("enable 1 again", lock_time);
        expect_no_loss(10000.0, "after enable 1");
      end

      // spread_toggle
      // Spread on and off while locked
      3: begin
        power_up();
        expect_lock_from_reset("spread off", lock_time);
        #3000;
        spi_write(AddrControl, 16'h0003);
        start = $realtime;
        falls = lock_falls;
        measure_ppm(TrianglePeriod, 3.2e9, ppm);
        $display("spread on: mean VCO %.0f ppm from 3.2 GHz over one period", ppm);
        check(ppm > -2700.0 && ppm < -2300.0,
              $sformatf("spread on: mean VCO %.0f ppm, expected about -2500", ppm));
        #(TrianglePeriod);
        check(lock_falls == falls && lock === 1'b1,
              $sformatf("spread on: %0d losses of lock", lock_falls - falls));
        spi_write(AddrControl, 16'h0001);
        expect_no_loss(15000.0, "spread off again");
        measure_ppm(2560.0, 3.2e9, ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("spread off again: VCO %.2f ppm", ppm));
      end

      // no_vco
      // Reset test with a VCO that never starts
      4: begin
        env.vco_dead = 1'b1;
        power_up();
        #500;
        check(no_clock === 1'b1, "no VCO: no_clock not raised within 0.5 us");
        #5000;
        check(no_clock === 1'b1 && lock === 1'b0 && mmd_restart !== 1'bx,
              "no VCO: no_clock dropped or lock raised");
        spi_read(AddrStatus, value);
        check(value === 16'h0002, $sformatf("no VCO: status reads %h", value));
        // a second reset in mid-run
        rst_n = 1'b0;
        #37;
        rst_n = 1'b1;
        #500;
        check(no_clock === 1'b1, "no VCO: no_clock not raised again after reset");
        #1000;
      end

      // vco_stop
      // VCO stops 5 us after lock with spread on, and later runs again
      5: begin
        power_up();
        start_with_spread();
        expect_lock_from_reset("spread on", lock_time);
        #100;
        check(dut.u_spread.spread_en_i === 1'b1, "VCO stop: spread not on 0.1 us after lock");
        env.stop_at = $realtime + 4900.0;
        #5400;
        check(no_clock === 1'b1 && lock === 1'b0,
              $sformatf("VCO stopped: no_clock %b lock %b after 0.5 us", no_clock, lock));
        #3000;
        env.stop_at = -1.0;
        wait_lock(LockBudget, lock_time);
        check(lock_time > 0.0 && no_clock === 1'b0, "VCO running again: no lock within 40 us");
        if (lock_time > 0.0) $display("VCO running again: lock after %.2f us", lock_time / 1000.0);
      end

      // zero_gain
      // VCO with no tuning gain, 156 ppm above 3.2 GHz in band 8. The windows cannot see
      // so small an error, so lock may be raised, and the slip check must drop it.
      6: begin
        env.kvco = 0.0;
        power_up();
        #(LockBudget);
        check(cal_fail === 1'b1 && trim === 4'd15,
              $sformatf("zero gain: cal_fail %b trim %0d, expected 1 and 15", cal_fail, trim));
        #(300000.0 - LockBudget);
        if (lock === 1'b1 && $realtime - lock_rise_at > longest_lock) begin
          longest_lock = $realtime - lock_rise_at;
        end
        $display("zero gain: %0d lock rises, longest %.1f us", lock_rises, longest_lock / 1000.0);
        check(longest_lock < 250000.0,
              $sformatf("zero gain: lock held for %.1f us", longest_lock / 1000.0));
      end

      // half_step
      // Band grid offset by half a step: the band check moves one band
      7: begin
        env.band_top = 3.2005e9 + 14.5e6;
        power_up();
        expect_lock_from_reset("half-step grid", lock_time);
        check(band === 16'h01ff && cal_fail === 1'b0,
              $sformatf("half-step grid: band %h cal_fail %b, expected band 9", band, cal_fail));
        measure_ppm(2560.0, 3.2e9, ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("half-step grid: VCO %.2f ppm", ppm));
      end

      // out_of_reach
      // No band reaches 3.2 GHz
      8: begin
        env.band_top = 3.2005e9 + 300e6;
        power_up();
        #(LockBudget);
        check(cal_fail === 1'b1 && band === 16'hffff,
              $sformatf("out of reach: cal_fail %b band %h", cal_fail, band));
        spi_read(AddrStatus, value);
        check(value[2] === 1'b1, $sformatf("out of reach: status reads %h", value));
      end

      // clipped_trim
      // Gain so low that the trim clips
      9: begin
        env.kvco = 50e6;
        power_up();
        #(LockBudget);
        check(cal_fail === 1'b1 && trim === 4'd15,
              $sformatf("clipped trim: cal_fail %b trim %0d", cal_fail, trim));
        spi_read(AddrKvco, value);
        $display("clipped trim: Kvco count %0d", value);
      end

      // lock_skew
      // (a) spread over three periods with the window against clk_div swept +-1.5 ns
      10: begin
        power_up();
        start_with_spread();
        expect_lock_from_reset("spread on", lock_time);
        falls = lock_falls;
        for (int i = 0; i <= 60; i++) begin
          env.pfd_skew = -1.5 + 0.05 * i;
          #(3.0 * TrianglePeriod / 61.0);
        end
        check(lock_falls == falls && lock === 1'b1 && dut.u_spread.spread_en_i === 1'b1,
              $sformatf("skew sweep: %0d losses of lock over three periods, spread %b",
                        lock_falls - falls, dut.u_spread.spread_en_i));
      end

      // lock_align
      // (b) every window alignment against the triangle, and the change to spread
      11: begin
        power_up();
        expect_lock_from_reset("spread off", lock_time);
        falls = lock_falls;
        for (int i = 0; i < 3; i++) begin
          #(1000.0 + 900.0 * i);
          spi_write(AddrControl, 16'h0003);
          alignment_on = 1'b1;
          #(2.0 * TrianglePeriod);
          alignment_on = 1'b0;
          spi_write(AddrControl, 16'h0001);
        end
        #10000;
        check(lock_falls == falls && lock === 1'b1,
              $sformatf("alignment: %0d losses of lock", lock_falls - falls));
        covered = 0;
        foreach (alignment_bin[i]) covered += alignment_bin[i];
        $display("alignment: window starts in %0d of 16 bins of the triangle", covered);
        check(covered == 16, $sformatf("alignment: window starts in %0d of 16 bins", covered));
      end

      // lock_slow
      // (c) VCO held 1560 ppm slow with vctrl at a rail
      12: begin
        power_up();
        expect_lock_from_reset("spread off", lock_time);
        #5000;
        env.hold_freq = 3.2e9 * (1.0 - 1560e-6);
        env.hold_at   = $realtime;
        expect_loss_within(3.0 * Window, "VCO held 1560 ppm slow");
      end

      // lock_step_rail
      // (c) 1 % step with vctrl at a rail
      13: begin
        power_up();
        expect_lock_from_reset("spread off", lock_time);
        #5000;
        env.hold_freq = 3.2e9 * 1.01;
        env.hold_at   = $realtime;
        expect_loss_within(3.0 * Window, "1 % step at a rail");
      end

      // lock_step
      // (c) 1 % step that the loop absorbs
      14: begin
        power_up();
        expect_lock_from_reset("spread off", lock_time);
        #5000;
        env.step_ratio = 0.01;
        env.step_at    = $realtime;
        expect_no_loss(20000.0, "1 % step absorbed");
        $display("1 %% step absorbed: vctrl %.3f V", env.v_int);
      end

      // frac_mode
      // Plain fractional-N at the bottom of the spread, written with enable low
      15: begin
        power_up();
        spi_write(AddrInteger, 16'd15);
        spi_write(AddrFraction, 16'd30148);
        spi_write(AddrControl, 16'h0004);
        #500;
        spi_write(AddrControl, 16'h0005);
        expect_lock_from_reset("fractional-N", lock_time);
        measure_ppm(2560.0, 3.2e9 * (15.0 + 30148.0 / 32768.0) / 16.0, ppm);
        $display("fractional-N: VCO %.2f ppm from 3.1840 GHz", ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("fractional-N: VCO %.2f ppm", ppm));
        expect_no_loss(10000.0, "fractional-N");
      end

      // frac_nint
      // NINT 16 and NFRAC 6554 in fractional mode, 3.24 GHz
      16: begin
        power_up();
        spi_write(AddrInteger, 16'd16);
        spi_write(AddrFraction, 16'd6554);
        spi_write(AddrControl, 16'h0004);
        #500;
        spi_write(AddrControl, 16'h0005);
        expect_lock_from_reset("NINT 16, NFRAC 6554", lock_time);
        measure_ppm(2560.0, 2.0e8 * (16.0 + 6554.0 / 32768.0), ppm);
        $display("NINT 16, NFRAC 6554: VCO %.2f ppm from 3.2400 GHz", ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("NINT 16, NFRAC 6554: VCO %.2f ppm", ppm));
        check(cal_fail === 1'b0, "NINT 16, NFRAC 6554: cal_fail raised");
        spi_read(AddrStatus, value);
        check(value === 16'h0001, $sformatf("NINT 16, NFRAC 6554: status reads %h", value));
        spi_read(AddrBandRead, value);
        $display("NINT 16, NFRAC 6554: band %0d, target count %0d", value,
                 dut.u_sequencer.target_q);
        check(dut.u_sequencer.target_q === 14'd2074,
              $sformatf("NINT 16, NFRAC 6554: band search target %0d, expected 2074",
                        dut.u_sequencer.target_q));
        expect_no_loss(10000.0, "NINT 16, NFRAC 6554");
      end

      // nint_range
      // Ratios outside 15.6 to 16.4 are replaced by integer 16 and flagged
      17: begin
        power_up();
        spi_write(AddrInteger, 16'd17);
        spi_write(AddrControl, 16'h0000);
        #500;
        spi_write(AddrControl, 16'h0001);
        expect_lock_from_reset("integer NINT 17", lock_time);
        measure_ppm(2560.0, 3.2e9, ppm);
        $display("integer NINT 17: VCO %.2f ppm from 3.2 GHz", ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("integer NINT 17: VCO %.2f ppm", ppm));
        spi_read(AddrStatus, value);
        check(value === 16'h0009, $sformatf("integer NINT 17: status reads %h", value));
        spi_read(AddrInteger, value);
        check(value === 16'd17, $sformatf("integer NINT 17: NINT reads %0d", value));
        expect_no_loss(5000.0, "integer NINT 17");

        // 16.5 in fractional mode
        spi_write(AddrControl, 16'h0004);
        spi_write(AddrInteger, 16'd16);
        spi_write(AddrFraction, 16'd16384);
        #500;
        spi_write(AddrControl, 16'h0005);
        expect_lock_from_reset("NINT 16, NFRAC 16384", lock_time);
        measure_ppm(2560.0, 3.2e9, ppm);
        check(ppm > -20.0 && ppm < 20.0, $sformatf("NINT 16, NFRAC 16384: VCO %.2f ppm", ppm));
        spi_read(AddrStatus, value);
        check(value === 16'h0009, $sformatf("NINT 16, NFRAC 16384: status reads %h", value));
        expect_no_loss(5000.0, "NINT 16, NFRAC 16384");

        // 15.641: its full-depth spread would reach below 15.6, a quarter-depth one does not
        spi_write(AddrControl, 16'h0004);
        spi_write(AddrInteger, 16'd15);
        spi_write(AddrFraction, 16'd21000);
        #500;
        spi_write(AddrControl, 16'h0005);
        expect_lock_from_reset("NINT 15, NFRAC 21000, full depth", lock_time);
        spi_read(AddrStatus, value);
        check(value === 16'h0009,
              $sformatf("NINT 15, NFRAC 21000, full depth: status reads %h", value));
        spi_write(AddrControl, 16'h0004);
        spi_write(AddrDepth, 16'd3);
        #500;
        spi_write(AddrControl, 16'h0005);
        expect_lock_from_reset("NINT 15, NFRAC 21000, depth 3", lock_time);
        measure_ppm(2560.0, 2.0e8 * (15.0 + 21000.0 / 32768.0), ppm);
        $display("NINT 15, NFRAC 21000, depth 3: VCO %.2f ppm from 3.1282 GHz", ppm);
        check(ppm > -20.0 && ppm < 20.0,
              $sformatf("NINT 15, NFRAC 21000, depth 3: VCO %.2f ppm", ppm));
        spi_read(AddrStatus, value);
        check(value === 16'h0001,
              $sformatf("NINT 15, NFRAC 21000, depth 3: status reads %h", value));
        expect_no_loss(5000.0, "NINT 15, NFRAC 21000, depth 3");
      end

      // spread_depth
      // Spread at depth 2 (2500 ppm nominal) from integer 16
      18: begin
        power_up();
        spi_write(AddrDepth, 16'd2);
        start_with_spread();
        expect_lock_from_reset("depth 2", lock_time);
        check(dut.u_sequencer.target_q === 14'd2045,
              $sformatf("depth 2: band search target %0d, expected 2045",
                        dut.u_sequencer.target_q));
        // The MASH starts from a cleared state when spread comes on and issues 15 for its
        // first cycles, which costs about 1.3 VCO/2 cycles of phase while the loop pulls it
        // back, so we let that settle before the mean is taken.
        #5000;
        falls = lock_falls;
        // The mean of the triangle is 800 steps of 210/256 below the top, less half an LSB
        // for the truncation of F.
        expected_ppm = ((15.0 + (32767.0 - 800.0 * 210.0 / 256.0 - 0.5) / 32768.0) / 16.0
                        - 1.0) * 1e6;
        measure_ppm(TrianglePeriod, 3.2e9, ppm);
        $display("depth 2: mean VCO %.1f ppm from 3.2 GHz over one period, expected %.1f",
                 ppm, expected_ppm);
        check(ppm > expected_ppm - 20.0 && ppm < expected_ppm + 20.0,
              $sformatf("depth 2: mean VCO %.1f ppm, expected %.1f", ppm, expected_ppm));
        lowest = 32767;
        start = $realtime;
        while ($realtime - start < TrianglePeriod) begin
          @(posedge clk_div);
          if (dut.u_spread.frac_o < lowest) lowest = dut.u_spread.frac_o;
        end
        check(lowest >= 31453 && lowest <= 31455,
              $sformatf("depth 2: triangle floor %0d, expected 31454 +- 1", lowest));
        check(lock_falls == falls && lock === 1'b1,
              $sformatf("depth 2: %0d losses of lock over two periods", lock_falls - falls));
      end

      // spread_frac
      // Full-depth spread down from 16 + 1311/32768, across a whole ratio
      19: begin
        power_up();
        spi_write(AddrInteger, 16'd16);
        spi_write(AddrFraction, 16'd1311);
        spi_write(AddrControl, 16'h0006);
        #500;
        spi_write(AddrControl, 16'h0007);
        expect_lock_from_reset("spread from 16.04", lock_time);
        #100;
        falls = lock_falls;
        expected_ppm = ((16.0 + (1311.0 - 32768.0 + 32767.0 - 800.0 * 419.0 / 256.0 - 0.5)
                         / 32768.0) / 16.0 - 1.0) * 1e6;
        measure_ppm(TrianglePeriod, 3.2e9, ppm);
        $display("spread from 16.04: mean VCO %.1f ppm from 3.2 GHz over one period, expected %.1f",
                 ppm, expected_ppm);
        check(ppm > expected_ppm - 20.0 && ppm < expected_ppm + 20.0,
              $sformatf("spread from 16.04: mean VCO %.1f ppm, expected %.1f", ppm,
                        expected_ppm));
        #(TrianglePeriod);
        check(lock_falls == falls && lock === 1'b1 && cal_fail === 1'b0,
              $sformatf("spread from 16.04: %0d losses of lock over two periods, cal_fail %b",
                        lock_falls - falls, cal_fail));
      end

      default: check(1'b0, $sformatf("unknown case %s", test_case));
    endcase

    check(env.band_errors == 0, $sformatf("%0d steps with band not a thermometer code",
                                          env.band_errors));
    check(env.ratio_unknown == 0, $sformatf("%0d divided cycles with unknown P or bypass",
                                            env.ratio_unknown));
    $display("%s: largest window error in lock %.2f counts, accumulated %.2f counts", test_case,
             worst_error / 16.0, worst_drift / 16.0);
    $display("summary %s: %0d passed, %0d failed, %0d unknown output samples", test_case,
             passed, failed, unknown_samples);
    $finish;
  end

endmodule
