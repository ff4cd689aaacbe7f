// Lock detector: the VCO/2 cycles counted in each window against an exact expectation.
//
// In lock the count over 256 reference cycles is the ideal (unquantized) ratio summed
// over the 256 divided cycles in between, to within the counter's one count, so we sum
// ideal_i over exactly 256 divided cycles from the window's start. Lock needs two
// windows within +-4 counts. Lock is lost after two windows beyond +-8, an accumulated
// error over 8 counts, or a slip reported by the reference domain.
//
// A window's result takes four divided cycles after its acknowledge: the count is taken
// into a flop, then the error is formed, then its magnitude and the drift with it, then the
// drift's leak, then the limits are compared. Each step is one 20- to 31-bit adder and a
// compare, which is what 7.0 ns holds on the slow library (ss, 100 C, 1.60 V); the whole
// chain in one cycle took about 10 ns there.

module lock_detect (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        run_i,
  input  logic [19:0] ideal_i,

  // counter window
  output logic        win_req_o,
  output logic [8:0]  win_len_o,
  input  logic        win_ack_i,
  input  logic        gate_i,
  input  logic [13:0] count_i,
  input  logic        slip_i,

  output logic        lock_o,
  output logic        loss_o
);

  localparam int unsigned WindowCycles = 256;
  localparam int unsigned ErrorBits    = 4;

  // limits in sixteenths of a count
  localparam logic signed [19:0] LockLimit  = 20'sd64;
  localparam logic signed [19:0] LossLimit  = 20'sd128;
  localparam logic signed [19:0] DriftLimit = 20'sd128;
  localparam logic signed [19:0] Leak       = 20'sd32;

  assign win_len_o = 9'(WindowCycles);

  typedef enum logic [2:0] {
    DetIdle,
    DetRequest,
    DetSum,
    DetError,
    DetDrift,
    DetLeak,
    DetEvaluate,
    DetRelease
  } det_state_e;

  det_state_e         state_q, state_d;
  logic [8:0]         cycles_q, cycles_d;
  logic [28:0]        sum_q, sum_d;
  logic               gate_q;
  logic               good_q, good_d;
  logic               bad_q, bad_d;
  logic               lock_d;
  logic               loss_d;
  logic signed [19:0] drift_q, drift_d;
  logic               evaluate;

  // the window's result, a step a cycle
  logic [13:0]        count_q;
  logic signed [19:0] error_q;
  logic signed [19:0] magnitude_q;
  logic signed [19:0] drift_raw_q;
  logic signed [19:0] drift_sum_q;

  logic signed [30:0] error_full;
  logic signed [19:0] error;
  logic signed [19:0] magnitude;
  logic signed [19:0] drift_sum;
  logic signed [19:0] drift_magnitude;

  always_comb begin
    // DetError: the count against the sum, in sixteenths of a count
    error_full = $signed({2'b00, count_q, 15'd0}) - $signed({2'b00, sum_q});
    error      = 20'(error_full >>> (15 - ErrorBits));

    // DetDrift: the error's size, and the drift with this error.
    magnitude = error_q[19] ? -error_q : error_q;

    // DetLeak: the drift's leak.
    // The windows have gaps, so the counter's rounding does not cancel from one window
    // to the next and a plain sum would walk at random. We leak 2 counts a window, more
    // than a window holds in lock. A VCO 6.4 counts slow still trips it on the second
    // window, and smaller drifts are left to the slip check.
    if (drift_raw_q > Leak) begin
      drift_sum = drift_raw_q - Leak;
    end else if (drift_raw_q < -Leak) begin
      drift_sum = drift_raw_q + Leak;
    end else begin
      drift_sum = '0;
    end

    // DetEvaluate: the drift's size, compared with its limit below
    drift_magnitude = drift_sum_q[19] ? -drift_sum_q : drift_sum_q;
  end

  // Window sequence
  // We count 256 divided cycles rather than wait for the end of the window through the
  // synchronizer, which can be caught a cycle early or late and cost a whole ratio. A
  // start seen a cycle late only moves the sum by the change of the mean ratio over one
  // cycle, a few thousandths of a count.
  always_comb begin
    state_d  = state_q;
    cycles_d = cycles_q;
    sum_d    = sum_q;
    evaluate = 1'b0;

    unique case (state_q)
      DetIdle: begin
        if (run_i && !win_ack_i) state_d = DetRequest;
      end
      DetRequest: begin
        if (gate_i && !gate_q) begin
          state_d  = DetSum;
          cycles_d = 9'd1;
          sum_d    = 29'(ideal_i);
        end
      end
      DetSum: begin
        if (cycles_q != 9'(WindowCycles)) begin
          cycles_d = cycles_q + 1'b1;
          sum_d    = sum_q + 29'(ideal_i);
        end else if (win_ack_i) begin
          state_d = DetError;
        end
      end
      DetError:    state_d = DetDrift;
      DetDrift:    state_d = DetLeak;
      DetLeak:     state_d = DetEvaluate;
      DetEvaluate: begin
        state_d  = DetRelease;
        evaluate = 1'b1;
      end
      DetRelease: begin
        if (!win_ack_i) state_d = DetIdle;
      end
      default: state_d = DetIdle;
    endcase

    if (!run_i) state_d = DetIdle;
  end

  // Lock and loss
  always_comb begin
    lock_d  = lock_o;
    good_d  = good_q;
    bad_d   = bad_q;
    drift_d = drift_q;
    loss_d  = 1'b0;

    if (!run_i) begin
      lock_d  = 1'b0;
      good_d  = 1'b0;
      bad_d   = 1'b0;
      drift_d = '0;
    end else if (lock_o && slip_i) begin
      lock_d = 1'b0;
      good_d = 1'b0;
      bad_d  = 1'b0;
      loss_d = 1'b1;
    end else if (evaluate) begin
      if (!lock_o) begin
        good_d = (magnitude_q <= LockLimit);
        if (good_q && good_d) begin
          lock_d  = 1'b1;
          bad_d   = 1'b0;
          drift_d = '0;
        end
      end else begin
        bad_d   = (magnitude_q > LossLimit);
        drift_d = drift_sum_q;
        if ((bad_q && bad_d) || drift_magnitude > DriftLimit) begin
          lock_d = 1'b0;
          good_d = 1'b0;
          bad_d  = 1'b0;
          loss_d = 1'b1;
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= DetIdle;
      cycles_q  <= '0;
      sum_q     <= '0;
      gate_q    <= 1'b0;
      good_q    <= 1'b0;
      bad_q     <= 1'b0;
      drift_q   <= '0;
      lock_o    <= 1'b0;
      loss_o    <= 1'b0;
      win_req_o <= 1'b0;
      count_q   <= '0;
      error_q   <= '0;
      magnitude_q <= '0;
      drift_raw_q <= '0;
      drift_sum_q <= '0;
    end else begin
      state_q   <= state_d;
      cycles_q  <= cycles_d;
      sum_q     <= sum_d;
      gate_q    <= gate_i;
      good_q    <= good_d;
      bad_q     <= bad_d;
      drift_q   <= drift_d;
      lock_o    <= lock_d;
      loss_o    <= loss_d;
      win_req_o <= (state_d == DetRequest) || (state_d == DetSum);

      // The count has held still for three reference cycles when the window is
      // acknowledged, so it is taken on the acknowledge.
      if (state_q == DetSum && state_d == DetError) count_q <= count_i;
      if (state_q == DetError) error_q <= error;
      if (state_q == DetDrift) begin
        magnitude_q <= magnitude;
        drift_raw_q <= drift_q + error_q;
      end
      if (state_q == DetLeak) drift_sum_q <= drift_sum;
    end
  end

endmodule
