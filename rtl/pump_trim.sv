// Band check and pump trim from two counts of 256 reference cycles at 0.55 and 1.15 V.
//
// One count is 0.78125 MHz of VCO frequency (3.2 GHz is 4096 counts). The band passes
// when the bottom and the top of the programmed range lie between the two counts, and
// the sequencer gives both limits with 2 counts to spare on each side. The trim is
// round(15 x (K0/K - 1)) with K0 = 140 MHz/V, and K0/K = 107.52/D for a count
// difference D, so each step of the rounding is a fixed threshold on D.

module pump_trim (
  input  logic [13:0] count_low_i,
  input  logic [13:0] count_high_i,
  input  logic [13:0] low_limit_i,
  input  logic [13:0] high_limit_i,
  output logic [13:0] difference_o,
  output logic        too_fast_o,
  output logic        too_slow_o,
  output logic        no_gain_o,
  output logic        clipped_o,
  output logic [3:0]  trim_o
);

  localparam logic [13:0] MinGain    = 14'd10;
  localparam logic [13:0] ClipLow    = 14'd112;
  localparam int unsigned ClipSteps  = 16;

  // D <= floor(3225.6 / (29 + 2 t)) means round(1612.8 / D - 15) >= t
  function automatic logic [13:0] step_limit(input int unsigned step);
    return 14'((32256 / (290 + 20 * step)));
  endfunction

  logic [4:0] steps;

  always_comb begin
    difference_o = count_high_i - count_low_i;
    no_gain_o    = (count_high_i < count_low_i) || (difference_o < MinGain);
    too_fast_o   = count_low_i > low_limit_i;
    too_slow_o   = count_high_i < high_limit_i;

    steps = '0;
    for (int unsigned step = 1; step <= ClipSteps; step++) begin
      if (difference_o <= step_limit(step)) begin
        steps = steps + 1'b1;
      end
    end

    clipped_o = 1'b0;
    if (no_gain_o) begin
      trim_o = 4'd15;
    end else if (steps == 5'(ClipSteps)) begin
      trim_o    = 4'd15;
      clipped_o = 1'b1;
    end else if (difference_o >= ClipLow) begin
      trim_o    = 4'd0;
      clipped_o = 1'b1;
    end else begin
      trim_o = steps[3:0];
    end
  end

endmodule
