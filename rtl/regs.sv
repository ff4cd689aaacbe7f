// Serial register port and static configuration in the sck domain.
//
// A frame is 24 bits, MSB first on the rising edge of sck while csn is low: a write bit,
// a 7-bit address and 16 data bits, with read data on miso from the falling edge after
// the address. The enable drives bias and pump directly, so the IP starts with no
// divided clock, and the reset values lock at 3.2 GHz with spread off.

module regs (
  input  logic        rst_ni,
  input  logic        sck_i,
  input  logic        csn_i,
  input  logic        mosi_i,
  output logic        miso_o,

  // configuration
  output logic        enable_o,
  output logic        spread_o,
  output logic        frac_o,
  output logic [4:0]  nint_o,
  output logic [14:0] nfrac_o,
  output logic [1:0]  depth_o,
  output logic        band_override_o,
  output logic [4:0]  band_o,
  output logic        trim_override_o,
  output logic [3:0]  trim_o,

  // status
  input  logic        lock_i,
  input  logic        no_clock_i,
  input  logic        cal_fail_i,
  input  logic        ratio_error_i,
  input  logic        status_req_i,
  input  logic [22:0] status_i,
  output logic        status_ack_o
);

  localparam logic [6:0] AddrControl  = 7'h00;
  localparam logic [6:0] AddrFraction = 7'h01;
  localparam logic [6:0] AddrBand     = 7'h02;
  localparam logic [6:0] AddrTrim     = 7'h03;
  localparam logic [6:0] AddrStatus   = 7'h04;
  localparam logic [6:0] AddrBandRead = 7'h05;
  localparam logic [6:0] AddrTrimRead = 7'h06;
  localparam logic [6:0] AddrKvco     = 7'h07;
  localparam logic [6:0] AddrInteger  = 7'h08;
  localparam logic [6:0] AddrDepth    = 7'h09;

  localparam logic [4:0] TopBand = 5'd16;

  // Frame shift register, reset between frames by csn. Bits after the 24th are ignored.
  logic [4:0]  bit_q;
  logic [22:0] shift_q;
  logic [15:0] out_q;
  logic [23:0] frame;
  logic        frame_end;
  logic [15:0] read_data;

  assign frame     = {shift_q, mosi_i};
  assign frame_end = (bit_q == 5'd23);

  always_ff @(posedge sck_i or posedge csn_i) begin
    if (csn_i) begin
      bit_q   <= '0;
      shift_q <= '0;
      out_q   <= '0;
    end else begin
      shift_q <= frame[22:0];
      if (bit_q != 5'd24) bit_q <= bit_q + 1'b1;
      if (bit_q == 5'd7) begin
        out_q <= read_data;
      end else begin
        out_q <= {out_q[14:0], 1'b0};
      end
    end
  end

  always_ff @(negedge sck_i or posedge csn_i) begin
    if (csn_i) begin
      miso_o <= 1'b0;
    end else begin
      miso_o <= out_q[15];
    end
  end

  // Status
  logic lock, no_clock, cal_fail, ratio_error, status_req;

  synchronizer #(.Width(5)) u_sync (
    .clk_i  (sck_i),
    .rst_ni,
    .d_i    ({lock_i, no_clock_i, cal_fail_i, ratio_error_i, status_req_i}),
    .q_o    ({lock, no_clock, cal_fail, ratio_error, status_req})
  );

  // Band, trim and Kvco count arrive as one word by a toggle handshake. It only moves
  // while sck runs, so a read can return the word from before its last change.
  logic [22:0] status_q;

  always_ff @(posedge sck_i or negedge rst_ni) begin
    if (!rst_ni) begin
      status_ack_o <= 1'b0;
      status_q     <= {14'd0, 4'd4, 5'd8};
    end else if (status_req != status_ack_o) begin
      status_ack_o <= status_req;
      status_q     <= status_i;
    end
  end

  // Read-back, address taken from the first eight bits
  always_comb begin
    unique case (frame[6:0])
      AddrControl:  read_data = {11'd0, trim_override_o, band_override_o, frac_o, spread_o,
                                 enable_o};
      AddrFraction: read_data = {1'b0, nfrac_o};
      AddrBand:     read_data = {11'd0, band_o};
      AddrTrim:     read_data = {12'd0, trim_o};
      AddrStatus:   read_data = {12'd0, ratio_error, cal_fail, no_clock, lock};
      AddrBandRead: read_data = {11'd0, status_q[4:0]};
      AddrTrimRead: read_data = {12'd0, status_q[8:5]};
      AddrKvco:     read_data = {2'd0, status_q[22:9]};
      AddrInteger:  read_data = {11'd0, nint_o};
      AddrDepth:    read_data = {14'd0, depth_o};
      default:      read_data = '0;
    endcase
  end

  // Configuration, written on the last bit of a write frame
  // NINT and NFRAC are stored as written. The sequencer checks their ratio when
  // calibration starts, because a check here would depend on the order of the writes.
  logic write;
  assign write = frame_end && frame[23] && !csn_i;

  always_ff @(posedge sck_i or negedge rst_ni) begin
    if (!rst_ni) begin
      enable_o        <= 1'b1;
      spread_o        <= 1'b0;
      frac_o          <= 1'b0;
      nint_o          <= 5'd16;
      nfrac_o         <= 15'd0;
      depth_o         <= 2'd0;
      band_override_o <= 1'b0;
      band_o          <= 5'd8;
      trim_override_o <= 1'b0;
      trim_o          <= 4'd4;
    end else if (write) begin
      unique case (frame[22:16])
        AddrControl: begin
          {trim_override_o, band_override_o, frac_o, spread_o, enable_o} <= frame[4:0];
        end
        AddrFraction: nfrac_o <= frame[14:0];
        AddrBand:     band_o  <= (frame[4:0] > TopBand) ? TopBand : frame[4:0];
        AddrTrim:     trim_o  <= frame[3:0];
        AddrInteger:  nint_o  <= frame[4:0];
        AddrDepth:    depth_o <= frame[1:0];
        default: ;
      endcase
    end
  end

endmodule
