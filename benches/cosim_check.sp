Spread logic through d_cosim: 125 MHz clock, spread on

vclk clk_a 0 pulse(0 1.8 2n 10p 10p 3.99n 8n)
vrst rst_a 0 pwl(0 0 54n 0 54.01n 1.8)
ven en_a 0 dc 1.8
vfrac frac_a 0 dc 0

* Clock and controls into the logic
* The bridge switches at 0.9 V and lands on a time step, so its edges can be up to one step late.
abridge [clk_a rst_a en_a frac_a] [clk rst_n spread_en frac_en] bridge_in
.model bridge_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* Pins in the order of the wrapper's vectors, MSB first
* d_cosim delays its outputs by 1 ns unless told, so we set a flop-like 20 ps.
acosim [clk rst_n spread_en frac_en] [p3 p2 p1 p0 bypass] spread_logic
.model spread_logic d_cosim simulation="ivlng" sim_args=["build/cosim/spread_cosim.vvp"]
+ delay=20p

* MMD controls back to analog
adac [p3 p2 p1 p0 bypass] [p3_a p2_a p1_a p0_a bypass_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p
rload3 p3_a 0 100k
rload2 p2_a 0 100k
rload1 p1_a 0 100k
rload0 p0_a 0 100k
rloadb bypass_a 0 100k

.control
set num_threads=1

* Find the built model
* ivlng opens sim_args relative to the working folder, so we move to the first folder
* (here, then each sourcepath entry) that holds the build, before the run starts.
set cosim_file = "build/cosim/spread_cosim.vvp"
set cosim_found = 0
set silent_fileio
fopen fh "$cosim_file"
if $fh >= 0
  fclose $fh
  set cosim_found = 1
else
  let index = 1
  repeat $#sourcepath
    set folder = "$sourcepath[$&index]"
    let index = index + 1
    fopen fh "$folder/$cosim_file"
    if $fh >= 0
      fclose $fh
      cd "$folder"
      set cosim_found = 1
      break
    end
  end
end
unset silent_fileio
if $cosim_found = 0
  echo "Error: $cosim_file not found (run model/cosim/build.sh first)"
  quit 1
end

tran 50p 2u 0 50p

* Decode the MMD ratio
let b3 = v(p3_a) gt 0.9
let b2 = v(p2_a) gt 0.9
let b1 = v(p1_a) gt 0.9
let b0 = v(p0_a) gt 0.9
let bb = v(bypass_a) gt 0.9
let code = 16 * b3 + 8 * b2 + 4 * b1 + 2 * b0 + bb
let ratio = bb * (8 + 4 * b2 + 2 * b1 + b0) + (1 - bb) * (16 + 8 * b3 + 4 * b2 + 2 * b1 + b0)

* Count output changes
let last = length(code) - 1
let before = code[0,$&last - 1]
let after = code[1,$&last]
let moved = after ne before
let changes = mean(moved) * length(moved)

* Every change must follow a rising clock edge (2 ns + k * 8 ns) within 0.3 ns
let moved_at = time[1,$&last]
let phase = moved_at - 2n - 8n * floor((moved_at - 2n) / 8n)
let late = vecmax(phase * moved)

* Ratio in reset and in spread
let in_reset = (time gt 10n) * (time lt 50n)
let in_spread = time gt 80n
let reset_low = vecmin(ratio * in_reset + 99 * (1 - in_reset))
let reset_high = vecmax(ratio * in_reset)
let spread_low = vecmin(ratio * in_spread + 99 * (1 - in_spread))
let spread_high = vecmax(ratio * in_spread)
meas tran ratio_mean avg ratio from=80n to=2u

let late_ns = late * 1e9
let ok = (reset_low = 16) * (reset_high = 16) * (spread_low ge 12) * (spread_high le 19)
let ok = ok * (spread_low lt 16) * (spread_high gt 16) * (changes ge 10)
let ok = ok * (ratio_mean gt 15.95) * (ratio_mean lt 16) * (late lt 0.3n)

echo "ratio_changes = $&changes"
echo "ratio_low = $&spread_low"
echo "ratio_high = $&spread_high"
echo "change_delay_ns = $&late_ns"
echo "cosim_ok = $&ok"
.endc

.end
