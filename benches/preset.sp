Filter preset through the bias buffer with the PFD held in reset

vdd vdd 0 dc {vdd}

xbias en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vdd 0 bias
xpfd ref div rst up upb dn dnb vdd 0 pfd
xpump up upb dn dnb t3 t2 t1 t0 ibias_cp vcp en vdd 0 pump
xlf vcp vzero vctrl vpre pre_en vdd 0 lf
* varactor input of the VCO
cvco vctrl 0 0.2p

* VCO tail diode and CML gate load
xdvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
ccml ibias_cml 0 2p

* static controls: enable, trim 8, PFD reset
ven en 0 dc {vdd}
vt3 t3 0 dc {vdd}
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
vrst rst 0 dc {vdd}

* ref runs, div held low as while the MMD restarts
vref refs 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rref refs ref 100
rdiv div 0 100

* taps: 1.15 V until 0.6 us, then 0.55 V measured at 1.0 us,
* then 1.15 V measured at 1.5 us; pre_en drops for 0.1 us at each change
vs1 sel1 0 pwl(0 {vdd} 0.6u {vdd} 0.6001u 0 1.1u 0 1.1001u {vdd})
vs0 sel0 0 dc 0
vpe pre_en 0 pwl(0 {vdd} 0.6u {vdd} 0.6001u 0 0.7u 0 0.7001u {vdd} 1.1u {vdd} 1.1001u 0 1.2u 0 1.2001u {vdd})

* KLU, for speed
.option klu

.control
set num_threads=1
* The step is left to the truncation error below 0.5 ns; the ref edges are breakpoints.
* A fixed 20 ps step stopped at the 13th ref edge with "timestep too small".
tran 25p 1.5u 0 0.5n
meas tran vc055 find v(vctrl) at=1.0u
meas tran vp055 find v(vcp) at=1.0u
meas tran vz055 find v(vzero) at=1.0u
meas tran vc115 find v(vctrl) at=1.5u
meas tran vp115 find v(vcp) at=1.5u
meas tran vz115 find v(vzero) at=1.5u
meas tran vpre055 find v(vpre) at=1.0u
meas tran vpre115 find v(vpre) at=1.5u
let preset_err_055_mv = 1000*abs(vc055 - 0.55)
let preset_vcp_err_055_mv = 1000*abs(vp055 - 0.55)
let preset_vzero_err_055_mv = 1000*abs(vz055 - 0.55)
let preset_err_115_mv = 1000*abs(vc115 - 1.15)
let preset_vcp_err_115_mv = 1000*abs(vp115 - 1.15)
let preset_vzero_err_115_mv = 1000*abs(vz115 - 1.15)

* settling alone, against the buffer output, which moves with the supply
let preset_settle_055_mv = 1000*abs(vc055 - vpre055)
let preset_settle_115_mv = 1000*abs(vc115 - vpre115)
echo "preset_err_055_mv = $&preset_err_055_mv"
echo "preset_vcp_err_055_mv = $&preset_vcp_err_055_mv"
echo "preset_vzero_err_055_mv = $&preset_vzero_err_055_mv"
echo "preset_err_115_mv = $&preset_err_115_mv"
echo "preset_vcp_err_115_mv = $&preset_vcp_err_115_mv"
echo "preset_vzero_err_115_mv = $&preset_vzero_err_115_mv"
echo "preset_settle_055_mv = $&preset_settle_055_mv"
echo "preset_settle_115_mv = $&preset_settle_115_mv"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
