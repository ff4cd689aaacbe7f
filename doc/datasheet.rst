SSCG datasheet
==============

The SSCG locks an LC VCO at 3.2 GHz to a 100 MHz reference and gives four
1.6 GHz phases (ck0, ck90, ck180, ck270) to a quarter-rate serializer. Spread
off, the loop runs at integer N = 32 from VCO to reference. Spread on, a
triangle of 3200 reference cycles drives a 15-bit MASH 1-1-1, which moves the
MMD ratio between 12 and 19 around a mean that falls from 16 to 15.92, so the
output is spread down by 4997 ppm.

The divide-by-2 and the quadrature buffers are drawn, and every bench that
holds them simulates their extracted netlists. The other blocks are still
hand-written netlists with junction areas and estimated wire loads. The README
gives each figure with its corner and run.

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
     - two CML latches, 1.2 mA each, clock AC-coupled from the tank; drawn,
       49 x 78.4 um, with the I and Q lines and the supply feeds of two
       buffers on each side
   * - qbuf
     - inp inn out tap ibias vdd vss
     - CML to CMOS, four placed, one a phase (50 fF each); tap is a small
       inverter behind out, and ck0's tap clocks the MMD (17 fF); drawn,
       44.4 x 27 um, two back to back against each side of the divide-by-2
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
     - R1 8.2 kohm, C1 80 pF, C2 4.4 pF, R3 5 kohm, C3 0.5 pF of MIM. The VCO
       holds 1.2 pF more beside its varactors, so C3 is 2.2 pF in all with the
       varactor input. Transmission-gate presets to vpre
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

The PFD has a reset input (``rst``). The sequencer holds it through every
filter preset, so both pump currents stay in the dump branch instead of fighting
the preset buffer, and releases it together with the MMD restart.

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

Start-up and calibration
------------------------

After reset, with enable high, the sequencer runs from the divided clock. The
times below are from the logic bench's behavioural loop, measured from the
release of reset.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - state
     - action
     - time
   * - start
     - bias and VCO settle, vctrl preset to 0.85 V
     - 1 us
   * - band search
     - binary search over codes 0 to 16 at 0.85 V, 128 reference cycles a
       code, aimed at 2048 counts (2043 with spread on)
     - 1.85 us a code, five codes at most
   * - Kvco counts
     - 256 reference cycles each at 0.55 and 1.15 V
     - 3.1 us each
   * - band check
     - 3.184 and 3.200 GHz must lie between the two counts with two counts to
       spare, else the band moves once and both counts are repeated
     -
   * - trim
     - trim = round(15 x (K0/Kmeas - 1)), K0 = 140 MHz/V, clipped to 0 to 15. A
       clipped trim sets the calibration failure and keeps the clipped value.
       A count difference under 10 sets it too, with trim 15
     -
   * - close
     - vctrl preset to 0.85 V, then the MMD restart and the PFD reset are
       released on one reference edge
     - 0.5 us
   * - wait for lock
     - two windows of 256 reference cycles within 4 counts
     -
   * - locked
     - spread follows its register. Loss of lock starts calibration again
     -

The logic bench locks from reset in 21.2 us, and in 27.4 us when the band check
moves the band once. The loop model gives the lock time at each corner (README).

A reference-domain watchdog raises ``no_clock`` when the divided clock has not
toggled for 32 reference cycles, forces lock low and pulses the MMD restart until
the clock returns.

Known limits
------------

The VCO takes about 7.6 mW against 7.2 mW (``vco`` bench). With the divide-by-2
unclocked and the bias on, the four buffers draw 14.5 mW at tt, more than when
clocked, because their first inverters and later stages sit at their trip point;
they have no enable. That figure is from a single run of the ``quad`` deck with
a static drive on the drawing of commit 4d9bb4c, which is not kept as a bench.

The band switches' ends are biased at 0.65 and 0.05 of vdd, so that no VCO
device sees more than the 1.95 V that the kit's documentation gives for its
1.8 V devices.

Registers
---------

The host reaches the IP through a four-wire serial port (``sck``, ``csn``,
``mosi``, ``miso``). The configuration lives in the ``sck`` domain and drives the
bias and pump enables directly, so the IP starts without a divided clock. The
reset values start the IP and lock it at 3.2 GHz (integer 16) with spread off,
so no write is needed.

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
     - fractional-N at NINT + NFRAC/32768. Low is integer mode at NINT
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
     - 0
     - fractional part of the ratio for ``frac``, stored as written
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
     - ``lock`` [0], ``no_clock`` [1], ``cal_fail`` [2], ``ratio_error`` [3]
     - r
     - 0
     - status. The first three are the output pins, ``ratio_error`` is only
       read here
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
   * - 0x08
     - ``NINT`` [4:0]
     - rw
     - 16
     - integer part of the ratio, stored as written
   * - 0x09
     - ``DEPTH`` [1:0]
     - rw
     - 0
     - spread depth, 0 being the full 5000 ppm

Other addresses read 0 and ignore writes. ``spread`` is the only field that the
running IP follows. The others are sampled when calibration starts, so they
should be written with ``enable`` low and take effect when it is written 1.

The status bits cross into the ``sck`` domain through two-flop synchronizers.
Band, trim and the Kvco count cross together as one word by a handshake that
only moves while ``sck`` runs, so a read can return the word from before the
last change. Reading a status register twice gives the current value.

Frequency and spread depth
~~~~~~~~~~~~~~~~~~~~~~~~~~

The VCO runs at 2 x 100 MHz x N, where N is the ratio after the divide-by-2.
In integer mode N is NINT. In fractional mode N is NINT + NFRAC/32768 and the
MASH runs all the time. With spread on, the triangle takes the ratio down from
N by the depth that ``DEPTH`` selects and back, in 3200 divided cycles. In
integer mode the spread starts at 16 - 1/32768, so the reset values give the
usual 3.2 GHz down-spread.

The VCO is only required to cover 3.12 to 3.28 GHz, that is N from 15.6 to
16.4, and the whole spread must fit in that range because spread can be turned
on at any time. The sequencer checks the ratio when calibration starts:

* integer mode accepts NINT = 16 only, because 15 and 17 give 3.0 and 3.4 GHz;
* fractional mode accepts N from 15.6 + span/32768 to 16.4, with the span of
  the table below. That is NINT = 15 with NFRAC of 19661 + span or more, or
  NINT = 16 with NFRAC up to 13107.

A ratio outside these ranges is rejected. The IP then runs in integer mode at
16 (3.2 GHz), with spread at the programmed depth if ``spread`` is set, and
raises ``ratio_error``, which stays up until a calibration starts with an
accepted ratio or the divided-clock logic is reset. NINT and NFRAC still read
back as written. We check the pair at the start of
calibration, not at the write, so the order of the writes does not matter.

.. list-table::
   :widths: 30 18 16 36
   :header-rows: 1

   * - setting
     - N
     - VCO
     - result
   * - integer, NINT 16 (reset)
     - 16
     - 3.2 GHz
     - accepted
   * - fractional, NINT 15, NFRAC 30148
     - 15.92004
     - 3.18401 GHz
     - accepted
   * - fractional, NINT 16, NFRAC 6554
     - 16.20001
     - 3.24000 GHz
     - accepted
   * - integer, NINT 17
     - 17
     - 3.4 GHz
     - rejected, runs at 3.2 GHz
   * - fractional, NINT 16, NFRAC 16384
     - 16.5
     - 3.3 GHz
     - rejected, runs at 3.2 GHz
   * - fractional, NINT 15, NFRAC 21000, DEPTH 0
     - 15.64087
     - 3.12817 GHz
     - rejected, the spread would reach 15.561
   * - fractional, NINT 15, NFRAC 21000, DEPTH 3
     - 15.64087
     - 3.12817 GHz
     - accepted, the spread reaches 15.621

The triangle moves F by a fixed step every divided cycle for 1600 cycles and
back, carrying 8 bits below the LSB. Every depth has the same 3200-cycle period
and returns exactly to its top. The span is the distance from the top to the
floor in units of 1/32768, and the depth and mean offset below are for a top of
3.2 GHz. A new ``DEPTH`` is taken when spread next starts, so a running ramp
never changes its step.

.. list-table::
   :widths: 10 18 16 12 20 24
   :header-rows: 1

   * - DEPTH
     - step (LSB a cycle)
     - floor of F
     - span
     - depth
     - mean offset
   * - 0
     - 419/256
     - 30148
     - 2620
     - 4997 ppm
     - -2500 ppm
   * - 1
     - 314/256
     - 30804
     - 1964
     - 3746 ppm
     - -1874 ppm
   * - 2
     - 210/256
     - 31454
     - 1314
     - 2506 ppm
     - -1255 ppm
   * - 3
     - 105/256
     - 32110
     - 658
     - 1255 ppm
     - -629 ppm

The calibration follows the programmed ratio. The band search counts 128
reference cycles and aims at 128 x N, rounded, or at the middle of the spread
when ``spread`` is set at the start (2043 counts at the reset values, 2045 at
DEPTH 2). The band check asks that N and the floor of the spread, N -
span/32768, both lie between the counts at 0.55 and 1.15 V with 2 counts to
spare, even with spread off. The lock detector sums the ratio that the spread
logic issues before quantization, so it follows N, the MASH and the triangle
without a separate setting.

Calibration failures
~~~~~~~~~~~~~~~~~~~~

``cal_fail`` is set when the calibration cannot succeed. The IP then goes on to
close the loop with a known trim, and retries the whole calibration when no lock
comes within about 80 us of closing the loop:

* a Kvco count under 10 (a VCO that does not tune) gives trim 15;
* a trim outside 0 to 15, that is a Kvco count of 52 or less (under 68 MHz/V)
  or of 112 or more (about 146 MHz/V and above), gives trim 15 or 0;
* a band that still misses the range from the floor of the spread to N (3.184
  to 3.200 GHz at the reset values) after one move, or would have to move past
  code 0 or 16, keeps the band last counted and the computed trim.

``no_clock`` is raised when the divided clock has not toggled for 32 reference
cycles. It forces ``lock`` low, holds the divided-clock logic in reset and
retries start-up every 320 ns until the divider runs again.

``lock`` is raised after two counter windows of 256 reference cycles within
±4 counts of the expected count (one count is 244 ppm), and dropped after two
windows beyond ±8, when the error accumulated since lock passes 8 counts, or
when two or three whole divided cycles have slipped against the reference.
