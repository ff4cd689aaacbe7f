* Bias: constant-gm reference, output mirrors, CML gate line and vpre preset buffer
.subckt bias en ibias_vco ibias_cml ibias_cp vpre pre_sel1 pre_sel0 vdd vss

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_enb enb vss 5f

* constant-gm core, 25 uA a branch
* PMOS gate line pg, NMOS gate line ng. Long pfet_01v8 devices have a threshold
* near 1 V in these models, so every analog PMOS here is the lvt device.
* 4:1 pair with 22.6 um of res_high_po_1p41 sets 25 uA, as 1/(mobility x R^2);
* the mobility and resistor shifts nearly cancel at tt, ss_hot and ff_cold, and
* add at the slow-cold and fast-hot crossings
xm1 ng ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xm2 pg ng src vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrs src vss vss sky130_fd_pr__res_high_po_1p41 l=22.6
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xm4 ng pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
cw_pg pg vss 10f
cw_ng ng vss 10f

* start-up
* st stays high while ng is low and kicks current from pg into ng
* pull-up: about 1 uA, so xsu2 wins once ng is up
xsu1 st enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsu2 st ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsu3 pg st ng vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsu4 st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_st st vss 2f

* shutdown
* With en low the gate lines are clamped, so both sources stop, ibias_cml is
* pulled low and the buffer output floats.
xoff1 pg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
xoff2 ng enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xoff3 ibias_cml enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* output mirrors, 25 uA a unit
* m=4 for 100 uA, m=2 for 50 uA
xmvco ibias_vco pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=4 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmcp ibias_cp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
cw_ibias_vco ibias_vco vss 20f
cw_ibias_cp ibias_cp vss 20f

* CML gate line: the shared 50 uA unit diode
* m=2 feeds the 50 uA unit diode
xmcml ibias_cml pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58
xdcml ibias_cml ibias_cml vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
* decoupling: 3.2 pF holds the line against kickback from about 70 switching tails
xccml ibias_cml vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
cw_ibias_cml ibias_cml vss 50f

* preset ladder
* 36 equal units across vdd with taps at 11, 17 and 23, so the taps are exact
* at 1.8 V and scale with the supply. The ladder draws 11 uA through a wide
* switch at the bottom, which costs under 1 mV of tap error.
xlad0 lad0 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58
xlr1 lad0 tap055 vss bias_rchain11
xlr2 tap055 tap085 vss bias_rchain6
xlr3 tap085 tap115 vss bias_rchain6
xlr4 tap115 vdd vss bias_rchain13

* tap select: 00 -> 0.55 V, 01 and 11 -> 0.85 V, 10 -> 1.15 V
* small gates, because the buffer input is a gate
xs0b s0b pre_sel0 vdd vss bias_inv
xs0t s0t s0b vdd vss bias_inv
xs1b s1b pre_sel1 vdd vss bias_inv
xn055 sel055 pre_sel1 pre_sel0 vdd vss bias_nor2
xn115 sel115 s1b pre_sel0 vdd vss bias_nor2
xi055 sel055b sel055 vdd vss bias_inv
xi115 sel115b sel115 vdd vss bias_inv
xt055 tap055 vin sel055 sel055b vdd vss bias_tgate
xt085 tap085 vin s0t s0b vdd vss bias_tgate
xt115 tap115 vin sel115 sel115b vdd vss bias_tgate
cw_vin vin vss 5f

* vpre buffer
xbuf vin vpre pg ng vdd vss bias_buffer
.ends bias

* Preset follower built from two symmetric OTAs in parallel, one on an NMOS
* pair and one on a PMOS pair, because neither pair alone spans 0.52 to 1.21 V
* over the supply corners. The output is the only high-impedance node, so the
* load compensates the loop. Every mirror is a low-voltage cascode, because
* plain mirrors left 6 to 8 mV of systematic offset at the 0.55 V tap.
.subckt bias_buffer inp out pg ng vdd vss

* cascode gate bias, 12.5 uA each
* sized for about 0.25 V across the mirror devices
xbcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbcnf vcn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xbcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbcpf vcp ng vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
cw_vcn vcn vss 5f
cw_vcp vcp vss 5f

* NMOS half: tail, pair, PMOS loads
* 25 uA tail, wide lvt pair for gm in weak inversion
xnt ntail ng vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xn1 nd1 inp ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xn2 nd2 out ntail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58
xnl1 nc1 nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnlc1 nd1 vcp nc1 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnl2 nc2 nd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnlc2 nd2 vcp nc2 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
* Cross-coupled loads at half size double the small-signal gain of the mirrors,
* so we get the settling speed with two thirds of the standing output current.
xnx1 nx1 nd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xnxc1 nd1 vcp nx1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xnx2 nx2 nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xnxc2 nd2 vcp nx2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* source side: x12 from nd1
xno1 nso nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnoc1 out vcp nso vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58
* sink side: x1 from nd2 into nm, then x12 to the output
xnm1 nmc nd2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnmc1 nm vcp nmc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xnmc2 nm vcn nmd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xnm2 nmd nm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xno2 nsi nm vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=12 as=0.725 ad=0.725 ps=5.58 pd=5.58
xnoc2 out vcn nsi vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=12 as=0.725 ad=0.725 ps=5.58 pd=5.58
cw_nd1 nd1 vss 5f
cw_nd2 nd2 vss 5f
cw_nm nm vss 5f

* PMOS half: tail, pair, NMOS loads
* pair bulks on the tail node to keep the threshold low near the 1.15 V tap
xpt ptail pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp1 pd1 inp ptail ptail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58
xp2 pd2 out ptail ptail sky130_fd_pr__pfet_01v8_lvt w=50 l=0.5 as=14.5 ad=14.5 ps=100.58 pd=100.58
xpl1 pc1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xplc1 pd1 vcn pc1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpl2 pc2 pd2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xplc2 pd2 vcn pc2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
* cross-coupled loads, as in the NMOS half
xpx1 px1 pd2 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xpxc1 pd1 vcn px1 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xpx2 px2 pd1 vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=1 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
xpxc2 pd2 vcn px2 vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08
* sink side: x12 from pd1
xpo1 psi pd1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 m=12 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpoc1 out vcn psi vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 m=12 as=0.725 ad=0.725 ps=5.58 pd=5.58
* source side: x1 from pd2 into pm, then x12 to the output
xpm1 pmc pd2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpmc1 pm vcn pmc vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 as=0.725 ad=0.725 ps=5.58 pd=5.58
xpmc2 pm vcp pmd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58
xpm2 pmd pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 as=1.45 ad=1.45 ps=10.58 pd=10.58
xpo2 pso pm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58
xpoc2 out vcp pso vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58
cw_pd1 pd1 vss 5f
cw_pd2 pd2 vss 5f
cw_pm pm vss 5f

* output: 20 pF of MIM
* The series resistance of the preset switches hides the filter capacitors
* above a few MHz, so this capacitor sets the unity-gain frequency instead.
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cw_out out vss 30f
.ends bias_buffer

* ladder segments of equal 3.5 um units, so the end resistance cancels
.subckt bias_rchain6 a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr2 n1 n2 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr3 n2 n3 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr4 n3 n4 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr5 n4 n5 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr6 n5 b sub sky130_fd_pr__res_high_po_0p35 l=3.5
.ends bias_rchain6

.subckt bias_rchain11 a b sub
xr1 a n5 sub bias_rchain5
xr2 n5 b sub bias_rchain6
.ends bias_rchain11

.subckt bias_rchain13 a b sub
xr1 a n6 sub bias_rchain6
xr2 n6 n12 sub bias_rchain6
xr3 n12 b sub sky130_fd_pr__res_high_po_0p35 l=3.5
.ends bias_rchain13

.subckt bias_rchain5 a b sub
xr1 a n1 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr2 n1 n2 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr3 n2 n3 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr4 n3 n4 sub sky130_fd_pr__res_high_po_0p35 l=3.5
xr5 n4 b sub sky130_fd_pr__res_high_po_0p35 l=3.5
.ends bias_rchain5

.subckt bias_inv y a vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_y y vss 2f
.ends bias_inv

.subckt bias_nor2 y a b vdd vss
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
cw_y y vss 2f
.ends bias_nor2

.subckt bias_tgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends bias_tgate
