// SSCG control: start-up, calibration, lock detection, spread and the register port.
//
// The register block runs on sck and drives the bias and pump enables directly, so the
// IP starts with no divided clock. The reference domain owns the counter window, the MMD
// restart and the watchdog. Everything else runs on the divided clock and is held in
// reset while the IP is disabled or the watchdog has fired.

module sscg_ctrl (
  input  logic        rst_ni,
  input  logic        clk_ref_i,
  input  logic        clk_div_i,

  // register port
  input  logic        sck_i,
  input  logic        csn_i,
  input  logic        mosi_i,
  output logic        miso_o,

  // bias, pump and preset
  output logic        bias_en_o,
  output logic        pump_en_o,
  output logic        pre_en_o,
  output logic [1:0]  pre_sel_o,
  output logic        pfd_rst_o,

  // VCO band and pump trim
  output logic [15:0] band_o,
  output logic [3:0]  trim_o,

  // MMD
  output logic        mmd_restart_o,
  output logic [3:0]  p_o,
  output logic        bypass_o,

  // frequency counter
  output logic        count_gate_o,
  output logic        count_clear_o,
  input  logic [13:0] count_q_i,

  // status
  output logic        lock_o,
  output logic        no_clock_o,
  output logic        cal_fail_o
);

  // Register port
  logic        enable;
  logic        spread_cfg, frac_cfg, band_override, trim_override;
  logic [4:0]  nint_cfg;
  logic [14:0] nfrac_cfg;
  logic [1:0]  depth_cfg;
  logic        ratio_error;
  logic [4:0]  band_cfg;
  logic [3:0]  trim_cfg;
  logic        status_req, status_ack;
  logic [22:0] status_word;

  regs u_regs (
    .rst_ni,
    .sck_i,
    .csn_i,
    .mosi_i,
    .miso_o,
    .enable_o        (enable),
    .spread_o        (spread_cfg),
    .frac_o          (frac_cfg),
    .nint_o          (nint_cfg),
    .nfrac_o         (nfrac_cfg),
    .depth_o         (depth_cfg),
    .band_override_o (band_override),
    .band_o          (band_cfg),
    .trim_override_o (trim_override),
    .trim_o          (trim_cfg),
    .lock_i          (lock_o),
    .no_clock_i      (no_clock_o),
    .cal_fail_i      (cal_fail_o),
    .ratio_error_i   (ratio_error),
    .status_req_i    (status_req),
    .status_i        (status_word),
    .status_ack_o    (status_ack)
  );

  assign bias_en_o = enable;
  assign pump_en_o = enable;

  // Reference domain
  logic       div_toggle_q, div_quarter_q;
  logic       slip;
  logic       win_req, win_ack, gate;
  logic [8:0] win_len;
  logic       close_req, closed, preset_req;

  ref_domain u_ref_domain (
    .clk_i         (clk_ref_i),
    .rst_ni,
    .enable_i      (enable),
    .div_toggle_i  (div_toggle_q),
    .div_quarter_i (div_quarter_q),
    .lock_i        (lock_o),
    .win_req_i     (win_req),
    .win_len_i     (win_len),
    .win_ack_o     (win_ack),
    .gate_o        (gate),
    .clear_o       (count_clear_o),
    .close_req_i   (close_req),
    .preset_req_i  (preset_req),
    .closed_o      (closed),
    .pfd_rst_o,
    .mmd_restart_o,
    .pre_en_o,
    .no_clock_o,
    .slip_o        (slip)
  );

  assign count_gate_o = gate;

  // clk_div/2 for the watchdog and clk_div/4 for the slip check, outside the clk_div
  // reset so they run whenever clk_div does
  always_ff @(posedge clk_div_i or negedge rst_ni) begin
    if (!rst_ni) begin
      div_toggle_q  <= 1'b0;
      div_quarter_q <= 1'b0;
    end else begin
      div_toggle_q  <= !div_toggle_q;
      div_quarter_q <= div_quarter_q ^ div_toggle_q;
    end
  end

  // clk_div reset: asserted at once, released on clk_div
  logic div_rst_n;

  reset_sync u_div_reset (
    .clk_i  (clk_div_i),
    .rst_ni (rst_ni && enable && !no_clock_o),
    .rst_no (div_rst_n)
  );

  // Into the clk_div domain. Only spread is followed live, the rest is sampled at the
  // start of each calibration and should be written with enable low.
  logic        win_ack_div, gate_div, closed_div, slip_div;
  logic        spread_div, frac_div, band_override_div, trim_override_div;
  logic [4:0]  nint_div;
  logic [14:0] nfrac_div;
  logic [1:0]  depth_div;
  logic [4:0]  band_div;
  logic [3:0]  trim_div;
  logic        status_ack_div;

  synchronizer #(.Width(9)) u_sync_control (
    .clk_i  (clk_div_i),
    .rst_ni (div_rst_n),
    .d_i    ({win_ack, gate, closed, slip, spread_cfg, frac_cfg, band_override, trim_override,
              status_ack}),
    .q_o    ({win_ack_div, gate_div, closed_div, slip_div, spread_div, frac_div,
              band_override_div, trim_override_div, status_ack_div})
  );

  synchronizer #(.Width(31), .ResetValue({5'd16, 15'd0, 2'd0, 5'd8, 4'd4})) u_sync_config (
    .clk_i  (clk_div_i),
    .rst_ni (div_rst_n),
    .d_i    ({nint_cfg, nfrac_cfg, depth_cfg, band_cfg, trim_cfg}),
    .q_o    ({nint_div, nfrac_div, depth_div, band_div, trim_div})
  );

  // Sequencer and lock detector
  logic        detect_run, detect_req, lock, loss;
  logic [8:0]  detect_len;
  logic [4:0]  band_code;
  logic [13:0] kvco;
  logic        spread_en, frac_en;
  logic [4:0]  nint;
  logic [14:0] nfrac;
  logic [1:0]  depth;
  logic [19:0] ideal;

  sequencer u_sequencer (
    .clk_i           (clk_div_i),
    .rst_ni          (div_rst_n),
    .spread_i        (spread_div),
    .frac_i          (frac_div),
    .nint_i          (nint_div),
    .nfrac_i         (nfrac_div),
    .depth_i         (depth_div),
    .band_override_i (band_override_div),
    .band_i          (band_div),
    .trim_override_i (trim_override_div),
    .trim_i          (trim_div),
    .win_req_o       (win_req),
    .win_len_o       (win_len),
    .win_ack_i       (win_ack_div),
    .count_i         (count_q_i),
    .close_req_o     (close_req),
    .closed_i        (closed_div),
    .preset_req_o    (preset_req),
    .pre_sel_o,
    .detect_run_o    (detect_run),
    .detect_req_i    (detect_req),
    .detect_len_i    (detect_len),
    .lock_i          (lock),
    .loss_i          (loss),
    .band_o          (band_code),
    .trim_o,
    .kvco_o          (kvco),
    .cal_fail_o,
    .ratio_error_o   (ratio_error),
    .spread_en_o     (spread_en),
    .frac_en_o       (frac_en),
    .nint_o          (nint),
    .nfrac_o         (nfrac),
    .depth_o         (depth)
  );

  lock_detect u_lock_detect (
    .clk_i     (clk_div_i),
    .rst_ni    (div_rst_n),
    .run_i     (detect_run),
    .ideal_i   (ideal),
    .win_req_o (detect_req),
    .win_len_o (detect_len),
    .win_ack_i (win_ack_div),
    .gate_i    (gate_div),
    .count_i   (count_q_i),
    .slip_i    (slip_div),
    .lock_o    (lock),
    .loss_o    (loss)
  );

  assign lock_o = lock;

  // Spread and MMD controls
  logic [4:0]  ratio_unused;
  logic [14:0] frac_unused;

  spread u_spread (
    .clk_i       (clk_div_i),
    .rst_ni      (div_rst_n),
    .spread_en_i (spread_en),
    .frac_en_i   (frac_en),
    .nint_i      (nint),
    .nfrac_i     (nfrac),
    .depth_i     (depth),
    .p_o,
    .bypass_o,
    .ratio_o     (ratio_unused),
    .ideal_o     (ideal),
    .frac_o      (frac_unused)
  );

  // Thermometer band code: code c sets the lowest c bits
  always_ff @(posedge clk_div_i or negedge div_rst_n) begin
    if (!div_rst_n) begin
      band_o <= 16'h00ff;
    end else begin
      band_o <= 16'((17'd1 << band_code) - 1'b1);
    end
  end

  // Status word to the register port, published when it changes and the last one was taken
  logic [22:0] status_d;
  assign status_d = {kvco, trim_o, band_code};

  always_ff @(posedge clk_div_i or negedge div_rst_n) begin
    if (!div_rst_n) begin
      status_req  <= 1'b0;
      status_word <= {14'd0, 4'd4, 5'd8};
    end else if (status_req == status_ack_div && status_d != status_word) begin
      status_req  <= !status_req;
      status_word <= status_d;
    end
  end

endmodule
