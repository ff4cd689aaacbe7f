// Logic of the loop model: a behavioural MMD and the spread logic, for ngspice d_cosim.
//
// The MMD counts rising edges of the 1.6 GHz clock and loads its ratio from P and bypass
// at the end of each cycle, as the transistor divider does. Restart holds it at the start
// of a cycle of 16, so the first divided edge comes 16 clock edges after the release. Its
// delay is the d_cosim output delay, which the deck sets from the measured one. Pins, MSB first:
// in_bits = [ck restart rst_n spread_en frac_en], out_bits = [div bypass].

`timescale 1ps / 1ps

module model_logic (
  input  wire [4:0] in_bits,
  output wire [1:0] out_bits
);

  wire       ck        = in_bits[4];
  wire       restart   = in_bits[3];
  wire       rst_n     = in_bits[2];
  wire       spread_en = in_bits[1];
  wire       frac_en   = in_bits[0];

  wire [3:0] p;
  wire       bypass;
  reg  [4:0] count;
  reg  [4:0] half;
  reg        div;

  // the chain runs from power-up, at the start of a cycle of 16
  initial begin
    count = 5'd15;
    half      = 5'd8;
    div       = 1'b0;
  end

  wire [4:0] ratio = bypass ? 5'd8 + {2'b0, p[2:0]} : 5'd16 + {1'b0, p};

  always @(posedge ck or posedge restart) begin
    if (restart) begin
      count <= 5'd15;
      half  <= 5'd8;
      div   <= 1'b0;
    end else if (count == 5'd0) begin
      count <= ratio - 5'd1;
      half  <= ratio >> 1;
      div   <= 1'b1;
    end else begin
      count <= count - 5'd1;
      if (count == half) div <= 1'b0;
    end
  end

  spread u_spread (
    .clk_i       (div),
    .rst_ni      (rst_n),
    .spread_en_i (spread_en),
    .frac_en_i   (frac_en),
    .nfrac_i     (15'd30148),
    .p_o         (p),
    .bypass_o    (bypass),
    .ratio_o     (),
    .ideal_o     (),
    .frac_o      ()
  );

  assign out_bits = {div, bypass};

endmodule
