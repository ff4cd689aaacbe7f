// Self-checking testbench for the spread logic (triangle, MASH, MMD controls).

`timescale 1ns / 1ps

module tb_spread;

  localparam realtime ClkPeriod = 8ns;
  localparam int      Period    = 3200;
  localparam int      HalfRamp  = 1600;
  localparam int      FracTop   = 32767;
  localparam int      FracFloor = 30148;
  localparam int      MeanCycles = 1 << 16;

  // The sum of N MASH outputs differs from N * F / 2^15 by less than 4 (the first
  // residue, one step of the second carry, two of the double difference of the third),
  // whatever the start state, so we hold the sum of ratios to that bound.
  localparam longint  MeanBound = 4 * 32768;

  logic        clk;
  logic        rst_n;
  logic        spread_en;
  logic        frac_en;
  logic [4:0]  nint;
  logic [14:0] nfrac;
  logic [1:0]  depth;
  logic [3:0]  p;
  logic        bypass;
  logic [4:0]  ratio;
  logic [14:0] frac;

  int passed;
  int failed;

  spread dut (
    .clk_i       (clk),
    .rst_ni      (rst_n),
    .spread_en_i (spread_en),
    .frac_en_i   (frac_en),
    .nint_i      (nint),
    .nfrac_i     (nfrac),
    .depth_i     (depth),
    .p_o         (p),
    .bypass_o    (bypass),
    .ratio_o     (ratio),
    .frac_o      (frac)
  );

  initial clk = 1'b0;
  always #(ClkPeriod / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic int mmd_ratio(input logic [3:0] p_value, input logic bypass_value);
    if (bypass_value) begin
      return 8 + 4 * p_value[2] + 2 * p_value[1] + p_value[0];
    end
    return 16 + 8 * p_value[3] + 4 * p_value[2] + 2 * p_value[1] + p_value[0];
  endfunction

  // Output monitor
  // Outputs are sampled half a cycle after the rising edge, once reset has been applied.
  bit  monitor_on;
  bit  spread_seen;
  int  unknown_count;
  int  decode_errors;
  int  range_errors;
  bit  ratio_seen [32];

  always @(negedge clk) begin
    if (monitor_on) begin
      // Icarus 13 can flag a known concatenation as unknown in $isunknown, so we use the
      // reduction XOR instead.
      if ((^{p, bypass, ratio, frac}) === 1'bx) begin
        unknown_count++;
      end else begin
        if (mmd_ratio(p, bypass) != ratio) decode_errors++;
        if (spread_seen && (ratio < 12 || ratio > 19)) range_errors++;
        ratio_seen[ratio] = 1'b1;
      end
    end
  end

  // Reference MASH
  // A textbook MASH 1-1-1, where each stage adds the new residue of the one before in
  // the same cycle, runs beside the design on the same F. The pipelined design must
  // issue exactly the same ratios, RefLatency cycles later.
  localparam int RefLatency = 3;
  localparam int RefSettle  = 8;

  int ref_residue1, ref_residue2, ref_residue3;
  int ref_carry1, ref_carry2, ref_carry3;
  int ref_carry2_q, ref_carry3_q, ref_carry3_qq;
  int ref_ratio [RefLatency + 1];
  int ref_quiet;
  bit ref_mode;
  bit ref_enable;
  int ref_compared;
  int ref_mismatches;

  always @(posedge clk) begin
    for (int i = RefLatency; i > 0; i--) ref_ratio[i] = ref_ratio[i-1];

    // The MASH is enabled a cycle after spread_en or frac_en, with the ratio's flop.
    if (!rst_n || !ref_enable) begin
      ref_residue1  = 0;
      ref_residue2  = 0;
      ref_residue3  = 0;
      ref_carry2_q  = 0;
      ref_carry3_q  = 0;
      ref_carry3_qq = 0;
      ref_ratio[0]  = 16;
    end else begin
      ref_residue1  = ref_residue1 + dut.u_mash.frac_i;
      ref_carry1    = ref_residue1 >> 15;
      ref_residue1  = ref_residue1 & 32'h7fff;
      ref_residue2  = ref_residue2 + ref_residue1;
      ref_carry2    = ref_residue2 >> 15;
      ref_residue2  = ref_residue2 & 32'h7fff;
      ref_residue3  = ref_residue3 + ref_residue2;
      ref_carry3    = ref_residue3 >> 15;
      ref_residue3  = ref_residue3 & 32'h7fff;
      ref_ratio[0]  = dut.whole + ref_carry1 + ref_carry2 - ref_carry2_q
                    + ref_carry3 - 2 * ref_carry3_q + ref_carry3_qq;
      ref_carry2_q  = ref_carry2;
      ref_carry3_qq = ref_carry3_q;
      ref_carry3_q  = ref_carry3;
    end

    if (!rst_n || ref_enable != ref_mode) ref_quiet = 0;
    else if (ref_quiet < RefSettle) ref_quiet++;
    ref_mode   = ref_enable;
    ref_enable = rst_n && (spread_en || frac_en);
  end

  always @(negedge clk) begin
    if (rst_n && ref_quiet >= RefSettle) begin
      ref_compared++;
      if (ratio !== ref_ratio[RefLatency]) ref_mismatches++;
    end
  end

  // Helpers
  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic expect_integer_mode(input int count, input string what);
    int bad;
    bad = 0;
    repeat (count) begin
      @(negedge clk);
      if (ratio !== 5'd16 || p !== 4'd0 || bypass !== 1'b0 || frac !== 15'(FracTop)) bad++;
    end
    check(bad == 0, $sformatf("%s: %0d of %0d cycles not ratio 16 with F held", what, bad,
                              count));
  endtask

  // Triangle over two periods
  int frac_log [Period * 2 + 400];

  // Icarus crashes on queue methods inside automatic tasks, so the turns go in fixed arrays.
  int top_index [4];
  int floor_index [4];
  int top_count;
  int floor_count;

  task automatic run_triangle(input int depth_floor, input int step_min, input int step_max,
                              input string what);
    int lowest;
    int highest;
    int bad_step;
    int step;

    foreach (frac_log[i]) begin
      @(negedge clk);
      frac_log[i] = frac;
    end

    lowest   = FracTop;
    highest  = 0;
    bad_step = 0;
    top_count   = 0;
    floor_count = 0;
    foreach (frac_log[i]) begin
      if (frac_log[i] < lowest) lowest = frac_log[i];
      if (frac_log[i] > highest) highest = frac_log[i];
      if (frac_log[i] == FracTop && top_count < 4) top_index[top_count++] = i;
      if (frac_log[i] == depth_floor && floor_count < 4) floor_index[floor_count++] = i;
      if (i > 0) begin
        step = frac_log[i] - frac_log[i-1];
        if (step < 0) step = -step;
        if (step < step_min || step > step_max) bad_step++;
      end
    end

    check(highest == FracTop, $sformatf("%s: triangle top %0d, expected %0d", what, highest,
                                        FracTop));
    check(lowest >= depth_floor - 1 && lowest <= depth_floor + 1,
          $sformatf("%s: triangle floor %0d, expected %0d +- 1", what, lowest, depth_floor));
    check(bad_step == 0, $sformatf("%s: triangle step outside %0d..%0d LSB on %0d cycles", what,
                                   step_min, step_max, bad_step));

    if (top_count == 2 && floor_count == 2) begin
      check(top_index[1] - top_index[0] == Period,
            $sformatf("%s: triangle period %0d cycles at the top, expected %0d", what,
                      top_index[1] - top_index[0], Period));
      check(floor_index[1] - floor_index[0] == Period,
            $sformatf("%s: triangle period %0d cycles at the floor, expected %0d", what,
                      floor_index[1] - floor_index[0], Period));
      check(top_index[0] - floor_index[0] == HalfRamp || floor_index[0] - top_index[0] == HalfRamp,
            $sformatf("%s: triangle ramp %0d cycles, expected %0d", what,
                      top_index[0] - floor_index[0], HalfRamp));
    end else begin
      check(1'b0, $sformatf("%s: triangle reached the top %0d and the floor %0d times", what,
                            top_count, floor_count));
    end
    $display("%s: triangle %0d to %0d, period %0d cycles", what, highest, lowest,
             (top_count == 2) ? top_index[1] - top_index[0] : -1);
  endtask

  // Spread across a whole ratio
  // From a fractional top of 16 + 1311/2^15 the spread crosses 16, where the integer part
  // steps. The ratios must still match the reference MASH (checked by the monitor) and
  // stay within the MASH swing around 15 and 16.
  task automatic run_crossing();
    int lowest;
    int highest;
    int value;
    int above;

    lowest  = 31;
    highest = 0;
    above   = 0;
    repeat (2 * Period) begin
      @(negedge clk);
      value = mmd_ratio(p, bypass);
      if (value < lowest) lowest = value;
      if (value > highest) highest = value;
      if (dut.whole == 5'd16) above++;
    end
    check(lowest >= 12 && highest <= 20,
          $sformatf("spread across 16: ratio %0d to %0d, outside 12 to 20", lowest, highest));
    check(above > 0 && above < 2 * Period,
          $sformatf("spread across 16: integer part 16 on %0d of %0d cycles", above, 2 * Period));
    $display("spread across 16: ratio %0d to %0d, integer part 16 on %0d of %0d cycles", lowest,
             highest, above, 2 * Period);
  endtask

  // Mean ratio at a constant F
  // The MASH input is forced, so the sum is taken on what the MMD would see.
  logic [14:0] forced_frac;
  logic [14:0] lowest_frac;

  task automatic run_mean(input int frac_value);
    longint sum;
    longint error;
    int     lowest;
    int     highest;
    int     value;

    forced_frac = 15'(frac_value);
    force dut.u_mash.frac_i = forced_frac;
    cycles(8);

    sum     = 0;
    lowest  = 31;
    highest = 0;
    repeat (MeanCycles) begin
      @(negedge clk);
      value = mmd_ratio(p, bypass);
      sum += value;
      if (value < lowest) lowest = value;
      if (value > highest) highest = value;
    end
    release dut.u_mash.frac_i;

    error = sum * 32768 - longint'(MeanCycles) * (15 * 32768 + frac_value);
    check(error > -MeanBound && error < MeanBound,
          $sformatf("F = %0d: mean ratio %.8f, expected %.8f", frac_value,
                    real'(sum) / MeanCycles, 15.0 + frac_value / 32768.0));
    check(lowest >= 12 && highest <= 19,
          $sformatf("F = %0d: MASH output %0d to %0d, outside -3 to +4", frac_value,
                    lowest - 15, highest - 15));
    $display("F = %0d: mean ratio %.8f over %0d cycles, MASH output %0d to %0d", frac_value,
             real'(sum) / MeanCycles, MeanCycles, lowest - 15, highest - 15);
  endtask

  // Mean ratio with the fixed fraction on its own port
  task automatic run_fixed(input int frac_value);
    longint sum;
    longint error;
    int     value;

    nfrac = 15'(frac_value);
    cycles(8);
    sum = 0;
    repeat (MeanCycles) begin
      @(negedge clk);
      value = mmd_ratio(p, bypass);
      sum += value;
    end
    error = sum * 32768 - longint'(MeanCycles) * (15 * 32768 + frac_value);
    check(error > -MeanBound && error < MeanBound,
          $sformatf("fixed F = %0d: mean ratio %.8f, expected %.8f", frac_value,
                    real'(sum) / MeanCycles, 15.0 + frac_value / 32768.0));
  endtask

  // Sequence
  initial begin
    rst_n     = 1'b0;
    spread_en = 1'b0;
    frac_en   = 1'b0;
    nint      = 5'd15;
    nfrac     = 15'(FracFloor);
    depth     = 2'd0;
    #1ps monitor_on = 1'b1;
    cycles(4);
    rst_n = 1'b1;

    expect_integer_mode(200, "spread off after reset");

    spread_en = 1'b1;
    cycles(2);
    spread_seen = 1'b1;
    run_triangle(FracFloor, 1, 2, "full depth");

    run_mean(32767);
    run_mean(30148);
    run_mean(16384);
    run_mean(21845);
    run_mean(1);

    // Fixed fraction at the bottom of the spread, spread off
    spread_en = 1'b0;
    frac_en   = 1'b1;
    run_fixed(FracFloor);
    frac_en   = 1'b0;
    spread_en = 1'b1;

    // Shallower depths, each written while spread is off
    depth = 2'd1;
    spread_en = 1'b0;
    cycles(4);
    spread_en = 1'b1;
    run_triangle(30804, 1, 2, "depth 1");
    depth = 2'd2;
    spread_en = 1'b0;
    cycles(4);
    spread_en = 1'b1;
    run_triangle(31454, 0, 1, "depth 2");
    depth = 2'd3;
    spread_en = 1'b0;
    cycles(4);
    spread_en = 1'b1;
    run_triangle(32110, 0, 1, "depth 3");

    // A depth written in mid-ramp waits for the next start
    depth = 2'd0;
    cycles(1000);
    lowest_frac = FracTop;
    repeat (Period) begin
      @(negedge clk);
      if (frac < lowest_frac) lowest_frac = frac;
    end
    check(lowest_frac >= 32109 && lowest_frac <= 32111,
          $sformatf("depth 3 after a write of 0 in mid-ramp: floor %0d, expected 32110 +- 1",
                    lowest_frac));
    spread_en = 1'b0;
    cycles(4);
    spread_en = 1'b1;
    run_triangle(FracFloor, 1, 2, "full depth again");

    // Spread from a fractional top across 16
    spread_en   = 1'b0;
    spread_seen = 1'b0;
    nint        = 5'd16;
    nfrac       = 15'd1311;
    cycles(4);
    frac_en   = 1'b1;
    spread_en = 1'b1;
    cycles(2);
    run_crossing();
    frac_en = 1'b0;
    nint    = 5'd15;
    nfrac   = 15'(FracFloor);

    spread_en = 1'b0;
    cycles(2);
    spread_seen = 1'b0;
    expect_integer_mode(200, "spread off after spread");

    // Reset in mid-cycle with spread on
    spread_en = 1'b1;
    cycles(2);
    spread_seen = 1'b1;
    cycles(777);
    #(ClkPeriod / 4) rst_n = 1'b0;
    #1ps;
    check(ratio === 5'd16 && p === 4'd0 && bypass === 1'b0 && frac === 15'(FracTop),
          "asynchronous reset does not give ratio 16 and F at the top");
    spread_seen = 1'b0;
    spread_en   = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    expect_integer_mode(50, "spread off after a second reset");

    // Monitor results
    check(ref_compared > 300000 && ref_mismatches == 0,
          $sformatf("%0d of %0d ratios differ from the reference MASH", ref_mismatches,
                    ref_compared));
    check(unknown_count == 0, $sformatf("%0d samples with an unknown output", unknown_count));
    check(decode_errors == 0,
          $sformatf("%0d cycles where P and bypass do not encode the ratio", decode_errors));
    check(range_errors == 0,
          $sformatf("%0d cycles with spread on and a ratio outside 12 to 19", range_errors));
    for (int r = 12; r <= 19; r++) begin
      check(ratio_seen[r], $sformatf("ratio %0d never issued", r));
    end

    if (failed != 0) $fatal(1);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
