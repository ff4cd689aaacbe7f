// Reference-clock domain: counter window, loop closing, watchdog and slip check.
//
// The reference is always present, so this keeps working when the VCO or the divider
// is dead. Windows are requested by a level handshake from the clk_div side and last
// exactly win_len_i reference cycles. The loop is closed by holding the MMD in restart
// for four cycles and releasing restart and the PFD reset on one reference edge.

module ref_domain (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       enable_i,
  input  logic       div_toggle_i,
  input  logic       div_quarter_i,
  input  logic       lock_i,

  // counter window
  input  logic       win_req_i,
  input  logic [8:0] win_len_i,
  output logic       win_ack_o,
  output logic       gate_o,
  output logic       clear_o,

  // loop closing and preset
  input  logic       close_req_i,
  input  logic       preset_req_i,
  output logic       closed_o,
  output logic       pfd_rst_o,
  output logic       mmd_restart_o,
  output logic       pre_en_o,

  output logic       no_clock_o,
  output logic       slip_o
);

  localparam int unsigned WatchCycles   = 32;
  localparam int unsigned RestartCycles = 4;
  localparam int unsigned StopCycles    = 3;

  logic enable;
  logic win_req;
  logic close_req;
  logic preset_req;
  logic toggle;

  synchronizer #(.Width(4), .ResetValue(4'b1001)) u_sync (
    .clk_i,
    .rst_ni,
    .d_i ({enable_i, win_req_i, close_req_i, preset_req_i}),
    .q_o ({enable, win_req, close_req, preset_req})
  );

  synchronizer u_sync_toggle (
    .clk_i,
    .rst_ni,
    .d_i (div_toggle_i),
    .q_o (toggle)
  );

  // Watchdog
  // After 32 reference cycles with no toggle of clk_div/2 we raise no_clock, then pulse
  // restart every 32 cycles until the divider runs again.
  logic       toggle_q;
  logic       toggled;
  logic [5:0] idle_q;
  logic       no_clock_q;

  assign toggled = toggle ^ toggle_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q   <= 1'b0;
      idle_q     <= '0;
      no_clock_q <= 1'b0;
    end else begin
      toggle_q <= toggle;
      if (!enable) begin
        idle_q     <= '0;
        no_clock_q <= 1'b0;
      end else if (toggled) begin
        idle_q     <= '0;
        no_clock_q <= 1'b0;
      end else if (idle_q == 6'(WatchCycles - 1)) begin
        idle_q     <= '0;
        no_clock_q <= 1'b1;
      end else begin
        idle_q <= idle_q + 1'b1;
      end
    end
  end

  assign no_clock_o = no_clock_q;

  // Slip check
  // A running balance of reference cycles against divided cycles, never cleared in lock.
  // Divided cycles are seen as clk_div/4, whose levels last two divided cycles or more,
  // so none is missed at 100 MHz. Taken at each clk_div/4 edge the balance moves by one
  // at most in lock, so a move of three means two or three whole cycles have slipped.
  logic       quarter, quarter_q, locked;
  logic       quarter_edge;
  logic [7:0] balance_q, balance_d;
  logic [7:0] anchor_q;
  logic [7:0] moved;
  logic       anchored_q;

  synchronizer #(.Width(2)) u_sync_slip (
    .clk_i,
    .rst_ni,
    .d_i ({div_quarter_i, lock_i}),
    .q_o ({quarter, locked})
  );

  assign quarter_edge = quarter ^ quarter_q;
  assign balance_d    = balance_q + 1'b1 - (quarter_edge ? 8'd2 : 8'd0);
  assign moved        = balance_d - anchor_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      quarter_q  <= 1'b0;
      balance_q  <= '0;
      anchor_q   <= '0;
      anchored_q <= 1'b0;
      slip_o     <= 1'b0;
    end else begin
      quarter_q <= quarter;
      balance_q <= balance_d;
      if (!locked) begin
        anchored_q <= 1'b0;
        slip_o     <= 1'b0;
      end else if (quarter_edge) begin
        if (!anchored_q) begin
          anchor_q   <= balance_d;
          anchored_q <= 1'b1;
        end else if ($signed(moved) > 8'sd2 || $signed(moved) < -8'sd2) begin
          slip_o <= 1'b1;
        end
      end
    end
  end

  // Counter window
  typedef enum logic [2:0] {
    WinIdle,
    WinClear,
    WinGate,
    WinStop,
    WinDone
  } win_state_e;

  win_state_e win_state_q, win_state_d;
  logic [8:0] win_count_q, win_count_d;
  logic       gate_d, clear_d, ack_d;

  always_comb begin
    win_state_d = win_state_q;
    win_count_d = win_count_q;
    gate_d      = 1'b0;
    clear_d     = 1'b0;
    ack_d       = 1'b0;

    unique case (win_state_q)
      WinIdle: begin
        if (win_req) begin
          win_state_d = WinClear;
          clear_d     = 1'b1;
        end
      end
      WinClear: begin
        win_state_d = WinGate;
        win_count_d = win_len_i - 1'b1;
        gate_d      = 1'b1;
      end
      WinGate: begin
        if (win_count_q == '0) begin
          win_state_d = WinStop;
          win_count_d = 9'(StopCycles - 1);
        end else begin
          win_count_d = win_count_q - 1'b1;
          gate_d      = 1'b1;
        end
      end
      WinStop: begin
        if (win_count_q == '0) begin
          win_state_d = WinDone;
          ack_d       = 1'b1;
        end else begin
          win_count_d = win_count_q - 1'b1;
        end
      end
      WinDone: begin
        ack_d = 1'b1;
        if (!win_req) begin
          win_state_d = WinIdle;
          ack_d       = 1'b0;
        end
      end
      default: win_state_d = WinIdle;
    endcase

    // A dropped request aborts the window, as when the clk_div side is reset.
    if (!win_req && win_state_q != WinDone) begin
      win_state_d = WinIdle;
      gate_d      = 1'b0;
      clear_d     = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      win_state_q <= WinIdle;
      win_count_q <= '0;
      gate_o      <= 1'b0;
      clear_o     <= 1'b0;
      win_ack_o   <= 1'b0;
    end else begin
      win_state_q <= win_state_d;
      win_count_q <= win_count_d;
      gate_o      <= gate_d;
      clear_o     <= clear_d;
      win_ack_o   <= ack_d;
    end
  end

  // Loop closing
  typedef enum logic [1:0] {
    LoopOpen,
    LoopHold,
    LoopClosed
  } loop_state_e;

  loop_state_e loop_state_q, loop_state_d;
  logic [2:0]  hold_q, hold_d;
  logic        pfd_rst_d, restart_d, pre_en_d;

  always_comb begin
    loop_state_d = loop_state_q;
    hold_d       = hold_q;

    unique case (loop_state_q)
      LoopOpen: begin
        if (close_req) begin
          loop_state_d = LoopHold;
          hold_d       = 3'(RestartCycles - 1);
        end
      end
      LoopHold: begin
        if (hold_q == '0) begin
          loop_state_d = LoopClosed;
        end else begin
          hold_d = hold_q - 1'b1;
        end
      end
      LoopClosed: ;
      default: loop_state_d = LoopOpen;
    endcase

    if (!close_req || no_clock_q) begin
      loop_state_d = LoopOpen;
    end

    // Restart and the PFD reset are released together on one reference edge.
    pfd_rst_d = (loop_state_d != LoopClosed);
    restart_d = (loop_state_d == LoopHold);
    pre_en_d  = (loop_state_d == LoopOpen) && preset_req;

    // While the divider is silent we preset vctrl to mid-window and pulse restart.
    if (no_clock_q || (enable && !toggled && idle_q == 6'(WatchCycles - 1))) begin
      pre_en_d  = 1'b1;
      restart_d = (idle_q < 6'(RestartCycles)) || (idle_q == 6'(WatchCycles - 1));
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      loop_state_q  <= LoopOpen;
      hold_q        <= '0;
      pfd_rst_o     <= 1'b1;
      mmd_restart_o <= 1'b0;
      pre_en_o      <= 1'b1;
    end else begin
      loop_state_q  <= loop_state_d;
      hold_q        <= hold_d;
      pfd_rst_o     <= pfd_rst_d;
      mmd_restart_o <= restart_d;
      pre_en_o      <= pre_en_d;
    end
  end

  assign closed_o = !pfd_rst_o;

endmodule
