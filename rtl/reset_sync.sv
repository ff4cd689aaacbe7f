// Reset that asserts at once and releases on the second edge of its own clock.

module reset_sync (
  input  logic clk_i,
  input  logic rst_ni,
  output logic rst_no
);

  logic stage_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      stage_q <= 1'b0;
      rst_no  <= 1'b0;
    end else begin
      stage_q <= 1'b1;
      rst_no  <= stage_q;
    end
  end

endmodule
