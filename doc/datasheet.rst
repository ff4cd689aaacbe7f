didot-spread datasheet
======================

didot-spread is a 3.2 GHz spread-spectrum fractional-N clock generator for the
transmit side of a 6.4 Gb/s serial link, on SKY130 at 1.8 V. An LC VCO is
locked to a 100 MHz reference by a charge-pump loop of about 1 MHz bandwidth,
and a CML divide-by-2 gives four 1.6 GHz phases (ck0, ck90, ck180, ck270) to a
quarter-rate serializer. Spread off, the loop runs at integer N = 32 from VCO
to reference. Spread on, a triangle of 3200 reference cycles drives a 15-bit
MASH 1-1-1, which moves the MMD ratio between 12 and 19 around a mean that
falls from 16 to 15.92, so the output is spread down by 4997 ppm.

The divide-by-2 and the quadrature buffers are drawn, and every bench that
holds them simulates their extracted netlists. The other blocks are
hand-written netlists with junction areas and estimated wire loads. The design
note gives each departure from the 55 nm design that this IP follows.

Features
--------

* 3.2 GHz LC VCO with 17 bands of a 16-element thermometer bank, 3.12 to
  3.28 GHz at every corner
* four CMOS phases at 1.6 GHz, each for a 50 fF load, with at most 3.0 degrees
  of quadrature error and 2 % of duty-cycle error, except for the quadrature
  error with slow devices at -40 °C (see Known limits)
* 100 MHz reference, integer N = 16 after the divide-by-2, or fractional with a
  15-bit fraction
* triangle down-spread of 5000 ppm at 31.25 kHz, in four depths, for at least
  10 dB of peak reduction at 1 MHz RBW
* current-steering charge pump, 200 to 400 uA at the three corners, with its
  idle branch held at the filter voltage by a unity-gain buffer
* band search, Kvco count and pump trim after every reset, with no register
  write needed, and lock within 40 us
* lock, loss-of-lock, no-clock and calibration-failure flags
* four-wire serial register port
* 1.8 V ±5 %, -40 to 125 °C

Block diagram
-------------

::

    ref 100 MHz --> PFD --up/dn--> pump --vcp--> filter --vctrl--> VCO <-- coil (pi model, Q 10)
                     ^  rst       (trim)           ^ preset         | band[15:0]
                     | div                         | vpre           v
    restart --> MMD 2/3 x4 (last bypass) <-- ck0 tap <-- 4 x CML-to-CMOS <-- CML /2 --> fcount (1.6 GHz, gated)
                     ^ p[3:0], bypass                         |
                     |                                        +--> ck0/90/180/270 (50 fF each)
    sscg_ctrl: sequencer, band search, trim, lock detect, triangle + MASH, registers (sck)
                                                     bias: ibias_vco, ibias_cml, ibias_cp, vpre

The control logic ``sscg_ctrl`` runs in three clock domains. The main domain is
clocked by the MMD's divided output (92 to 137 MHz over all bands and ratios).
The reference domain owns the counter window, the MMD restart, the watchdog and
the slip check. The register port runs on ``sck``. The domains are joined by
two-flop synchronizers and a request and acknowledge handshake.

Pins
----

Every digital pin swings from vss to vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - pin
     - direction
     - level
     - description
   * - ``vdd``
     - supply
     - 1.71 to 1.89 V
     - one supply for every block and the logic
   * - ``vss``
     - supply
     - 0 V
     - ground and substrate
   * - ``ref``
     - input
     - CMOS, 100 MHz
     - reference, into the PFD and the logic's ``clk_ref_i``. The loop
       testbenches drive it through 50 ohm with 40 ps edges
   * - ``rst_ni``
     - input
     - CMOS, active low
     - asynchronous reset of the logic. The registers return to their reset
       values, which start the IP
   * - ``sck``
     - input
     - CMOS
     - register port clock, running only during a frame (10 MHz in the logic
       bench)
   * - ``csn``
     - input
     - CMOS, active low
     - register port frame select
   * - ``mosi``
     - input
     - CMOS
     - register port data in, sampled on the rising edge of ``sck``
   * - ``miso``
     - output
     - CMOS
     - register port data out from the falling edge of ``sck``, low while
       ``csn`` is high
   * - ``ck0``, ``ck90``, ``ck180``, ``ck270``
     - output
     - CMOS, 1.6 GHz
     - quadrature phases for the serializer, 50 fF each
   * - ``lock``
     - output
     - CMOS
     - loop in lock, from the divided-clock domain
   * - ``no_clock``
     - output
     - CMOS
     - the divided clock has stopped, from the reference domain
   * - ``cal_fail``
     - output
     - CMOS
     - the last calibration could not succeed and a known trim was used

The status outputs change with the divided or reference clock and must be
synchronized by the host. Their values can also be read at address 0x04.

Inside the IP the logic drives the analog blocks as follows. These nets are not
pins.

.. list-table::
   :header-rows: 1
   :widths: 28 28 44

   * - logic port
     - block port
     - use
   * - ``bias_en_o``, ``pump_en_o``
     - bias ``en``, pump ``en``
     - the ``enable`` register bit, in the ``sck`` domain
   * - ``pre_en_o``, ``pre_sel_o[1:0]``
     - lf ``pre_en``, bias ``pre_sel1``, ``pre_sel0``
     - filter preset and tap (00 for 0.55 V, 01 for 0.85 V, 10 for 1.15 V)
   * - ``pfd_rst_o``
     - pfd ``rst``
     - holds up and dn low through every preset
   * - ``band_o[15:0]``
     - vco ``band15`` ... ``band0``
     - thermometer band code, code c sets the lowest c bits
   * - ``trim_o[3:0]``
     - pump ``trim3`` ... ``trim0``
     - pump trim
   * - ``mmd_restart_o``, ``p_o[3:0]``, ``bypass_o``
     - mmd ``restart``, ``p3`` ... ``p0``, ``bypass``
     - divider restart and ratio
   * - ``clk_div_i``
     - mmd ``div``
     - divided clock
   * - ``count_gate_o``, ``count_clear_o``, ``count_q_i[13:0]``
     - fcount ``gate``, ``clear``, ``q13`` ... ``q0``
     - frequency counter window, clear and count

Modes
-----

The VCO runs at 2 x 100 MHz x N, where N is the ratio after the divide-by-2.
There are three modes.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - mode
     - setting
     - ratio
   * - integer
     - ``frac`` 0, ``spread`` 0
     - N = NINT, with the MASH cleared so that no quantization noise is added
   * - fractional
     - ``frac`` 1
     - N = NINT + NFRAC/32768, with the MASH running all the time
   * - spread
     - ``spread`` 1, in either mode
     - the triangle takes N down from its top by the depth that ``DEPTH``
       selects and back, in 3200 divided cycles. In integer mode the top is
       16 - 1/32768, so the reset values give the usual 3.2 GHz down-spread

The reset values select integer mode at NINT = 16 (3.2 GHz) with spread off.

The VCO is only required to cover 3.12 to 3.28 GHz, that is N from 15.6 to
16.4, and the whole spread must fit in that range because spread can be turned
on at any time. The sequencer checks the ratio when calibration starts:

* integer mode accepts NINT = 16 only, because 15 and 17 give 3.0 and 3.4 GHz;
* fractional mode accepts N from 15.6 + span/32768 to 16.4, with the span of
  the depth table below. That is NINT = 15 with NFRAC of 19661 + span or more,
  or NINT = 16 with NFRAC up to 13107.

A ratio outside these ranges is rejected. The IP then runs in integer mode at
16 (3.2 GHz), with spread at the programmed depth if ``spread`` is set, and
raises ``ratio_error``, which stays up until a calibration starts with an
accepted ratio or the divided-clock logic is reset. NINT and NFRAC still read
back as written. We check the pair at the start of calibration, not at the
write, so the order of the writes does not matter.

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

Start-up and calibration
------------------------

After reset, with ``enable`` high, the sequencer runs from the divided clock.
The times below are from the logic bench's behavioural loop, measured from the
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
moves the band once. The loop model gives the lock time at each corner in the
electrical characteristics below.

The calibration follows the programmed ratio. The band search counts 128
reference cycles and aims at 128 x N, rounded, or at the middle of the spread
when ``spread`` is set at the start (2043 counts at the reset values, 2045 at
DEPTH 2). The band check asks that N and the floor of the spread, N -
span/32768, both lie between the counts at 0.55 and 1.15 V with 2 counts to
spare, even with spread off. The lock detector sums the ratio that the spread
logic issues before quantization, so it follows N, the MASH and the triangle
without a separate setting.

``lock`` is raised after two counter windows of 256 reference cycles within
±4 counts of the expected count (one count is 244 ppm), and dropped after two
windows beyond ±8, when the error accumulated since lock passes 8 counts, or
when two or three whole divided cycles have slipped against the reference.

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
     - pump trim for ``trim_override``, Icp = 200 uA x (1 + TRIM/15) at tt,
       ss_hot and ff_cold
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

Electrical characteristics
--------------------------

The corners are tt (27 °C, 1.8 V), ss_hot (125 °C, 1.71 V, resistors and
capacitors high) and ff_cold (-40 °C, 1.89 V, resistors and capacitors low).
The figures come from the whole sign-off run of commit 89ba923, with every
corner, sample and fault. A figure marked extracted was simulated with the
drawn divide-by-2 and quadrature buffers extracted (capacitance only) and every
other block as its schematic, and one marked schematic holds no drawn block.
Mismatch figures are the worst of 20 fixed-seed samples at each corner. Figures
marked model come from the ``model`` bench, whose loop model takes block
figures measured on transistors at the corner and runs the control RTL itself.
Limits marked (project row) are the design's own, beside the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 13 9 9 9 30

   * - parameter
     - limit
     - tt
     - ss_hot
     - ff_cold
     - bench, run
   * - lowest VCO frequency, band 16 at 0.45 V (GHz, 6 ps step)
     - at most 3.12
     - 2.909
     - 2.751
     - 3.090
     - ``vco``, extracted
   * - highest VCO frequency, band 0 at 1.25 V (GHz, 6 ps step)
     - at least 3.28
     - 3.482
     - 3.306
     - 3.681
     - ``vco``, extracted
   * - least band overlap (% of a step)
     - at least 30
     - 112
     - 99
     - 136
     - ``vco``, extracted
   * - least band overlap between 0.55 and 1.15 V (MHz)
     - goal 24
     - 29.2
     - 24.6
     - 34.8
     - ``vco``, extracted
   * - largest \|Vgs\|, \|Vgd\|, \|Vds\| of a VCO or band-switch device (V)
     - at most 1.95
     - 1.81, 1.81, 1.41
     - 1.71, 1.71, 1.41
     - 1.90, 1.90, 1.44
     - ``vco``, extracted
   * - vctrl ripple at 6.4 GHz (mV)
     - reported
     - 9.2
     - 7.4
     - 8.3
     - ``vco_ripple``, VCO with the filter, extracted
   * - quadrature phase error (deg)
     - at most 3.0
     - 1.80
     - 1.76
     - 1.78
     - ``divider``, tank at 3.2 and 3.184 GHz, 20 samples, extracted
   * - its mean and sigma over the samples (deg)
     - sigma reported
     - 1.02, 0.39
     - 1.13, 0.41
     - 0.90, 0.38
     - ``divider``, 20 samples, extracted
   * - its mean plus three sigma (deg)
     - at most 3.0 (project row)
     - 2.19
     - 2.36
     - 2.04
     - ``divider``, 20 samples, extracted
   * - signed departures of ck90, ck180, ck270, mean less and plus three sigma
       (deg)
     - within ±3.0 (project rows)
     - -2.69 to 2.55, -2.28 to 1.92, -2.75 to 2.39
     - -2.90 to 2.67, -2.44 to 2.07, -3.04 to 2.75
     - -2.42 to 2.39, -1.98 to 1.71, -2.48 to 2.13
     - ``divider``, 20 samples, extracted; ck270 at ss_hot not met
   * - share of parts with a departure beyond 3.0 deg (%)
     - at most 0.135 (three sigma, project figure)
     - 0.22
     - 0.49
     -
     - ``make quadrature-yield``, normal fits over 200 samples, extracted, not
       met
   * - the same from an ideal tank drive (deg)
     - at most 3.0
     - 1.85
     - 2.10
     - 1.55
     - ``quad`` (quadrature configuration), 20 samples, extracted
   * - duty-cycle error (%)
     - at most 2.0
     - 0.68
     - 0.99
     - 0.50
     - ``divider``, 20 samples, extracted
   * - four phase buffers' power at 3.2 GHz (mW)
     - at most 9.6 at tt (project row)
     - 10.43
     -
     -
     - ``divider``, extracted, not met
   * - reference spur (dBc)
     - at most -42
     - -105.1
     - -104.5
     - -105.5
     - ``spur``, PFD, pump and filter on transistors with the VCO gain, worse
       trim end (15), schematic with the divide-by-2 extracted
   * - power of the whole IP in lock, phases loaded by 50 fF (mW)
     - at most 32 at tt
     - 28.51
     -
     -
     - ``power``, transistors, divide-by-2 and buffers extracted; logic from
       synthesis and OpenSTA
   * - lock from reset to 20 ppm, band search and trim included (us)
     - at most 40
     - 24.2
     - 18.1
     - 23.4
     - ``model``, extracted measurements, the longer of two targets placed
       either side of the preset frequency, lock flag held for two detector
       windows after it rises
   * - peak reduction at 3.2 GHz, 1 MHz RBW (dB)
     - at least 10
     - 11.70
     - 11.71
     - 11.69
     - ``model``, one triangle period, worse of the two worst band alignments
   * - the same at the 1.6 GHz phases (dB)
     - reported
     - 8.75
     - 8.75
     - 8.74
     - ``model``
   * - integrated jitter at the phases, 10 kHz to 50 MHz, spread off (ps rms)
     - at most 2.5 (stretch 2.0)
     - 0.56
     - 0.55
     - 0.56
     - ``model``, noise budget (estimate), device noise only, with supply noise
       at most the limit below
   * - crossover (MHz), phase margin (deg)
     - reported
     - 0.98, 55.5
     - 1.11, 51.7
     - 0.89, 55.2
     - ``model``, fitted loop values
   * - phase margin (deg), loop from the margin bench's own measurements
     - at least 45 (project row)
     - 54.95
     - 50.42
     - 55.50
     - ``margin``, one band's tuning, the pump's charge slope through the PFD
       (263.8, 267.3, 282.2 uA) and the filter's elements, schematic with the
       divide-by-2 extracted
   * - its crossover (MHz)
     - reported
     - 1.068
     - 1.200
     - 0.953
     - ``margin``
   * - VCO supply pushing at the lock point (MHz/V)
     - reported
     - -84.96
     - -82.18
     - -78.87
     - ``model``, VCO with its bias, 20 mV supply step
   * - phases' delay against the buffers' supply (ps/mV)
     - reported
     - -0.190
     - -0.226
     - -0.132
     - ``model``, the phase that moves most, 10 mV step, extracted
   * - largest flat supply noise, 10 kHz to 50 MHz, for 2.5 ps (nV/rtHz)
     - reported
     - 356
     - 369
     - 380
     - ``model``, device noise and the supply term together
   * - frequency error at the end of the settling run (ppm)
     - at most 20
     - 0.315
     - 0.845
     - 0.018
     - ``loop``, settling run with a behavioural VCO and dividers fitted at the
       corner, extracted
   * - static phase error after trim (ps)
     - stretch 15
     - 5.18
     - 5.85
     - 3.69
     - ``loop``, settling run, last microsecond, extracted
   * - cycles with a wrong VCO count, of ten
     - 0
     - 0
     - 0
     - 0
     - ``loop``, every block on transistors, integer mode and MASH at the
       bottom of the spread, extracted
   * - sign of the correction of a planted lag
     - 1
     - 1
     - 1
     - 1
     - ``loop``, every block on transistors, integer mode, extracted
   * - model against transistors, step response (% of its peak)
     - at most 20
     - 18.7
     - 24.9
     - 102.0
     - ``loop``, extracted, not met
   * - MMD periods with a wrong count, stored MASH sequence
     - 0
     - 0
     - 0
     - 0
     - ``mmd``, clocked by an extracted buffer's tap
   * - counter error after a 3 us hold
     - 0
     - 0
     - 0
     - 0
     - ``counter``, schematic
   * - filter transimpedance at 100 MHz (ohm)
     - at most 80
     - 52.4
     - 30.7
     - 74.5
     - ``filter``, VCO as the load, schematic
   * - vctrl against vpre 300 ns into the preset, pump on (mV)
     - at most 5
     - 0.63
     - 0.72
     - 0.11
     - ``preset``, 1.15 V tap, schematic
   * - pump up and down mismatch (%)
     - at most 5
     - 0.62
     - 0.70
     - 0.71
     - ``pump``, schematic
   * - net charge into vcp a reference cycle, div 200 ps behind ref, trim 0
       (fC)
     - at least 0 (project row)
     - 40.5
     - 42.2
     - 42.7
     - ``pump``, through the PFD, schematic
   * - preset buffer settling, 0.55 to 1.15 V and back (ns)
     - at most 300
     - 186, 211
     - 192, 244
     - 173, 191
     - ``bias``, schematic

The spur
bench finds its own lock point, sets the static phase offset where the pump's
net charge a cycle is zero at trim 0 and at trim 15, and turns the 100 MHz
component of vctrl into a sideband with the VCO gain it measured. The power
bench starts the whole IP in lock at tt with a supply for each block: VCO 7.39,
divide-by-2 4.14, four buffers 10.52, MMD 0.52, counter 0.30, bias 0.97, pump
0.69, PFD 0.19 and control logic 3.79 mW. The logic drew 2.94 mW before its
clk_div paths were cut into flop stages to meet 7.0 ns at the slow corner, which
added about 190 flops. The logic's figure comes from the
bench's own synthesis to sky130hd cells and OpenSTA at tt with activity from a
gate-level run in lock with spread on, and it holds no clock tree.

The control logic is judged without corners. Its self-checking bench
(``logic``, Icarus) passes every case with 0 failures and 0 unknown outputs
after reset. The routed flow of the logic (``flow``, the kit's OpenROAD flow)
is judged at its own slow and fast corners with a 5 % derate. It routes with no
violation and meets setup and hold at both: 5198 cells on 81068 um² of core at
58 % utilization.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - parameter
     - limit
     - ``flow``, slow and fast corners
   * - violations after detailed routing
     - 0
     - 0
   * - worst setup slack (ns)
     - at least 0
     - +0.204 (slow), +2.268 (fast)
   * - worst hold slack (ns)
     - at least 0
     - +0.308 (slow), +0.115 (fast)

The slow-and-cold and fast-and-hot crossings (ss at -40 °C, ff at 125 °C, each
at 1.71 and 1.89 V) pass in the same run for the VCO, divider (no mismatch),
MMD, pump and preset buffer benches: fmin at most 3.092 GHz, fmax at least
3.307 GHz, overlap at least 89.7 %, device voltages at most 1.91 V, phase error
at most 0.06 degree and duty error at most 0.35 % at 3.2 GHz, pump mismatch at
most 2.3 %, buffer settling at most 295 ns.

The bias currents take their stated values at tt, ss_hot and ff_cold, where the
resistor corner offsets the temperature: the constant-gm reference's current
goes as 1/(mobility x R²). At the crossings the two shifts add. The ``bias``
bench reads ibias_vco and ibias_cp into diode loads at 59.2 and 29.6 uA at the
slow-and-cold crossing at 1.71 V (63.7 and 31.9 uA at 1.89 V) and at 184.6 and
92.3 uA at the fast-and-hot crossing at 1.89 V (174.1 and 87.1 uA at 1.71 V),
against 100.5 and 50.2 uA at tt (schematic, whole run of commit fb4aa25). The
pump mirrors ibias_cp, so it falls well short of 200 to 400 uA at the
slow-and-cold crossing and runs above it at the fast-and-hot one, and the trim,
set from the counted VCO gain alone, does not correct it. Of the crossing rows above, the VCO, MMD and pump benches feed their
blocks from ideal sources of the stated currents; the divider bench, whose VCO,
divide-by-2 and buffers run from the bias block, and the bias bench's preset
buffer see the reference's own currents. The loop, model, margin, spur and power
benches run at the three corners only, so lock, phase margin and jitter with the
crossings' currents are not simulated.

Jitter is an estimate. Device noise comes from ``.noise`` at points of the
oscillator's cycle, weighted by impulse sensitivities from charge kicks, and is
shaped by the loop. The reference, PFD, MMD and buffer terms are assumed edge
jitters, not simulated.

The jitter figure counts device noise only. It holds with flat noise of at most
356 nV/√Hz from 10 kHz to 50 MHz on the supply shared by the VCO, its bias and
the phase buffers (``model`` bench, the least of tt, ss_hot and ff_cold, 369 and
380 at the other two). The supply reaches the phases two ways: through the VCO's
pushing of -79 to -85 MHz/V, shaped by the loop's high-pass and halved by the
divide-by-2, and directly through the buffers' delay of -0.13 to -0.23 ps/mV.
The two are added as amplitudes with the worse sign. At the limit the pushing
alone gives 2.32 ps and the buffers 0.48 ps at tt (a single-bench run of the
``model`` bench at tt on the same code), so the VCO's supply is the
one to keep clean. No typical supply noise is assumed.

Plots
-----

The plots are drawn by ``make plots`` from a whole sign-off run. Each plot names
the run it was drawn from in its title or its caption below.

.. image:: plots/tuning.png
   :alt: VCO frequency against vctrl for band codes 0 to 16 at tt, ss_hot and ff_cold

VCO tuning curves of every band code at each corner, with the 3.12 to
3.28 GHz that the VCO must cover shaded (``vco`` bench, extracted divide-by-2,
whole run).

.. image:: plots/lock_from_reset_tt.png
   :alt: band code, vctrl and frequency error against time from reset, with the lock flag

Lock from reset at tt through the band search, the Kvco counts, the trim and the
close, for the two targets placed either side of the preset frequency (``model``
bench, extracted measurements, Verilated control logic). The frequency error is
read over windows of 20 reference cycles against 3.2 GHz, with ±20 ppm shaded,
and the dashed lines mark the lock flag. The plot in the repository is from a
``signoff sim`` run of the ``model`` bench at tt on commit a32fca3, which read
lock times of 17.925 and 24.305 us.

.. image:: plots/spectrum_tt.png
   :alt: analyser reading at 1 MHz RBW around 3.2 GHz with spread off and on

The 3.2 GHz output at 1 MHz RBW with spread off (1.5 us before spread starts)
and with spread on (one triangle period), from the ``model`` bench's spread run
at tt with the worse of the two worst band alignments. The reading is in dB of
the total power, and the difference of the two peaks is the peak reduction. The
plot in the repository is from the same run as the lock plot, which read
11.705 dB.

.. image:: plots/phase_noise_tt.png
   :alt: phase noise at the 1.6 GHz phases by source, spread off

Phase noise at the 1.6 GHz phases by source at tt, spread off, from the noise
budget of the ``model`` bench (estimate, extracted divide-by-2 and buffers,
whole run).

.. image:: plots/layout_div2.png
   :alt: drawn layout of the CML divide-by-2

The drawn CML divide-by-2, 49 x 78.4 um, with the I and Q lines and the supply
feeds of the four buffers.

.. image:: plots/layout_qbuf.png
   :alt: drawn layout of the CML-to-CMOS quadrature buffer

The drawn quadrature buffer, 60.6 x 27 um.

.. image:: plots/layout_logic.png
   :alt: routed control logic, metal layers

The routed control logic from the ``flow`` bench, metal1 to metal5 and the
boundary: 5198 cells on 285 x 285 um of core.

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
       60.6 x 27 um, two back to back against each side of the divide-by-2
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
     - current-steering pump, Icp = 200 uA x (1 + trim/15) at tt, ss_hot and
       ff_cold, dump node held at vcp by a two-stage unity-gain buffer
   * - lf
     - vcp vzero vctrl vpre pre_en vdd vss
     - R1 8.2 kohm, C1 80 pF, C2 4.4 pF, R3 5 kohm, C3 0.5 pF of MIM. The VCO
       holds 1.2 pF more beside its varactors, so C3 is 2.2 pF in all with the
       varactor input. Transmission-gate presets to vpre
   * - bias
     - en ibias_vco ibias_cml ibias_cp vpre pre_sel1 pre_sel0 vdd vss
     - constant-gm reference; at tt, ss_hot and ff_cold 100 uA out of
       ibias_vco, 50 uA out of ibias_cp and the ibias_cml gate line (unit nfet
       w=4 l=0.5 at 50 uA); preset taps 0.55, 0.85 and 1.15 V (pre_sel 00, 01,
       10) through a unity-gain buffer

``ibias_vco`` and ``ibias_cp`` are currents sourced by the bias block into a
diode-connected NMOS in the receiving block. ``ibias_cml`` is a gate voltage:
every CML tail in div2 and qbuf is the unit device of the bias block repeated
with ``m`` and ``mult``.

Calibration failures
--------------------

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

Known limits
------------

The quadrature error is not met with slow devices at -40 °C and 1.71 V. There
one of CI's 20 mismatch samples reads 3.014 degrees against 3.0, their mean plus
three sigma is 3.89 degrees, and normal fits put 11.3 % of parts beyond 3.0
degrees; the duty-cycle error reads at most 1.22 % (``make quadrature-yield`` on
commit 62c5793, ``divider`` bench, extracted). With fast devices at 125 °C and
1.71 V the fitted share is 0.007 %. The crossing rows of the whole run hold
nominal devices only and do not show this.

The four phase buffers draw 10.43 mW at tt against their 9.6 mW budget
(``divider`` bench, extracted). Buffers at two thirds of the tail current met the
budget, but over 200 samples their phase error's mean plus three sigma read
3.05 and 3.17 degrees at tt and ss_hot against 3.0.

The model does not agree with the transistors within 20 % on the step response
at ss_hot and ff_cold (24.9 and 102.0 %, 18.7 % at tt, ``loop`` bench, ten cycles
on transistors, extracted). The two loops start from different equilibria, and
the ten cycles carry the start's drift.

The VCO takes about 7.6 mW against 7.2 mW (``vco`` bench). With the divide-by-2
unclocked and the bias on, the four buffers draw 14.5 mW at tt, more than when
clocked, because their first inverters and later stages sit at their trip point;
they have no enable. That figure is from a single run of the ``quad`` deck with
a static drive on the drawing of commit 4d9bb4c, which is not kept as a bench.

The band switches' ends are biased at 0.65 and 0.05 of vdd, so that no VCO
device sees more than the 1.95 V that the kit's documentation gives for its
1.8 V devices.
