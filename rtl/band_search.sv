// Binary search for the VCO band, by counting with vctrl preset to mid-window.
//
// The frequency falls as the code rises, so we look for the largest code whose count
// still reaches the target. Over codes 0 to 16 that takes at most five counts. If no
// code reaches the target the search ends at 0, and the band check that follows
// reports it.

module band_search (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        result_i,
  input  logic [13:0] count_i,
  input  logic [13:0] target_i,
  output logic [4:0]  code_o,
  output logic        done_o
);

  logic [4:0] low_q, high_q;
  logic [4:0] low_d, high_d;
  logic       done_d;

  always_comb begin
    low_d  = low_q;
    high_d = high_q;
    done_d = done_o;

    if (start_i) begin
      low_d  = 5'd0;
      high_d = 5'd16;
      done_d = 1'b0;
    end else if (result_i && !done_o) begin
      if (count_i >= target_i) begin
        low_d = code_o;
      end else begin
        high_d = code_o - 1'b1;
      end
      done_d = (low_d == high_d);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      low_q  <= 5'd0;
      high_q <= 5'd16;
      done_o <= 1'b0;
    end else begin
      low_q  <= low_d;
      high_q <= high_d;
      done_o <= done_d;
    end
  end

  // Upper middle, so a range of two tests its top code
  logic [5:0] middle;
  assign middle = ({1'b0, low_q} + {1'b0, high_q} + 6'd1) >> 1;
  assign code_o = done_o ? low_q : middle[4:0];

endmodule
