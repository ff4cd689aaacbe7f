Quadrature phases: power and mismatch
=====================================

The CML divide-by-2 drives four CML-to-CMOS phase buffers, one for each of ck0,
ck90, ck180 and ck270, each into the serializer's 50 fF. Every buffer also
carries a small tap inverter behind its output, and the tap of ck0 clocks the
MMD. The four outputs therefore carry the same load, and neither a separate
feedback buffer nor a dummy on the Q lines is needed. The MMD's clock input is
17 fF (the first 2/3 cell's clock gates and their route), which the divider
bench loads onto the tap and the loop decks give as the MMD itself plus a 7 fF
route.

The buffer has two mirror amplifiers of opposite sense, AC-coupled into two
self-biased inverter chains that keepers tie at stage 2. Chain a drives the
output. Chain b only steers chain a's stage 2 through the keepers, so it ends
at stage 2 and its first inverter is half the size of chain a's.

The divider bench
-----------------

The ``divider`` bench runs the VCO, its coil, the drawn divide-by-2 and the four
buffers on their loads, and puts the tank where the loop would hold it. In its
own deck and at its own 3 ps step it finds the bias block's three preset taps,
runs the control logic's band search (the largest code that reaches the middle
of the full-depth spread at the 0.85 V tap) and band check (one move when the
0.55 or 1.15 V tap misses its count), and then steps vctrl by secants until the
tank is within 100 ppm of 3.2 GHz, and again of 3.184 GHz.

Every probe of the band search and check starts the tank from its operating
point at its code and tap, and times two tank periods from 1.2 ns. The deck is
reloaded only at a new band code, and a new tap only moves the tune source
(``alter``). The check's 1.15 V probe also starts afresh rather than going on
from the 0.55 V probe with vctrl stepped, because the varactor gates follow a
step of vctrl through their feeds for about 7 ns, and waiting that long inside
the transient would add a third to the run. The tune probes and the phase
windows are segments of one transient that goes on from where the last one
stopped (``stop when time``, ``alter`` on the tune source, ``resume``), started
once from the operating point at the band code found. The phases of the 3.2 GHz
point are read over the two 1.6 GHz cycles after the probe that lands, and the
3.184 GHz point goes on from there with vctrl stepped again, so it stays a case
of its own without a cold start. After every segment the deck
fails the run unless the transient reached its stop and every measure ran, and
the post script fails it unless both windows lie after the last step of vctrl
and the tank ran within 0.1 % of its target. The two points' figures are
printed under their own names, and the worse of the two is the figure.

A run costs 50 CPU-s on average, printed by the bench as ``cpu_s`` (65 runs,
54.3 CPU-minutes, whole run of commit 369b795 on 8 busy cores; 38 to 47 s for
a run alone at tt and its crossings), against about 115 s in the whole run of
commit a533d19, when every probe started cold and each point ran 12 ns. A run
takes 6 or 8 band probes and 5 to 7 tune probes. At ff_cold the operating
point of 12 of the 20 samples still needs ngspice's transient fallback, at one
to ten of the run's band codes.

When the check's 1.15 V probe went on from the 0.55 V probe, it read the tank
0.2 ns after the step, with the varactor gates still moving. Starting it afresh
adds 1 ns of simulation to each check. We ran the nominal bench at tt, ss_hot,
ff_cold and the four crossings before and after the change (single-bench runs
with ``--samples 0`` on commit 62c5793, two at a time). The
settled probe reads the 1.15 V tap 0.05 to 0.31 % faster, which leaves every
check's decision and every band code as it was. The first tune step moves with
the slope between the taps, so a tune probe came or went in four of the seven
runs. The phase error moved by at most 0.004 degree and the duty error by at
most 0.001 %. The 15 runs took 748 s of user time against 723 s before (3 %
more), within the spread of a loaded machine, where the same point read 41 and
67 CPU-s in one invocation.

The bench shows how settled the phases are when they are read: for each point
it prints how far every bias and coupling node's cycle mean, and the phase and
duty errors, moved between the last two 1.6 GHz windows. Over the 65 runs of
that whole run the nodes moved by at most 2.72 mV (the 3.184 GHz point at
ff_cold, where the varactor gates still follow the step of vctrl), the phase
error by at most 0.064 degree (the 3.2 GHz point at ss_hot) and the duty error
by at most 0.019 %. With the cold 12 ns runs of a533d19 these were 1.05 mV,
0.007 degree and 0.003 %. The two points' phase errors differ by at most
0.029 degree (mean 0.009).

Where the power goes
--------------------

``make quadrature-power`` runs the ``quad`` bench once at tt with one supply for
each stage of every buffer (``benches/quad_power.py``). A stage's supply carries
the charge of the node it drives and the crowbar current of its drivers. The
first column comes from the same breakdown, run by hand on the six-buffer drawing
of commit e68a298, in which a feedback buffer and a dummy stood beside the four
phase buffers. The second is the four-buffer drawing with 0.5 um tails at
225 uA (commit c570525), and the third the buffer as drawn now, with 1 um tails
at 225 uA.

.. list-table:: Power of one phase buffer at tt (mW), ``quad`` bench, extracted
   :header-rows: 1

   * - stage
     - six-buffer drawing
     - 0.5 um tails
     - 1 um tails
   * - amplifiers (two tails)
     - 0.54 (150 uA each)
     - 0.84 (225 uA each)
     - 0.80 (222 uA each)
   * - first inverters, both chains
     - 0.67
     - 0.63
     - 0.63
   * - stage 2, both chains
     - 0.49
     - 0.43
     - 0.43
   * - stage 2 keepers
     - 0.06
     - 0.05
     - 0.05
   * - stage 3 and its keepers
     - 0.60
     - 0.24
     - 0.24
   * - output into 50 fF
     - 0.45
     - 0.41
     - 0.41
   * - tap (17 fF on ck0, none on the others)
     - none
     - 0.13 and 0.03
     - 0.13 and 0.03
   * - one phase buffer
     - 2.81
     - 2.72 (ck0), 2.63
     - 2.68 (ck0), 2.58
   * - all buffers
     - 16.4 (``divider`` bench)
     - 10.60
     - 10.42 (10.43 in the ``divider`` bench)

The first inverters sit at their trip point and see a 0.44 V input swing, so both
of their devices conduct for much of the cycle. The savings came from the two
buffers that drove no phase, from the output and chain a's stage 3, which hardly
move the phases, and from chain b's stage 3. Half again as much tail current
went back in for the phase spread. Tails 1 um long can give it up again for the
same sigma, but we keep it for more margin in the phase (last section of the
trade below). The third column is from ``make quadrature-power`` on the drawing
of commit 4d9bb4c.

Where the phase sigma comes from
--------------------------------

``make quadrature-sigma`` (``benches/quad_sensitivity.py``) gives each device of
the divide-by-2 and of the ck90 buffer a one-sigma offset of the kit's own
mismatch model, one run each at tt with nominal devices, and adds the shifts of
the four phases as a linear model. A transistor gets its threshold shift (for
nfet_01v8 including the geometry factor that the kit applies to it, which makes
a 0.15 um device 1.4 to 1.6 times worse than plain Pelgrom scaling), a resistor
or capacitor its relative change. The buffers are alike, so each buffer's own
shifts count once for each of the four phases.

.. list-table:: Sigma of the worst phase by device group, tt, extracted (``make quadrature-sigma``)
   :header-rows: 1

   * - block
     - group
     - first four-buffer drawing (deg)
     - 0.5 um tails (deg)
     - 1 um tails, as drawn now (deg)
   * - buffer
     - first inverters
     - 0.63
     - 0.32
     - 0.33
   * - buffer
     - stages 2, 3 and output
     - 0.45
     - 0.47
     - 0.47
   * - buffer
     - feedback resistors
     - 0.39
     - 0.31
     - 0.32
   * - buffer
     - tails
     - 0.33
     - 0.48
     - 0.22
   * - buffer
     - mirror loads
     - 0.32
     - 0.23
     - 0.18
   * - buffer
     - keepers
     - 0.17
     - 0.10
     - 0.10
   * - buffer
     - input pairs
     - 0.12
     - 0.19
     - 0.18
   * - divide-by-2
     - latch clock pairs
     - 0.31
     - 0.29
     - 0.30
   * - divide-by-2
     - latch loads
     - 0.09
     - 0.12
     - 0.12
   * - all
     - linear model: mean, sigma, mean plus three sigma
     - 1.31, 0.62, 3.16
     - 1.14, 0.54, 2.75
     - 1.00, 0.47, 2.42

The first inverters carried the largest share. Their self-bias holds the average
of the inverter's output at the input, not the trip point, so about 0.4 of each
inverter's offset stays, on a 3.7 mV/ps input edge. Chain a's nfets there were
the two largest single devices, so they are now 0.3 um long at twice the width.
With 0.5 um tails the tails and the later stages carried half of the variance
between them. The 1 um tails carry 8 %, and the later stages alone a third, so
the next step would be there, at a cost in power. The second column comes from
the run of ``make quadrature-sigma`` on the drawing of commit d9a396b, the third
from the run on that of 4d9bb4c, and the first from the same script on the first
four-buffer drawing.

Power against sigma
-------------------

The designs below were run as copies of an extracted netlist with device sizes
scaled and the wiring kept, with the one-sigma runs of
``benches/quad_sensitivity.py`` for the buffer (tt, ``quad`` drive; the
divide-by-2's share taken from the first drawing). "Sigma" is that of one
buffer's edge, and the phase error figures are the linear model's. The first
group starts from the first four-buffer drawing.

.. list-table:: Buffer designs from the first drawing, tt, linear model
   :header-rows: 1

   * - design
     - four buffers (mW)
     - edge sigma (deg)
     - phase error mean, sigma, mean plus three sigma (deg)
   * - first drawing, four buffers with taps
     - 11.62
     - 0.711
     - 1.31, 0.62, 3.16
   * - output halved, stage 3 at two thirds
     - 10.29
     - 0.741
     - 1.36, 0.64, 3.28
   * - and chain b ending at stage 2 (A)
     - 9.21
     - 0.766
     - 1.40, 0.66, 3.39
   * - A with feedback resistors twice as long
     - 9.05
     - 0.762
     - 1.39, 0.66, 3.37
   * - A with first inverters at half width
     - 8.40
     - 1.084
     - 1.95, 0.92, 4.72
   * - A with chain a's first nfets four times the area (B)
     - 9.78
     - 0.690
     - 1.27, 0.60, 3.07
   * - B with stage 3 at full size (C)
     - 10.01
     - 0.654
     - 1.21, 0.57, 2.92
   * - C with tails 1.25 times as wide
     - 10.47
     - 0.632
     - 1.17, 0.55, 2.84
   * - A with tails 1.5 times as wide
     - 10.22
     - 0.679
     - 1.25, 0.59, 3.03
   * - B with tails 1.5 times as wide
     - 10.75
     - 0.643
     - 1.19, 0.56, 2.88
   * - C with chain b at half size
     - 9.23
     - 0.707
     - 1.30, 0.61, 3.14
   * - and stage 3's nfet 0.3 um long
     - 9.32
     - 0.694
     - 1.28, 0.60, 3.09

The second drawing took the last row with a 2.5 um, 0.15 um long stage-3 nfet
for the duty cycle (8.68 mW). In the ``divider`` bench, whose VCO drive adds
the tank's own mismatch, its 20 samples read mean 1.57, 1.83 and 1.38 degrees
and sigma 0.82, 0.74 and 0.80 at tt, ss_hot and ff_cold, and two samples (4 and
13, the same draws at every corner) reached 3.44 to 3.77 degrees. The
covariance of the three departures over those 60 runs puts about 0.65 degree of
sigma into an I against Q skew that the ``quad`` bench's ideal drive does not
have. The second group starts from that drawing.

.. list-table:: Buffer designs from the second drawing, tt, linear model
   :header-rows: 1

   * - design
     - four buffers (mW)
     - edge sigma (deg)
     - phase error mean, sigma, mean plus three sigma (deg)
   * - second drawing
     - 8.68
     - 0.740
     - 1.36, 0.64, 3.28
   * - stage 3 twice as wide, tails 1.5 times (D)
     - 10.23
     - 0.623
     - 1.16, 0.55, 2.80
   * - D with the output twice as wide
     - 10.89
     - 0.623
     - 1.16, 0.55, 2.80
   * - D with mirror loads twice the area
     - 10.25
     - 0.645
     - 1.19, 0.57, 2.89
   * - D with tails 1.9 times the current at 0.375 um, the same area
     - 10.94
     - 0.652
     - 1.21, 0.57, 2.92
   * - stage 3 twice as wide, tails twice (8 um units do not fit the row)
     - 11.35
     - 0.528
     - 1.00, 0.47, 2.42
   * - D with chain b's stage 2 at chain a's size (drawn)
     - 10.44
     - 0.595
     - 1.11, 0.53, 2.69

Tail area and current were the strongest levers in these two groups: tails
1.5 times as wide took about 10 % off the sigma for 1.0 mW, twice as wide about
30 %, and four times the area of chain a's first nfets 8 % for 0.57 mW.
Widening the whole first inverters, lengthening their pfets, shortening the
tails or enlarging the mirror loads made the sigma worse, because an edge
slowed or a current matched worse. Wider tails than 6 um did not fit the
amplifier row under the tracks.

The drawing of commit c570525 took the last row of the second group. It drew
10.60 mW at tt in the ``divider`` bench, over the 9.6 mW budget, and its 20
samples there read worst 2.40, 2.57 and 2.31 degrees, mean 1.18, 1.14 and 1.17
and sigma 0.63, 0.64 and 0.59 at tt, ss_hot and ff_cold (whole run of commit
369b795), so mean plus three sigma was 3.06, 3.06 and 2.94 degrees.

The third group makes the tails longer rather than wider. A 1 um tail has more
area at the same current and fits the row's height when it is split into six
short units, and the row grows along the cell instead. At the same current a
1 um tail takes about a seventh off the sigma, and at two thirds of the current
it keeps the 0.5 um tail's sigma for 1.1 mW less.

.. list-table:: Tail designs from the drawing of commit c570525, tt, linear model
   :header-rows: 1

   * - tails
     - four buffers (mW)
     - phase error mean, sigma, mean plus three sigma (deg)
   * - 0.5 um, 225 uA (drawn in c570525)
     - 10.60
     - 1.14, 0.54, 2.75
   * - 1 um at the same width to length ratio, about 300 uA, four times the area
     - 11.69
     - 0.89, 0.42, 2.15
   * - 1 um, 225 uA, three times the area
     - 10.61
     - 0.99, 0.47, 2.39
   * - 1 um, about 190 uA
     - 10.08
     - 1.05, 0.50, 2.55
   * - 1 um, about 150 uA, twice the area
     - 9.51
     - 1.13, 0.54, 2.74

Two of these were drawn as six units a tail, alternating a and b along the row
and mirrored about its centre, and run in the ``divider`` bench (20 samples,
drawn blocks extracted, the tank at 3.2 and 3.184 GHz, tt, ss_hot and
ff_cold). The 225 uA drawing is the buffer as drawn now (commit 4d9bb4c).

.. list-table:: Drawn tails in the ``divider`` bench, 20 samples, extracted
   :header-rows: 1

   * - tails
     - four buffers at tt (mW)
     - phase error mean (deg)
     - sigma (deg)
     - worst sample (deg)
   * - 0.5 um, 225 uA (c570525)
     - 10.61
     - 1.18, 1.14, 1.17
     - 0.63, 0.64, 0.59
     - 2.40, 2.57, 2.31
   * - 1 um, 225 uA, six 4.5 um units (drawn)
     - 10.43
     - 1.02, 1.13, 0.90
     - 0.39, 0.41, 0.38
     - 1.80, 1.76, 1.78
   * - 1 um, about 150 uA, six 3 um units (88ba014)
     - 9.45
     - 1.16, 1.29, 1.06
     - 0.41, 0.41, 0.43
     - 1.87, 1.97, 1.91

The two 1 um drawings have the same devices in the same order, so their samples
are the same draws and compare directly: the 150 uA tails cost about 4 % of
sigma and 0.14 degree of mean for 1.0 mW. The 0.5 um drawing has six fewer tail
devices, so its samples are other draws. The 150 uA drawing met the power
budget and every row on its 20 samples, but its 200 samples (next section)
read a sigma of 0.62 degree, as the linear model said, and mean plus three
sigma of 3.05 and 3.17 degrees. Its 20 draws were a lucky set, so the buffer
keeps 225 uA and stays over its power budget, where the phase rows come first.

With the drawn 225 uA tails the duty error reads at most 0.68, 0.99 and 0.50 %
over the 20 samples, and the crossings at most 0.06 degree and 0.35 % with
nominal devices. These figures come from single-bench runs of the two drawings
(``signoff sim signoff/sscg.toml divider``).

Over 200 samples
----------------

``make quadrature-yield`` runs the ``divider`` bench over 200 samples at tt and
ss_hot, with its crossings. It was run on the drawn buffer (commit 4d9bb4c) and
on the 150 uA tails before it (commit 88ba014), each on its own with nothing
else on the machine's 8 cores but the one-sigma runs above. Each took about 44
minutes and 320 CPU-minutes for 410 runs (46 CPU-s a run).

.. list-table:: Phase error over 200 samples, ``divider`` bench, extracted (deg)
   :header-rows: 1

   * - tails
     - corner
     - mean
     - sigma
     - mean plus three sigma
     - worst
     - samples over 2.5, over 3.0
   * - 1 um, 225 uA (drawn)
     - tt
     - 1.07
     - 0.56
     - 2.75
     - 2.80
     - 3, 0
   * - 1 um, 225 uA (drawn)
     - ss_hot
     - 1.17
     - 0.58
     - 2.90
     - 2.79
     - 5, 0
   * - 1 um, about 150 uA
     - tt
     - 1.20
     - 0.62
     - 3.05
     - 3.07
     - 5, 1
   * - 1 um, about 150 uA
     - ss_hot
     - 1.30
     - 0.62
     - 3.17
     - 3.24
     - 11, 1

The drawn buffer's duty error reads at most 0.76 and 1.13 % (mean 0.40 and
0.67 %) at tt and ss_hot. Its 20-sample rows in CI read a sigma of 0.39 to 0.41
degree against 0.56 to 0.58 here, so the 20 draws of the bench lie on the
narrow side, and ss_hot's 200-sample margin to the 3-sigma goal is 0.1 degree.

Signed departures and the share beyond 3 degrees
------------------------------------------------

The phase error is the largest of three absolute departures, those of ck90,
ck180 and ck270 from their places after ck0. Such a folded maximum has a longer
upper tail than a normal figure, so its mean plus three sigma is not its 99.87 %
point. The bench therefore also prints the signed departures of the worse point
(``departure_ck90_deg``, ``departure_ck180_deg`` and ``departure_ck270_deg``),
and CI holds each of them within 3.0 degrees either way at its mean minus and
plus three sigma over the 20 samples at tt, ss_hot and ff_cold, beside the rows
on the folded figure. These 20 draws read narrow. The folded figure's sigma is
0.39 to 0.41 degree over them against 0.56 to 0.58 over 200 samples, so the CI
rows show more margin than the part has. Even so, at ss_hot the 20 draws
(samples 1 to 20 of the run below) put ck270's mean minus three sigma at
-3.04 degrees, outside its row. At tt the widest bound of the three is -2.75
degrees, and at ff_cold -2.48 (single-bench run of the 20 samples at ff_cold on
the working tree of 2026-12-23).

``make quadrature-yield`` runs the 200 samples at tt and ss_hot, and then CI's
20 samples at both crossings at 1.71 V (ss_hot devices at -40 °C, ff_cold
devices at 125 °C), each ``signoff sim`` into its own folder under
``build/signoff/sscg.yield``. ``benches/quad_yield.py`` reads every sample's
departures from its printed figures, because values.csv keeps only the mean and
three sigma of a row. For each corner and crossing it fits a trivariate normal
with the samples' means and covariance, and counts the share of 10^6 draws of
that normal, with a fixed seed, that have any departure beyond 3.0 degrees. The
count's own sampling error, sqrt(p (1 - p) / 10^6), is 0.001 to 0.03 % at
these shares. The fit is the larger uncertainty: a bootstrap over the samples, run
outside the script, puts the share between 0.09 and 0.41 % at tt, between
0.25 and 0.78 % at ss_hot and between 7 and 17 % at the cold crossing (5th to
95th percentile).

.. list-table:: Departures and the share beyond 3.0 degrees, ``divider`` bench, drawn blocks extracted (``make quadrature-yield`` on commit 62c5793)
   :header-rows: 1

   * - corner
     - samples
     - departure mean, ck90, ck180, ck270 (deg)
     - sigma (deg)
     - correlation, ck90 to ck180, ck90 to ck270, ck180 to ck270
     - share beyond 3.0 deg
     - phase error mean, sigma, worst (deg)
     - samples over 2.5, over 3.0 deg
   * - tt
     - 200
     - 0.03, -0.09, -0.03
     - 0.91, 0.77, 0.93
     - 0.46, 0.65, 0.52
     - 0.22 %
     - 1.07, 0.56, 2.80
     - 3, 0
   * - ss_hot
     - 200
     - 0.02, -0.09, -0.04
     - 0.97, 0.87, 0.99
     - 0.49, 0.64, 0.52
     - 0.49 %
     - 1.17, 0.58, 2.79
     - 5, 0
   * - ss_hot devices, -40 °C, 1.71 V
     - 20
     - -0.49, -0.34, -0.31
     - 1.13, 1.60, 1.60
     - 0.81, 0.38, 0.66
     - 11.3 %
     - 1.86, 0.68, 3.01
     - 4, 1
   * - ff_cold devices, 125 °C, 1.71 V
     - 20
     - -0.10, -0.14, -0.18
     - 0.70, 0.52, 0.72
     - 0.64, 0.64, 0.44
     - 0.007 %
     - 0.83, 0.35, 1.74
     - 0, 0

Three sigma allows 0.135 % of parts beyond the limit. The shares above are the
figures of record, and at tt and ss_hot they are over that. At the slow, cold
crossing the sigma of each departure is 1.2 to 1.8 times that at ss_hot, and
sample 14 reads 3.01 degrees, so the share there is 11 %. The crossing rows in
CI hold nominal devices only and do not see this. The duty error over the
crossing samples reads at most 1.22 % (sample 20 at -40 °C) and 0.77 %.
The run took 58 minutes and 416 CPU-minutes for 452 runs (55 CPU-s a run) on
8 cores that other work shared.

Supply difference between the I and Q sides
-------------------------------------------

The I buffers (ck0, ck180) and the Q buffers (ck90, ck270) stand on opposite
sides of the divide-by-2. ``make quadrature-supply`` runs the ``quad`` deck at tt
with nominal devices on the drawing that CI builds, once on one supply and once
with the Q buffers' supply 10 mV above the I buffers' (``benches/quad_supply.py``).
On the drawing of 38d590a it moved ck90 and ck270 by 1.16 degrees against ck0 and
ck180 (largest departure 0.10 degree on one supply, 1.26 degrees split). On the
drawing of 4d9bb4c it moves them by 1.19 degrees (0.10 degree on one supply,
1.30 degrees split), and by 1.53 degrees on that of 88ba014, whose tails ran at
two thirds of the current. That is 0.12 to 0.15 degree a millivolt, so the two sides must not differ by more than a fraction of
a millivolt. Swapping an I and a Q buffer between the sides would not help:
whichever two buffers share a side, a common delay there gives the same phase
error. The same 0.2 ps/mV moves all four edges together when the one supply
moves, so noise on the buffers' supply becomes edge jitter, which the jitter
budget does not count yet.

The divide-by-2's cell therefore draws both stacks' supplies as mirror images
about its centre line (``layout/div2.tcl``). The two buffers of a stack stand back
to back, the upper one flipped, and share one vdd rail on the divide-by-2's own
vdd rail, which runs to both cell edges and is fed from a metal4 strap with the
vdd pin at the centre. Each stack's two vss rails hang from a vertical metal4
strap that is symmetric about the shared vdd rail and fed at its midpoint by a
metal5 arm from the vss pin at the centre, so all four buffers see the same vss
path (1.41 ohm from the pin to each rail, by hand from the kit's sheet values).
The divide-by-2's own vss current takes a separate stem to its bottom rail.

Rails at 125 °C
---------------

The kit's technology LEF gives the average current limits at Tj = 90 °C: 2.8
mA/um for metal1 and metal2, 6.8 mA/um for metal3 and metal4 and 10.17 mA/um for
metal5. At 125 °C we derate these by Black's equation (J. R. Black,
"Electromigration failure modes in aluminum metallization for semiconductor
devices", Proceedings of the IEEE, 1969), with a current exponent of 2 and an
activation energy of 0.7 eV for grain-boundary diffusion in aluminium, which
gives a factor of 0.37: 1.05 mA/um for metal1 and metal2, 2.5 mA/um for metal3
and metal4 and 3.8 mA/um for metal5. Via cuts are derated alike.

The buffer's rails are now metal1, metal2 and metal3 together, 0.8 um each, for
3.7 mA at 125 °C. The divide-by-2's rails are 2 um of metal1 and metal2, for
4.2 mA. The hottest case that the corners allow, fast devices at 125 °C and 1.89
V, puts a buffer at 2.15 mA and the divide-by-2 at 4.13 mA (``divider`` bench
crossings, single-bench run of commit d9a396b), and the stack feeds in the
divide-by-2's cell are sized for those currents by hand. With 1 um tails the
same crossing puts a buffer at 2.09 mA and the divide-by-2 at 4.14 mA
(single-bench run of the drawing of commit 4d9bb4c), so the figures below, at
2.15 mA a buffer, still hold:

.. list-table:: Stack feeds at 125 °C, fast devices at 1.89 V
   :header-rows: 1

   * - part
     - current
     - figure
     - limit
   * - vdd metal4 strap, each half (its stack and half of the mirrored divide-by-2)
     - 6.4 mA
     - 2.1 mA/um
     - 2.5 mA/um
   * - vdd metal1 and metal2 from the strap to the cell edge, 2.6 um each
     - 4.3 mA
     - 0.83 mA/um
     - 1.05 mA/um
   * - vdd into a buffer's rail at the edge, metal1, metal2 and metal3
     - 2.15 mA
     - 2.15 mA
     - 2.2 mA (metal3 held to its via2 cuts)
   * - vss onto a buffer's rail at the edge, metal3 and metal2
     - 2.15 mA
     - 2.15 mA
     - 2.5 mA
   * - vss metal4 strap, 1.4 um
     - 2.15 mA
     - 1.5 mA/um
     - 2.5 mA/um
   * - vss metal5 arm, bar and legs
     - 4.3 mA
     - 2.7, 2.7 and 2.2 mA/um
     - 3.8 mA/um
   * - via4 at each vss strap's midpoint, 6 cuts
     - 4.3 mA
     - 0.72 mA a cut
     - 0.92 mA a cut
   * - via4 at the vdd pin, 16 cuts
     - 12.7 mA
     - 0.79 mA a cut
     - 0.92 mA a cut

No check computes current density: these are hand figures from the drawing's
widths and the bench's currents.
