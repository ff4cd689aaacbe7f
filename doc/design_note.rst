Design note: the 55 nm original and this SSCG
=============================================

didot-spread follows the 10 GHz spread-spectrum clock generator of Zeng Yun, Qiu
Yusong, Zhang Feng and Xia Yu, "Design and Realization of 10 GHz Low Phase Noise
Spread Spectrum Clock Generator" (in translation), Journal of Hunan University
(Natural Sciences), 2016, no. 2, pp. 109-114. We call it the original below. Its
loop is the one we built: an LC VCO with a switched capacitor bank, a CML
divide-by-2, a chain of 2/3 cells with TSPC flip-flops, a tri-state PFD, a
programmable charge pump, a third-order passive filter and a 15-bit MASH 1-1-1
driven by a triangle for 5000 ppm of down-spread (the original's section 1).
Most blocks changed on the way to SKY130, and each change is given here with its
reason. One technique was taken on purpose from a second paper, the
current-steering charge pump of Ou Jianchuan, Cai Liangwei, Xu Yuan, Chen Xiang
and Liao Jiawen, "A new fast-locking fractional-N phase-locked loop using a
current-steering charge pump", Application of Electronic Technique, 2020, vol.
46, no. 12, section 1.2.

Our figures come from the whole sign-off run of commit 89ba923 unless a
different run is named. Each names its bench and whether the blocks were
schematic or extracted, as the README's results table does.

Process and frequency
---------------------

The original was built in a 55 nm CMOS process at 1.2 V. It runs at 10 GHz from
a 100 MHz reference, its VCO tunes from 9.6 to 10.5 GHz (section 1.1), and its
core draws 17.4 mW (abstract). Ours is built on SKY130 at 1.8 V ±5 % from -40 to
125 °C and runs at 3.2 GHz from the same 100 MHz.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - quantity
     - original
     - didot-spread
   * - process, supply
     - 55 nm CMOS, 1.2 V
     - SKY130, 1.8 V ±5 %, -40 to 125 °C
   * - output
     - 10 GHz
     - 3.2 GHz VCO, four 1.6 GHz phases
   * - VCO range
     - 9.6 to 10.5 GHz
     - 3.12 to 3.28 GHz required at every corner
   * - spread
     - 5000 ppm down, triangle at 30.525 kHz
     - 5000 ppm down (4997 ppm), triangle at 31.25 kHz
   * - peak reduction
     - 16.46 dB, measured
     - 11.70 dB at tt, 1 MHz RBW (``model`` bench)

The frequency comes from the application, not from the process. The IP clocks
the transmit side of a 6.4 Gb/s serial link through a quarter-rate serializer,
which wants four phases at 1.6 GHz, and 3.2 GHz is the fundamental of the data.
It also keeps the CML divider at a clock that SKY130's 0.15 um devices can steer
with 1.2 mA a latch, and the TSPC cells at 1.6 GHz. The 1.8 V supply is the
kit's core device voltage. The device rows of the ``vco`` bench hold every
\|Vgs\|, \|Vgd\| and \|Vds\| of the VCO to the 1.95 V that the kit's
documentation gives for its 1.8 V devices.

VCO, varactors and band bank
----------------------------

The original's VCO is a cross-coupled NMOS pair on a spiral inductor, tuned by
accumulation-mode MOS varactors and a 16-element thermometer bank of switched
capacitors, with a tail filter (a large capacitor at the common source and an RC
low-pass on the mirror) and its own LDO (section 1.1). We kept the NMOS pair,
the tail filter and the 16-element thermometer bank. The pair is 36 um a side
with a 4 mA tail mirrored 40 times from the bias block. The mirror gate is
filtered by 107 kohm and 0.8 pF and the common source has 1.3 pF of MIM.

The varactors are inversion-mode NMOS devices with source and drain on vctrl,
AC-coupled to the tank through 0.56 pF of MIM. The kit's cap_var_lvt model does
not load with the corner libraries that the sign-off uses (ngspice reports
missing parameters), so the accumulation-mode device of the original was not an
option. One gate bias for every varactor gave a narrow C-V step, with the gain
peaked in the middle of the window and flat at its ends, so the varactors are
split into two groups whose gates are biased at 0.87 and 0.65 of vdd. Their
steps then overlap and spread the gain over the 0.45 to 1.25 V window. The
single ``model`` bench run at tt of commit a32fca3 counted 117 MHz/V on band 8
between 0.55 and 1.15 V.

Each band element is a pair of cap_mim_m3_1 plates joined by one NMOS switch.
The elements are not equal. The frequency step grows with the cube of the
frequency, and sixteen equal elements put band 8 well below 3.2 GHz. The first
eight elements are therefore smaller (4.84 um plates), and the last eight taper
from 5.91 to 5.53 um to even out the overlap at the low end. The switch ends are
biased at 0.65 and 0.05 of vdd instead of the rails, because an open switch with
its ends at vdd saw more than 1.95 V from gate to drain under the tank swing.
The largest device voltage is now 1.90 V, at ff_cold (``vco`` bench, extracted).

The kit has no inductor, so the coil is a pi model of 2 nH with a Q of 10 at
3.2 GHz, outside the VCO cell. We have no LDO. The VCO runs from vdd, and a
regulated VCO supply is left to later work. MIM is most of the tank capacitance
and moves by about ±11 % between the kit's cap corners, so the range was placed
at 2.909 to 3.482 GHz at tt. Band 16 at 0.45 V then reads 3.090 GHz at ff_cold
and band 0 at 1.25 V reads 3.306 GHz at ss_hot, inside the 3.12 and 3.28 GHz
that every corner must reach (``vco`` bench, extracted divide-by-2).

Divider chain
-------------

In the original, a CML prescaler with resistive loads divides the 10 GHz output
by 2, and five identical 2/3 cells with TSPC flip-flops divide the 5 GHz result
by 32 and more (section 1.2). The prescaler is only the first divider there.

Here the CML divide-by-2 is the product's output stage. Its master and slave
latches give I and Q at 1.6 GHz, and four CML-to-CMOS buffers turn them into
ck0, ck90, ck180 and ck270 for the serializer, each into 50 fF. The quadrature
phase error and the duty cycle therefore became first-class figures, and the
divide-by-2 and its buffers are the two blocks that we drew in Magic and
simulate extracted. Each latch runs at 1.2 mA with resistive loads, as the
original's do, and the clock is AC-coupled from the tank. The buffers are alike
and each carries a small tap inverter. The tap of ck0 clocks the MMD, so all
four phases see the same load and no separate feedback buffer or dummy is
needed. The six-buffer drawing with those two extra buffers drew 16.4 mW at tt
(``divider`` bench, whole run of e68a298).

The MMD has four TSPC 2/3 cells instead of five. With the divide-by-2 in front
and a 100 MHz reference, N is 16 at 3.2 GHz, and the MASH takes it from 12 to 19
in spread, which five cells starting at 32 cannot reach. The last cell can be
bypassed, which gives 8 + P[2:0] beside 16 + P, so the chain covers 8 to 31.
While bypassed the fourth cell is held at the start of its cycle, so that it
rejoins in step. Without that hold the sequence 16, 15, 17 came out 8 short in
the design review.

The original needs no frequency counter. Ours has a 14-bit ripple counter on
1.6 GHz for the band search and the Kvco counts. Its stages are static C2MOS,
because a TSPC node loses its state in well under a microsecond at 125 °C.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - run
   * - quadrature phase error, worst of 20 samples (deg, at most 3.0)
     - 1.80
     - 1.76
     - 1.78
     - ``divider``, extracted
   * - duty-cycle error, worst of 20 samples (%, at most 2.0)
     - 0.68
     - 0.99
     - 0.50
     - ``divider``, extracted
   * - MMD periods with a wrong count, stored MASH sequence
     - 0
     - 0
     - 0
     - ``mmd``, extracted tap

MASH and triangle
-----------------

The original moves its division ratio with a 15-bit third-order MASH 1-1-1,
whose output is the input plus the last stage's error shaped by (1 - z^-1)^3,
and a triangle for 5000 ppm of down-spread (section 1.4). We kept both. The
three 15-bit accumulators each add the registered residue of the one before, so
no path holds more than one adder at the fastest divided clock of 137 MHz, and
the output runs from -3 to +4.

The triangle needed more care than a plain ramp. A depth of 2620 LSB over 1600
divided cycles is not a whole step, and a step of 1 or 2 LSB gives 3052 or
6104 ppm. The triangle carries 8 bits below the LSB with a step of 419/256 and
counts its cycles instead of comparing levels, so the period is exactly 3200
cycles (31.25 kHz) and the depth 4997 ppm. Three smaller depths can be chosen by
register. With spread off the ratio is the integer 16 and the MASH is cleared,
so no quantization noise is added.

The peak reduction reads 11.70, 11.71 and 11.69 dB at tt, ss_hot and ff_cold at
3.2 GHz and 1 MHz RBW (``model`` bench, one triangle period, the worse of the
two worst band alignments), against the original's measured 16.46 dB
(section 2). The gap is the frequency, not the modulator. A flat spread W wide
seen through a Gaussian filter of bandwidth B reads about 10 log10(W / 1.06 B)
below the carrier, which is 11.8 dB for our 16 MHz and 16.7 dB for the
original's 50 MHz. At the 1.6 GHz phases the same 5000 ppm is only 8 MHz wide,
so that node reads 8.75 dB and is reported but not judged.

Filter
------

The original's filter is third order and passive. R1 and C1 make the zero, C2
the second pole, and C3 a third pole against the MASH's high-pass noise
(section 1.3). Ours has the same topology on the kit's res_high_po resistors and
cap_mim_m3_1 capacitors, with no MOS capacitors: R1 8.2 kohm, C1 80 pF, C2
4.4 pF, R3 5 kohm and C3 2.2 pF. The filter's nodes vcp, vzero and vctrl are all
ports. The pump drives vcp, the dump buffer follows vcp, and the VCO sees vctrl
after R3, because with only vctrl exposed R3 and C3 became a shunt branch in the
design review.

Of C3, 1.2 pF sits inside the VCO cell beside the varactors, so that their
second-harmonic current returns there and not through the vctrl route. In the
first transistor loop all of C3 was in the filter, and that current reached
vctrl as 6.4 GHz ripple. The ``vco_ripple`` bench now reads 9.2, 7.4 and 8.3 mV
of ripple at tt, ss_hot and ff_cold (extracted), and the filter's transimpedance
at 100 MHz is 52.4, 30.7 and 74.5 ohm against 80 (``filter`` bench, VCO as the
load, schematic). The fitted loop crosses over at 0.98 MHz with 55.5 degrees of
phase margin at tt (``model`` bench).

The filter also has transmission-gate switches that preset vcp, vzero and vctrl
to the bias block's taps at 0.55, 0.85 and 1.15 V. The calibration below needs
them, and the original describes none. They are transmission gates because an
NMOS switch with a 1.8 V gate cannot pass 1.15 V.

Calibration
-----------

The original's bank and pump current are set for the corner (sections 1.1 and
1.3), but the paper does not describe how the codes are chosen. We choose them
in the control logic after every reset, with no register write:

#. bias and VCO settle for 1 us, with vctrl preset to 0.85 V;
#. a binary search over band codes 0 to 16 counts 128 reference cycles a code
   and keeps the largest code that reaches 2048 counts (2043 with spread on);
#. two counts of 256 reference cycles at 0.55 and 1.15 V give the VCO's gain,
   and the band moves once if 3.184 and 3.200 GHz do not both lie between them
   with 2 counts to spare;
#. the pump trim is round(15 x (K0/K - 1)) with K0 = 140 MHz/V, so that the
   product of pump current and VCO gain stays the same for a gain from 70 to
   140 MHz/V;
#. vctrl is preset to 0.85 V and the loop is closed by restarting the MMD on a
   reference edge.

The band search is needed because the bands move by 5 to 6 % between the corners
(the ``vco`` bench figures above). The pump trim stands in for the original's
programmable current and keeps the crossover near 1 MHz at every corner (0.98,
1.11 and 0.89 MHz). Lock from reset to 20 ppm, band search and trim included,
takes 24.2, 18.1 and 23.4 us against 40 (``model`` bench, the longer of two
targets placed either side of the preset frequency, each run held two lock
detector windows after the flag). The static phase error
after trim is 5.18, 5.85 and 3.69 ps (``loop`` bench, settling run, extracted).

Lock detection
--------------

The original gives no lock detector. Ours must report lock and start a new
calibration on its own when lock is lost, also with spread on, so it counts the
1.6 GHz clock over windows of 256 reference cycles. The expected count is the
ideal ratio, the MASH's input before quantization, summed over exactly the 256
divided cycles of the window. It therefore follows the integer ratio, the
fraction and every point of the triangle to within the counter's one count. Lock
needs two windows within ±4 counts and is lost after two beyond ±8. An error
that accumulates across windows catches a VCO that is slow by less than a
window's limit, and a slip check in the reference domain catches whole cycles
lost against the reference. A watchdog in the same domain raises ``no_clock``
when the divided clock stops. A window's verdict takes five divided cycles
after the acknowledge, one step each (count, error, drift, leak, compare),
because the whole chain in one cycle took about 10 ns against the 7.0 ns of the
fastest divided clock on the slow library; 40 ns is nothing beside a window of
2.56 us.

Two simpler detectors failed cases of the design review (the programmed mean
ratio, and a synchronized sum of issued ratios). The ``logic`` bench runs the
cases that broke them and passes with 0 failures and 0 unknown outputs after
reset.

The current-steering pump
-------------------------

This is the technique that we kept on purpose. In the pump of Ou et al.
(section 1.2), the current sources are switched at their drains into one of two
branches. Beside the switches that feed the filter voltage, a mirrored pair
driven by the opposite signals feeds the output of a unity-gain buffer that
follows the filter voltage. Both sources therefore stay on, a pump pulse starts
at full current instead of from zero, and no charge is shared when a switch
opens. The price is static current. Dummy switches with source and drain
shorted, driven in antiphase, take up the channel charge of the main switches.

Our pump works the same way. The source and the sink are cascoded arrays of
200 uA x (1 + trim/15), 200 to 400 uA at tt, ss_hot and ff_cold (the datasheet,
Electrical characteristics, says what happens at the crossings), and both run
all the time. ``up`` and ``dn`` steer them into vcp, and ``upb`` and ``dnb``
into the dump node. A two-stage unity-gain buffer (a low-threshold NMOS pair on
a 20 uA tail, a second stage of 60 uA and 1 pF of Miller capacitance) holds the
dump node at vcp. The
mismatch between the up and down currents flows out through this buffer, so its
output resistance sets the dump node's offset. That offset trades charge between
the switch nodes and vcp every cycle, and with a single stage the charge of a
200 ps lead spread widely over the mismatch samples. Half-size dummies on vcp
are driven in antiphase, as in section 1.2. The steering switches are
low-threshold devices, because the regular PMOS threshold is close to 1 V in the
kit's models and those switches dropped too much of the supply. The original's
differential pump also ties its two branch nodes with a unity-gain amplifier
against charge sharing (section 1.3). From Ou et al. we took the single-ended
form with the idle current steered into a buffered dump node, and the antiphase
dummies.

The steering also serves the calibration. The PFD has a reset input that the
sequencer holds through every filter preset, and while it is held both currents
flow into the dump branch, so the pump does not fight the preset buffer.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - run
   * - net charge into vcp a reference cycle, div 200 ps behind ref, trim 0
       (fC, 40 fC for 200 uA)
     - 40.5
     - 42.2
     - 42.7
     - ``pump``, through the PFD, schematic
   * - up and down mismatch over vcp 0.45 to 1.25 V, trim 0 and 15 (%, at
       most 5)
     - 0.62
     - 0.70
     - 0.71
     - ``pump``, schematic
   * - vctrl against vpre 300 ns into the preset, pump on (mV, at most 5)
     - 0.63
     - 0.72
     - 0.11
     - ``preset``, 1.15 V tap, schematic
   * - static phase error after trim (ps, stretch 15)
     - 5.18
     - 5.85
     - 3.69
     - ``loop``, settling run, extracted

These figures show what the technique buys here. A 200 ps lead delivers the
charge of 200 uA over 200 ps to within 7 % at every corner, so the pump gives
its whole current from the edge, and the up and down currents match to under 1 %
across the whole vctrl window. The slow and cold and the fast and hot crossings
hold the mismatch to at most 2.3 % in the same run. The preset settles to within
1 mV with the pump enabled. The fault ``pump_steering_swapped``, which swaps the
steering inputs in the pump's port list, reverses the sign of the net charge,
and the sign-off's fault run catches it on that row. The reference spur, where a
pump's leftover charge a cycle shows, reads -105.1, -104.5 and -105.5 dBc
against -42 (``spur`` bench, worse trim end). The steady current of both sources
and the buffer costs 0.69 mW of the 28.51 mW of the whole IP at tt (``power``
bench).
