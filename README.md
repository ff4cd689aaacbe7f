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
   sscg_ctrl (rtl/): sequencer, band search, trim, lock detect, triangle + MASH, registers (sck)
                                                         bias: ibias_vco, ibias_cml, ibias_cp, vpre
```

## Results

All figures are from the schematic netlists (no block is drawn yet). Unless a row
says otherwise they come from one whole `signoff run signoff/sscg.toml` on a clean
clone of commit 4b181cd (spec phase 39 minutes on 8 cores). Mismatch rows are the
worst of 20 fixed-seed samples at each corner. Figures marked model come from the
`model` bench: block figures measured on transistors at the corner, a Verilog-A
oscillator, XSPICE logic and the control RTL itself through d_cosim.

| figure | limit | tt | ss_hot | ff_cold | bench, run |
|---|---|---|---|---|---|
| lowest VCO frequency, band 16 at 0.45 V (GHz) | at most 3.12 | 2.901 | 2.745 | 3.081 | `vco` |
| highest VCO frequency, band 0 at 1.25 V (GHz) | at least 3.28 | 3.469 | 3.293 | 3.667 | `vco` |
| least band overlap (% of a step) | at least 30 | 117 | 104 | 136 | `vco` |
| least band overlap between 0.55 and 1.15 V (MHz) | goal 24 | 30.5 | 25.8 | 35.2 | `vco` |
| largest \|Vgs\|, \|Vgd\|, \|Vds\| of a VCO or band-switch device (V) | at most 1.95 | 1.81, 1.81, 1.42 | 1.72, 1.72, 1.43 | 1.90, 1.90, 1.44 | `vco` |
| vctrl ripple at 6.4 GHz (mV) | reported | 10.1 | 8.0 | 9.3 | `vco_ripple`, VCO with the filter |
| quadrature phase error (deg) | at most 3.0 | 2.28 | 2.43 | 2.02 | `divider`, 20 samples |
| duty-cycle error (%) | at most 2.0 | 0.59 | 0.62 | 0.80 | `divider`, 20 samples |
| lock from reset to 20 ppm, band search and trim included (us) | at most 40 | 24.2 | 19.4 | 23.4 | `model`, the longer of two targets placed either side of the preset frequency |
| peak reduction at 3.2 GHz, 1 MHz RBW (dB) | at least 10 | 11.70 | 11.69 | 11.69 | `model`, two triangle periods, worse of the two worst band alignments |
| the same at the 1.6 GHz phases (dB) | reported | 8.75 | 8.75 | 8.74 | `model` |
| integrated jitter at the phases, 10 kHz to 50 MHz, spread off (ps rms) | at most 2.5 (stretch 2.0) | 0.61 | 0.53 | 0.54 | `model`, noise budget (estimate) |
| crossover (MHz), phase margin (deg) | reported | 1.00, 55.4 | 1.10, 51.9 | 0.94, 55.5 | `model`, fitted loop values |
| frequency error at the end of the settling run (ppm) | at most 20 | 0.08 | 1.23 | 0.02 | `loop`, settling run: transistor PFD, pump, filter, bias; behavioural VCO and dividers fitted at the corner |
| static phase error after trim (ps) | stretch 15 | 6.29 | 6.59 | 6.12 | `loop`, settling run, last microsecond |
| ten cycles with a wrong VCO count | 0 | 0 | 0 | 0 | `loop`, every block on transistors, integer mode and MASH at the bottom of the spread |
| sign of the correction of a 100 ps planted error | 1 | 1 | 1 | 1 | `loop`, every block on transistors, integer mode |
| model against transistors, phase-step response (% of its peak) | at most 20 | 15.9 | 20.1 | 23.8 | not met: the whole run's transistor waveforms against the model's runs repeated after the preset mend below |
| MMD periods with a wrong count, stored MASH sequence | 0 | 0 | 0 | 0 | `mmd` |
| counter error after a 3 us hold | 0 | 0 | 0 | 0 | `counter` |
| filter transimpedance at 100 MHz (ohm) | at most 80 | 52.4 | 30.7 | 74.5 | `filter`, VCO as the load |
| vctrl against vpre 300 ns into the preset, pump on (mV) | at most 5 | 0.63 | 0.72 | 0.11 | `preset`, 1.15 V tap |
| pump up and down mismatch (%) | at most 5 | 0.62 | 0.70 | 0.71 | `pump` |
| preset buffer settling, 0.55 to 1.15 V and back (ns) | at most 300 | 186, 211 | 192, 244 | 173, 191 | `bias` |

The logic bench (`logic`, Icarus, no corners) passes every case with no
unknown output after reset: 0 failures, 0 unknown outputs. Its behavioural loop
locks from reset in 21.2 us, and in 27.4 us when the band check has to move the
band once.

The model's agreement with the transistors is not met. In the whole run the
settling runs at ss_hot and ff_cold read 84.9 and 89.9 %, because the model
started from the nominal 0.85 V preset while the transistors' taps follow the
supply. With that mended, the model's runs against the same transistor
waveforms read 15.9, 20.1 and 23.8 % (the ten all-transistor cycles), so the
row stays in `signoff/pending` with its three attempts.

The slow-and-cold and fast-and-hot crossings (ss at -40 °C, ff at 125 °C, each
at 1.71 and 1.89 V) are rows of their own for the VCO, divider (no mismatch),
MMD, pump and preset buffer benches, and all pass in the same run: fmin at most
3.087 GHz, fmax at least 3.292 GHz, overlap at least 97 %, device voltages at
most 1.91 V, pump mismatch at most 2.3 %, buffer settling at most 295 ns.

Jitter is an estimate. Device noise comes from `.noise` at points of the
oscillator's cycle, weighted by impulse sensitivities from charge kicks, and is
shaped by the loop. The reference, PFD, MMD and buffer terms are assumed edge
jitters, not simulated. Bias flicker reaching the VCO's tail is the largest
term (0.52 ps of the 0.61 ps at tt).

The ten cycles with every block on transistors cost about 5000 s of CPU for each
simulated microsecond at tt, so the loop is proven by the two runs: a settling run
with a behavioural oscillator fitted to the VCO measured at the same corner, and
ten reference cycles with every block on transistors, started in lock.

`doc/plots/tuning.png` (VCO bands at each corner), `doc/plots/lock_tt.png` (the
settling run at tt) and `doc/plots/phase_noise_tt.png` (phase noise by source at
tt) are drawn by `make plots` from a whole run.

The reference spur, the power and the logic's OpenROAD flow are not measured
yet. They wait for their benches and stand in `signoff/pending`.

Every analog block is a hand-written SPICE subcircuit in `cells/`. Figures
marked schematic come from those netlists with junction areas and estimated
wire loads. Nothing has been drawn yet, so no figure comes from an extracted
layout.

## Commands

```
make          # install what is missing, build the logic for co-simulation, run the loop at tt and print its table
make test     # what CI runs: pytest, the logic testbenches, and signoff run on each configuration
```

Both commands install what they use on a fresh machine: the pinned Python
packages of `requirements.txt`, and Debian packages where a tool is missing.

`make lock` refreshes `signoff/sscg.limits.toml` from the locked limits.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Verilator,
OpenVAF, Yosys, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command of
this machine. `signoff run signoff/sscg.toml` runs every bench at every corner
and judges each figure against the locked limits. Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Layout of the repository

| path | contents |
|---|---|
| `cells/` | one block a file: vco, coil, div2, qbuf, mmd, fcount, pfd, pump, lf, bias |
| `benches/` | ngspice decks of the block benches and their post scripts |
| `rtl/` | the control logic `sscg_ctrl`: sequencer, band search, pump trim, lock detector, registers, triangle and MASH |
| `tb/` | the self-checking logic testbenches around a behavioural loop, and their runner |
| `model/` | block measurements, the Verilog-A VCO and model decks, the noise budget, the `model` and `loop` benches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, datasheet notes |
| `tests/` | pytest cases, and the planted-bug patches of the faults in `tests/faults/` |
