Design failures
===============

Each entry is a failure met while the blocks were built and drawn: what was seen, why,
and what was changed.

Bias
----

Preset buffer stuck at vdd
  The mirror polarity of both OTAs was reversed. The source and sink mirrors were
  moved to the other branch.

Long PMOS mirrors carried almost no current at 1 V of gate drive
  The pfet_01v8 threshold at long length is close to 1 V in the kit's models.
  Every analog PMOS in the bias block is now pfet_01v8_lvt.

Preset buffer could not cover 0.52 to 1.21 V
  Neither an NMOS nor a PMOS input pair alone covers the taps at every corner.
  Two OTAs with complementary input pairs now work in parallel.

6 to 8 mV of systematic offset at the 0.55 V tap
  Plain mirrors. Low-voltage cascode mirrors replaced them, and the cascode bias
  diodes were resized after the first version left the mirrors in triode with a
  loop gain of about 160.

Falling tap change took 328 ns at ss_hot
  Near 0.55 V only the PMOS half works, and its Gm was low. Cross-coupled loads
  and 20 pF on the output brought it under 300 ns and saved about 190 uW.

Bias and pump currents stated for every condition
  The datasheet gave 100 and 50 uA out of the bias block and 200 to 400 uA of
  pump current without conditions. The constant-gm reference's current goes as
  1/(mobility x R²). The corners pair slow devices and high resistors with
  125 °C and fast devices and low resistors with -40 °C, so the shifts cancel
  there, but at the crossings they add, and the trim, set from the VCO gain,
  does not correct the pump. No bench showed it: the pump bench feeds an ideal
  50 uA, and the bias bench's crossing rows judge only the preset buffer. The
  datasheet now states these currents at the three corners only and gives the
  bias bench's currents at the crossings.

VCO
---

First tank ran at 5.5 GHz
  A 2 nH coil needs about 2.5 pF a side, and the devices gave 0.8 pF. 0.8 pF of
  fixed MIM was added across the tank.

Kvco of 198 MHz/V, flat at the ends of the window
  One gate bias for every varactor gives a narrow C-V step. The varactors were
  split into two smaller groups biased at 0.87 and 0.65 of vdd.

fmin of 3.134 GHz at ff_cold
  MIM is most of the tank capacitance, so the frequency moves by +5.8 % at
  ff_cold and -5 % at ss_hot. The range at tt was placed at 2.90 to 3.48 GHz.

Swing of 0.38 V at ss_hot
  A 24 um cross-coupled pair left too little loop gain there. The pair was
  widened to 36 um.

Band 8 at 3.16 GHz with sixteen equal elements
  The frequency step grows with the cube of frequency. The first eight elements
  were made smaller and the last eight larger, then tapered, because the largest
  steps fell where the varactor gain is lowest and left 23.3 MHz of overlap at the
  slow, cold crossing.

Swing lost in the band bank's bias resistors
  20 kohm from the open switches to their bias cost 4 to 7 % of the swing. They
  are 78 kohm now.

Open band switches held 2.27 V from gate to drain
  Their ends were biased at vdd and carried about 0.5 V of the tank swing with
  the gate at vss. The ends are now pulled to 0.65 of vdd, which cost about
  8 MHz of fmax at tt and 10 MHz at ss_hot.

Closed band switches held 2.0 V from gate to source at ff_cold
  Their ends dip about 0.1 V below vss while the gate sits at 1.89 V. The ends
  are now pulled to 0.05 of vdd by a new tap of the varactor bias divider.

MMD
---

Load register never wrote a 1 with slow devices at -40 C and 1.71 V
  Every period was 15 clocks. With pfet thresholds near 1.16 V the pass-gate
  pfets could not overcome the l=1 keeper nfets, and the master and slave nodes
  stopped near 0.7 V. The keeper nfet is now l=2 and the master pass-gate pfet
  twice as wide.

Extra divided edges at ss_hot in swallowing periods
  The loop from the gated clock through a0 and m1 back into cell 0 took 535 of
  625 ps, so cell 0 saw m1 twice. Cell 1's flop now gives m1 directly, restart is
  a single forcing device with nothing in series, and the loop takes 220 ps.

First period after restart was 17, not 16
  The static load register took 0.6 ns to drop the value held during restart.
  Its slave and clock drivers were widened and a third synchronizer stage opens
  the clock two periods after release.

Stimulus from an XSPICE file source ran 50 % slower
  The file source forces trtol to 1. The bench now sets PWL sources from a
  rawfile written by its stimulus script.

Divide-by-2 and quadrature buffers
----------------------------------

Divider stuck at balance
  The first pairs (w=6 and 8) had a loop gain below one with their sources 0.5 to
  0.9 V up, and the tail node sat at 0.16 to 0.28 V. The pairs were widened to
  w=20 (track, clock) and w=16 (hold), and the clock gates were raised to 1.2 V.

53 to 54 % duty from a mirror-load buffer
  The mirror delay sends rising and falling edges along different paths. Each
  buffer now has two amplifiers of opposite sense feeding two inverter chains
  tied by cross-coupled keepers, on stages 2 and 3 at about a quarter of the
  driver, because keepers on the first stage made a 116 ps stage and 8.9 degrees
  of phase error in mismatch.

Narrow devices dominated mismatch
  sigma Vt was 19 mV at w=1.5 l=0.15 against about 4 mV at w=6. Timing-path NMOS
  are at least 2.5 um wide, and the first inverter sits at its own trip point
  through a 10 kohm feedback resistor instead of against a replica.

Multi-unit tails drew one unit's mismatch
  The kit scales mismatch by sqrt(l w mult), not by m. Tails carry mult=k beside
  m=k.

Phases took 15 ns to settle
  An .ic on ip and in charged the buffers' coupling capacitors away from their
  mean. The bench starts from the balanced operating point and picks the
  divider's state with a 100 ps, 200 uA pull on ip.

Drawn divide-by-2 and buffers
-----------------------------

LVS refused the first drawn cells
  The schematics still held their estimated wire capacitors, which LVS counts
  as ideal elements. A drawn block's ``cw_`` lines are deleted, since extraction
  now gives those loads.

Stale GDS judged as new
  Magic ends with status 0 after a Tcl error when its input is /dev/null, and
  the old GDS stayed in build/layout. The Makefile now deletes a block's GDS
  and LEF before Magic runs and fails when either is missing afterwards.

Metal1 minimum area on the gate contacts of l=0.15 pairs
  The kit's generator puts gate contacts alternately at the top and bottom of
  close fingers. Strapping the pairs on top left 0.067 um2 pads at the bottom,
  so each gets a 0.36 by 0.33 um patch of metal1. The buffer uses one-finger
  devices instead, which LVS merges.

Latch-up distance across the divide-by-2
  A guard ring alone left N diffusion more than 15 um from a substrate tap in
  the 49 um wide cell (LU.2). A tap strip runs up the centre.

Kit via procedures drew nothing on a small box
  The via procedures print an error and return when the box is under the cut
  size (0.36 um for via3), leaving a shield floating with no failure. The
  scripts size every via box above the minimum and the build log is checked
  for "must be at least".

LEF twice the cell's size
  FIXED_BBOX was given in internal units, which Magic reads at half the scale.
  It is now given in lambda.

ck carries 13.7 fF more than the capacitor
  The kit's MIM extraction adds a 13.4 fF plate-to-plate capacitor beside the
  12 by 12 um device. It is left in, because it only raises the clock coupling
  by 5 %.

The drawn divide-by-2 took 39 MHz of fmax at ss_hot
  In place of the 30 fF estimate, the divider itself (schematic) put fmax at
  3.283 GHz and the extracted divider at 3.270 GHz, under the 3.28 GHz row.
  The VCO's fixed tank capacitor went from 19.8 to 19.5 um a side, which moves
  every band up by about 1.2 %: fmax 3.308 GHz at ss_hot and fmin 3.092 GHz at
  ff_cold, 28 MHz inside each row (``vco`` bench, extracted divider).

4.0 to 4.7 degrees of phase error on the first drawn buffers
  The buffer's own wiring put 5 to 12 fF on every inner node against 1 to 3 fF
  estimated. Removing the extracted capacitors of one group of nodes at a time
  (front end, first inverters, later stages) took 4.00 degrees at tt to 3.63,
  3.37 and 3.58, so no single node was to blame. Doubling the input pairs or
  the coupling capacitors did not help. The chain was made faster instead: the
  first inverters doubled and the later stages and keepers 1.5 times wider.
  The drawn buffers now read 2.46, 2.31 and 2.43 degrees (``quad`` bench), and
  the six buffers draw 16.3 mW at tt against 12.3 mW before.

A tidier buffer layout read worse
  A version with less capacitance on every chain node read 3.03 degrees at tt
  against 2.46. The mismatch of a sample is drawn device by device in netlist
  order, and moving devices reorders Magic's extracted netlist, so the 20
  samples were different draws. Drawings are compared only while the
  extracted device order is unchanged.

Latch-up rule after the buffer grew
  At 27 um high the top n-tap row ended 15.08 um from the amplifier's load
  pfets (LU.3). A second tap row sits over the amplifier.

Buffer power and mismatch
-------------------------

Sensitivities read a third low
  The first one-sigma runs on the four-buffer netlist gave a phase error of 1.05
  degrees on average by the linear model, against 1.45 over 40 samples. The kit
  scales the whole threshold term of nfet_01v8 by a geometry factor, 1.4 to 1.6
  at l=0.15, on top of the sqrt(l w) of Pelgrom's rule.
  ``benches/quad_sensitivity.py`` applies the kit's factor, and the linear model
  now reads 1.31. The rest of the gap lies in the samples' tail (three of the 40
  above 3.0 degrees), whose cause was not looked into further.

Duty error of 2.9 % from a long stage-3 nfet
  A 6 um, 0.3 um long nfet in stage 3 pulled down more slowly than its pfet
  pulled up, and every phase's duty cycle moved by 2.9 % at tt. A 4 um nfet put
  it at 0.08 % at tt, but the divider bench then read 2.09 % with slow devices
  at -40 C and 1.71 V, over the 2 % row: the long nfet and the short pfet do not
  track over supply and temperature. Stage 3 has a 2.5 um, 0.15 um long nfet
  now, and the same crossing reads 0.94 %.

Higher feedback resistors left the phases unsettled
  xhigh_po resistors of the same size (seven times the resistance) left a
  nominal phase error of 0.38 degrees in the 8 to 10.5 ns window, against
  0.1, because the coupling capacitors had not settled. Resistors twice as long
  settled but changed the sigma by under 1 %, so the 10 kohm resistors stay.

The quad bench lost its post script
  The divider bench's post script moved to two tank frequencies, and the quad
  bench, which shared it, found no phases file. The quad bench has its own post
  script now.

A 10 mV difference between the I and Q sides moved the phases 1.37 degrees
  No bench saw it, because every deck had one ideal supply for all buffers. The
  divide-by-2's cell now draws both buffer stacks' feeds as mirror images from
  pins at its centre.

The upper buffers' vss came through 1.7 ohm more strap
  The first mirror-image feed brought vss up each side from the bottom rail, so
  the upper slot's buffers sat about 2.6 mV above the lower ones, about 0.35
  degree between ck0 and ck180. Each side's strap is now fed at its midpoint,
  halfway between the two slots' vss rails, by a metal5 arm from the centre.

Shared rail failed KLayout's contact rule
  With two buffers back to back on one vdd rail, the buffer's top tap row sat
  0.05 um off the rail's centre line, and the two rows' contacts overlapped out
  of grid (ct.1_b). The top row now sits on the rail's centre line, as the
  bottom one does.

Stage 2 of chain b at 1.875 um broke metal1 spacing
  The generator's contacts on a device of that width came 0.13 um from the
  drain riser. It is 1.9 um wide.

Two samples over 3 degrees in the divider bench
  The second drawing (8.68 mW) read 2.5 to 2.6 degrees at worst from the quad
  bench's ideal drive, but 3.44, 3.77 and 3.55 degrees in the divider bench at
  tt, ss_hot and ff_cold, in the same two samples (4 and 13) at every corner.
  The VCO drive adds about 0.65 degree of I against Q sigma from the tank's own
  mismatch, on top of the buffers' 0.74 degree edge sigma. The tails were made
  1.5 times as wide, stage 3 twice as wide and chain b's stage 2 restored: 2.40,
  2.57 and 2.31 degrees at 10.60 mW.

Tails of 8 um did not fit the amplifier row
  Their gate contacts and risers came within the metal1 spacing of the tracks'
  vias (375 errors in Magic's check). The tails are 6 um wide.

A tail dummy's gate tie shorted ibias to vss
  The end dummies grew with the tails, and the left one's gate tie, which runs
  up its outer side to the vss rail, reached the metal1 jog of the ibias pin.
  DRC saw no fault, because the two shapes overlapped; LVS found the short. The
  dummies are 4.5 um tall.

Stack feeds sized for the first drawing's currents
  The divide-by-2 cell's buffer feeds were sized for 1.5 mA a buffer, but the
  buffers as drawn draw 2.15 mA with fast devices at 125 C and 1.89 V, which put
  five parts over the 125 C limits by hand figures. The vdd rail ends are
  wider, the buffer rails take metal3 and metal2 at the cell edge, and the via4
  cuts went from 4 to 6 at each vss strap and from 12 to 16 at the vdd pin.

Spread runs not locked when their reference window opened
  In the whole run of commit a533d19 the model bench stopped at ss_hot and
  ff_cold, because one spread run read 23.0 and 21.2 ppm in the first 20-cycle
  window of its spread-off reference (2.5 to 2.7 us), against the 20 ppm that
  the bench requires before it reads a spectrum. Both were under 11 ppm from
  3.0 us on, so the loop was still settling from the close at 0.3 us. The
  reference window now opens at 3.0 us, 2.7 us after the close; spread still
  comes on at 4.5 us.

The MMD loads its tap like 10 fF
  The schematic MMD has no route, so its clock input loads the tap like about
  10 fF (tap delay 33.7 ps against 43.8 ps with 17 fF). The loop and MMD decks
  add the 7 fF route beside it, so the tap sees 17 fF there as in the divider
  bench.

Buffers over their power budget while the sigma held them
  With 0.5 um tails made 1.5 times as wide for the phase spread, the four
  buffers drew 10.60 mW at tt against 9.6 mW, and the phase error's mean plus
  three sigma over the 20 samples read 3.06 degrees at tt and ss_hot against
  3.0. Wider tails did not fit the row. Tails 1 um long, six short units each,
  at about 150 uA drew 9.45 mW, and their 20 samples read 2.37, 2.51 and 2.36
  degrees, but 200 samples read 3.05 and 3.17 degrees at tt and ss_hot, the
  old sigma, as the one-sigma runs had said. The tails stay 1 um long at
  225 uA, which takes about a seventh off the sigma at 10.43 mW, and the power
  row stays pending (``doc/quadrature.rst``).

Twenty samples read a third less sigma than 200 did
  The 150 uA drawing's 20 samples read a sigma of 0.41 degree against 0.63 for
  the drawing before, whose tail devices were fewer, so its draws were others.
  Over 200 samples it read 0.62. A change is now judged on the one-sigma runs
  of ``make quadrature-sigma``, which use no draws, and on 200 samples before
  it is kept.

A 1 um tail dummy came within metal1 spacing of a feedback resistor's feed
  The longer tails pushed the row's right-hand dummy, whose gate tie runs down
  its outer side, 0.09 um from the metal1 feed of chain a's resistor (m1.2 in
  both checkers). The resistors and the inverter chains moved 0.2 um outwards.

Frequency counter
-----------------

First window cycle lost at ss_hot
  The first retiming flop sampled gate on the rising edge of ck and the second on
  the falling edge, and half a period did not cover the first flop's delay and
  the second's setup. Both flops now sample on the falling edge.

Pass-gate flop with keepers stuck at 0.6 V
  The keeper (l=0.6 um) was too strong for the pass gate. The stages are C2MOS
  with clocked keepers.

Count read as 0 in the bench
  ``>`` inside a ``let`` of the control block is taken as output redirection. The
  bench uses ``gt``.

PFD and pump
------------

PMOS steering switches dropped 0.31 V and switched slowly
  The regular PMOS threshold is close to 1 V in the kit's models. The switches
  are pfet_01v8_lvt (whose least length is 0.35 um).

Up current 282 uA against 399 uA at trim 15, slow devices at -40 C and 1.71 V
  vbp fell to 0.46 V, which the pfet trim switches could not pass, so the trim
  source slices lost their gate bias. Each source gate switch now has an nfet
  beside it.

Down current 5 % short at trim 15 with fast devices at 125 C
  The shared sink cascode runs denser than the input cascode, and with 0.2 V
  across the bias resistor the sink slices fell into triode. The resistor is now
  about 6 kohm, for about 0.3 V.

Dump node 136 mV below vcp at 1.25 V at ss_hot
  The regular PMOS mirror load of the dump buffer pushed its input pair into
  triode. Low-threshold loads fixed it.

+4.8 fC at zero phase error
  Slow edges on up and dnb, with PMOS and NMOS switches turning at different
  points of the swing. Tapered 8 and 16 um PFD drivers brought it to 0.3 fC.

200 ps charge spread from 26 to 51 fC in a mismatch sample
  The up and down mismatch current flowed through the single-stage buffer's output
  resistance and put the dump node 40 to 55 mV off vcp. A two-stage buffer, one
  shared cascode a side and larger mirror units give 37 to 42 fC.

Shortest up or down pulse of 330 to 376 ps
  Three delay inverters and a slow NOR pull-up in the reset path. The extra delay
  was removed and the NORs upsized, leaving about 150 ps of reset delay.

Filter pole at 16.6 MHz, and C3 counted twice
  C3 is 1.2 pF including the VCO's input, which the VCO's own AC run puts at about
  0.5 pF at 0.85 V. The MIM part of C3 is now 0.7 pF and the filter bench loads
  vctrl with the VCO itself. The R3 and C3 pole of the loop values (8 kohm, 1.2 pF) is 16.6 MHz.

18.8 mV of 6.4 GHz ripple on vctrl in the whole-transistor loop
  The varactors' even-order current landed on 0.7 pF of MIM and 0.5 pF of
  varactor behind R3. 1.2 pF of MIM now sits in the VCO beside the varactors,
  the filter keeps 0.5 pF, and R3 and C2 were refitted (5 kohm, 4.4 pF) to hold
  the transimpedance at 100 MHz. The ``vco_ripple`` bench went from 19.1 to
  10.1 mV at tt (schematic), and the pole of R3 and C3 is now 14.8 MHz.

Logic
-----

Outputs changed 1.03 ns after the divided clock in co-simulation
  d_cosim delays its outputs by 1 ns unless told otherwise. The model line sets
  ``delay=20p``.

Every sample flagged unknown in the testbench
  ``$isunknown`` on a 5-bit concatenation returns 1 in Icarus 13. The bench tests
  the reduction XOR for X instead.

Co-simulation image not found from a bench folder
  ngspice does not expand environment variables in a deck, and ivlng opens its
  image relative to the working folder. The check deck searches the sourcepath,
  and the loop bench gives the image by its absolute path.

A VCO with no gain kept lock
  In the bench's zero-gain case the VCO sat 156 ppm above 3.2 GHz, 0.64 counts a
  window. That is inside the window limits and below the leak of the accumulated
  error, which has to leak because the gaps between windows turn the counter's
  rounding into a random walk. A slip check in the reference domain now keeps a
  balance of reference cycles against clk_div/4 edges, never cleared while
  locked, and drops lock when it moves by more than two. Lock falls after 135 us
  in that case, and the calibration failure is flagged.

Loop bench
----------

Transient stopped at 125 ns with "timestep too small"
  A 100 MHz reference with 50 ps edges and a 20 ps step limit put two breakpoints
  a rounding error apart at the 13th edge. The reference now has 40 ps edges.

Divided edge stepped by 7 ps at 4 us in the settling run
  The settled lag moved from -2.4 to -9.8 ps with no input change while vctrl
  held within 0.1 mV. The behavioural divider's edge moves less gate charge on
  the PFD input than ngspice's default charge tolerance (10 fC), so the step
  control ignored it and the PFD saw the edge on whatever part of the 50 ps
  grid was left; the lag jumped when the step pattern changed. The settling
  deck sets ``chgtol=1e-16``, and the lag now settles smoothly (-4.7 ps at tt,
  0.04 ps spread over the last microsecond). A check run with a 10 ps step
  lands within 1.3 ps of it.

Ten-cycle runs at ff_cold started far from the preset voltage
  The operating point of the whole transistor loop does not converge at ff_cold
  (gmin and source stepping fail with the VCO and the divide-by-2 both present),
  and ngspice's transient fallback drops every ``.ic``, so vctrl started at
  0.28 V. The loop bench now presets the filter through its own preset switches,
  held on through the operating point and released 40 ps into the run, kicks the
  tank with a short current pulse, and stops with an error when vctrl does not
  start at the preset voltage.


Model read 24 % off the transistors in the ten-cycle phase
  The filter fit took C3 from the lf cell only (1.0 pF), but the VCO cell holds
  another 1.2 pF of MIM from vctrl to vss beside its varactors. The fit now adds
  the VCO cell's vctrl-to-vss capacitors (2.22 pF at tt), and the phase form fell
  to 5.5 % on the same transistor waveforms.

Model's planted lag landed at 90 ps instead of 100 ps
  The model's divided edges fall on its 10 ps time steps, and the reference edge
  moves those steps. Short runs up to the first divided edge now move the
  reference edge by the miss, and the lag lands within 0.05 ps of the
  transistors' (116.05 against 116.1 ps at tt).

Model 85 to 90 % off the settling run at ss_hot and ff_cold
  The model's identical settling run started at the nominal 0.85 V preset, but
  the transistors' preset taps follow the supply (0.81 V at 1.71 V, 0.89 V at
  1.89 V), so the two loops began from different frequencies and the planted
  lag was 512 ps at ss_hot. The model now starts from vctrl as the transistors
  hold it before the close, which brings the settling run to 9.6 and 19.6 %.

The settling run's oscillator ran 82 ppm slow and set the run's step
  The settling run's behavioural VCO was a quadrature pair of B sources at the
  divided 100 MHz. Trap at the 50 ps step it needed runs such a pair slow by
  (omega h)^2/12, 82 ppm, and that step held the run to at least 106,000 points
  (158,000 in all at tt, 340 CPU-s a corner in the whole run of c6f5aeb).
  ``model/divided_vco.va`` now turns only at the offset from the preset's divided
  frequency, with the carrier's phase taken from absolute time, and bounds its
  own steps: 5 ps within 0.035 rad of an edge, the rest up to the next edge. The
  run's step limit is 1 ns. Settling runs alone on the tunings of that whole run:
  188, 173 and 194 CPU-s at tt, ss_hot and ff_cold, settled vctrl 2.2 mV lower at
  tt (0.7789 V), static phase -5.29, -5.68 and -3.69 ps against -5.42, -6.27 and
  -3.90, lock error 0.45, 0.47 and 0.03 ppm against 0.16, 0.05 and 0.04.
  In the whole run of 89ba923 the settling runs took 291, 283 and 291 CPU-s
  under the run's load (340, 326 and 340 in that of c6f5aeb) and read a static
  phase of -5.18, -5.85 and -3.69 ps and a lock error of 0.315, 0.845 and
  0.018 ppm.

Loop model
----------

A 3.2 GHz quadrature oscillator ran 1300 ppm slow
  Trapezoidal integration at 50 steps a cycle shifts the frequency of a
  rotating pair. The Verilog-A pair now rotates only at the offset from a
  3.2 GHz carrier computed from absolute time, so its state stays slow and
  bounded.

The control logic's co-simulation doubled the model's CPU
  An Icarus image under d_cosim is called at every time step. The spread logic
  alone ran as a Verilator library from the first; the Verilator build of the
  whole control logic ran the MMD but never left the first band-search step.
  The cause: a Verilator library's inputs start at 0 and Icarus's at x, so the
  reset input never fell under Verilator, and the register block, clocked by
  the idle sck, never left its power-up state. The wrapper now holds the IP's
  reset high until the first reference edge, lets it fall there and follows the
  deck's reset from then on, under both simulators; the lock runs use the
  Verilator library, fail when the band has not left its first probe within
  5 us, and end the hold time after the lock flag. ``make lock-compare``
  repeats one lock run on the Icarus image and requires the same band, trim and
  lock time.

Lock runs at ss_hot ran twice
  The lock runs first stopped at the lock flag. At ss_hot the flag rose 1.6 and
  1.8 us after the loop was within 20 ppm, short of the 2 us hold that the lock
  time needs, so both runs went again to 42.5 us (457 CPU-s against 177 at tt,
  whole run of 507a0f5). A run now pauses at the flag and goes on for the hold
  time and 50 ns more before it ends.

A figure lost in the loop bench's log
  The loop bench's runs print progress lines from several threads to stderr,
  and stdout and stderr share the bench's log. In the whole run of 507a0f5 one
  progress line cut into the line ``count_errors = 0`` at ff_cold, so the row
  read no value and CI failed, and two progress lines ran together at each
  corner. Both benches now pass their output through one writer that sends
  whole lines only, one at a time.

Icarus and Verilator lock runs read 30 ns apart
  The first comparison at tt gave the same band (7), trim (3) and lock flag
  (21.026 us) on both images, but a lock time of 17.905 us on Icarus against
  17.875 us on Verilator. Under d_cosim, Icarus advances in whole units of its
  timescale and stamps its outputs with that time, while a Verilator library's
  outputs carry ngspice's own time; with a 1 ps unit the edges moved by up to
  1 ps, the two runs took different time steps from 66 ns on, and vcp first
  parted by 33 uV in one pump pulse at 15.617 us. The wrapper's timescale is now
  1 fs, and the two images read 17.875 us alike.

The model's VCO edges fell on a 10 ps grid
  The adc bridge reads the model's 3.2 GHz output on time points, so at the fixed
  10 ps step each VCO edge came up to 10 ps late at random, and a lock run took
  over four million steps. The oscillator now bounds each step so that a point
  lands 0.25 ps past every zero crossing of its output (``$bound_step`` in
  ``model/vco.va``) and its rotation turns at most 0.02 rad a step; the lock and
  spread runs step up to 160 ps, and the short runs compared with the transistors
  keep 10 ps between the pump's pulses. Lock and spread runs alone on the blocks of
  the whole run of c6f5aeb took 128, 138 and 155 CPU-s at tt, ss_hot and ff_cold
  (344 at tt before). The worse lock time moved from 24.285 to 24.205 us at tt,
  19.775 to 18.075 at ss_hot and 23.424 to 23.415 at ff_cold: at ss_hot the last
  swing past 20 ppm, -24 ppm at 19.27 us with the edges' noise, now peaks at
  -19.7 ppm. The spread reduction read 11.698, 11.712 and 11.687 dB against 11.704,
  11.699 and 11.690.
  In the whole run of 89ba923, with the operating points below, the lock times
  read 24.195, 18.064 and 23.415 us and the spread reduction 11.698, 11.712 and
  11.694 dB, and the lock and spread runs took 128, 133 and 144 CPU-s.

No divided clock from power-up in the model
  The behavioural MMD stayed unknown until a restart pulse, so the watchdog
  fired. It now starts at the beginning of a cycle of 16.

Spur, power and flow
--------------------

The spur bench's offset search stopped at ss_hot
  Near zero lag at trim 0 the pump's net charge a cycle jumps by about 0.1 fC
  between nearby lags, because the PFD's pulses fall on the time grid, so a plain
  secant search wandered. The search now also ends once two runs bracket zero
  within 0.5 ps.

The model's agreement read 93 to 322 % on the drawn blocks
  The model's band table and the loop bench's tuning were fitted at a 4 ps step while
  the transistor loop runs at 6 ps. Trap runs the tank slow by 539 ppm at 4 ps and by
  1210 ppm at 6 ps, so the model started 670 ppm off the transistors. Every deck that
  fits the VCO for the model or the loop now runs at the loop's own step
  (``VCO_STEP_S``). In ``signoff sim`` of the loop bench the row then read 12.8 % at
  tt, 29.2 % at ss_hot and 106.5 % at ff_cold, so it still misses.

The logic misses setup at the slow corner
  The flow bench routes ``sscg_ctrl`` with no violation and meets hold, but the
  slow library (ss, 100 °C, 1.60 V) with maximum RC and the 5 % derate leaves
  -3.2 ns of setup slack on clk_div at 7.0 ns. The fast corner has 2.2 ns to spare.
  The worst path ran from the lock detector's window sum through the count's
  subtraction, the drift and its leak, the limit compares and the loss output into
  the sequencer's next state, about 10 ns; the count from the counter took the same
  road as a crossing. Fix: the lock detector takes the count into a flop on the
  acknowledge and forms the error, the drift, the leak and the verdict a step a
  cycle, and its loss output is a flop; the band search reads the sequencer's
  count flop. That left -0.18 ns (flow bench run by hand), then -0.13 ns on the
  ratio check that feeds the band search's target and on the band check's verdicts.
  The ratio check and the counts derived from it are now two flop stages, the band
  check's verdicts are taken in a state of their own, and the fractional floor and
  the ratio before the MASH come from flops. The flow bench, run by hand on that
  code, read +0.204 ns at the slow corner; timing-driven ABC mapping in place of
  area mapping read -0.134 ns on the same code and was not kept.

The lock runs ended before a window was judged in lock
  A lock run ended 2.05 us after the lock flag, while the lock detector judges a
  window of 256 reference cycles (about 2.76 us with its stop cycles, handshakes
  and verdict) and drops lock only after two bad windows. So no record held a
  window judged after the flag, and a loss of lock and the restart after it could
  not show in the lock time. A run now goes on for two whole windows (5.6 us)
  after the flag, past its 42.5 us when the flag is late. If the flag falls in
  that time, the run goes on to its whole length, and the lock time is read from
  the whole record with the flag high at its end. At tt the lock times stay at
  16.755 and 24.285 us (lock runs alone on the blocks of the whole run of
  3afec4f), and the two runs took 253 CPU-s.

Operating points
----------------

Operating points at ff_cold ended in ngspice's transient fallback
  Under the sign-off's HSPICE compatibility mode, at ff_cold (-40 C, 1.89 V) the
  operating point of every deck that holds the bias block or the VCO failed
  dynamic gmin, true gmin and source stepping, and ngspice fell back to its
  transient operating point: 46 times in the divider bench (ten times a run in
  four of the twenty samples, which then took 121 to 168 CPU-s against 60 to 80),
  54 in the model bench and 10 to 15 in each of the loop, spur and margin benches
  (whole run of c6f5aeb), about 9 s each in the larger decks. Two kinds of node
  start it: the foot of the preset ladder, which its on switch holds within a
  millivolt of ground, and the ends of the band switches, which the divider deck
  already placed. Every deck of the loop, model, spur and margin benches and the
  divider deck now puts the ladder's foot at 0 V, and the Python decks put the
  switch ends at 0.05 of vdd behind a closed switch and 0.65 behind an open one
  (``bias_foot`` and ``switch_nodesets`` in ``model/corner.py``). Rerun by hand on
  the decks of that whole run, samples 2, 12 and 20 at ff_cold and sample 1 at tt
  read the same phase and duty errors to 0.0001 deg and 0.0001 %, and the model's
  bands 0, 8 and 16 at ff_cold the same frequencies to 1 kHz, with no fallback.
  In the whole run of 89ba923 five ff_cold samples (1, 5, 8, 9 and 14) moved by
  at most 0.0016 deg in phase error and 0.0002 % in duty error, the 3-sigma rows
  at ff_cold by at most 0.0004 deg, and no divider row at tt or ss_hot moved; the divider bench took 51.4 CPU-minutes against 65.2 in the run of
  c6f5aeb, and the model bench 15.5 at ff_cold against 22.4.
