// Control logic of the loop model: sscg_ctrl with a behavioural MMD and frequency counter,
// for ngspice d_cosim.
//
// The MMD is the one of model_logic. The counter counts rising edges of the 1.6 GHz clock
// while the gate is high and clears to zero. The register port is idle, so the IP runs from
// its reset values. The same source builds the Icarus image and the Verilator library.
// Pins, MSB first:
// in_bits = [ck clk_ref rst_n],
// out_bits = [div pfd_rst pre_en pre_sel[1:0] trim[3:0] band[15:0] lock cal_fail no_clock].

// Icarus under d_cosim advances in whole time units and stamps its outputs with that time, so
// a 1 ps unit moved the outputs' edges by up to 1 ps against the Verilator library, whose
// outputs carry ngspice's own time; the runs then took different time steps and a lock run's
// 20 ppm reading landed three reference cycles apart at tt. With 1 fs both images read alike.
`timescale 1fs / 1fs

module model_ctrl (
  input  wire [2:0]  in_bits,
  output wire [27:0] out_bits
);

  wire        ck      = in_bits[2];
  wire        clk_ref = in_bits[1];
  wire        rst_n   = in_bits[0];

  // Reset of the IP
  // The inputs start at 0 in a Verilator library and at x in Icarus, so rst_n falls only
  // under Icarus, and the register block, clocked by the idle sck, never leaves its
  // power-up state without a falling edge. The IP's reset therefore stays high until the
  // first reference edge, falls there while rst_n is low, and follows rst_n from then on.
  // The divided-clock domain's reset starts low under Verilator and takes effect only on
  // the next divided edge, so the outputs other than div stay at 0, as d_cosim starts
  // them, until that edge. A deck releases rst_n after it, a reference period and a
  // divided period from the start.
  reg         started;
  reg         ready;
  wire        ip_rst_n = !started || rst_n;

  wire [3:0]  p;
  wire        bypass;
  wire        restart;
  wire        gate;
  wire        clear;
  wire        pfd_rst;
  wire        pre_en;
  wire [1:0]  pre_sel;
  wire [15:0] band;
  wire [3:0]  trim;
  wire        lock;
  wire        cal_fail;
  wire        no_clock;
  reg  [13:0] count;
  reg  [4:0]  remaining;
  reg  [4:0]  half;
  reg         div;

  // the chain runs from power-up, at the start of a cycle of 16
  initial begin
    started   = 1'b0;
    ready     = 1'b0;
    remaining = 5'd15;
    half      = 5'd8;
    div       = 1'b0;
    count     = 14'd0;
  end

  always @(posedge clk_ref) started <= 1'b1;
  always @(posedge div) ready <= started;

  wire [4:0] ratio = bypass ? 5'd8 + {2'b0, p[2:0]} : 5'd16 + {1'b0, p};

  always @(posedge ck or posedge restart) begin
    if (restart) begin
      remaining <= 5'd15;
      half      <= 5'd8;
      div       <= 1'b0;
    end else if (remaining == 5'd0) begin
      remaining <= ratio - 5'd1;
      half      <= ratio >> 1;
      div       <= 1'b1;
    end else begin
      remaining <= remaining - 5'd1;
      if (remaining == half) div <= 1'b0;
    end
  end

  always @(posedge ck or posedge clear) begin
    if (clear) count <= 14'd0;
    else if (gate) count <= count + 14'd1;
  end

  sscg_ctrl u_ctrl (
    .rst_ni        (ip_rst_n),
    .clk_ref_i     (clk_ref),
    .clk_div_i     (div),
    .sck_i         (1'b0),
    .csn_i         (1'b1),
    .mosi_i        (1'b0),
    .miso_o        (),
    .bias_en_o     (),
    .pump_en_o     (),
    .pre_en_o      (pre_en),
    .pre_sel_o     (pre_sel),
    .pfd_rst_o     (pfd_rst),
    .band_o        (band),
    .trim_o        (trim),
    .mmd_restart_o (restart),
    .p_o           (p),
    .bypass_o      (bypass),
    .count_gate_o  (gate),
    .count_clear_o (clear),
    .count_q_i     (count),
    .lock_o        (lock),
    .no_clock_o    (no_clock),
    .cal_fail_o    (cal_fail)
  );

  assign out_bits = {div, ready ? {pfd_rst, pre_en, pre_sel, trim, band, lock, cal_fail, no_clock} : 27'd0};

endmodule
