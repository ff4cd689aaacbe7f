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
   restart ─► MMD 2/3 x4 (last bypass) ◄── fb buffer ◄── CML ÷2 ──► 4 x CML-to-CMOS ─► ck0/90/180/270
                  ▲ p[3:0], bypass                              │               (50 fF each)
                  │                                             └──► fcount (1.6 GHz, gated)
   triangle + MASH 1-1-1 (rtl/, clocked from div)        bias: ibias_vco, ibias_cml, ibias_cp, vpre
```

## Results

All figures are from the schematic netlists (no block is drawn yet) and come from
one whole `signoff run signoff/sscg.toml` (57 minutes on 8 cores, verdict
SIGNOFF OPEN). Mismatch rows
are the worst of 20 fixed-seed samples at each corner.

| figure | limit | tt | ss_hot | ff_cold | bench, run |
|---|---|---|---|---|---|
| lowest VCO frequency, band 16 at 0.45 V (GHz) | at most 3.12 | 2.901 | 2.745 | 3.082 | `vco` |
| highest VCO frequency, band 0 at 1.25 V (GHz) | at least 3.28 | 3.477 | 3.303 | 3.674 | `vco` |
| least band overlap (% of a step) | at least 30 | 115 | 102 | 135 | `vco` |
| least band overlap between 0.55 and 1.15 V (MHz) | goal 24 | 30.3 | 25.5 | 34.8 | `vco` |
| quadrature phase error (deg) | at most 3.0 | 2.48 | 2.50 | 2.42 | `divider`, 20 samples |
| duty-cycle error (%) | at most 2.0 | 0.67 | 0.63 | 0.94 | `divider`, 20 samples |
| frequency error at the end of the settling run (ppm) | at most 20 | 0.55 | 2.86 | 0.24 | `loop`, settling run: transistor PFD, pump, filter, bias; behavioural VCO and dividers fitted at the corner |
| ten cycles with a wrong VCO count | 0 | 0 | 0 | 0 | `loop`, every block on transistors, integer mode and MASH at the bottom of the spread |
| sign of the correction of a 100 ps planted error | 1 | 1 | 1 | 1 | `loop`, every block on transistors, integer mode |
| MMD periods with a wrong count, stored MASH sequence | 0 | 0 | 0 | 0 | `mmd` |
| counter error after a 3 us hold | 0 | 0 | 0 | 0 | `counter` |
| filter transimpedance at 100 MHz (ohm) | at most 80 | 52.8 | 27.4 | 74.0 | `filter`, VCO as the load |
| vctrl against vpre 300 ns into the preset, pump on (mV) | at most 5 | 0.64 | 0.69 | 0.10 | `preset`, 1.15 V tap |
| pump up and down mismatch (%) | at most 5 | 1.65 | 1.94 | 1.76 | `pump` |
| preset buffer settling, 0.55 to 1.15 V and back (ns) | at most 300 | 186, 211 | 192, 244 | 173, 191 | `bias` |

The ten cycles with every block on transistors cost 5081 s of CPU for each
simulated microsecond at tt (`loop` bench, `ten_cycles` run, printed as
`transistor_cpu_s_per_us`, in a whole `signoff run` on 8 busy cores; 3700 to
4000 in lighter runs). A 2.5 us whole-loop run would take three to three and a
half hours a corner, far over the 30 minutes allowed, so the loop is proven by the two runs: a settling run with a
behavioural oscillator fitted to the VCO measured at the same corner, and ten
reference cycles with every block on transistors, started in lock.

`doc/plots/tuning.png` (VCO bands at each corner) and `doc/plots/lock_tt.png`
(the settling run at tt) are drawn by `make plots` from that run.

Jitter, lock time from reset, spread reduction, reference spur, power and the
model's agreement with the transistors are not measured yet: they wait for the
loop model, the noise budget, the spur and power benches, and the calibration
logic. Each stands in `signoff/pending`.

Every analog block is a hand-written SPICE subcircuit in `cells/`. Figures
marked schematic come from those netlists with junction areas and estimated
wire loads. Nothing has been drawn yet, so no figure comes from an extracted
layout. Rows that are not met yet, and the parts not built yet, are listed in
`signoff/pending` with their reasons.

## Commands

```
make          # build the logic for co-simulation and run the loop at tt, with its results table
make test     # what CI runs: pytest, the logic testbench, and signoff run on each configuration
```

`make lock` refreshes `signoff/sscg.limits.toml` from the locked limits.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys,
Python 3 with numpy, scipy and pytest, and `signoff`, the sign-off command of
this machine. `signoff run signoff/sscg.toml` runs every bench at every corner
and judges each figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block a file: vco, coil, div2, qbuf, mmd, fcount, pfd, pump, lf, bias |
| `benches/` | ngspice decks of the block benches and their post scripts |
| `rtl/` | triangle, MASH 1-1-1 and the MMD control mapping in SystemVerilog |
| `tb/` | the self-checking logic testbench |
| `model/` | measurements (`measure.py`), the loop bench (`loop.py`), the d_cosim wrapper |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, datasheet notes |
| `tests/` | pytest cases |
