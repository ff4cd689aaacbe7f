* Tri-state phase-frequency detector
.subckt pfd ref div rst up upb dn dnb vdd vss
xup ref reset upn vdd vss pfd_edge
xdn div reset dnn vdd vss pfd_edge
xoutu upn up upb vdd vss pfd_output
xoutd dnn dn dnb vdd vss pfd_output

* reset when both are high, or while rst is held
xand1 upn dnn both vdd vss pfd_nor
xand2 both rst hold vdd vss pfd_nor
* The reset path itself (two NORs, an inverter and the edge cells) takes
* about 150 ps, which keeps up and dn on together long enough for the pump's
* switches to settle, so no extra delay stage is added.
xd1 hold reset vdd vss pfd_inv4

cw_reset reset vss 3f
cw_both both vss 1f
.ends pfd

* Edge-set cell, output low after the clock rises, high on reset.
* x is precharged while the clock is low and y is evaluated on its rising edge.
.subckt pfd_edge ck reset y vdd vss
xp1 n1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn1 x reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn2 y ck n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn3 n2 x vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_x x vss 1f
cw_y y vss 2f
.ends pfd_edge

* Complementary outputs, tapered up to the pump's switches. The always-on
* transmission gate matches the delay of the first inverter, so out and outb
* cross together. Fast edges matter here because the pump's PMOS and NMOS
* switches turn at different fractions of the swing, which turns slow edges
* into a static up/dn charge offset.
.subckt pfd_output y out outb vdd vss
xi1 y a1 vdd vss pfd_inv
xn1 y vdd b1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp1 y vss b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xi2 a1 a2 vdd vss pfd_inv2
xi3 a2 a3 vdd vss pfd_inv4
xi4 a3 outb vdd vss pfd_driver
xi5 b1 b2 vdd vss pfd_inv2
xi6 b2 b3 vdd vss pfd_inv4
xi7 b3 out vdd vss pfd_driver
cw_out out vss 4f
cw_outb outb vss 4f
.ends pfd_output

.subckt pfd_inv in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends pfd_inv

.subckt pfd_driver in out vdd vss
* drives a steering switch and its dummy
xn out in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends pfd_driver

.subckt pfd_nor a b out vdd vss
xn1 out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xn2 out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp1 n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xp2 out b n1 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends pfd_nor

.subckt pfd_inv2 in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends pfd_inv2

.subckt pfd_inv4 in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
.ends pfd_inv4
