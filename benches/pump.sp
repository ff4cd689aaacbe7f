Charge pump currents, compliance and charge per reference cycle

vdd vdd 0 dc {vdd}

* static currents: switches held, vcp forced
ibd 0 ibiasd dc 50u
vend end 0 dc {vdd}
vt3 t3 0 dc 0
vt2 t2 0 dc 0
vt1 t1 0 dc 0
vt0 t0 0 dc 0
vup upd 0 dc {vdd}
vupb upbd 0 dc 0
vdn dnd 0 dc 0
vdnb dnbd 0 dc {vdd}
vcpd vcpd 0 dc 0.85
xdc upd upbd dnd dnbd t3 t2 t1 t0 ibiasd vcpd end vdd 0 pump

* switching: div lags ref by 200 ps, and a second pair in phase for the offset
vref refs 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
vdiv divs 0 pulse(0 {vdd} 1.2n 50p 50p 4.95n 10n)
vdivz divzs 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rref refs ref 100
rdiv divs div 100
rdivz divzs divz 100
vrst rst 0 dc 0
xpfd ref div rst up upb dn dnb vdd 0 pfd
xpfdz ref divz rst upz upbz dnz dnbz vdd 0 pfd
ibs 0 ibiass dc 50u
ibz 0 ibiasz dc 50u
vcps vcps 0 dc 0.85
vcpz vcpz 0 dc 0.85
xsw up upb dn dnb 0 0 0 0 ibiass vcps vdd vdd 0 pump
xswz upz upbz dnz dnbz 0 0 0 0 ibiasz vcpz vdd vdd 0 pump

* KLU, for speed
.option klu

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

* trim 0, up then dn, at 0.45, 0.85 and 1.25 V
dc vcpd 0.45 1.25 0.4
let cur = 1e6*i(vcpd)
let c0 = cur[0]
set u0a = "$&c0"
let c1 = cur[1]
set u0b = "$&c1"
let c2 = cur[2]
set u0c = "$&c2"
alter vup dc = 0
alter vupb dc = $vs
alter vdn dc = $vs
alter vdnb dc = 0
dc vcpd 0.45 1.25 0.4
let cur = -1e6*i(vcpd)
let c0 = cur[0]
set d0a = "$&c0"
let c1 = cur[1]
set d0b = "$&c1"
let c2 = cur[2]
set d0c = "$&c2"

* trim 15
alter vt3 dc = $vs
alter vt2 dc = $vs
alter vt1 dc = $vs
alter vt0 dc = $vs
dc vcpd 0.45 1.25 0.4
let cur = -1e6*i(vcpd)
let c0 = cur[0]
set d15a = "$&c0"
let c1 = cur[1]
set d15b = "$&c1"
let c2 = cur[2]
set d15c = "$&c2"
alter vup dc = $vs
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vs
dc vcpd 0.45 1.25 0.4
let cur = 1e6*i(vcpd)
let c0 = cur[0]
set u15a = "$&c0"
let c1 = cur[1]
set u15b = "$&c1"
let c2 = cur[2]
set u15c = "$&c2"

let iup = vector(6)
let idn = vector(6)
let iup[0] = $u0a
let iup[1] = $u0b
let iup[2] = $u0c
let iup[3] = $u15a
let iup[4] = $u15b
let iup[5] = $u15c
let idn[0] = $d0a
let idn[1] = $d0b
let idn[2] = $d0c
let idn[3] = $d15a
let idn[4] = $d15b
let idn[5] = $d15c
let iup_t0_ua = iup[1]
let idn_t0_ua = idn[1]
let iup_t15_ua = iup[4]
let idn_t15_ua = idn[4]
let mismatch_pct = vecmax(200*abs(iup-idn)/(iup+idn))
echo "iup_t0_ua = $&iup_t0_ua"
echo "idn_t0_ua = $&idn_t0_ua"
echo "iup_t15_ua = $&iup_t15_ua"
echo "idn_t15_ua = $&idn_t15_ua"
echo "mismatch_pct = $&mismatch_pct"

* charge in the sixth cycle, after the dump buffer has settled
tran 10p 62n
meas tran qs integ i(vcps) from=51n to=61n
meas tran qz integ i(vcpz) from=51n to=61n
let charge_fc = qs*1e15
let charge_zero_fc = qz*1e15
echo "charge_fc = $&charge_fc"
echo "charge_zero_fc = $&charge_zero_fc"
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
