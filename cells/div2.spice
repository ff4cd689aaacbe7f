* CML divide-by-2, 3.2 GHz in, 1.6 GHz I and Q out

* CML latch, tracks while ck is high
.subckt div2_latch d dn ck ckn q qn ibias vdd vss
* loads: about 445 ohm, 0.5 V swing at the 1.15 mA that the tail delivers
xrp vdd q vss sky130_fd_pr__res_high_po_2p85 l=2.7
xrn vdd qn vss sky130_fd_pr__res_high_po_2p85 l=2.7

* track pair
* w=20: at w=8 the gain sank below one with the source 0.7 V up, and the loop stalled
xm1 qn d track vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 q dn track vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold pair
* w=16: regenerates within the half period, and stays below the track pair
xm3 qn q hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm4 q qn hold vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* clock pair
* w=20: full steering well inside the 0.8 V peak differential clock
xm5 track ck tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm6 hold ckn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, 24 ibias_cml units
* mult matches m so that the kit scales the mismatch of the 24 units
xm7 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends div2_latch

.subckt div2 tp tn ip in qp qn ibias vdd vss
* clock coupling from the tank
* 290 fF against about 90 fF of clock gates, so 75 % of the tank swing arrives
xcp tp ck sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xcn tn ckn sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* clock gate bias, 1.2 V at 12 uA
* Both gates take their DC from one divider through equal resistors that
* carry no current, so a mismatch in the divider moves ck and ckn together
* and leaves the 3.2 GHz duty cycle alone.
xrtop vdd cmid vss sky130_fd_pr__res_high_po_0p35 l=52
xrbot cmid vss vss sky130_fd_pr__res_high_po_0p35 l=106
xrck cmid ck vss sky130_fd_pr__res_high_po_0p35 l=14
xrckn cmid ckn vss sky130_fd_pr__res_high_po_0p35 l=14

* master on ck gives I, slave on ckn gives Q a quarter period later
xmaster qn qp ck ckn ip in ibias vdd vss div2_latch
xslave ip in ckn ck qp qn ibias vdd vss div2_latch
.ends div2
