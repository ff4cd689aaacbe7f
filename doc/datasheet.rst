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

Registers
---------

The host reaches the IP through a four-wire serial port (``sck``, ``csn``,
``mosi``, ``miso``). The configuration lives in the ``sck`` domain and drives the
bias and pump enables directly, so the IP starts without a divided clock. The
reset values start the IP and lock it at 3.2 GHz with spread off, so no write is
needed.

A frame is 24 bits, sent MSB first while ``csn`` is low: a write bit (1 for a
write), a 7-bit address and 16 data bits. ``mosi`` is sampled on the rising
edge of ``sck``. For a read, ``miso`` carries the data from the falling edge
after the eighth bit, and it is low while ``csn`` is high. A write takes effect
on the 24th rising edge. Bits after the 24th are ignored, and a frame cut short
by ``csn`` writes nothing. ``sck`` runs only during a frame. The logic bench
drives it at 10 MHz.

.. list-table::
   :widths: 8 14 10 10 58
   :header-rows: 1

   * - address
     - field
     - access
     - reset
     - description
   * - 0x00
     - ``enable`` [0]
     - rw
     - 1
     - bias, pump and the start-up sequence. Low holds the divided-clock logic
       in reset and switches bias and pump off
   * - 0x00
     - ``spread`` [1]
     - rw
     - 0
     - triangle spread, followed at any time. It starts once lock is reported
       and stops at once when written 0
   * - 0x00
     - ``frac`` [2]
     - rw
     - 0
     - plain fractional-N at 15 + NFRAC/32768 with spread off
   * - 0x00
     - ``band_override`` [3]
     - rw
     - 0
     - use ``BAND`` instead of the band search and band check
   * - 0x00
     - ``trim_override`` [4]
     - rw
     - 0
     - use ``TRIM`` instead of the trim from the Kvco counts
   * - 0x01
     - ``NFRAC`` [14:0]
     - rw
     - 32767
     - fraction for ``frac``. A value below 30148 (3.184 GHz, the bottom of the
       spread) is stored as 30148
   * - 0x02
     - ``BAND`` [4:0]
     - rw
     - 8
     - band code 0 to 16 for ``band_override``. A value above 16 is stored as 16
   * - 0x03
     - ``TRIM`` [3:0]
     - rw
     - 4
     - pump trim for ``trim_override``, Icp = 200 uA x (1 + TRIM/15)
   * - 0x04
     - ``lock`` [0], ``no_clock`` [1], ``cal_fail`` [2]
     - r
     - 0
     - status, the same as the output pins
   * - 0x05
     - band [4:0]
     - r
     - 8
     - band code in use
   * - 0x06
     - trim [3:0]
     - r
     - 4
     - pump trim in use
   * - 0x07
     - Kvco count [13:0]
     - r
     - 0
     - difference of the two counts of 256 reference cycles at 0.55 and
       1.15 V. One count is 1.30 MHz/V of Kvco

Other addresses read 0 and ignore writes. ``spread`` is the only field that the
running IP follows. The others are sampled when calibration starts, so they
should be written with ``enable`` low and take effect when it is written 1.

The status bits cross into the ``sck`` domain through two-flop synchronizers.
Band, trim and the Kvco count cross together as one word by a handshake that
only moves while ``sck`` runs, so a read can return the word from before the
last change. Reading a status register twice gives the current value.

``cal_fail`` is set when the calibration cannot succeed. The IP then goes on to
close the loop with a known trim, and retries the whole calibration when no lock
comes within about 80 us of closing the loop:

* a Kvco count under 10 (a VCO that does not tune) gives trim 15;
* a trim outside 0 to 15, that is a Kvco count of 52 or less (under 68 MHz/V)
  or of 112 or more (about 146 MHz/V and above), gives trim 15 or 0;
* a band that still misses 3.184 to 3.200 GHz after one move, or would have
  to move past code 0 or 16, keeps the band last counted and the computed trim.

``no_clock`` is raised when the divided clock has not toggled for 32 reference
cycles. It forces ``lock`` low, holds the divided-clock logic in reset and
retries start-up every 320 ns until the divider runs again.

``lock`` is raised after two counter windows of 256 reference cycles within
±4 counts of the expected count (one count is 244 ppm), and dropped after two
windows beyond ±8, when the error accumulated since lock passes 8 counts, or
when two or three whole divided cycles have slipped against the reference.
