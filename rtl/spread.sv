// Spread logic for the feedback divider: triangle, MASH and the MMD control mapping.
//
// With spread on the ratio is 15 plus the MASH output (12 to 19). With spread off and
// the fixed fraction enabled the MASH runs on nfrac_i instead, as in plain fractional-N
// mode. Otherwise the ratio is exactly 16.
// The MMD divides by 16 + P when bypass is low and by 8 + P[2:0] when it is high, so
// ratios below 16 are sent with bypass set. Every output comes straight from a flop
// because the MMD samples P and bypass at the end of its cycle.
// ideal_o is the ratio before quantization (5 integer and 15 fraction bits), issued
// with ratio_o, for the lock detector.

module spread (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        spread_en_i,
  input  logic        frac_en_i,
  input  logic [14:0] nfrac_i,
  output logic [3:0]  p_o,
  output logic        bypass_o,
  output logic [4:0]  ratio_o,
  output logic [19:0] ideal_o,
  output logic [14:0] frac_o
);

  localparam logic [4:0] RatioInt       = 5'd15;
  localparam logic [4:0] RatioSpreadOff = 5'd16;

  logic [14:0]       triangle_frac;
  logic [14:0]       frac;
  logic              mash_en;
  logic signed [3:0] mash_out;
  logic              spread_q;
  logic [4:0]        ratio_d;
  logic [3:0]        p_d;
  logic              bypass_d;
  logic [19:0]       ideal_d;

  triangle u_triangle (
    .clk_i,
    .rst_ni,
    .en_i   (spread_en_i),
    .frac_o (triangle_frac)
  );

  assign mash_en = spread_en_i | frac_en_i;
  assign frac    = (frac_en_i && !spread_en_i) ? nfrac_i : triangle_frac;

  mash111 u_mash (
    .clk_i,
    .rst_ni,
    .en_i   (mash_en),
    .frac_i (frac),
    .out_o  (mash_out)
  );

  // Mode, aligned with the MASH output
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      spread_q <= 1'b0;
    end else begin
      spread_q <= mash_en;
    end
  end

  // Ratio and MMD controls
  always_comb begin
    ratio_d = spread_q ? 5'(RatioInt + 5'(mash_out)) : RatioSpreadOff;
    ideal_d = spread_q ? {RatioInt, frac} : {RatioSpreadOff, 15'd0};

    if (ratio_d < 5'd16) begin
      bypass_d = 1'b1;
      p_d      = {1'b0, 3'(ratio_d - 5'd8)};
    end else begin
      bypass_d = 1'b0;
      p_d      = 4'(ratio_d - 5'd16);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ratio_o  <= RatioSpreadOff;
      ideal_o  <= {RatioSpreadOff, 15'd0};
      p_o      <= 4'd0;
      bypass_o <= 1'b0;
    end else begin
      ratio_o  <= ratio_d;
      ideal_o  <= ideal_d;
      p_o      <= p_d;
      bypass_o <= bypass_d;
    end
  end

  assign frac_o = frac;

endmodule
