Frequency counter: count a 301-cycle window of 1.6 GHz, read it 3 us later

.param tper=625p tedge=30p ncount=301
.param topen={32.8*tper} tclose={(33.2+ncount)*tper}
.option klu bypass=1

* supply
vvdd vdd 0 {vdd}

* 1.6 GHz clock, 30 ps linear edges, 100 ohm source
* The trapezoid is written as a B source because a pulse source puts four
* breakpoints in every period, which triples the timepoints over the hold.
bck ckin 0 v={vdd*max(0, min(1, min((time/tper-floor(time/tper))*tper/tedge, (0.5+tedge/tper-(time/tper-floor(time/tper)))*tper/tedge)))}
rck ckin ck 100

* clear, then a window whose edges sit 0.3 period away from the falling
* edges of ck, where the counter samples gate
vclear clear 0 pulse(0 {vdd} 1n 100p 100p 8n 1)
vgate gatein 0 pulse(0 {vdd} {topen-25p} 50p 50p {tclose-topen-50p} 1)
rgate gatein gate 200

* step pacing
* A sine on a dummy capacitor holds the truncation-error step near 50 points
* a clock period until the window closes, then stops so the hold runs on the
* looser step. tran cannot change its maximum step partway.
bpace pace 0 v={sin(2*pi*time*5/tper)*u(tclose+2n-time)}
cpace pace 0 1p

xcount ck gate clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 fcount

* next stage input
cq13 q13 0 2f
cq12 q12 0 2f
cq11 q11 0 2f
cq10 q10 0 2f
cq9 q9 0 2f
cq8 q8 0 2f
cq7 q7 0 2f
cq6 q6 0 2f
cq5 q5 0 2f
cq4 q4 0 2f
cq3 q3 0 2f
cq2 q2 0 2f
cq1 q1 0 2f
cq0 q0 0 2f

.control
set num_threads=1
save vdd gate vvdd#branch q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13

tran 10p 3.2094u 0 100p

let last = length(time) - 1
let half = v(vdd)[last] / 2
meas tran topen when v(gate)=half rise=1
meas tran tclose when v(gate)=half fall=1

* the window is ncount + 0.4 periods long
let count_expected = floor((tclose - topen) / 625p + 0.5)

let count_read = 0
let weight = 1
foreach bit q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
  let count_read = count_read + weight * (v($bit)[last] gt half)
  let weight = weight * 2
end
let count_errors = abs(count_read - count_expected)
meas tran supply_current avg i(vvdd) from=topen to=tclose
let power_uw = -supply_current * 2 * half * 1e6
let hold_us = (time[last] - tclose) * 1e6

echo "count_expected = $&count_expected"
echo "count_read = $&count_read"
echo "count_errors = $&count_errors"
echo "hold_us = $&hold_us"
echo "power_uw = $&power_uw"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc

.end
