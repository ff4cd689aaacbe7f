# didot-spread: 3.2 GHz spread-spectrum clock generator on SKY130

didot-spread is a fractional-N clock generator for the transmit side of a
6.4 Gb/s serial link, at transistor level on SKY130 (1.8 V ±5 %, -40 to
125 °C). An LC VCO at 3.2 GHz is locked to a 100 MHz reference by a charge-pump
loop of about 1 MHz bandwidth. A CML divide-by-2 gives four 1.6 GHz phases to a
quarter-rate serializer, and a triangle-driven MASH 1-1-1 moves the division
ratio for 5000 ppm down-spread at 31.25 kHz. The pump is the current-steering
kind: both sources run all the time, and the branch they are steered into when
idle is held at the filter voltage by a unity-gain buffer.

```
 ref 100 MHz ──► PFD ──up/dn──► pump ─vcp─► filter ─vctrl─► VCO ◄── coil (pi model, Q 10)
                  ▲  rst        (trim)        ▲ preset         │ band[15:0]
                  │ div                       │ vpre           ▼
   restart ─► MMD 2/3 x4 (last bypass) ◄── ck0 tap ◄── 4 x CML-to-CMOS ◄── CML ÷2 ──► fcount (1.6 GHz, gated)
                  ▲ p[3:0], bypass                         │
                  │                                        └──► ck0/90/180/270 (50 fF each)
   sscg_ctrl (rtl/): sequencer, band search, trim, lock detect, triangle + MASH, registers (sck)
                                                         bias: ibias_vco, ibias_cml, ibias_cp, vpre
```

## Results

The figures come from the whole `.ci/run` of commit 8fe03d2 on a clean clone
with an empty HOME: both configurations with every corner, sample and fault,
39.9 minutes on 8 cores and 227.1 CPU-minutes (see Cost of a run below). The runs
of 89ba923 and 4c7bb76 gave every figure the same. Rows marked extracted are simulated with the drawn
divide-by-2 and quadrature buffers extracted (capacitance only) and every other
block as its schematic; rows marked schematic hold no drawn block. Mismatch rows
are the worst of 20 fixed-seed samples at each corner. Figures marked model come
from the `model` bench: block figures measured on transistors at the corner, a
Verilog-A oscillator, XSPICE logic and the control RTL itself through d_cosim.

| figure | limit | tt | ss_hot | ff_cold | bench, run |
|---|---|---|---|---|---|
| lowest VCO frequency, band 16 at 0.45 V (GHz, 6 ps step) | at most 3.12 | 2.909 | 2.751 | 3.090 | `vco`, extracted |
| highest VCO frequency, band 0 at 1.25 V (GHz, 6 ps step) | at least 3.28 | 3.482 | 3.306 | 3.681 | `vco`, extracted |
| least band overlap (% of a step) | at least 30 | 112 | 99 | 136 | `vco`, extracted |
| least band overlap between 0.55 and 1.15 V (MHz) | goal 24 | 29.2 | 24.6 | 34.8 | `vco`, extracted |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of a VCO or band-switch device (V) | at most 1.95 | 1.81, 1.81, 1.41 | 1.71, 1.71, 1.41 | 1.90, 1.90, 1.44 | `vco`, extracted |
| vctrl ripple at 6.4 GHz (mV) | reported | 9.2 | 7.4 | 8.3 | `vco_ripple`, VCO with the filter, extracted |
| quadrature phase error (deg) | at most 3.0 | 1.80 | 1.76 | 1.78 | `divider`, tank at 3.2 and 3.184 GHz, 20 samples, extracted |
| its mean and sigma over the 20 samples (deg) | sigma reported | 1.02, 0.39 | 1.13, 0.41 | 0.90, 0.38 | `divider`; over 200 samples 1.07, 0.56 at tt and 1.17, 0.58 at ss_hot (`make quadrature-yield`) |
| its mean plus three sigma (deg) | at most 3.0 (project row) | 2.19 | 2.36 | 2.04 | `divider`; over 200 samples 2.75 at tt and 2.90 at ss_hot |
| signed departures of ck90, ck180, ck270, mean less and plus three sigma (deg) | within ±3.0 (project rows) | -2.69 to 2.55, -2.28 to 1.92, -2.75 to 2.39 | -2.90 to 2.67, -2.44 to 2.07, -3.04 to 2.75 | -2.42 to 2.39, -1.98 to 1.71, -2.48 to 2.13 | `divider`, 20 samples (they read narrow, below), ck270 at ss_hot not met |
| share of parts with a departure beyond 3.0 deg (%) | at most 0.135 (three sigma) | 0.22 | 0.49 | | `make quadrature-yield`, normal fits of the departures over 200 samples, commit 62c5793, not met |
| the same from an ideal tank drive (deg) | at most 3.0 | 1.85 | 2.10 | 1.55 | `quad` (quadrature configuration), 20 samples, extracted |
| duty-cycle error (%) | at most 2.0 | 0.68 | 0.99 | 0.50 | `divider`, 20 samples, extracted |
| four phase buffers' power at 3.2 GHz (mW) | at most 9.6 at tt (project row) | 10.43 | | | `divider`, extracted, not met (below) |
| lock from reset to 20 ppm, band search and trim included (us) | at most 40 | 24.2 | 18.1 | 23.4 | `model`, extracted measurements, the longer of two targets placed either side of the preset frequency, control logic Verilated |
| peak reduction at 3.2 GHz, 1 MHz RBW (dB) | at least 10 | 11.70 | 11.71 | 11.69 | `model`, one triangle period, worse of the two worst band alignments |
| the same at the 1.6 GHz phases (dB) | reported | 8.75 | 8.75 | 8.74 | `model` |
| integrated jitter at the phases, 10 kHz to 50 MHz, spread off (ps rms) | at most 2.5 (stretch 2.0) | 0.56 | 0.55 | 0.56 | `model`, noise budget (estimate) |
| crossover (MHz), phase margin (deg) | reported | 0.98, 55.5 | 1.11, 51.7 | 0.89, 55.2 | `model`, fitted loop values |
| phase margin (deg) | at least 45 (project row) | 54.95 | 50.42 | 55.50 | `margin`, from its own band tuning, pump charge slope through the PFD and filter elements |
| its crossover (MHz) | reported | 1.068 | 1.200 | 0.953 | `margin` |
| VCO supply pushing (MHz/V), phases' delay against the buffers' supply (ps/mV) | reported | -84.96, -0.190 | -82.18, -0.226 | -78.87, -0.132 | `model`, at its lock point |
| largest flat supply noise, 10 kHz to 50 MHz, for 2.5 ps of jitter (nV/rtHz) | reported | 356 | 369 | 380 | `model`, the jitter row's condition on the supply |
| frequency error at the end of the settling run (ppm) | at most 20 | 0.315 | 0.845 | 0.018 | `loop`, settling run: transistor PFD, pump, filter, bias; behavioural VCO and dividers fitted at the corner (`model/divided_vco.va`), extracted |
| static phase error after trim (ps) | stretch 15 | 5.18 | 5.85 | 3.69 | `loop`, settling run, last microsecond |
| ten cycles with a wrong VCO count | 0 | 0 | 0 | 0 | `loop`, every block on transistors, integer mode and MASH at the bottom of the spread, extracted |
| sign of the correction of a planted lag | 1 | 1 | 1 | 1 | `loop`, every block on transistors, integer mode, extracted |
| model against transistors, step response (% of its peak) | at most 20 | 18.7 | 24.9 | 102.0 | `loop`, ten cycles on transistors, vctrl form, not met (below) |
| MMD periods with a wrong count, stored MASH sequence | 0 | 0 | 0 | 0 | `mmd`, clocked by an extracted buffer's tap |
| counter error after a 3 us hold | 0 | 0 | 0 | 0 | `counter`, schematic |
| filter transimpedance at 100 MHz (ohm) | at most 80 | 52.4 | 30.7 | 74.5 | `filter`, VCO as the load, schematic |
| vctrl against vpre 300 ns into the preset, pump on (mV) | at most 5 | 0.63 | 0.72 | 0.11 | `preset`, 1.15 V tap, schematic |
| pump up and down mismatch (%) | at most 5 | 0.62 | 0.70 | 0.71 | `pump`, schematic |
| reference spur at 3.2 GHz (dBc) | at most -42 | -105.1 | -104.5 | -105.5 | `spur`, PFD, pump, filter and bias on transistors in lock, worse trim end |
| power of the whole IP in lock, phases on 50 fF (mW) | at most 32 at tt | 28.51 | | | `power`, divide-by-2 and buffers extracted, logic 3.79 of it from synthesis and OpenSTA |
| logic routed: violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, +0.204, +0.115 (worst of slow and fast) | | | `flow`, the kit's OpenROAD flow on sky130hd, slow corner ss 100 °C 1.60 V, fast ff -40 °C 1.95 V, 5 % derate |
| net charge into vcp a reference cycle, div 200 ps behind ref, trim 0 (fC) | at least 0 (project row) | 40.5 | 42.2 | 42.7 | `pump`, through the PFD, schematic |
| preset buffer settling, 0.55 to 1.15 V and back (ns) | at most 300 | 186, 211 | 192, 244 | 173, 191 | `bias`, schematic |

The model bench's lock runs call the control logic as a Verilator library
through d_cosim and go on for two lock detector windows (5.6 us) after its lock
flag, or to their whole 42.5 us if the flag falls; one lock run at tt repeated on
the logic's Icarus image (`make lock-compare`, outside CI) gives the same band,
trim and lock time (`doc/failures.rst`).

The logic bench (`logic`, Icarus, no corners) passes every case with no
unknown output after reset: 0 failures, 0 unknown outputs. Its behavioural loop
locks from reset in 21.2 us, and in 27.4 us when the band check has to move the
band once.

The slow-and-cold and fast-and-hot crossings (ss at -40 °C, ff at 125 °C, each
at 1.71 and 1.89 V) are rows of their own for the VCO, divider (no mismatch),
MMD, pump and preset buffer benches, and all pass in the same run: fmin at most
3.092 GHz, fmax at least 3.307 GHz, overlap at least 89.7 %, device voltages at
most 1.91 V, phase error at most 0.06 degree and duty error at most 0.35 % at
3.2 GHz, pump mismatch at most 2.3 %, buffer settling at most 295 ns.

The divider bench finds, in its own deck and at its own 3 ps step, the band that
the control logic's band search and band check pick at the corner and a control
voltage that puts the tank within 0.1 % of 3.2 GHz, and again of 3.184 GHz, the
bottom of the spread. It prints the tank frequency of each point, and the worse
of the two points is the figure. The phase buffers' tails are six 1 um units at
225 uA, which take about a seventh off the phase sigma of the earlier 0.5 um
tails for no power. The four buffers draw 10.43 mW at tt against their 9.6 mW
budget, which stays in `signoff/pending`: 1 um tails at two thirds of the
current met the budget, but over 200 samples their phase error's mean plus
three sigma read 3.05 and 3.17 degrees against 3.0. `doc/quadrature.rst` gives where the power and the sigma go, the designs
that were tried, and the 200-sample run of `make quadrature-yield`.

CI's 20 fixed-seed samples read the phase spread narrow for this drawing: sigma
0.39 to 0.41 degree against 0.56 to 0.58 over 200 samples, so the CI rows show
more margin than the part has. The figure of record is the share of parts with
any signed departure beyond 3.0 degrees, from normal fits of the three
departures combined through their correlations over 200 samples (`make
quadrature-yield` on commit 62c5793): 0.22 % at tt and 0.49 % at ss_hot against
the 0.135 % of three sigma, with 3 and 5 samples over 2.5 degrees and none over
3.0. The same run puts CI's 20 samples at both crossings at 1.71 V. At the
slow-cold crossing one sample reads 3.014 degrees and the fitted share is
11.3 %, while the fast-hot crossing passes (0.007 %). All three stand in
`signoff/pending`.

The model's agreement with the transistors is not met. With the drawn blocks the
lock points sit at 0.71 to 0.82 V, where the transistor loop's free-running VCO
read 310 to 1560 ppm below the model's tuning curve fitted at a 4 ps step, and the
ten cycles read 93.4, 17.0 and 322.2 % (vctrl form, whole run of ce03a23). With
every VCO fit and the model's band table at the transistor loop's own 6 ps step
they read 12.8, 29.2 and 106.5 % (62c5793). With the model's VCO edges placed
within 0.25 ps of their crossings rather than on a 10 ps grid, and the settling
run's oscillator free of its 82 ppm integration error, they read 18.7, 24.9 and
102.0 % (89ba923): the figure moves by several points with the model's edge
timing alone, the two loops still start from different equilibria, and the ten
cycles carry the start's drift. On the schematic the same comparison read 15.9,
20.1 and 23.8 % after three recorded attempts, so the row stays in
`signoff/pending`.

Jitter is an estimate. Device noise comes from `.noise` at points of the
oscillator's cycle, weighted by impulse sensitivities from charge kicks, and is
shaped by the loop. The reference, PFD, MMD and buffer terms are assumed edge
jitters, not simulated. Bias flicker reaching the VCO's tail is the largest
term (0.46 ps of the 0.56 ps at tt).
The jitter figure counts device noise only, and holds with flat supply noise of
at most 356 nV/√Hz from 10 kHz to 50 MHz (`model`, the least of the three
corners). The VCO's supply pushing of -79 to -85 MHz/V carries most of that
term, and the buffers' -0.13 to -0.23 ps/mV the rest.

The ten cycles with every block on transistors cost about 3500 to 4400 s of CPU
for each simulated microsecond, so the loop is proven by the two runs: a
settling run with a behavioural oscillator fitted to the VCO measured at the
same corner, and ten reference cycles with every block on transistors, started
in lock.

`doc/plots/tuning.png` (VCO bands at each corner), `doc/plots/lock_tt.png` (the
settling run at tt) and `doc/plots/phase_noise_tt.png` (phase noise by source at
tt) are drawn by `make plots` from a whole run, with the two layouts below.

The datasheet is `doc/datasheet.rst`, and `doc/design_note.rst` gives each
departure from the 55 nm original.

## Cost of a run

A run's CPU moves with the machine, so it is compared through the five block
benches that the recent changes left alone (`vco`, `counter`, `mmd`, `pump` and
`quad`): 52.5 CPU-minutes in the whole run of commit ce03a23, the reference
below. A run's scale factor is their CPU in that run over 52.5, and its CPU
divided by the factor should stay within 250 CPU-minutes (`signoff/pending`
while it does not).

The whole `.ci/run` of commit 8fe03d2 on a clean clone, with an empty HOME and
nothing else running on 8 cores, took 39.9 minutes and 227.1 CPU-minutes (user
13,402 s and system 222 s of `/usr/bin/time -v`). Its five block benches took
43.97 CPU-minutes, a factor of 0.838, so 271.1 CPU-minutes on the reference
machine. That of 4c7bb76, whose code differs only in where the lag and pushing
decks write their band-switch nodesets, took 38.8 minutes and 219.1 CPU-minutes
with a factor of 0.790, so 277.5. The run of commit 89ba923, the same code as 4c7bb76, on the same
machine with a few single operating-point runs of about a minute of CPU beside
it, took 42.5 minutes and 256.4 CPU-minutes with a factor of 0.913, so 280.8.
The whole run of commit c6f5aeb, the same drawing before the model's oscillators
bounded their own steps and the operating points at ff_cold were placed
(`doc/failures.rst`, Loop bench, Loop model and Operating points), took 49.8
minutes and 299.9 CPU-minutes with a factor of 1.011, so 296.8; that of 62c5793,
53.1 minutes and 338.9 CPU-minutes with a factor of 1.023, so 331.3. All five ran
on this machine. The benches do not scale alike with the machine's load: the
loop bench's unchanged ten-cycle run took 292, 321, 233 and 248 CPU-s at tt in
the runs of c6f5aeb, 89ba923, 4c7bb76 and 8fe03d2, and the new settling run took 188 CPU-s at
tt run by hand beside two others, 291, 219 and 243 in the runs of 89ba923, 4c7bb76 and
8fe03d2. The phases are signoff's own wall-clock times; the rest of the run
installs, builds the layouts and the co-simulation image, and runs pytest and the
logic testbenches.

| configuration, phase | what runs | wall time (s), 62c5793 | wall time (s), 89ba923 | wall time (s), 8fe03d2 |
|---|---|---|---|---|
| quadrature: spec | 60 `quad` runs (20 samples at three corners) | 84 | 73 | 75 |
| quadrature: drc, lvs, pex, lef, faults | the two drawn cells, one layout fault | 11 | 10 | 10 |
| sscg: spec | every bench at every corner, sample and crossing | 2586 | 2033 | 1846 |
| sscg: faults | four faults, each rerunning its row at every corner | 388 | 334 | 341 |

The flow bench runs on one thread. In the run of 8fe03d2 it started about 11.5
minutes into the spec phase (1156 s of its own wall time) and ended last, so it
sets the phase's length.

Each bench's CPU comes from its own prints: `cpu_s` of every block bench run,
and the `cpu` lines of the loop, model, spur, power, margin and flow benches
(their ngspice, Verilator, OpenVAF, Yosys and OpenROAD children).

| bench | runs | CPU-minutes, ce03a23 (reference) | CPU-minutes, 62c5793 | CPU-minutes, 89ba923 | CPU-minutes, 8fe03d2 |
|---|---|---|---|---|---|
| `loop` | tt, ss_hot, ff_cold | 74.2 (24.3, 22.6, 27.3) | 83.1 (27.5, 25.7, 29.8) | 60.6 (20.1, 19.2, 21.3) | 47.7 (16.1, 14.9, 16.6) |
| `model` | tt, ss_hot, ff_cold | 68.0 (21.1, 21.1, 25.8) | 68.5 (21.6, 21.4, 25.5) | 45.1 (14.6, 15.0, 15.5) | 38.0 (12.4, 12.4, 13.1) |
| `divider` | 20 samples at three corners, four crossings, tt | 58.4 (65 runs, 54 s a run) | 79.4 (65 runs, 73 s a run) | 51.4 (65 runs, 47 s a run) | 48.4 (65 runs, 45 s a run) |
| `flow` | no corners (its own slow and fast corners) | | 17.8 | 16.0 | 14.9 |
| `spur` | tt, ss_hot, ff_cold | | 7.4 | 5.3 | 5.2 |
| `power` | tt | | 5.5 | 4.8 | 4.0 |
| `margin` | tt, ss_hot, ff_cold | | 2.9 | 2.9 | 2.3 |
| `vco` | three corners, four crossings | 21.4 | 22.7 | 20.0 | 18.2 |
| `counter` | three corners | 10.9 | 9.8 | 9.8 | 8.1 |
| `quad` (quadrature) | 20 samples at three corners | 9.3 | 9.8 | 8.6 | 8.7 |
| `mmd` | three corners, four crossings | 6.9 | 7.5 | 6.1 | 5.7 |
| `pump` | three corners, four crossings | 4.0 | 3.9 | 3.5 | 3.2 |
| `vco_ripple`, `preset`, `bias`, `filter` | three corners, and four crossings for `bias` | 2.1 | 2.4 | 2.2 | 1.9 |
| fault `band_switch_gate_tied` | `vco` at three corners | 9.8 | 9.2 | 7.9 | 8.2 |
| fault `pump_steering_swapped` | `pump` at three corners | 1.9 | 1.7 | 1.6 | 1.6 |
| fault `filter_r1_short` | `margin` at three corners | | 2.9 | 2.2 | 2.3 |
| the rest, by difference | pytest, logic testbenches and the logic fault, layouts, co-simulation builds, signoff's own checks, the benches' Python | 3.4 | 4.4 | 8.5 | 8.7 |

`make` on a fresh clone of 8fe03d2 with an empty HOME, run after that commit's
whole run with nothing beside it, took 5.5 minutes of wall time and 13.7
CPU-minutes (`/usr/bin/time -v` of the whole `make`: the layouts, the
co-simulation image and the loop bench at tt), printed a line as each simulation
started and ended, and gave the loop rows at tt as in the whole run (4.8 minutes
and 11.8 CPU-minutes on 965c19c, 7.9 and 19.2 after the run of 62c5793).

## Layout

The CML divide-by-2 and the quadrature buffer are drawn by `layout/div2.tcl`
and `layout/qbuf.tcl`, short Magic scripts that place the kit's device
generators and wire them by hand. `make layout` writes their GDS and LEF into
`build/layout`. `signoff/quadrature.toml` checks both cells (DRC, LVS, extraction,
LEF) and holds the drawn phase error to 3.0 degrees with the `quad` bench, and
every bench of `signoff/sscg.toml` that holds them simulates their extracted
netlists.

| cell | size (um) | area (um²) | wiring (fF) | drawing |
|---|---|---|---|---|
| div2 | 49 x 78.4 | 3841.6 | 288.1 | `doc/plots/layout_div2.png` |
| qbuf | 60.6 x 27 | 1636.2 | 208.2 | `doc/plots/layout_qbuf.png` |

Area and wiring are signoff's `CELL.area_um2` and `CELL.wiring_fF` from the
quadrature run. The divider's two latches are mirror images, with the clock,
track and hold pairs in AABBBBAA order and the 48 tail units of both latches in
one common-centroid row, dummies at the row ends, a tap strip up the middle and
a guard ring around the cell. Its cell also carries the tank feed to its top
edge, the I and Q lines, shielded by vss, to two buffer slots on each side, and
the supply feeds of both buffer stacks. The two buffers of a stack stand back
to back on one vdd rail, and every buffer's vdd and vss come through alike
straps from pins at the cell's centre, so that the I and Q sides see the same
supply (a 10 mV difference would move the Q phases by 1.19 degrees, `make quadrature-supply`). The route
from the VCO's tank to the divider's pins lies between cells and is a 3 fF
estimate a side in the decks.

The kit's technology LEF gives current limits at 90 °C. Derated to 125 °C by
Black's equation, they are 1.05 mA/um for metal1 and metal2 and 2.5 mA/um for
metal3 and metal4. The buffer's rails are metal1, metal2 and metal3 together,
and every feed strap of the divider's cell stays under these limits with the
whole current entering at one end (`doc/quadrature.rst`).

Every other analog block is a hand-written SPICE subcircuit in `cells/`, with
junction areas and estimated wire loads.

## Commands

```
make          # install what is missing, build the logic for co-simulation, run the loop at tt with a line per simulation, and print its table
make test     # what CI runs: pytest, the logic testbenches, and signoff run on each configuration
```

Both commands install what they use on a fresh machine: the pinned Python
packages of `requirements.txt`, and Debian packages where a tool is missing.

`make lock` refreshes `signoff/sscg.limits.toml` from the locked limits.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator,
OpenVAF, Yosys, Magic with the kit's sky130A set-up, KLayout's Python module (for `make plots`), Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of
this machine. `signoff run signoff/sscg.toml` runs every bench at every corner
and judges each figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block a file: vco, coil, div2, qbuf, mmd, fcount, pfd, pump, lf, bias |
| `benches/` | ngspice decks of the block benches and their post scripts |
| `layout/` | Magic scripts of the drawn divide-by-2 and quadrature buffer, and the script that draws their pictures |
| `rtl/` | the control logic `sscg_ctrl`: sequencer, band search, pump trim, lock detector, registers, triangle and MASH |
| `tb/` | the self-checking logic testbenches around a behavioural loop, and their runner |
| `model/` | block measurements, the Verilog-A VCO and model decks, the noise budget, the `model` and `loop` benches |
| `signoff/` | the two sign-off configurations (`sscg`, `quadrature`), the locked limits and the pending list |
| `doc/` | design review, design failures, datasheet notes |
| `tests/` | pytest cases, and the planted-bug patches of the faults in `tests/faults/` |
