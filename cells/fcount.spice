* Gated 14-bit ripple counter on the 1.6 GHz clock, static C2MOS stages

* gate helpers
.subckt fcount_inv a y vdd vss wn=0.42 wp=0.84
xmn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

.subckt fcount_nand2 a b y vdd vss wn=0.84 wp=0.84
xmna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

.subckt fcount_nor2 a b y vdd vss wn=0.42 wp=1.68
xmna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xmpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* clocked inverter, drives y only while en is high
.subckt fcount_tinv a y en enb vdd vss wn=0.42 wp=0.84
xmn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmn2 y en n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={wn*0.29} ad={wn*0.29} ps={2*(wn+0.29)} pd={2*(wn+0.29)}
xmp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
xmp2 y enb p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 as={wp*0.29} ad={wp*0.29} ps={2*(wp+0.29)} pd={2*(wp+0.29)}
.ends

* D flop for the gate synchronizer, takes d on the rising edge of ck
* C2MOS, so the one-inverter overlap of ck and ckb cannot race through.
.subckt fcount_dff d q ck ckb vdd vss wn=0.65 wp=1.3
xmaster d m ckb ck vdd vss fcount_tinv wn={wn} wp={wp}
xmasterinv m mb vdd vss fcount_inv wn=0.42 wp=0.84
* keepers only hold, minimum size
xmasterkeep mb m ck ckb vdd vss fcount_tinv wn=0.42 wp=0.42
xslave m q ck ckb vdd vss fcount_tinv wn={wn} wp={wp}
xslaveinv q qb vdd vss fcount_inv wn=0.42 wp=0.84
xslavekeep qb q ckb ck vdd vss fcount_tinv wn=0.42 wp=0.42
.ends

* toggle flop with asynchronous clear, toggles on the rising edge of ck
* Clear acts on both latches because either one can be transparent while stopped.
.subckt fcount_tff ck ckb clear clearb q qb vdd vss wn=0.42 wp=0.84
xmaster qb m ckb ck vdd vss fcount_tinv wn={wn} wp={wp}
* stacked pfets, 1.5x to keep the rise close to the fall
xmasternor m clear mb vdd vss fcount_nor2 wn=0.42 wp=1.26
xmasterkeep mb m ck ckb vdd vss fcount_tinv wn=0.42 wp=0.42
xslave m s ck ckb vdd vss fcount_tinv wn={wn} wp={wp}
xslavenand s clearb qb vdd vss fcount_nand2 wn={wn} wp={wn}
xslavekeep qb s ckb ck vdd vss fcount_tinv wn=0.42 wp=0.42
xout qb q vdd vss fcount_inv wn=0.42 wp=0.84
.ends

.subckt fcount ck gate clear q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* clear buffer
xclearinv clear clearb vdd vss fcount_inv wn=0.42 wp=0.84
xclearbuf clearb clr vdd vss fcount_inv wn=0.42 wp=0.84

* gate retiming and clean clock gate
* Both flops take the falling edge, so the enable only moves while ck is low
* and every gated pulse is a whole one. The second flop gives the first a
* full period to settle a gate edge that lands close to a clock edge.
* drives the eight clock pins of the two flops, 2x to keep ckb close behind ck
xckinv ck ckb vdd vss fcount_inv wn=0.84 wp=1.68
* gfall must settle within half a period at ss_hot
xsync gate gsync ckb ck vdd vss fcount_dff wn=0.65 wp=1.3
xretime gsync gfall ckb ck vdd vss fcount_dff wn=0.65 wp=1.3
* gated clock pair drives the eight clock pins of the first stage
xgate ck gfall gckb vdd vss fcount_nand2 wn=1.0 wp=1.0
xgckinv gckb gck vdd vss fcount_inv wn=0.84 wp=1.68

* first stage, toggles at 1.6 GHz
* 2x the ripple stages, still counts at 2.5 GHz at ss_hot
xstage0 gck gckb clr clearb q0 qb0 vdd vss fcount_tff wn=0.84 wp=1.68

* ripple stages, each clocked by the previous stage falling
* minimum size, the first of them is clocked at 800 MHz
xstage1 qb0 q0 clr clearb q1 qb1 vdd vss fcount_tff
xstage2 qb1 q1 clr clearb q2 qb2 vdd vss fcount_tff
xstage3 qb2 q2 clr clearb q3 qb3 vdd vss fcount_tff
xstage4 qb3 q3 clr clearb q4 qb4 vdd vss fcount_tff
xstage5 qb4 q4 clr clearb q5 qb5 vdd vss fcount_tff
xstage6 qb5 q5 clr clearb q6 qb6 vdd vss fcount_tff
xstage7 qb6 q6 clr clearb q7 qb7 vdd vss fcount_tff
xstage8 qb7 q7 clr clearb q8 qb8 vdd vss fcount_tff
xstage9 qb8 q8 clr clearb q9 qb9 vdd vss fcount_tff
xstage10 qb9 q9 clr clearb q10 qb10 vdd vss fcount_tff
xstage11 qb10 q10 clr clearb q11 qb11 vdd vss fcount_tff
xstage12 qb11 q11 clr clearb q12 qb12 vdd vss fcount_tff
xstage13 qb12 q12 clr clearb q13 qb13 vdd vss fcount_tff

* wire loads, short local routes and the q bus out to the logic
cw_ck ck vss 2f
cw_ckb ckb vss 2f
cw_gck gck vss 2f
cw_gckb gckb vss 1f
cw_clr clr vss 8f
cw_clearb clearb vss 8f
cw_gsync gsync vss 0.5f
cw_gfall gfall vss 0.5f
cw_q0 q0 vss 1f
cw_qb0 qb0 vss 1f
cw_q1 q1 vss 1f
cw_q2 q2 vss 1f
cw_q3 q3 vss 1f
cw_q4 q4 vss 1f
cw_q5 q5 vss 1f
cw_q6 q6 vss 1f
cw_q7 q7 vss 1f
cw_q8 q8 vss 1f
cw_q9 q9 vss 1f
cw_q10 q10 vss 1f
cw_q11 q11 vss 1f
cw_q12 q12 vss 1f
cw_q13 q13 vss 1f
.ends
