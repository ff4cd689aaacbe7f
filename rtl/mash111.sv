// Third-order MASH 1-1-1 modulator for the fractional part of the division ratio.
//
// Each 15-bit accumulator adds the registered residue of the one before, so no path
// holds more than one adder at 137 MHz. The carries are delayed to line up again and
// combined through first and second differences into an output from -3 to +4 whose
// mean is F / 2^15. While en_i is low the state is cleared and the output is 0, so no
// quantization noise is added.

module mash111 #(
  parameter int unsigned Width = 15
) (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              en_i,
  input  logic [Width-1:0]  frac_i,
  output logic signed [3:0] out_o
);

  logic [Width-1:0]  residue1_q, residue2_q, residue3_q;
  logic [Width-1:0]  residue1_d, residue2_d, residue3_d;
  logic              carry1, carry2, carry3;
  logic              carry1_q, carry1_qq;
  logic              carry2_q, carry2_qq;
  logic              carry3_q, carry3_qq;
  logic signed [3:0] out_d;

  // Accumulators
  always_comb begin
    {carry1, residue1_d} = {1'b0, residue1_q} + {1'b0, frac_i};
    {carry2, residue2_d} = {1'b0, residue2_q} + {1'b0, residue1_q};
    {carry3, residue3_d} = {1'b0, residue3_q} + {1'b0, residue2_q};
  end

  // Noise-shaping combiner
  // y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2]
  always_comb begin
    out_d = $signed({3'b000, carry1_qq})
          + $signed({3'b000, carry2_q}) - $signed({3'b000, carry2_qq})
          + $signed({3'b000, carry3}) - $signed({2'b00, carry3_q, 1'b0})
          + $signed({3'b000, carry3_qq});
  end

  // State, cleared while disabled
  logic [3*Width-1:0] residues_q, residues_d;
  logic [5:0]         carries_q, carries_d;
  logic signed [3:0]  out_next;

  always_comb begin
    if (en_i) begin
      residues_d = {residue1_d, residue2_d, residue3_d};
      carries_d  = {carry1, carry1_q, carry2, carry2_q, carry3, carry3_q};
      out_next   = out_d;
    end else begin
      residues_d = '0;
      carries_d  = '0;
      out_next   = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      residues_q <= '0;
      carries_q  <= '0;
      out_o      <= '0;
    end else begin
      residues_q <= residues_d;
      carries_q  <= carries_d;
      out_o      <= out_next;
    end
  end

  assign {residue1_q, residue2_q, residue3_q} = residues_q;
  assign {carry1_q, carry1_qq, carry2_q, carry2_qq, carry3_q, carry3_qq} = carries_q;

endmodule
