SSCG VCO tuning bench: coil, VCO and divider load, every band code at five control voltages

* A bench source feeds the 100 uA reference. The bias block in its place gives the same
* table within 0.1 MHz at tt, but makes the sweep four times slower.
.param code=8 vctrl_cv=85
vdd vdd 0 {vdd}
iref vdd ibias 100u
vtune vctrl 0 {vctrl_cv/100}

xcoil tp tn vdd coil
xvco tp tn vctrl band15 band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4
+ band3 band2 band1 band0 ibias vdd 0 vco

* divide-by-2 on the tank, with its CML line from the 50 uA unit diode
* Its outputs carry only their own wiring, because the buffers load ip and in, not the tank.
* It has its own supply, so idd_ma stays the VCO's.
vdiv vdd_div 0 {vdd}
iref_cml vdd_div ibias_cml 50u
xdcml ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xccml ibias_cml 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdiv tp tn ip in qp qn ibias_cml vdd_div 0 div2
* route from the tank to the divider's pins, between the cells and so in no extraction:
* about 25 um of 1 um metal4 a side
croutep tp 0 3f
crouten tn 0 3f

* start-up kick, 0.2 pC into one side
ikick tp 0 pulse(0 2m 10p 10p 10p 100p 1)

* thermometer code, band0 first
vband0 band0 0 {code > 0 ? vdd : 0}
vband1 band1 0 {code > 1 ? vdd : 0}
vband2 band2 0 {code > 2 ? vdd : 0}
vband3 band3 0 {code > 3 ? vdd : 0}
vband4 band4 0 {code > 4 ? vdd : 0}
vband5 band5 0 {code > 5 ? vdd : 0}
vband6 band6 0 {code > 6 ? vdd : 0}
vband7 band7 0 {code > 7 ? vdd : 0}
vband8 band8 0 {code > 8 ? vdd : 0}
vband9 band9 0 {code > 9 ? vdd : 0}
vband10 band10 0 {code > 10 ? vdd : 0}
vband11 band11 0 {code > 11 ? vdd : 0}
vband12 band12 0 {code > 12 ? vdd : 0}
vband13 band13 0 {code > 13 ? vdd : 0}
vband14 band14 0 {code > 14 ? vdd : 0}
vband15 band15 0 {code > 15 ? vdd : 0}

.option klu

.control
set num_threads=1
save tp tn vdd#branch vctrl ibias xvco.tail xvco.tailg xvco.gph xvco.gpl xvco.gnh xvco.gnl
save xvco.von xvco.vlo
foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save band$b xvco.xb{$b}.sp xvco.xb{$b}.sn xvco.xb{$b}.bandb
end

* result table, freq[5*code + voltage index] in GHz
* amp_band_min_v is the least swing over the points that fall inside 3.12 to 3.28 GHz, and
* idd_ma includes the 100 uA reference.
setplot new
set table = $curplot
let freq = vector(85) * 0
let amp = 0
let amp_band_min_v = 1e9
let idd_ma = 0
let dev_vgs_max_v = 0
let dev_vgd_max_v = 0
let dev_vds_max_v = 0
let idx = 0

* Each point starts from the operating point and is measured over 10 cycles from 5 ns,
* after the amplitude has settled. Counting ten cycles in place of twenty left fmin, fmax, the
* least overlap and the spread overlap at tt where the whole run of a533d19 put them
* (2.909 and 3.482 GHz, 112 %, 29.2 MHz).
* A failed measure leaves 0 in the table.
foreach c 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16
  foreach v 045 055 085 115 125
    alterparam code = $c
    alterparam vctrl_cv = $v
    reset
    tran 6p 9.2n 0 6p
    set run = $curplot
    let vd = v(tp) - v(tn)
    let t1 = 0
    let t2 = 0
    meas tran t1 when vd=0 rise=1 td=5n
    meas tran t2 when vd=0 rise=11 td=5n
    let fghz = 0
    if t2 > t1
      let fghz = 10 / (t2 - t1) / 1e9
    end
    let vmax = 0
    let vmin = 0
    let idd = 0
    meas tran vmax max v(tp) from=5n to=9.2n
    meas tran vmin min v(tp) from=5n to=9.2n
    meas tran idd avg i(vdd) from=5n to=9.2n
    let swing = (vmax - vmin) / 2

    * largest device voltages after start-up
    * pair, tail, bias diode and varactors, then each band element's switch and inverter
    let win = time ge 5n
    let tail = v(xvco.tail)
    let vgs = vecmax(abs(v(tn) - tail) * win)
    let vgd = vecmax(abs(v(tn) - v(tp)) * win)
    let vds = vgs
    let cand = vecmax(abs(v(tp) - tail) * win)
    if cand > vgs
      let vgs = cand
      let vds = cand
    end
    let cand = vecmax(abs(v(xvco.tailg)) * win)
    if cand > vgs
      let vgs = cand
    end
    let cand = vecmax(abs(v(xvco.tailg) - tail) * win)
    if cand > vgd
      let vgd = cand
    end
    let cand = vecmax(abs(tail) * win)
    if cand > vds
      let vds = cand
    end
    let cand = vecmax(abs(v(ibias)) * win)
    if cand > vgs
      let vgs = cand
    end
    foreach g gph gpl gnh gnl
      let cand = vecmax(abs(v(xvco.$g) - v(vctrl)) * win)
      if cand > vgs
        let vgs = cand
      end
      if cand > vgd
        let vgd = cand
      end
    end
    foreach b 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let gate = v(band$b)
      let ends = v(xvco.xb{$b}.sp)
      let endn = v(xvco.xb{$b}.sn)
      let inv = v(xvco.xb{$b}.bandb)
      let cand = vecmax(abs(gate - v(xvco.von)) * win)
      if cand > vgs
        let vgs = cand
      end
      let cand = vecmax(abs(gate - v(xvco.vlo)) * win)
      if cand > vgs
        let vgs = cand
      end
      let cand = vecmax(abs(gate - endn) * win)
      if cand > vgs
        let vgs = cand
      end
      let cand = vecmax(abs(gate - ends) * win)
      if cand > vgd
        let vgd = cand
      end
      let cand = vecmax(abs(ends - endn) * win)
      if cand > vds
        let vds = cand
      end
      let cand = vecmax(abs(gate - inv) * win)
      if cand > vgd
        let vgd = cand
      end
      let cand = vecmax(abs(inv - v(xvco.von)) * win)
      if cand > vds
        let vds = cand
      end
      let cand = vecmax(abs(inv - v(xvco.vlo)) * win)
      if cand > vds
        let vds = cand
      end
    end
    set gs = "$&vgs"
    set gd = "$&vgd"
    set ds = "$&vds"
    let supply = -1000 * idd
    set fs = "$&fghz"
    set ss = "$&swing"
    set is = "$&supply"
    set vl = _v$v
    echo "f_c$c$vl = $fs"
    setplot $table
    let freq[idx] = $fs
    if idx = 42
      let amp = $ss
      let idd_ma = $is
    end
    if $fs >= 3.12 and $fs <= 3.28 and $ss < amp_band_min_v
      let amp_band_min_v = $ss
    end
    if $gs > dev_vgs_max_v
      let dev_vgs_max_v = $gs
    end
    if $gd > dev_vgd_max_v
      let dev_vgd_max_v = $gd
    end
    if $ds > dev_vds_max_v
      let dev_vds_max_v = $ds
    end
    let idx = idx + 1
    destroy $run
  end
end

* band edges
let fmin_ghz = freq[80]
let fmax_ghz = freq[4]

* A point that did not oscillate fails every row.
let failed_points = 0
let k = 0
while k < 85
  if freq[k] <= 0
    let failed_points = failed_points + 1
  end
  let k = k + 1
end

* overlap of adjacent bands, over the window and over 0.55 to 1.15 V
let overlap_pct = 1e9
let spread_overlap_mhz = 1e9
let k = 0
while k < 16
  let low = 5 * k
  let high = 5 * (k + 1)
  let step = freq[low + 2] - freq[high + 2]
  let pct = -1e9
  if step > 0
    let pct = 100 * (freq[high + 4] - freq[low]) / step
  end
  let mhz = 1000 * (freq[high + 3] - freq[low + 1])
  if pct < overlap_pct
    let overlap_pct = pct
  end
  if mhz < spread_overlap_mhz
    let spread_overlap_mhz = mhz
  end
  let k = k + 1
end
let kvco_mhz_per_v = 1000 * (freq[43] - freq[41]) / 0.6
let amp_v = amp
if failed_points > 0
  let fmin_ghz = 99
  let fmax_ghz = 0
  let overlap_pct = -1e9
  let spread_overlap_mhz = -1e9
end

echo "failed_points = $&failed_points"
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "overlap_pct = $&overlap_pct"
echo "spread_overlap_mhz = $&spread_overlap_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "amp_v = $&amp_v"
echo "amp_band_min_v = $&amp_band_min_v"
echo "idd_ma = $&idd_ma"
echo "dev_vgs_max_v = $&dev_vgs_max_v"
echo "dev_vgd_max_v = $&dev_vgd_max_v"
echo "dev_vds_max_v = $&dev_vds_max_v"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
