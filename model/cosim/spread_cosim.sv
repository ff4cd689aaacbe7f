// d_cosim wrapper for the spread logic.
//
// The shim maps ports by declaration order with each vector MSB first, so a deck lists
// the pins as [clk rst_n spread_en frac_en] and [p3 p2 p1 p0 bypass]. frac_en runs the
// MASH on the fraction at the bottom of the spread (F = 30148) with spread off. We keep exactly one
// vector each way because the Verilator route (vlnggen) can reorder ports.
//
// Working with ngspice-45, Icarus 13 and Verilator 5.046. model/cosim/build.sh writes
// build/cosim/spread_cosim.vvp (and spread_cosim.so with the verilator route), and
// benches/cosim_check.sp runs the Icarus image with cosim_ok = 1. A deck uses one of
// the model lines below from the project root, because ivlng opens the image relative
// to the working folder. Note that d_cosim delays its outputs by 1 ns unless told.
//   .model spread_logic d_cosim simulation="ivlng"
//   + sim_args=["build/cosim/spread_cosim.vvp"] delay=20p
//   .model spread_logic d_cosim simulation="build/cosim/spread_cosim.so" delay=20p

`timescale 1ps / 1ps

module spread_cosim (
  input  wire [3:0] in_bits,
  output wire [4:0] out_bits
);

  spread u_spread (
    .clk_i       (in_bits[3]),
    .rst_ni      (in_bits[2]),
    .spread_en_i (in_bits[1]),
    .frac_en_i   (in_bits[0]),
    .nfrac_i     (15'd30148),
    .p_o         (out_bits[4:1]),
    .bypass_o    (out_bits[0]),
    .ratio_o     (),
    .frac_o      ()
  );

endmodule
