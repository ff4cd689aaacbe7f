Loop filter transimpedance from the pump output to vctrl

vdd vdd 0 dc {vdd}
vpre vpre 0 dc 0.85
vpreen pre_en 0 dc 0
* pump current into vcp, DC path through a large resistor only
iin 0 vcp dc 0 ac 1
rdc vcp vpre 1g
xlf vcp vzero vctrl vpre pre_en vdd 0 lf
* the VCO as the load on vctrl, not oscillating at the operating point
iref vdd ibias 100u
xcoil tp tn vdd coil
xvco tp tn vctrl 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd ibias vdd 0 vco

.control
set num_threads=1
ac dec 100 10k 1g
let zc = mag(v(vctrl))
let ratio = mag(v(vctrl)/v(vcp))
meas ac z_100mhz_ohm find zc at=100e6
meas ac z_1mhz_ohm find zc at=1e6
meas ac pole_hz when ratio=0.70795 fall=1
let pole_mhz = pole_hz/1e6
echo "z_100mhz_ohm = $&z_100mhz_ohm"
echo "z_1mhz_ohm = $&z_1mhz_ohm"
echo "pole_mhz = $&pole_mhz"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
