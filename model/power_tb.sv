// Synthesised sscg_ctrl in lock with spread on, for the switching activity of the power bench.

`timescale 1ns / 1ps

module power_tb;

  localparam real SckHalf    = 50.0;
  localparam real LockLimit  = 40000.0;
  // Spread starts after lock; the window opens once it has run for a while.
  localparam real SpreadRun  = 2000.0;
  // two windows of the lock detector
  localparam real Window     = 5300.0;

  localparam logic [6:0] AddrControl = 7'h00;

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

  task automatic spi_write(input logic [6:0] address, input logic [15:0] data);
    logic [23:0] frame;
    frame = {1'b1, address, data};
    csn = 1'b0;
    #(SckHalf);
    for (int i = 23; i >= 0; i--) begin
      mosi = frame[i];
      #(SckHalf);
      sck = 1'b1;
      #(SckHalf);
      sck = 1'b0;
    end
    #(SckHalf);
    csn  = 1'b1;
    mosi = 1'b0;
    #(SckHalf);
  endtask

  // Window figures
  bit  in_window;
  int  ratio_changes;
  int  lock_losses;
  int  unknown_samples;
  real gate_high;
  real gate_rose;

  always @(p or bypass) if (in_window) ratio_changes++;

  always @(negedge lock) if (in_window) lock_losses++;

  always @(count_gate) begin
    if (count_gate === 1'b1) gate_rose = $realtime;
    else if (in_window && gate_rose >= 0.0) gate_high += $realtime - gate_rose;
  end

  always #2 begin
    if (in_window && (^{miso, bias_en, pump_en, pre_en, pre_sel, pfd_rst, band, trim, mmd_restart,
                        p, bypass, count_gate, count_clear, lock, no_clock, cal_fail}) === 1'bx) begin
      unknown_samples++;
    end
  end

  string vcd;
  real   lock_at;
  real   opened;

  initial begin
    rst_n = 1'b0;
    sck   = 1'b0;
    csn   = 1'b1;
    mosi  = 1'b0;
    gate_rose = -1.0;
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("ERROR: no +vcd=FILE given");
      $finish;
    end

    #100;
    rst_n = 1'b1;

    // Spread is written with enable low, so the band search aims at the spread's centre.
    spi_write(AddrControl, 16'h0002);
    #500;
    spi_write(AddrControl, 16'h0003);

    lock_at = -1.0;
    while ($realtime < LockLimit && lock_at < 0.0) begin
      #10;
      if (lock === 1'b1) lock_at = $realtime;
    end
    if (lock_at < 0.0) begin
      $display("ERROR: no lock within %.1f us", LockLimit / 1000.0);
      $finish;
    end
    #(SpreadRun);
    if (lock !== 1'b1) begin
      $display("ERROR: lock lost within %.1f us of the spread's start", SpreadRun / 1000.0);
      $finish;
    end

    // A window that starts while the gate is high counts from its opening.
    opened = $realtime;
    if (count_gate === 1'b1) gate_rose = opened;
    in_window = 1'b1;
    $dumpfile(vcd);
    $dumpvars(0, dut);
    #(Window);
    if (count_gate === 1'b1) gate_high += $realtime - gate_rose;
    in_window = 1'b0;
    $dumpflush;

    $display("power_tb: lock at %.3f us, window %.3f to %.3f us, %0d ratio changes, %0d losses of lock, %0d unknown output samples, gate high %.4f of the window",
             lock_at / 1000.0, opened / 1000.0, $realtime / 1000.0, ratio_changes, lock_losses,
             unknown_samples, gate_high / Window);
    $finish;
  end

endmodule
