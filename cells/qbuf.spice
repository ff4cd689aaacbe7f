* CML-to-CMOS buffer for one 1.6 GHz phase

* We run two mirror amplifiers of opposite sense into two inverter chains (a
* and b) that are tied by cross-coupled keepers. Every output edge then has
* one mirrored and one direct amplifier edge behind it, so the mirror delay
* does not skew the duty cycle, and inp and inn see the same load.
.subckt qbuf inp inn out tap ibias vdd vss

* input pairs
* w=4: an offset of 8 mV costs under 0.5 ps on the 20 mV/ps input edge
xm1 mirror_a inp common_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 amp_a inn common_a vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 mirror_b inn common_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 amp_b inp common_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tails, 225 uA each, six 1 um long units
* Length, not width, buys the phase sigma here: three times the area of 0.5 um
* units at the same current takes about a seventh off it. At two thirds of the
* current they met the power budget, but 200 samples then read the old sigma. The
* ratio to the 0.5 um ibias_cml diode moves a little with corner. mult matches
* m so that the kit scales the mismatch of the six units.
xm3 common_a ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 m=6 mult=6 ad=1.31 as=1.31 pd=9.58 ps=9.58
xm6 common_b ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 m=6 mult=6 ad=1.31 as=1.31 pd=9.58 ps=9.58

* mirror loads
* low threshold keeps the input pairs out of triode, l=0.35 is the lvt minimum
xm7 mirror_a mirror_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm8 amp_a mirror_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm9 mirror_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6
xm10 amp_b mirror_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6

* AC coupling into self-biased first inverters
* The amplifier output sits a threshold below vdd and moves with the corner,
* so it is coupled through 72 fF and each first inverter is held at its own
* trip point by a 10 kohm feedback resistor. The resistor sets the average of
* the inverter's output, not its trip point, so about 0.4 of the inverter's
* threshold offset stays.
xcca amp_a gate_a sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xccb amp_b gate_b sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xrfa stage1_a gate_a vss sky130_fd_pr__res_high_po_0p35 l=10
xrfb stage1_b gate_b vss sky130_fd_pr__res_high_po_0p35 l=10

* chain a, which drives the output
* Its first nfet carries the largest share of the phase sigma, so it is 0.3 um
* long at twice the width: four times the area at the same drive.
xm13 stage1_a gate_a vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.3 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm14 stage1_a gate_a vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm15 stage2_a stage1_a vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xm16 stage2_a stage1_a vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
* stage 3: two units, the nfet ratio sets the duty cycle
* A 0.3 um nfet here moved the duty cycle by 0.7 % from tt to slow and cold.
xm17 stage3_a stage2_a vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm18 stage3_a stage2_a vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58
* output: fan-out of about 2.5 into 50 fF
xm25 out stage3_a vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.31 as=1.31 pd=9.58 ps=9.58
xm26 out stage3_a vdd vdd sky130_fd_pr__pfet_01v8 w=11.25 l=0.15 ad=3.26 as=3.26 pd=23.08 ps=23.08

* chain b
* It only steers chain a's stage 2 through the keepers, so its first inverter
* is half of chain a's, and it stops at stage2_b. Stage 2 keeps chain a's size,
* which took 5 % off the phase sigma.
xm19 stage1_b gate_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm20 stage1_b gate_b vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.18 as=2.18 pd=15.58 ps=15.58
xm21 stage2_b stage1_b vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08
xm22 stage2_b stage1_b vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

* keepers
* a quarter of chain a's stage 2, enough to align the a and b edges without a stall
xm27 stage2_b stage2_a vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
xm28 stage2_b stage2_a vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08
xm29 stage2_a stage2_b vss vss sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.26 as=0.26 pd=2.38 ps=2.38
xm30 stage2_a stage2_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.65 as=0.65 pd=5.08 ps=5.08

* tap for the MMD clock
* Every phase buffer carries it, so the four outputs see the same load, and one
* of them clocks the MMD's 17 fF of first-cell clock gates and route.
xm35 tap out vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm36 tap out vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08

.ends qbuf
