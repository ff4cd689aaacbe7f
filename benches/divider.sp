Divider bench: VCO tank into the CML divide-by-2 and the six quadrature buffers

* supplies, one a block for the power figures
vdd vdd 0 {vdd}
vosc vdd_osc 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* bias, enabled, preset tap at 0.85 V
xbias vdd ibias_vco ibias_cml ibias_cp vpre 0 0 vdd 0 bias
xpump_diode ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cpre vpre 0 1p

* tank at band code 8 and vctrl 0.85 V
xcoil tp tn vdd_osc coil
xvco tp tn vctrl 0 0 0 0 0 0 0 0 vdd_osc vdd_osc vdd_osc vdd_osc vdd_osc vdd_osc vdd_osc vdd_osc
+ ibias_vco vdd_osc 0 vco
vtune vctrl 0 0.85

* start-up kicks
* The operating point is balanced, so the tank gets 0.2 pC to start at once,
* and ip a short pull that picks the divider's state. The divider's coupling
* capacitors then start near their running charge.
ikick_tank tp 0 pulse(0 2m 10p 10p 10p 100p 1)
ikick_divider ip 0 pulse(0 200u 0 20p 20p 100p 1)

xdiv tp tn ip in qp qn ibias_cml vdd_div 0 div2
* route from the tank to the divider's pins, between the cells and so in no extraction:
* about 25 um of 1 um metal4 a side
croutep tp 0 3f
crouten tn 0 3f

* phase buffers into the serializer
xck0 ip in ck0 ibias_cml vdd_buf 0 qbuf
xck90 qp qn ck90 ibias_cml vdd_buf 0 qbuf
xck180 in ip ck180 ibias_cml vdd_buf 0 qbuf
xck270 qn qp ck270 ibias_cml vdd_buf 0 qbuf
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f

* feedback buffer into the MMD clock, and its dummy on Q
xfeedback ip in feedback ibias_cml vdd_buf 0 qbuf
xdummy qp qn dummy ibias_cml vdd_buf 0 qbuf
cfeedback feedback 0 10f
cdummy dummy 0 10f

.control
set num_threads=1

* The phases settle to 0.1 degree by 8 ns, so only the four cycles after
* that are kept.
tran 3p 10.5n 8n 3p

meas tran idiv avg i(vdiv)
meas tran ibuf avg i(vbuf)
meas tran vsup avg v(vdd)
let div2_mw = -1000 * idiv * vsup
let qbuf_mw = -1000 * ibuf * vsup
echo "div2_mw = $&div2_mw"
echo "qbuf_mw = $&qbuf_mw"

let vsupply = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ck0) v(ck90) v(ck180) v(ck270) vsupply
.endc
.end
