# Timing constraints of sscg_ctrl, in ns and pF

# Clocks
# clk_div is timed at the highest ratio on the fastest band (137 MHz). The host writes the
# register port once and then polls it, so sck is timed at 20 MHz, the SPI rate of common
# microcontrollers and twice what the logic bench drives.
create_clock -name clk_div -period 7.0 [get_ports clk_div_i]
create_clock -name clk_ref -period 10.0 [get_ports clk_ref_i]
create_clock -name sck -period 50.0 [get_ports sck_i]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Drivers and loads
# Every input is driven by a small buffer, and every output drives a route across the macro
# to an analog block or the IP's own pins.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Register port
# The host changes csn and mosi within 10 ns after a falling edge of sck and samples miso on
# the rising edge, which is SPI mode 0. csn is also the frame's asynchronous clear.
set_input_delay -clock sck -clock_fall -max 10.0 [get_ports {csn_i mosi_i}]
set_input_delay -clock sck -clock_fall -min 0.0 [get_ports {csn_i mosi_i}]
set_output_delay -clock sck -max 10.0 [get_ports miso_o]
set_output_delay -clock sck -min 0.0 [get_ports miso_o]

# Reset
# rst_ni reaches the reference and register flops without a synchronizer, so the host
# releases it from a register on the reference clock.
set_input_delay -clock clk_ref -max 3.0 [get_ports rst_ni]
set_input_delay -clock clk_ref -min 0.5 [get_ports rst_ni]

# Counter
# The count stops on the reference edge that closes the window and holds still for three
# reference cycles before the window is acknowledged, so it is read on clk_div as a crossing.
set_input_delay -clock clk_ref 0.0 [get_ports {count_q_i[*]}]

# Outputs to the analog blocks and the status pins, valid within half a period
set div_outputs [get_ports {band_o[*] trim_o[*] p_o[*] bypass_o pre_sel_o[*] lock_o cal_fail_o}]
set ref_outputs [get_ports {pfd_rst_o mmd_restart_o pre_en_o count_gate_o count_clear_o no_clock_o}]
set_output_delay -clock clk_div -max 3.5 $div_outputs
set_output_delay -clock clk_div -min 0.0 $div_outputs
set_output_delay -clock clk_ref -max 5.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

set sck_outputs [get_ports {bias_en_o pump_en_o}]
set_output_delay -clock sck -max 25.0 $sck_outputs
set_output_delay -clock sck -min 0.0 $sck_outputs

# Crossings
# Every path between two clocks ends on the first flop of a two-flop synchronizer, on the
# reset synchronizer of clk_div, or on handshake data (the status word, the window length)
# that is taken a synchronized request later. Each is held to the shorter of the two periods,
# which keeps a bus's skew under one cycle of its synchronizer, and has no hold check.
foreach {launch capture bound} {
  clk_div clk_ref 7.0
  clk_div sck 7.0
  clk_ref clk_div 7.0
  clk_ref sck 10.0
  sck clk_div 7.0
  sck clk_ref 10.0
} {
  set_max_delay -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture] $bound
  set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
}
