* Third-order loop filter with preset switches
.subckt lf vcp vzero vctrl vpre pre_en vdd vss

* R1: 8.2 kohm
xr1 vcp vzero vss sky130_fd_pr__res_high_po_0p35 l=6.87

* C1: 80 pF as 44 plates of 30 x 30 um
xc1 vzero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=44

* C2: 4.4 pF
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=26.93 l=26.93 m=3

* R3: 5 kohm
xr3 vcp vctrl vss sky130_fd_pr__res_high_po_0p35 l=3.82

* C3: 0.5 pF here of 2.2 pF in all
* The VCO holds 1.2 pF of C3 beside its varactors, and its varactors add about 0.5 pF at 0.85 V.
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* pre_en inverter
xmi1 pre_enb pre_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmi2 pre_enb pre_en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* preset switches
* The vzero switch carries the charge of C1, so it is the widest. l=0.18 keeps
* the leakage of all three under 0.1 nA at 125 C.
xmz1 vzero pre_en vpre vss sky130_fd_pr__nfet_01v8 w=16 l=0.18 as=4.64 ad=4.64 ps=32.58 pd=32.58
xmz2 vzero pre_enb vpre vdd sky130_fd_pr__pfet_01v8 w=32 l=0.18 as=9.28 ad=9.28 ps=64.58 pd=64.58
xmp1 vcp pre_en vpre vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmp2 vcp pre_enb vpre vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 as=2.32 ad=2.32 ps=16.58 pd=16.58
xmc1 vctrl pre_en vpre vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmc2 vctrl pre_enb vpre vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58

* wiring
* vcp runs to the pump, the dump buffer and the C2 plates
cw_vcp vcp vss 30f
* vzero spans the C1 array
cw_vzero vzero vss 60f
* vctrl runs on to the VCO
cw_vctrl vctrl vss 15f
cw_vpre vpre vss 20f
.ends lf
