// Behavioural VCO, divide-by-2, MMD, counter, PFD, pump and filter around sscg_ctrl.

`timescale 1ns / 1ps

module sscg_env (
  output logic        clk_ref,
  output logic        clk_div,
  output logic [13:0] count_q,

  input  logic        bias_en,
  input  logic        pump_en,
  input  logic        pre_en,
  input  logic [1:0]  pre_sel,
  input  logic        pfd_rst,
  input  logic [15:0] band,
  input  logic [3:0]  trim,
  input  logic        mmd_restart,
  input  logic [3:0]  p,
  input  logic        bypass,
  input  logic        count_gate,
  input  logic        count_clear
);

  localparam real Step        = 1.9;
  localparam real RefPeriod   = 10.0;
  localparam real DivToLogic  = 2.0;
  localparam real DivToPfd    = 2.0;
  localparam real Retime      = 0.6;
  localparam real Ripple      = 2.0;
  localparam real PresetTau   = 60.0;
  localparam real VcoStart    = 200.0;
  localparam real Icp0        = 200e-6;
  localparam real R1          = 8.2e3;
  localparam real C1          = 85e-12;
  localparam real VctrlLow    = 0.45;
  localparam real VctrlHigh   = 1.25;
  localparam real Infinity    = 1.0e30;

  // Knobs, set by the testbench
  real band_top    = 3.2005e9;   // band 8 at 0.85 V
  real band_step   = 29e6;
  real kvco        = 100e6;
  bit  vco_dead    = 1'b0;
  real stop_at     = -1.0;
  real hold_at     = -1.0;
  real hold_freq   = 3.2e9;
  real step_at     = -1.0;
  real step_ratio  = 0.0;
  real pfd_skew    = 0.0;

  // Observed state
  real phase       = 0.0;        // VCO/2 cycles
  real vctrl       = 0.85;
  real v_int       = 0.85;
  real v_prop      = 0.0;
  real f_vco       = 0.0;
  int  band_errors = 0;
  int  ratio_unknown = 0;

  // Reference clock, rising at 5 ns + k x 10 ns
  initial begin
    clk_ref = 1'b0;
    forever begin
      #(RefPeriod / 2) clk_ref = 1'b1;
      #(RefPeriod / 2) clk_ref = 1'b0;
    end
  end

  initial begin
    clk_div = 1'b0;
    count_q = '0;
  end

  // Logic events, recorded with their times
  localparam int Depth = 64;
  real event_time [Depth];
  int  event_kind [Depth];
  int  event_value [Depth];
  int  event_head = 0;
  int  event_tail = 0;

  localparam int KindGate    = 0;
  localparam int KindClear   = 1;
  localparam int KindRestart = 2;
  localparam int KindPfdRst  = 3;
  localparam int KindBias    = 4;

  task automatic record(input int kind, input int value, input real delay);
    event_time[event_tail % Depth]  = $realtime + delay;
    event_kind[event_tail % Depth]  = kind;
    event_value[event_tail % Depth] = value;
    event_tail++;
  endtask

  always @(count_gate)  record(KindGate, count_gate === 1'b1, Retime);
  always @(count_clear) record(KindClear, count_clear === 1'b1, 0.0);
  always @(mmd_restart) record(KindRestart, mmd_restart === 1'b1, 0.0);
  always @(pfd_rst)     record(KindPfdRst, pfd_rst !== 1'b0, 0.0);
  always @(bias_en)     record(KindBias, bias_en === 1'b1, 0.0);

  // Models
  function automatic int band_code(input logic [15:0] value);
    int code;
    code = 0;
    for (int i = 0; i < 16; i++) if (value[i] === 1'b1) code++;
    return code;
  endfunction

  function automatic int mmd_ratio(input logic [3:0] p_value, input logic bypass_value);
    if (bypass_value) return 8 + int'(p_value[2:0]);
    return 16 + int'(p_value);
  endfunction

  function automatic real preset_voltage(input logic [1:0] select);
    case (select)
      2'b00:   return 0.55;
      2'b10:   return 1.15;
      default: return 0.85;
    endcase
  endfunction

  real now;
  real bias_on_at = Infinity;
  bit  bias_on = 1'b0;
  bit  mmd_held = 1'b0;
  bit  mmd_started = 1'b0;
  real next_edge = 0.0;          // phase of the next divided edge
  real next_ref = RefPeriod / 2;
  real prop_end = Infinity;
  bit  pfd_reset = 1'b1;
  real pfd_free_at = 0.0;
  int  pfd_state = 0;            // 0 idle, 1 up, -1 down
  real pfd_since = 0.0;
  real pfd_div_time [4];
  int  pfd_div_count = 0;
  bit  counting = 1'b0;
  real count_start = 0.0;
  int  counter_value = 0;
  bit  counter_cleared = 1'b0;

  function automatic bit vco_running(input real at);
    if (vco_dead || !bias_on || at < bias_on_at + VcoStart) return 1'b0;
    if (stop_at >= 0.0 && at >= stop_at) return 1'b0;
    return 1'b1;
  endfunction

  function automatic real vco_frequency(input real at);
    real f;
    real v;
    if (!vco_running(at)) return 0.0;
    if (hold_at >= 0.0 && at >= hold_at) return hold_freq;
    v = vctrl;
    f = band_top - (band_code(band) - 8) * band_step + kvco * (v - 0.85);
    if (step_at >= 0.0 && at >= step_at) f = f * (1.0 + step_ratio);
    return f;
  endfunction

  // cycles of VCO/2 per ns
  function automatic real rate(input real at);
    return vco_frequency(at) * 0.5e-9;
  endfunction

  task automatic apply_charge(input real charge);
    if (pump_en !== 1'b1) return;
    v_int = v_int + charge / C1;
    if (v_int < VctrlLow) v_int = VctrlLow;
    if (v_int > VctrlHigh) v_int = VctrlHigh;
    v_prop   = R1 * charge / (RefPeriod * 1e-9);
    prop_end = now + RefPeriod;
    vctrl    = v_int + v_prop;
  endtask

  task automatic pfd_ref_edge();
    if (pfd_reset || now < pfd_free_at) return;
    if (pfd_state == -1) begin
      apply_charge(-(Icp0 * (1.0 + int'(trim) / 15.0)) * (now - pfd_since) * 1e-9);
      pfd_state = 0;
    end else if (pfd_state == 0) begin
      pfd_state = 1;
      pfd_since = now;
    end
  endtask

  task automatic pfd_div_edge();
    if (pfd_reset) return;
    if (pfd_state == 1) begin
      apply_charge((Icp0 * (1.0 + int'(trim) / 15.0)) * (now - pfd_since) * 1e-9);
      pfd_state = 0;
    end else if (pfd_state == 0) begin
      pfd_state = -1;
      pfd_since = now;
    end
  endtask

  task automatic divided_edge();
    int ratio;
    if (^{p, bypass} === 1'bx) begin
      ratio_unknown++;
      ratio = 16;
    end else begin
      ratio = mmd_ratio(p, bypass);
    end
    next_edge = next_edge + ratio;
    clk_div <= #(DivToLogic + now - $realtime) 1'b1;
    clk_div <= #(DivToLogic + now - $realtime + 0.5 * ratio / rate(now)) 1'b0;
    if (pfd_div_count < 4) pfd_div_time[pfd_div_count++] = now + DivToPfd + pfd_skew;
  endtask

  task automatic logic_event(input int kind, input int value);
    case (kind)
      KindGate: begin
        if (value) begin
          counting    = 1'b1;
          count_start = phase;
          if (!counter_cleared) count_start = count_start - counter_value;
          counter_cleared = 1'b0;
          count_q <= 'x;
        end else if (counting) begin
          counting      = 1'b0;
          counter_value = ($floor(phase) - $floor(count_start));
          count_q <= #(Ripple + now - $realtime) 14'(counter_value);
        end
      end
      KindClear: begin
        if (value) begin
          counter_cleared = 1'b1;
          counter_value   = 0;
          if (!counting) count_q <= '0;
        end
      end
      KindRestart: begin
        if (value) begin
          mmd_held = 1'b1;
        end else begin
          mmd_held = 1'b0;
          // The chain starts on release and completes its first cycle one ratio later.
          next_edge = phase + mmd_ratio(p, bypass);
        end
      end
      KindPfdRst: begin
        pfd_reset = value;
        pfd_state = 0;
        pfd_div_count = 0;
        // The reference edge that releases the reset is not paired.
        if (!value) pfd_free_at = now + 0.1;
      end
      KindBias: begin
        bias_on = value;
        if (value) bias_on_at = now;
      end
      default: ;
    endcase
  endtask

  // Phase at the present time, between steps
  function automatic real phase_now();
    return phase + rate(now) * ($realtime - now);
  endfunction

  // Event loop
  // The VCO/2 phase (in cycles, so also the counter's count) is worked out one step
  // behind time, with every event inside a step placed at its exact time. This works
  // because the logic sees the divided clock DivToLogic after the MMD's edge, longer
  // than a step, so its edges can still be scheduled ahead. The PFD sees the same edge
  // DivToPfd + pfd_skew after it, which moves the window against the logic's clock.
  initial begin
    real step_end;
    real when;
    real r;
    int  kind;

    now = 0.0;
    forever begin
      #(Step);
      step_end = $realtime;
      forever begin
        // earliest pending event before the end of the step
        when = step_end;
        kind = -1;
        r = rate(now);
        if (r > 0.0 && !mmd_held) begin
          if (!mmd_started) begin
            mmd_started = 1'b1;
            next_edge   = phase + 16;
          end
          if (now + (next_edge - phase) / r < when) begin
            when = now + (next_edge - phase) / r;
            kind = 10;
          end
        end
        if (next_ref < when) begin
          when = next_ref;
          kind = 11;
        end
        if (pfd_div_count > 0 && pfd_div_time[0] < when) begin
          when = pfd_div_time[0];
          kind = 12;
        end
        if (prop_end < when) begin
          when = prop_end;
          kind = 13;
        end
        if (event_head != event_tail && event_time[event_head % Depth] <= when) begin
          when = event_time[event_head % Depth];
          if (when < now) when = now;
          kind = 14;
        end

        // advance the phase and the preset to that time
        phase = phase + r * (when - now);
        if (pre_en === 1'b1) begin
          v_int  = v_int + (preset_voltage(pre_sel) - v_int) * (1.0 - $exp(-(when - now) / PresetTau));
          v_prop = 0.0;
          vctrl  = v_int;
        end
        now = when;
        if (kind < 0) break;

        case (kind)
          10: begin
            phase = next_edge;
            divided_edge();
          end
          11: begin
            next_ref = next_ref + RefPeriod;
            pfd_ref_edge();
          end
          12: begin
            for (int i = 0; i < 3; i++) pfd_div_time[i] = pfd_div_time[i + 1];
            pfd_div_count--;
            pfd_div_edge();
          end
          13: begin
            prop_end = Infinity;
            v_prop   = 0.0;
            vctrl    = v_int;
          end
          default: begin
            logic_event(event_kind[event_head % Depth], event_value[event_head % Depth]);
            event_head++;
          end
        endcase
      end
      f_vco = vco_frequency(now);
      if (band !== ((17'd1 << band_code(band)) - 1)) band_errors++;
    end
  end

endmodule
