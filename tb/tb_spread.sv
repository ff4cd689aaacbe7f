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
  logic [14:0] nfrac;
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
    .nfrac_i     (nfrac),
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
  int ref_compared;
  int ref_mismatches;

  always @(posedge clk) begin
    for (int i = RefLatency; i > 0; i--) ref_ratio[i] = ref_ratio[i-1];

    if (!rst_n || !(spread_en || frac_en)) begin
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
      ref_ratio[0]  = 15 + ref_carry1 + ref_carry2 - ref_carry2_q
                    + ref_carry3 - 2 * ref_carry3_q + ref_carry3_qq;
      ref_carry2_q  = ref_carry2;
      ref_carry3_qq = ref_carry3_q;
      ref_carry3_q  = ref_carry3;
    end

    if (!rst_n || (spread_en || frac_en) != ref_mode) ref_quiet = 0;
    else if (ref_quiet < RefSettle) ref_quiet++;
    ref_mode = spread_en || frac_en;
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

  task automatic run_triangle();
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
      if (frac_log[i] == FracFloor && floor_count < 4) floor_index[floor_count++] = i;
      if (i > 0) begin
        step = frac_log[i] - frac_log[i-1];
        if (step < 0) step = -step;
        if (step < 1 || step > 2) bad_step++;
      end
    end

    check(highest == FracTop, $sformatf("triangle top %0d, expected %0d", highest, FracTop));
    check(lowest >= FracFloor - 1 && lowest <= FracFloor + 1,
          $sformatf("triangle floor %0d, expected %0d +- 1", lowest, FracFloor));
    check(bad_step == 0, $sformatf("triangle step outside 1..2 LSB on %0d cycles", bad_step));

    if (top_count == 2 && floor_count == 2) begin
      check(top_index[1] - top_index[0] == Period,
            $sformatf("triangle period %0d cycles at the top, expected %0d",
                      top_index[1] - top_index[0], Period));
      check(floor_index[1] - floor_index[0] == Period,
            $sformatf("triangle period %0d cycles at the floor, expected %0d",
                      floor_index[1] - floor_index[0], Period));
      check(top_index[0] - floor_index[0] == HalfRamp || floor_index[0] - top_index[0] == HalfRamp,
            $sformatf("triangle ramp %0d cycles, expected %0d", top_index[0] - floor_index[0],
                      HalfRamp));
    end else begin
      check(1'b0, $sformatf("triangle reached the top %0d and the floor %0d times",
                            top_count, floor_count));
    end
  endtask

  // Mean ratio at a constant F
  // The MASH input is forced, so the sum is taken on what the MMD would see.
  logic [14:0] forced_frac;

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
    nfrac     = 15'(FracFloor);
    #1ps monitor_on = 1'b1;
    cycles(4);
    rst_n = 1'b1;

    expect_integer_mode(200, "spread off after reset");

    spread_en = 1'b1;
    cycles(2);
    spread_seen = 1'b1;
    run_triangle();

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
