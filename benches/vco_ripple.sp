VCO ripple on vctrl: bias, VCO, coil and filter at band code 8, vcp held near 0.9 V

vdd vdd 0 {vdd}

* bias enabled, preset buffer running but the preset switches open, as in lock
xbias vdd ibias_vco ibias_cml ibias_cp vpre 0 vdd vdd 0 bias
xcml_load ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpre_en pre_en 0 0

* vcp held at 0.9 V
* C2 is already a few ohms at 6.4 GHz, so the source changes the ripple on vctrl very little.
vhold vcp 0 0.9
xfilter vcp vzero vctrl vpre pre_en vdd 0 lf

xcoil tp tn vdd coil
xvco tp tn vctrl 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd ibias_vco vdd 0 vco

* divide-by-2 on the tank, on the bias block's CML line
vdiv vdd_div 0 {vdd}
xdiv tp tn ip in qp qn ibias_cml vdd_div 0 div2
* route from the tank to the divider's pins, between the cells and so in no extraction:
* about 25 um of 1 um metal4 a side
croutep tp 0 3f
crouten tn 0 3f

* start-up kick, 0.2 pC into one side
ikick tp 0 pulse(0 2m 10p 10p 10p 100p 1)

.control
set num_threads=1
save tp tn vctrl vcp
tran 3p 20n 0 3p

* VCO frequency over 28 cycles from 10 ns
let vd = v(tp) - v(tn)
meas tran t1 when vd=0 rise=1 td=10n
meas tran t2 when vd=0 rise=29 td=10n
let fvco = 28 / (t2 - t1)

* vctrl harmonics by a DFT over the same cycles
set start = "$&t1"
set stop = "$&t2"
set rate = "$&fvco"
linearize vctrl
let t = time
let fvco = $rate
let inside = (t ge $start) * (t le $stop)
let span = mean(inside)
let dc = mean(vctrl * inside) / span
let w2 = 2 * pi * 2 * fvco * t
let w4 = 2 * pi * 4 * fvco * t
let ac = (vctrl - dc) * inside
let re2 = 2 * mean(ac * cos(w2)) / span
let im2 = 2 * mean(ac * sin(w2)) / span
let re4 = 2 * mean(ac * cos(w4)) / span
let im4 = 2 * mean(ac * sin(w4)) / span
let ripple_2f_mv = 1000 * sqrt(re2 * re2 + im2 * im2)
let ripple_4f_mv = 1000 * sqrt(re4 * re4 + im4 * im4)
let fvco_ghz = fvco / 1e9
echo "fvco_ghz = $&fvco_ghz"
echo "vctrl_v = $&dc"
echo "ripple_2f_mv = $&ripple_2f_mv"
echo "ripple_4f_mv = $&ripple_4f_mv"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
