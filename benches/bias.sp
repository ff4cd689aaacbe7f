bias testbench: currents, start-up, preset taps and settling into the filter

xdut en ibias_vco ibias_cml ibias_cp vpre sel1 sel0 vddb 0 bias

* supplies: the block alone on vddb
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* enable and preset select, 100 ps edges through 100 ohm
* en rises at 0.1 us and falls at 7 us. pre_sel starts at 00 and steps to 10, 01,
* 11, 10 and 00 at 2, 3, 4, 5 and 6 us.
ven en_s 0 pwl(0 0 0.1u 0 0.1001u {vdd} 7u {vdd} 7.0001u 0)
ren en_s en 100
vs1 sel1_s 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd} 6u {vdd} 6.0001u 0)
rs1 sel1_s sel1 100
vs0 sel0_s 0 pwl(0 0 3u 0 3.0001u {vdd} 5u {vdd} 5.0001u 0)
rs0 sel0_s sel0 100

* VCO tail diode
vmvco ibias_vco dvco 0
xdvco dvco dvco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58

* pump diode
vmcp ibias_cp dcp 0
xdcp dcp dcp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* 70 CML unit tails, each drain to vddl through 1 kohm (lumped)
vmcml dtail_r dtail 0
rtail vddl dtail_r {1k/70}
xtail dtail ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=70 as=1.16 ad=1.16 ps=8.58 pd=8.58

* preset switches and filter capacitors
rpre vpre vcap 500
cpre vcap 0 86p

.control
set num_threads=1
tran 0.5n 8u 0 1n

* static currents and power with the 0.85 V tap
meas tran ivco avg i(vmvco) from=3.8u to=3.9u
meas tran icp avg i(vmcp) from=3.8u to=3.9u
meas tran itail avg i(vmcml) from=3.8u to=3.9u
meas tran isup avg i(vddb) from=3.8u to=3.9u
let i_vco_ua = ivco*1e6
let i_cp_ua = icp*1e6
let i_cml_ua = itail/70*1e6
meas tran vsup avg v(vddb) from=3.8u to=3.9u
let power_uw = -isup*vsup*1e6
let power_core_uw = (-isup - ivco - icp)*vsup*1e6
echo "i_vco_ua = $&i_vco_ua"
echo "i_cp_ua = $&i_cp_ua"
echo "i_cml_ua = $&i_cml_ua"
echo "power_uw = $&power_uw"
echo "power_core_uw = $&power_core_uw"

* static taps
meas tran v055 avg v(vpre) from=1.9u to=1.99u
meas tran v115 avg v(vpre) from=2.9u to=2.99u
meas tran v085 avg v(vpre) from=3.9u to=3.99u
meas tran v085b avg v(vpre) from=4.9u to=4.99u
meas tran v115b avg v(vpre) from=5.9u to=5.99u
meas tran v055b avg v(vpre) from=6.9u to=6.99u
let vpre_055_v = v055
let vpre_085_v = v085
let vpre_115_v = v115
let vpre_11_v = v085b
echo "vpre_055_v = $&vpre_055_v"
echo "vpre_085_v = $&vpre_085_v"
echo "vpre_115_v = $&vpre_115_v"
echo "vpre_11_v = $&vpre_11_v"

* settling: last time outside 5 mV of the final value, 0.55 to 1.15 V and back
let t = time
let ep = abs(v(vpre) - v115)
let late = (t gt 2.0001u) and (t lt 2.99u) and (ep gt 0.005)
let settle_ns = (vecmax(late*t) - 2.0001u)*1e9
echo "settle_ns = $&settle_ns"
let ec = abs(v(vcap) - v115)
let latec = (t gt 2.0001u) and (t lt 2.99u) and (ec gt 0.005)
let settle_cap_ns = (vecmax(latec*t) - 2.0001u)*1e9
echo "settle_cap_ns = $&settle_cap_ns"
let ef = abs(v(vpre) - v055b)
let latef = (t gt 6.0001u) and (t lt 6.99u) and (ef gt 0.005)
let settle_fall_ns = (vecmax(latef*t) - 6.0001u)*1e9
echo "settle_fall_ns = $&settle_fall_ns"

* start-up: en crossing 0.9 V to 90 % of the settled VCO current
meas tran ten when v(en)=0.9 rise=1
let up = (i(vmvco) gt 0.9*ivco) and (t gt ten)
let tvco = vecmin(up*t + (1 - up)*1)
let startup_ns = (tvco - ten)*1e9
echo "startup_ns = $&startup_ns"

* shutdown: currents left 0.8 us after en falls
meas tran ivco_off avg i(vmvco) from=7.8u to=7.9u
meas tran icp_off avg i(vmcp) from=7.8u to=7.9u
meas tran vcml_off avg v(ibias_cml) from=7.8u to=7.9u
let i_vco_off_ua = ivco_off*1e6
let i_cp_off_ua = icp_off*1e6
echo "i_vco_off_ua = $&i_vco_off_ua"
echo "i_cp_off_ua = $&i_cp_off_ua"
echo "v_cml_off_v = $&vcml_off"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
