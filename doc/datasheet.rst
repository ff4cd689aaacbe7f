SSCG datasheet (first loop)
===========================

The SSCG locks an LC VCO at 3.2 GHz to a 100 MHz reference and gives four
1.6 GHz phases (ck0, ck90, ck180, ck270) to a quarter-rate serializer. Spread
off, the loop runs at integer N = 32 from VCO to reference. Spread on, a
triangle of 3200 reference cycles drives a 15-bit MASH 1-1-1, which moves the
MMD ratio between 12 and 19 around a mean that falls from 16 to 15.92, so the
output is spread down by 4997 ppm.

Every figure here is from the schematic (hand-written netlists with junction
areas and estimated wire loads). The README gives each figure with its corner
and run.

Blocks and ports
----------------

.. list-table::
   :header-rows: 1
   :widths: 12 50 38

   * - cell
     - ports, in order
     - notes
   * - vco
     - tp tn vctrl band15 ... band0 ibias vdd vss
     - NMOS cross-coupled pair, 4 mA tail mirrored 40 times from ibias,
       16 switched MIM pairs (band[i] high adds pair i, so a higher code is a
       lower frequency), MOS varactors AC-coupled through MIM
   * - coil
     - tp tn ct
     - pi model, 2 x 1 nH, Q 10 at 3.2 GHz, 30 fF a side, ct to vdd
   * - div2
     - tp tn ip in qp qn ibias vdd vss
     - two CML latches, 1.2 mA each, clock AC-coupled from the tank
   * - qbuf
     - inp inn out ibias vdd vss
     - CML to CMOS, six placed: four phases (50 fF each), the feedback buffer
       on I and a dummy on Q
   * - mmd
     - ck p3 p2 p1 p0 bypass restart div vdd vss
     - four TSPC 2/3 cells, ratio 16 + P (bypass low) or 8 + P[2:0] (bypass
       high). P and bypass are loaded about three clock periods before each
       divided edge and set the next period. restart holds the chain, and the
       first divided edge comes 3 to 4 clock periods after its release
   * - fcount
     - ck gate clear q13 ... q0 vdd vss
     - 14-bit ripple counter of static C2MOS stages, gate retimed on the falling
       edge of ck so only whole pulses are counted
   * - pfd
     - ref div rst up upb dn dnb vdd vss
     - tri-state PFD with about 150 ps of reset delay. rst high holds up and dn
       low
   * - pump
     - up upb dn dnb trim3 ... trim0 ibias vcp en vdd vss
     - current-steering pump, Icp = 200 uA x (1 + trim/15), dump node held at
       vcp by a two-stage unity-gain buffer
   * - lf
     - vcp vzero vctrl vpre pre_en vdd vss
     - R1 8.2 kohm, C1 80 pF, C2 5 pF, R3 8 kohm, C3 0.7 pF of MIM plus the
       VCO input (1.2 pF in all). Transmission-gate presets to vpre
   * - bias
     - en ibias_vco ibias_cml ibias_cp vpre pre_sel1 pre_sel0 vdd vss
     - constant-gm reference, 100 uA out of ibias_vco, 50 uA out of ibias_cp,
       the ibias_cml gate line (unit nfet w=4 l=0.5 at 50 uA), preset taps
       0.55, 0.85 and 1.15 V (pre_sel 00, 01, 10) through a unity-gain buffer

Bias lines
----------

``ibias_vco`` and ``ibias_cp`` are currents sourced by the bias block into a
diode-connected NMOS in the receiving block. ``ibias_cml`` is a gate voltage:
every CML tail in div2 and qbuf is the unit device of the bias block repeated
with ``m`` and ``mult``.

Departures from the architecture
--------------------------------

The PFD has a reset input (``rst``). During the filter preset the sequencer will
hold it, so both pump currents stay in the dump branch instead of fighting the
preset buffer.

The filter has a ``vdd`` port. The preset switches must pass up to 1.15 V, and an
NMOS switch with a 1.8 V gate cannot, so they are transmission gates with their
own inverter.

The VCO's varactors are inversion-mode NMOS devices. The kit's cap_var_lvt
model file does not load in the sign-off model header (ngspice reports missing
parameters).

The spread logic has a fixed-fraction mode (``frac_en_i``, ``nfrac_i``), plain
fractional-N with spread off. The loop bench uses it to hold the MASH at the
bottom of the spread (F = 30148) for its ten transistor cycles.

The preset taps come from a resistor ladder across vdd, so they move by ±5 %
with the supply (0.52 to 1.21 V over the corners).

Known limits of this first cut
------------------------------

The six quadrature buffers take about 10.8 mW at tt against 9.6 mW in the power
budget, and the VCO takes about 7.4 mW against 7.2 mW. The open band switches
and the tank see up to vdd + 0.6 V. Device stress has not been analysed.
