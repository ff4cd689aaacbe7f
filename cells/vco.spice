* LC VCO for the 3.2 GHz SSCG, with the coil outside the cell

* one band element: a MIM pair joined by an NMOS switch
.subckt vco_band_cell tp tn band von voff vdd vss side=5
* MIM side length sets the step, set per bit by the parent
xcp tp sp sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xcn tn sn sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* switch: 38 ohm on, Q of 35 to 55 for the closed pair
xsw sp band sn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* The switch ends are pulled to the inverted band bit, so an open switch sits at voff and its
* junctions stay reverse biased under the tank swing. An open element passes most of the swing
* on to these resistors, so they are 78 kohm (20 kohm cost 4 to 7 % of the swing).
xrp sp bandb vss sky130_fd_pr__res_high_po_0p35 l=72
xrn sn bandb vss sky130_fd_pr__res_high_po_0p35 l=72

* inverter, minimum size, it only drives the bias resistors
* Its levels are von (0.05 of vdd) and voff (0.65 of vdd). An open switch's ends swing about
* 0.55 V around voff, and from vdd they would put 2.3 V across the grounded gate. A closed
* switch's ends dip about 0.1 V, which from vss would put 2 V on the gate at 1.89 V.
xinvp bandb band voff vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn bandb band von vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_bandb bandb vss 1f
.ends

.subckt vco tp tn vctrl band15 band14 band13 band12 band11 band10 band9 band8 band7 band6 band5
+ band4 band3 band2 band1 band0 ibias vdd vss
* cross-coupled pair: 36 um each, because 24 um left only 0.38 V of swing at ss and 125 C
xm1 tp tn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6
xm2 tn tp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=6

* tail mirror, 100 uA in, 40 units out
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=40

* gate filter: 107 kohm and 0.8 pF, corner near 1.8 MHz against bias noise
xrf ibias tailg vss sky130_fd_pr__res_high_po_0p35 l=100
xcf tailg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* tail capacitor, 1.3 pF shorts the second harmonic at the common source
xct tail vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* varactor gate bias, 0.87 and 0.65 of vdd, and the band cells' levels, 0.65 and 0.05 of vdd
* Two taps offset the C-V steps of two varactor groups, which spreads the gain over the
* whole control window instead of a peak near 1 V.
xrva vdd vhi vss sky130_fd_pr__res_high_po_0p35 l=7
xrvb vhi vlo vss sky130_fd_pr__res_high_po_0p35 l=12
xrvc vlo von vss sky130_fd_pr__res_high_po_0p35 l=33.1
xrvd von vss vss sky130_fd_pr__res_high_po_0p35 l=1.93
xcvh vhi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvl vlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcvn von vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* gate feeds, 10 kohm keeps the gate settling near 7 ns
xrgph gph vhi vss sky130_fd_pr__res_high_po_0p35 l=9
xrgpl gpl vlo vss sky130_fd_pr__res_high_po_0p35 l=9
xrgnh gnh vhi vss sky130_fd_pr__res_high_po_0p35 l=9
xrgnl gnl vlo vss sky130_fd_pr__res_high_po_0p35 l=9

* varactors, about 120 MHz/V at 3.2 GHz
* Inversion-mode NMOS varactors (source and drain on vctrl) stand in for
* sky130_fd_pr__cap_var_lvt, whose model does not load with the corner libraries we use.
* Coupling MIM of 0.56 pF, three times the varactor at full inversion.
xccph tp gph sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xccpl tp gpl sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xccnh tn gnh sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xccnl tn gnl sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xvarph vctrl gph vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9
xvarpl vctrl gpl vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9
xvarnh vctrl gnh vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9
xvarnl vctrl gnl vctrl vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=9

* vctrl decoupling, 1.2 pF of the filter's C3
* It sits beside the varactors so that their second-harmonic current returns here and not
* through the vctrl route. The filter's R3 and C3 are sized with it.
xcvctrl vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* fixed tank capacitance, puts code 8 on 3.2 GHz at 0.85 V at tt
xcfix tp tn sky130_fd_pr__cap_mim_m3_1 w=19.5 l=19.5

* band bank, band0 is filled first
* The frequency step of an element grows with the cube of frequency. The first eight elements
* are smaller, which puts code 8 in the middle of the range, and the last eight taper down,
* which evens out the band overlap at the low end where the varactor gain is smallest.
xb0 tp tn band0 von vlo vdd vss vco_band_cell side=4.84
xb1 tp tn band1 von vlo vdd vss vco_band_cell side=4.84
xb2 tp tn band2 von vlo vdd vss vco_band_cell side=4.84
xb3 tp tn band3 von vlo vdd vss vco_band_cell side=4.84
xb4 tp tn band4 von vlo vdd vss vco_band_cell side=4.84
xb5 tp tn band5 von vlo vdd vss vco_band_cell side=4.84
xb6 tp tn band6 von vlo vdd vss vco_band_cell side=4.84
xb7 tp tn band7 von vlo vdd vss vco_band_cell side=4.84
xb8 tp tn band8 von vlo vdd vss vco_band_cell side=5.91
xb9 tp tn band9 von vlo vdd vss vco_band_cell side=5.85
xb10 tp tn band10 von vlo vdd vss vco_band_cell side=5.8
xb11 tp tn band11 von vlo vdd vss vco_band_cell side=5.75
xb12 tp tn band12 von vlo vdd vss vco_band_cell side=5.69
xb13 tp tn band13 von vlo vdd vss vco_band_cell side=5.64
xb14 tp tn band14 von vlo vdd vss vco_band_cell side=5.58
xb15 tp tn band15 von vlo vdd vss vco_band_cell side=5.53

* wiring
cw_tp tp vss 10f
cw_tn tn vss 10f
cw_tail tail vss 5f
cw_tailg tailg vss 2f
cw_vctrl vctrl vss 5f
cw_gph gph vss 2f
cw_gpl gpl vss 2f
cw_gnh gnh vss 2f
cw_gnl gnl vss 2f
cw_von von vss 2f
.ends
