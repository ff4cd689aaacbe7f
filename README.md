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

RESULTS_TABLE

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
