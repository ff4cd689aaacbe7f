// Triangle generator for the spread profile.
//
// The fraction F ramps down from its top to its floor and back up again, one step per
// divided clock. We carry 8 bits below the LSB of F because the step (419/256) is not a
// whole LSB, and we count the cycles of each ramp instead of comparing levels, so the
// period is exactly 3200 cycles. While spread is off F is held at the top.

module triangle #(
  parameter int unsigned FracWidth = 15,
  parameter int unsigned SubBits   = 8,
  parameter int unsigned Top       = 32767,
  parameter int unsigned Step      = 419,
  parameter int unsigned RampLen   = 1600
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 en_i,
  output logic [FracWidth-1:0] frac_o
);

  localparam int unsigned AccWidth   = FracWidth + SubBits;
  localparam int unsigned CountWidth = $clog2(RampLen);

  localparam logic [AccWidth-1:0]   AccTop   = AccWidth'(Top) << SubBits;
  localparam logic [AccWidth-1:0]   AccStep  = AccWidth'(Step);
  localparam logic [CountWidth-1:0] CountEnd = CountWidth'(RampLen - 1);

  typedef enum logic {
    RampDown,
    RampUp
  } ramp_e;

  ramp_e                 ramp_q, ramp_d;
  logic [AccWidth-1:0]   acc_q, acc_d;
  logic [CountWidth-1:0] count_q, count_d;

  // Next state
  always_comb begin
    ramp_d  = ramp_q;
    acc_d   = acc_q;
    count_d = count_q;

    if (!en_i) begin
      ramp_d  = RampDown;
      acc_d   = AccTop;
      count_d = '0;
    end else begin
      case (ramp_q)
        RampDown: acc_d = acc_q - AccStep;
        RampUp:   acc_d = acc_q + AccStep;
        default:  acc_d = AccTop;
      endcase

      if (count_q == CountEnd) begin
        count_d = '0;
        if (ramp_q == RampDown) begin
          ramp_d = RampUp;
        end else begin
          ramp_d = RampDown;
        end
      end else begin
        count_d = count_q + 1'b1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ramp_q  <= RampDown;
      acc_q   <= AccTop;
      count_q <= '0;
    end else begin
      ramp_q  <= ramp_d;
      acc_q   <= acc_d;
      count_q <= count_d;
    end
  end

  assign frac_o = acc_q[AccWidth-1:SubBits];

endmodule
