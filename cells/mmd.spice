* Multi-modulus divider, 8 to 31: four TSPC 2/3 cells on the 1.6 GHz clock

* TSPC output stages, k scales the widths
* Restart forces q with a single transistor. Once the clocks have stopped
* low, the opposing path is off (clk low, y precharged high), so the state
* is static for as long as restart is held.
.subckt mmd_tspc_out x clk rst q vdd vss k=1
xp1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn1 y x mid vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn2 mid clk vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xp2 q y vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k} l=0.15 ad={1.26*k*0.29} as={1.26*k*0.29} pd={2*(1.26*k+0.29)} ps={2*(1.26*k+0.29)}
xn3 q clk low vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn4 low y vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn5 q rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_y y vss 0.3f
cw_q q vss 0.5f
.ends mmd_tspc_out

.subckt mmd_tspc_set x clk setb q vdd vss k=1
xp1 y clk vdd vdd sky130_fd_pr__pfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn1 y x mid vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn2 mid clk vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xp2 q y vdd vdd sky130_fd_pr__pfet_01v8 w={1.26*k} l=0.15 ad={1.26*k*0.29} as={1.26*k*0.29} pd={2*(1.26*k+0.29)} ps={2*(1.26*k+0.29)}
xn3 q clk low vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xn4 low y vss vss sky130_fd_pr__nfet_01v8 w={0.84*k} l=0.15 ad={0.84*k*0.29} as={0.84*k*0.29} pd={2*(0.84*k+0.29)} ps={2*(0.84*k+0.29)}
xp3 q setb vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
cw_y y vss 0.3f
cw_q q vss 0.5f
.ends mmd_tspc_set

* TSPC flip-flops: q+ = not f, with f built into the first stage
.subckt mmd_tspc_inv d clk rst q vdd vss
xp1 top d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 x clk top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout x clk rst q vdd vss mmd_tspc_out
.ends mmd_tspc_inv

.subckt mmd_tspc_aoi a m p clk rst q vdd vss k=1
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 mid m top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 mid p top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 x clk mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 x m low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn3 low p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xout x clk rst q vdd vss mmd_tspc_out k={k}
.ends mmd_tspc_aoi

.subckt mmd_tspc_aoi3 a m p bypass clk rst q vdd vss
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 mid m top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 mid p top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 upper bypass mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp5 x clk upper vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 x m low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn3 low p vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn4 x bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout x clk rst q vdd vss mmd_tspc_out
.ends mmd_tspc_aoi3

.subckt mmd_tspc_nand a b clk rst q vdd vss
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 x clk top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xout x clk rst q vdd vss mmd_tspc_out
.ends mmd_tspc_nand

.subckt mmd_tspc_nand_set a b clk setb q vdd vss
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 top b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 x clk top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xout x clk setb q vdd vss mmd_tspc_set
.ends mmd_tspc_nand_set

.subckt mmd_tspc_nor_set a b clk setb q vdd vss k=1
xp1 top a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 mid b top vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 x clk mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout x clk setb q vdd vss mmd_tspc_set k={k}
.ends mmd_tspc_nor_set

* static gates
.subckt mmd_inv a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_inv

.subckt mmd_nand a b y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 y a low vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xn2 low b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends mmd_nand

* keeper: long channels, a fifth of a minimum inverter or less
* The nfet is twice as long as the pfet because a 1 is written mostly through
* a pfet, and with slow devices at -40 C and 1.71 V an l=1 nfet held it off.
.subckt mmd_keeper a y vdd vss
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends mmd_keeper

* Static load flop for p and bypass, with weak keepers. It is static
* because restart can hold the chain for many microseconds.
.subckt mmd_load d clk clkb q vdd vss
* the pfet is wider because the nfet passes little of a 1 when cold
xn1 d clkb ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 d clk ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv1 ma mb vdd vss mmd_inv
xkeep1 mb ma vdd vss mmd_keeper
* The slave is written as restart falls and must settle before the first
* cell decides, about two clock periods later, so its gate and inverter
* are wider.
xn2 mb clk sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 mb clkb sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 q sa vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn3 q sa vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep2 q sa vdd vss mmd_keeper
.ends mmd_load

.subckt mmd ck p3 p2 p1 p0 bypass restart div vdd vss
* restart buffer
xrb restart restartb vdd vss mmd_inv
xrs restartb rst vdd vss mmd_inv

* Restart is synchronised by three flops, the last on the falling edge, so
* the gate below opens without a glitch about two clock periods after
* restart falls, when the load register already holds p and bypass.
xckb ck ckb vdd vss mmd_inv
xsync1 restartb ck vss held vdd vss mmd_tspc_inv
xsync2 held ck vss early vdd vss mmd_tspc_inv
xsync3 early ckb vss stop vdd vss mmd_tspc_inv
xsync4 stop run vdd vss mmd_inv
xgate ck run ckgb vdd vss mmd_nand
* gated clock: cell 0 and retimer, about 30 fF
xpg ckg ckgb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xng ckg ckgb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* load register, clocked as m2 rises and once as restart falls
* load clock drivers: ten transmission gates
xpl1 loadb m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpl2 loadb restartb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnl1 loadb m2 lowload vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xnl2 lowload restartb vss vss sky130_fd_pr__nfet_01v8 w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
xpl3 load loadb vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnl3 load loadb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xl3 p3 load loadb q3 vdd vss mmd_load
xl2 p2 load loadb q2 vdd vss mmd_load
xl1 p1 load loadb q1 vdd vss mmd_load
xl0 p0 load loadb q0 vdd vss mmd_load
xlb bypass load loadb hold vdd vss mmd_load

* 2/3 cells: a toggles, m marks the end of a cycle
* The slow corner's critical loop runs from ckg through a0 and m1 back into
* cell 0 within one clock period. Cell 1 therefore keeps m1 in true form,
* with no inverter after it, and the two flops on that loop are wider.
xa0 a0 m0 q0 ckg rst a0 vdd vss mmd_tspc_aoi k=1.5
xm0 a0 m1 ckg rst mb0 vdd vss mmd_tspc_nand
xi0 mb0 m0 vdd vss mmd_inv

xa1 a1 m1 q1 a0 rst a1 vdd vss mmd_tspc_aoi
xa1b a1 a1b vdd vss mmd_inv
xm1 a1b mb2 a0 restartb m1 vdd vss mmd_tspc_nor_set k=1.5

xa2 a2 m2 q2 a1 rst a2 vdd vss mmd_tspc_aoi
xm2 a2 m3 a1 rst mb2 vdd vss mmd_tspc_nand
xi2 mb2 m2 vdd vss mmd_inv

* While bypassed the last cell is held with a3 low and m3 high, the state
* right after its end of cycle, so it rejoins in step. Holding m3 high also
* makes cell 2 the last cell.
xa3 a3 m3 q3 hold a2 rst a3 vdd vss mmd_tspc_aoi3
xa3b a3 a3b vdd vss mmd_inv
xholdb hold holdb vdd vss mmd_inv
xm3 a3b holdb a2 restartb m3 vdd vss mmd_tspc_nand_set

* retimer: m0 on the gated clock, stretched to two clock periods
xr0 mb0 ckg rst r0 vdd vss mmd_tspc_inv
xr0b r0 r0b vdd vss mmd_inv
xr1 r0b ckg rst r1 vdd vss mmd_tspc_inv
xpo1 ormid r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpo2 divb r1 ormid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xno1 divb r0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xno2 divb r1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output driver for the PFD and the logic clock, 20 fF
xpo3 div divb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno3 div divb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
cw_ckg ckg vss 4f
cw_a0 a0 vss 2f
cw_m1 m1 vss 1.5f
cw_a1 a1 vss 1.5f
cw_mb2 mb2 vss 1f
cw_m2 m2 vss 1.5f
cw_a2 a2 vss 1.5f
cw_m3 m3 vss 1.5f
cw_load load vss 3f
cw_hold hold vss 1f
cw_div div vss 3f
.ends mmd
