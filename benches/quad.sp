Quadrature bench: drawn divide-by-2 and four buffers driven by an ideal 3.2 GHz tank

* supplies
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* tank source
* The coil's centre tap sits on the supply, so the tank swings about vdd. Each side
* carries 0.44 V of amplitude, the least that the vco bench measured inside the
* 3.12 to 3.28 GHz window over its corners and supply and temperature crossings
* (0.445 V at ff, 125 C, 1.71 V; 0.495 V at ss_hot).
vtp tp 0 sin({vdd} 0.44 3.2g 0 0 0)
vtn tn 0 sin({vdd} 0.44 3.2g 0 0 180)

* CML bias line: the bias block's 50 uA unit diode and its decoupling, fed from a
* bench source
iref vdd_div ibias_cml 50u
xdcml ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
xccml ibias_cml 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* a short pull on ip picks the divider's state at once
ikick ip 0 pulse(0 200u 0 20p 20p 100p 1)

xdiv tp tn ip in qp qn ibias_cml vdd_div 0 div2

* phase buffers into the serializer, 50 fF each
xck0 ip in ck0 tap0 ibias_cml vdd_buf 0 qbuf
xck90 qp qn ck90 tap90 ibias_cml vdd_buf 0 qbuf
xck180 in ip ck180 tap180 ibias_cml vdd_buf 0 qbuf
xck270 qn qp ck270 tap270 ibias_cml vdd_buf 0 qbuf
cck0 ck0 0 50f
cck90 ck90 0 50f
cck180 ck180 0 50f
cck270 ck270 0 50f

* MMD clock load on the ck0 tap (first 2/3 cell's clock gates and route)
cmmdclock tap0 0 17f

* KLU, for speed
.option klu

.control
set num_threads=1

* the phases settle to 0.1 degree by 8 ns, so only the four cycles after that are kept
tran 3p 10.5n 8n 3p

meas tran idiv avg i(vdiv)
meas tran ibuf avg i(vbuf)
meas tran vsup avg v(vdd_buf)
let div2_mw = -1000 * idiv * vsup
let qbuf_mw = -1000 * ibuf * vsup
echo "div2_mw = $&div2_mw"
echo "qbuf_mw = $&qbuf_mw"

let vsupply = v(vdd_buf)
set wr_singlescale
set wr_vecnames
wrdata phases.txt v(ck0) v(ck90) v(ck180) v(ck270) vsupply
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
