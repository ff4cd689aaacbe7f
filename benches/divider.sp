Divider testbench: tank, CML divide-by-2 and the four quadrature buffers at 3.2 and 3.184 GHz

.param code=8 tune=0.85 tap=1

* supplies, one a block for the power figures
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* bias, enabled, preset tap 0, 1 or 2 for 0.55, 0.85 or 1.15 V
xbias vdd ibias_vco ibias_cml ibias_cp vpre select1 select0 vdd 0 bias
* The preset ladder's foot sits within a millivolt of ground behind its on switch. Without this
* the operating points at ff_cold failed gmin and source stepping in some samples and ended in
* ngspice's transient fallback, ten times a run at 9 s each. With it the phase errors at ff_cold
* moved by at most 0.0016 deg (doc/failures.rst, Operating points).
.nodeset v(xbias.lad0)=0
vselect1 select1 0 {tap == 2 ? vdd : 0}
vselect0 select0 0 {tap == 1 ? vdd : 0}
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpre vpre 0 1p

* tank
xcoil tp tn vdd_osc coil
xvco tp tn vctrl band15 band14 band13 band12 band11 band10 band9 band8 band7 band6 band5 band4
+ band3 band2 band1 band0 ibias_vco vdd_osc 0 vco
vtune vctrl 0 {tune}

* thermometer band code, band0 first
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

* band switch ends at their bias, 0.05 of vdd closed and 0.65 open
* Without these the operating point at ff_cold ends in ngspice's transient fallback.
.nodeset v(xvco.xb0.sp)={code > 0 ? 0.05*vdd : 0.65*vdd} v(xvco.xb0.sn)={code > 0 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb1.sp)={code > 1 ? 0.05*vdd : 0.65*vdd} v(xvco.xb1.sn)={code > 1 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb2.sp)={code > 2 ? 0.05*vdd : 0.65*vdd} v(xvco.xb2.sn)={code > 2 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb3.sp)={code > 3 ? 0.05*vdd : 0.65*vdd} v(xvco.xb3.sn)={code > 3 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb4.sp)={code > 4 ? 0.05*vdd : 0.65*vdd} v(xvco.xb4.sn)={code > 4 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb5.sp)={code > 5 ? 0.05*vdd : 0.65*vdd} v(xvco.xb5.sn)={code > 5 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb6.sp)={code > 6 ? 0.05*vdd : 0.65*vdd} v(xvco.xb6.sn)={code > 6 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb7.sp)={code > 7 ? 0.05*vdd : 0.65*vdd} v(xvco.xb7.sn)={code > 7 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb8.sp)={code > 8 ? 0.05*vdd : 0.65*vdd} v(xvco.xb8.sn)={code > 8 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb9.sp)={code > 9 ? 0.05*vdd : 0.65*vdd} v(xvco.xb9.sn)={code > 9 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb10.sp)={code > 10 ? 0.05*vdd : 0.65*vdd} v(xvco.xb10.sn)={code > 10 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb11.sp)={code > 11 ? 0.05*vdd : 0.65*vdd} v(xvco.xb11.sn)={code > 11 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb12.sp)={code > 12 ? 0.05*vdd : 0.65*vdd} v(xvco.xb12.sn)={code > 12 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb13.sp)={code > 13 ? 0.05*vdd : 0.65*vdd} v(xvco.xb13.sn)={code > 13 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb14.sp)={code > 14 ? 0.05*vdd : 0.65*vdd} v(xvco.xb14.sn)={code > 14 ? 0.05*vdd : 0.65*vdd}
.nodeset v(xvco.xb15.sp)={code > 15 ? 0.05*vdd : 0.65*vdd} v(xvco.xb15.sn)={code > 15 ? 0.05*vdd : 0.65*vdd}

* start-up kicks
* The operating point is balanced. 1 pC across the tank starts it near its running swing,
* and a short pull on ip picks the divider's state.
ikick_tank tn tp pulse(0 20m 0 10p 10p 40p 1)
ikick_divider ip 0 pulse(0 200u 0 20p 20p 100p 1)

xdiv tp tn ip in qp qn ibias_cml vdd_div 0 div2
* route from the tank to the divider's pins, between the cells and so in no extraction:
* about 25 um of 1 um metal4 a side
croutep tp 0 3f
crouten tn 0 3f

* phase buffers into the serializer
xck0 ip in ck0 mmd_clock ibias_cml vdd_buf 0 qbuf
xck90 qp qn ck90 tap90 ibias_cml vdd_buf 0 qbuf
xck180 in ip ck180 tap180 ibias_cml vdd_buf 0 qbuf
xck270 qn qp ck270 tap270 ibias_cml vdd_buf 0 qbuf
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f
* MMD clock input: the first 2/3 cell's clock gates and their route
cmmd mmd_clock 0 17f

* KLU, for speed
.option klu

.control
set num_threads=1
* keep each run's initial solution out of the log
option noinit

* Band search and check, as the sequencer runs them
* The search aims at the middle of the full-depth spread, 2043 counts of the 1.6 GHz
* clock in 128 reference cycles, and keeps the largest code whose count reaches it
* with vctrl at the 0.85 V preset tap, so the tank must reach 3.1921875 GHz. The
* check counts 256 cycles at the 0.55 and 1.15 V taps and moves one band, once, if
* the count at 0.55 V is above 4073 (tank above 3.18203 GHz) or the count at 1.15 V
* below 4098 (3.20156 GHz). We compare unrounded counts.
set search_hz = 3.1921875e9
set fast_hz = 3.18203125e9
set slow_hz = 3.2015625e9

* Each probe starts the tank from its operating point, where the nodesets put the band
* switches' ends, and times two periods from 1.2 ns, with 7 % of slack in the stop time.
* The ends of a switch that has just turned follow through 78 kohm: four elements closed in a
* running tank read 4 % fast 0.6 ns later, and one opened reads 0.09 % slow 1.8 ns later.
* The check's 1.15 V probe starts afresh too rather than going on from the 0.55 V probe,
* because the varactor gates would still be following the step of vctrl through their feeds.
set probes = 0

* bias and coupling nodes written beside the phases, for the settling figures
set settle = ( v(ibias_cml) v(ibias_vco) v(xbias.pg) v(xbias.ng) v(xdiv.ck) v(xdiv.ckn) )
set settle = ( $settle v(xvco.tail) v(xvco.tailg) v(xvco.vhi) v(xvco.vlo) v(xvco.von) )
set settle = ( $settle v(xvco.gph) v(xvco.gpl) v(xvco.gnh) v(xvco.gnl) )
foreach element 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  set settle = ( $settle v(xvco.xb{$element}.sp) v(xvco.xb{$element}.sn) )
end

* preset taps at this supply
* The taps change their select sources with alter rather than reload the deck (reset), which
* costs about 1.8 s of CPU a time; the nodesets hold for every tap, because they follow the
* band code alone. The deck starts at tap 1, so the supply is read there first. A probe or
* the phase run at the code the deck was last loaded at only sets vtune; one at another code
* reloads the deck for that code's nodesets: with the nodesets of code 8, the operating points
* at ff_cold and 1.89 V ended in ngspice's transient fallback and cost more.
op
let level = v(vpre)
set preset1 = "$&level"
let level = v(vdd)
set supply = "$&level"
destroy $curplot
alter vselect0 dc = 0
op
let level = v(vpre)
set preset0 = "$&level"
destroy $curplot
alter vselect1 dc = $supply
op
let level = v(vpre)
set preset2 = "$&level"
destroy $curplot
alter vselect1 dc = 0
alter vselect0 dc = $supply

* band search over codes 0 to 16, upper middle first, then the check at the outer taps
set low = 0
set high = 16
set code = 8
set tune = $preset1
set stage = 0
set label = search
set moved = 0
set f_slow = 3.2e9
* the band code the deck was last loaded at
set loaded = 8
save v(tp) v(tn)
while 1
  if $probes gt 0
    destroy $curplot
  end
  if $code = $loaded
    alter vtune dc = $tune
  else
    alterparam code = $code
    alterparam tune = $tune
    reset
    save v(tp) v(tn)
    set loaded = $code
  end
  set from = 1.2e-9
  let stop_at = $from + 3 / (0.93 * $f_slow)
  set stop_at = "$&stop_at"
  delete all
  stop when time = $stop_at
  tran 3p 20n 0 3p
  let reached = time[length(time) - 1] ge $stop_at * (1 - 1e-9)
  if not reached
    echo "Error: the search transient stopped short of $stop_at s"
    quit 1
  end
  let vd = v(tp) - v(tn)
  let t_first = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=$from
  meas tran t_last when vd=0 rise=3 td=$from
  let ran = (t_first gt $from) and (t_last gt t_first)
  if not ran
    echo "Error: no two tank periods in the search probe after $from s"
    quit 1
  end
  let f_probe = 2 / (t_last - t_first)
  set f_probe = "$&f_probe"
  set f_slow = $f_probe
  let count = $probes + 1
  set probes = "$&count"
  echo "$label: code $code at $tune V, $f_probe Hz"

  if $stage = 0
    if $f_probe ge $search_hz
      set low = $code
    else
      let below = $code - 1
      set high = "$&below"
    end
    if $low lt $high
      let middle = floor(($low + $high + 1) / 2)
      set code = "$&middle"
    else
      set code = $low
      echo "band_search_code = $code"
      set stage = 1
      set label = check
      set tune = $preset0
    end
  else
    if $tune = $preset0
      set f_low = $f_probe
      set tune = $preset2
    else
      set f_high = $f_probe
      let too_fast = $f_low gt $fast_hz
      let too_slow = $f_high lt $slow_hz
      let move = (too_fast ne too_slow) and ($moved = 0) and not (too_fast and $code = 16) and not (too_slow and $code = 0)
      if move
        let next = $code + too_fast - too_slow
        set code = "$&next"
        set moved = 1
        set tune = $preset0
      else
        break
      end
    end
  end
end
echo "band_code = $code"
destroy $curplot

* control voltage for each point, in the transient that reads the phases
* It starts from its operating point at the band code, so that the switch ends and the
* varactor gates start settled, at the control voltage that the taps' probes put on 3.2 GHz.
* A tune probe times four periods from 0.3 ns after its step and aims within 100 ppm. Steps
* use the slope between the taps, renewed from two probes at least 20 mV apart: the varactor
* gates follow a step through their feeds for about 15 ns, which spoils the slope of closer
* pairs. The phases are read over the two 1.6 GHz cycles after the probe that lands, so the
* landing probe also holds the window before them. They need about 5 ns from the start and
* 1.3 ns after the step to 3.184 GHz, so a probe lands from 4.2 ns and from 1.2 ns after that
* step at the earliest.
let slope = ($f_high - $f_low) / ($preset2 - $preset0)
set chord = "$&slope"
set slope = "$&slope"
let step = $preset0 + (3.2e9 - $f_low) / $slope
let step = min(max(step, 0.2), 1.6)
set tune = "$&step"
set v_b = $tune
if $code = $loaded
  alter vtune dc = $tune
else
  alterparam code = $code
  alterparam tune = $tune
  reset
end
save v(tp) v(tn) v(ck0) v(ck90) v(ck180) v(ck270) v(vdd) v(vctrl) vdiv#branch vbuf#branch $settle
set tune_probes = 0
set running = 0
foreach point 3200 3184
  let target = $point * 1e6
  set target = "$&target"
  set landed = 0
  set earliest = 0
  if $point = 3200
    set earliest = 4.2e-9
  else
    let after = time[length(time) - 1] + 1.2e-9
    set earliest = "$&after"
    let step = $v_b + ($target - $f_b) / $slope
    let step = min(max(step, 0.2), 1.6)
    set tune = "$&step"
  end
  repeat 8
    if $running = 0
      let start = 1.5e-9 - 0.3e-9
    else
      let start = time[length(time) - 1]
      alter vtune dc = $tune
    end
    let stop_at = start + 0.3e-9 + 5 / (0.97 * $target)
    set stop_at = "$&stop_at"
    delete all
    stop when time = $stop_at
    if $running = 0
      tran 3p 60n 0 3p
      set running = 1
    else
      resume
    end
    let reached = time[length(time) - 1] ge $stop_at * (1 - 1e-9)
    if not reached
      echo "Error: the phase transient stopped short of $stop_at s"
      quit 1
    end
    let from = start + 0.3e-9
    set from = "$&from"
    let vd = v(tp) - v(tn)
    let t_first = 0
    let t_last = 0
    meas tran t_first when vd=0 rise=1 td=$from
    meas tran t_last when vd=0 rise=5 td=$from
    let ran = (t_first gt $from) and (t_last gt t_first)
    if not ran
      echo "Error: no four tank periods in the tune probe after $from s"
      quit 1
    end
    let f_probe = 4 / (t_last - t_first)
    set f_probe = "$&f_probe"
    let count = $tune_probes + 1
    set tune_probes = "$&count"
    echo "tune: code $code at $tune V, $f_probe Hz"
    let apart = abs($tune - $v_b) ge 0.02
    if apart
      let slope = ($f_probe - $f_b) / ($tune - $v_b)
      let slope = min(max(slope, 0.5 * $chord), 2 * $chord)
      set slope = "$&slope"
    end
    set v_b = $tune
    set f_b = $f_probe
    let miss = abs($f_b - $target) / $target
    let early = $from lt $earliest
    if miss lt 1e-4
      if not early
        set landed = 1
        break
      end
    else
      let step = $v_b + ($target - $f_b) / $slope
      let step = min(max(step, 0.2), 1.6)
      set tune = "$&step"
    end
  end
  if $landed = 0
    echo "Error: no control voltage in band $code puts the tank within 100 ppm of $point MHz"
    quit 1
  end

  * phases, read over the two 1.6 GHz cycles after the landing probe
  let start = time[length(time) - 1]
  let stop_at = start + 2.2 / (0.97 * $target) * 2
  set stop_at = "$&stop_at"
  delete all
  stop when time = $stop_at
  resume
  let reached = time[length(time) - 1] ge $stop_at * (1 - 1e-9)
  if not reached
    echo "Error: the phase transient stopped short of $stop_at s"
    quit 1
  end
  set from = "$&start"
  let vd = v(tp) - v(tn)
  let t_first = 0
  let t_cycle = 0
  let t_last = 0
  meas tran t_first when vd=0 rise=1 td=$from
  meas tran t_cycle when vd=0 rise=3 td=$from
  meas tran t_last when vd=0 rise=4 td=$from
  let ran = (t_first gt $from) and (t_cycle gt t_first) and (t_last gt t_cycle)
  if not ran
    echo "Error: no three tank periods in the phase window after $from s"
    quit 1
  end
  let f_run = 3 / (t_last - t_first)
  let f_ghz = f_run / 1e9
  echo "run: code $code at $v_b V, $&f_ghz GHz in the window"
  * supply power over one whole 1.6 GHz cycle
  if $point = 3200
    let idiv = 0
    let ibuf = 0
    meas tran idiv avg i(vdiv) from=$&t_first to=$&t_cycle
    meas tran ibuf avg i(vbuf) from=$&t_first to=$&t_cycle
    let ran = (idiv lt 0) and (ibuf lt 0)
    if not ran
      echo "Error: no supply current in the phase window"
      quit 1
    end
    let div2_mw = -1000 * idiv * $supply
    let qbuf_mw = -1000 * ibuf * $supply
    echo "div2_mw = $&div2_mw"
    echo "qbuf_mw = $&qbuf_mw"
  end
  let vsupply = v(vdd)
  let tank = v(tp) - v(tn)
  set wr_singlescale
  set wr_vecnames
  wrdata phases_{$point}.txt v(ck0) v(ck90) v(ck180) v(ck270) vsupply tank v(vctrl) $settle
  echo "vctrl_{$point}_v = $v_b"
end
let length_ns = 1e9 * time[length(time) - 1]
echo "phase_ns = $&length_ns"
echo "probes = $probes"
echo "tune_probes = $tune_probes"

* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
