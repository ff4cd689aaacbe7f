MMD bench: clock edges counted in every divided period over a stored MASH sequence

.param tper=625p

* supplies, the MMD on its own for the power figure
vdd vdd 0 {vdd}
vmmd vdd_mmd 0 {vdd}

* Stand-in for the divide-by-2 outputs: 0.5 V CML swing below vdd through
* the 450 ohm of its loads. Sines are used because at 1.6 GHz the latch
* output is nearly one, and because pulse breakpoints next to the PWL ones
* collapsed the time step at one point of the sequence.
vip ip_source 0 sin({vdd-0.25} 0.25 {1/tper} 0 0 0)
vin in_source 0 sin({vdd-0.25} 0.25 {1/tper} 0 0 180)
rip ip_source ip 450
rin in_source in 450

* ibias_cml stand-in: 50 uA into one unit diode
ibias vdd ibias_cml 50u
xbias ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ck0 buffer with the serializer load, its tap clocks the MMD
xck0 ip in ck0 ck ibias_cml vdd 0 qbuf
cck0 ck0 0 50f

* Ratio bits and restart at 0/1 levels, scaled to vdd below. The run
* replaces these PWL lists with the stored sequence before the transient.
vs3 s3 0 pwl(0 0 1n 0)
vs2 s2 0 pwl(0 0 1n 0)
vs1 s1 0 pwl(0 0 1n 0)
vs0 s0 0 pwl(0 0 1n 0)
vsb sb 0 pwl(0 0 1n 0)
vsr sr 0 pwl(0 1 1n 1)
ep3 p3 0 s3 0 {vdd}
ep2 p2 0 s2 0 {vdd}
ep1 p1 0 s1 0 {vdd}
ep0 p0 0 s0 0 {vdd}
ebypass bypass 0 sb 0 {vdd}
erestart restart 0 sr 0 {vdd}

xdut ck p3 p2 p1 p0 bypass restart div vdd_mmd 0 mmd
* route from the tap to the first cell, which brings the clock load to 17 fF
croute ck 0 7f

* PFD input and logic clock
cdiv div 0 20f

* KLU takes about a third off the matrix time of this deck.
.option klu

* The stop time covers the stored sequence of 312 clock periods after the
* release at 12.25 periods, with a few nanoseconds to spare.
.control
set num_threads=1
shell python3 $ROOT/benches/mmd_stimulus.py $ROOT/tests/cases/mmd_sequence.txt mmd_stimulus.raw 625e-12 12.25
load mmd_stimulus.raw
alter @vs3[pwl] = pwl_p3
alter @vs2[pwl] = pwl_p2
alter @vs1[pwl] = pwl_p1
alter @vs0[pwl] = pwl_p0
alter @vsb[pwl] = pwl_bypass
alter @vsr[pwl] = pwl_restart
tran 12.5p 209n 0 12.5p
meas tran immd avg i(vmmd) from=20n to=209n
meas tran vsup avg v(vdd)
let mmd_mw = -1000*immd*vsup
echo "mmd_mw = $&mmd_mw"

* A step that collapses below the printed precision would repeat a time
* in the file, so the edges are written on the uniform 12.5 ps grid.
let vsupply = v(vdd)
linearize v(ck) v(div) v(restart) vsupply
set wr_singlescale
set wr_vecnames
wrdata mmd_waves.txt v(ck) v(div) v(restart) vsupply
* CPU seconds of this ngspice process, as cpu_s
shell python3 $ROOT/benches/cpu_s.py
.endc
.end
