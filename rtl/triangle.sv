// Triangle generator for the spread profile.
//
// The fraction F ramps down from its top to its floor and back up again, one step per
// divided clock. We carry 8 bits below the LSB of F because the step (419/256 at full
// depth) is not a whole LSB, and we count the cycles of each ramp instead of comparing
// levels, so the period is exactly 3200 cycles and every ramp ends where it began. While
// spread is off F is held at the top.

module triangle #(
  parameter int unsigned FracWidth = 15,
  parameter int unsigned SubBits   = 8,
  parameter int unsigned Top       = 32767,
  parameter int unsigned RampLen   = 1600
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 en_i,
  input  logic [1:0]           depth_i,
  output logic [FracWidth-1:0] frac_o
);

  localparam int unsigned AccWidth   = FracWidth + SubBits;
  localparam int unsigned CountWidth = $clog2(RampLen);

  localparam logic [AccWidth-1:0]   AccTop   = AccWidth'(Top) << SubBits;
  localparam logic [CountWidth-1:0] CountEnd = CountWidth'(RampLen - 1);

  typedef enum logic {
    RampDown,
    RampUp
  } ramp_e;

  ramp_e                 ramp_q, ramp_d;
  logic [AccWidth-1:0]   acc_q, acc_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic [1:0]            depth_q, depth_d;
  logic [AccWidth-1:0]   step;

  // Step for each depth, in 1/256 LSB: 5000, 3750, 2500 and 1250 ppm nominal
  always_comb begin
    case (depth_q)
      2'd1:    step = AccWidth'(314);
      2'd2:    step = AccWidth'(210);
      2'd3:    step = AccWidth'(105);
      default: step = AccWidth'(419);
    endcase
  end

  // Next state
  always_comb begin
    ramp_d  = ramp_q;
    acc_d   = acc_q;
    count_d = count_q;
    depth_d = depth_q;

    // The depth is taken only while F is held, so no ramp changes its step.
    if (!en_i) begin
      ramp_d  = RampDown;
      acc_d   = AccTop;
      count_d = '0;
      depth_d = depth_i;
    end else begin
      case (ramp_q)
        RampDown: acc_d = acc_q - step;
        RampUp:   acc_d = acc_q + step;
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
      depth_q <= 2'd0;
    end else begin
      ramp_q  <= ramp_d;
      acc_q   <= acc_d;
      count_q <= count_d;
      depth_q <= depth_d;
    end
  end

  assign frac_o = acc_q[AccWidth-1:SubBits];

endmodule
