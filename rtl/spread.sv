// Spread logic for the feedback divider: triangle, MASH and the MMD control mapping.
//
// In integer mode the ratio is exactly 16 with the MASH held. In fractional mode the
// MASH runs on nint_i + nfrac_i/2^15, and with spread on the triangle takes the ratio
// down from that top (from 16 in integer mode) by the depth that depth_i selects. The
// MMD divides by 16 + P when bypass is low and by 8 + P[2:0] when it is high, so ratios
// below 16 are sent with bypass set. ideal_o is the ratio before quantization (5 integer
// and 15 fraction bits) for the lock detector.

module spread (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        spread_en_i,
  input  logic        frac_en_i,
  // The loop model's own wrappers tie only nfrac_i, so these two default to the fixed
  // ratio 15 + nfrac_i/2^15 and the full depth.
  input  logic [4:0]  nint_i  = 5'd15,
  input  logic [14:0] nfrac_i,
  input  logic [1:0]  depth_i = 2'd0,
  output logic [3:0]  p_o,
  output logic        bypass_o,
  output logic [4:0]  ratio_o,
  output logic [19:0] ideal_o,
  output logic [14:0] frac_o
);

  localparam logic [4:0]  RatioInteger = 5'd16;
  localparam logic [19:0] One          = 20'd32768;

  logic [14:0]       triangle_frac;
  logic [19:0]       top;
  logic [19:0]       floor;
  logic [19:0]       frac_floor_q;
  logic [19:0]       value;
  logic [19:0]       value_q;
  logic              mash_en_q;
  logic [4:0]        whole;
  logic [14:0]       frac;
  logic              mash_en;
  logic signed [3:0] mash_out;
  logic              spread_q;
  logic [4:0]        whole_q [3];
  logic [4:0]        ratio_d;
  logic [3:0]        p_d;
  logic              bypass_d;
  logic [19:0]       ideal_d;

  triangle u_triangle (
    .clk_i,
    .rst_ni,
    .en_i    (spread_en_i),
    .depth_i,
    .frac_o  (triangle_frac)
  );

  // Ratio before quantization
  // While the MASH is held the triangle sits at its top, so value is 16 - 2^-15 there
  // and the MASH input stays at 32767 as it always has.
  // The floor top - 1 of the fractional mode comes from a flop, so the triangle's
  // flops reach the MASH through one adder rather than two, which holds the 7.0 ns of
  // the fastest divided clock on the slow library. nint_i and nfrac_i change only in
  // the sequencer's start state, long before frac_en_i rises.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      frac_floor_q <= {RatioInteger, 15'd0} - One;
    end else begin
      frac_floor_q <= {nint_i, nfrac_i} - One;
    end
  end

  assign top     = frac_en_i ? {nint_i, nfrac_i} : {RatioInteger, 15'd0};
  assign floor   = frac_en_i ? frac_floor_q : {RatioInteger, 15'd0} - One;
  assign mash_en = spread_en_i | frac_en_i;
  assign value   = (frac_en_i && !spread_en_i) ? top : floor + 20'(triangle_frac);

  // The ratio goes through a flop before the MASH, so that no path holds the triangle's
  // adder and the first accumulator together. The MASH's enable waits with it.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      value_q   <= {RatioInteger, 15'd0} - 20'd1;
      mash_en_q <= 1'b0;
    end else begin
      value_q   <= value;
      mash_en_q <= mash_en;
    end
  end

  assign whole = value_q[19:15];
  assign frac  = value_q[14:0];

  mash111 u_mash (
    .clk_i,
    .rst_ni,
    .en_i   (mash_en_q),
    .frac_i (frac),
    .out_o  (mash_out)
  );

  // Integer part and mode, aligned with the MASH output
  // The integer part steps when the spread crosses a whole ratio, so it must meet the
  // MASH output of the same fraction. That output leaves the MASH three cycles later.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      spread_q   <= 1'b0;
      whole_q[0] <= 5'd15;
      whole_q[1] <= 5'd15;
      whole_q[2] <= 5'd15;
    end else begin
      spread_q   <= mash_en_q;
      whole_q[0] <= whole;
      whole_q[1] <= whole_q[0];
      whole_q[2] <= whole_q[1];
    end
  end

  // Ratio and MMD controls
  always_comb begin
    ratio_d = spread_q ? 5'(whole_q[2] + 5'(mash_out)) : RatioInteger;
    ideal_d = spread_q ? value_q : {RatioInteger, 15'd0};

    if (ratio_d < 5'd16) begin
      bypass_d = 1'b1;
      p_d      = {1'b0, 3'(ratio_d - 5'd8)};
    end else begin
      bypass_d = 1'b0;
      p_d      = 4'(ratio_d - 5'd16);
    end
  end

  // Every output comes straight from a flop because the MMD samples P and bypass at the
  // end of its cycle.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_o  <= RatioInteger;
      ideal_o  <= {RatioInteger, 15'd0};
      p_o      <= 4'd0;
      bypass_o <= 1'b0;
    end else begin
      ratio_o  <= ratio_d;
      ideal_o  <= ideal_d;
      p_o      <= p_d;
      bypass_o <= bypass_d;
    end
  end

  // The fraction before the flop, so that it shows the triangle as it turns
  assign frac_o = value[14:0];

endmodule
