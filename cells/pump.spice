* Current-steering charge pump with a dump branch held at vcp
.subckt pump up upb dn dnb trim3 trim2 trim1 trim0 ibias vcp en vdd vss
* Devices with m > 1 are unit arrays with shared diffusions, so each unit
* carries half its drain and source junction.

* NMOS input mirror, self-biased cascode
* The mirror unit (w=4 l=2) runs 3.3 uA, so 15 units take the 50 uA of ibias.
* The 6 kohm drop sets the cascode gate about 0.3 V above the mirror gate.
* With 0.2 V the sink slices left saturation at 400 uA with fast devices at
* 125 C, because the shared cascode runs denser than the input one.
xrn ibias vbn vss sky130_fd_pr__res_high_po_0p35 l=4.63
xmndc vbn ibias nd0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=15
xmnd nd0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=15

* PMOS input mirror fed by 15 NMOS units
xmnf nf0 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=15
xmnfc pbc ibias nf0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 m=15
xrp vbp pbc vss sky130_fd_pr__res_high_po_0p35 l=3.09
xmpdc vbp pbc pd0 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=15
xmpd pd0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=15

* enable
xmei1 enb en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmei2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmen vbn enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmep vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* sink slices, 200 uA base and 13.3 uA x 2^k for trim bit k
xmnb ncs vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=60
xmnt0 ncs gn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=4
xmnt1 ncs gn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=8
xmnt2 ncs gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=16
xmnt3 ncs gn3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=32
* One cascode serves every slice, near the unit's current density, to keep
* nsw light. Charge on nsw and psw is traded with vcp whenever dump and vcp differ.
xmnc nsw ibias ncs vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58 m=10

* source slices
xmpb pcs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=60
xmpt0 pcs gp0 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=4
xmpt1 pcs gp1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=8
xmpt2 pcs gp2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=16
xmpt3 pcs gp3 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=32
xmpc psw pbc pcs vdd sky130_fd_pr__pfet_01v8 w=15 l=0.5 as=2.175 ad=2.175 ps=15.58 pd=15.58 m=30

* trim gate switches
* vbp falls to about 0.45 V with slow devices at -40 C, too low for the
* pfet alone to pass, so each source gate has an nfet beside it.
xmti0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtn0a gn0 trim0 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtn0b gn0 trimb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp0a gp0 trimb0 vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp0n gp0 trim0 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp0b gp0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtn1a gn1 trim1 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtn1b gn1 trimb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp1a gp1 trimb1 vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp1n gp1 trim1 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp1b gp1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtn2a gn2 trim2 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtn2b gn2 trimb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp2a gp2 trimb2 vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp2n gp2 trim2 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp2b gp2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmti3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xmtn3a gn3 trim3 vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtn3b gn3 trimb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp3a gp3 trimb3 vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp3n gp3 trim3 vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmtp3b gp3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* steering pairs
* Low-Vt switches stay well on with psw and nsw close to vcp.
xmsu vcp upb psw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmsud dump up psw vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.58 pd=40.58
xmsd vcp dn nsw vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58
xmsdd dump dnb nsw vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 as=1.74 ad=1.74 ps=12.58 pd=12.58

* half-size dummies on vcp, driven in antiphase
xmdu vcp up vcp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 as=2.9 ad=2.9 ps=20.58 pd=20.58
xmdd vcp dnb vcp vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58

* dump buffer, two-stage follower
* The up/dn mismatch current flows out through the buffer, so its output
* resistance sets the dump offset, and that offset trades charge between
* psw, nsw and vcp each cycle. Two stages keep it near 1 mV.
* The low-Vt pair keeps the 20 uA tail alive with vcp down at 0.45 V.
xmb1 ob dump tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=2
xmb2 oa vcp tail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 m=2
xmb3 ob ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2
xmb4 oa ob vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 m=2
xmbt tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=6
* second stage sinks 60 uA and sources as much as dump needs
xmb5 dump oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 m=2
xmb6 dump vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 m=18
* Miller capacitor, about 1 pF
xcc oa dump sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* holds dump through the unbalanced part of each pump pulse
xcd dump vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
cw_vcp vcp vss 10f
cw_dump dump vss 10f
cw_psw psw vss 8f
cw_nsw nsw vss 8f
cw_vbn vbn vss 10f
cw_vbp vbp vss 10f
cw_ibias ibias vss 10f
cw_pbc pbc vss 5f
.ends pump
