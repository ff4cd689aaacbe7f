Design review
=============

The plan was read before any circuit work by reviewers who had no part in it,
each working concrete cases through it by hand. The table keeps each finding,
its fix and what covers it now. A later reading of the plan added the cases in
the second table. Where a row says it waits, the part that would cover it is not
built yet and the row stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The band nearest 3.200 GHz at 0.85 V can sit 17.6 MHz high, so its floor
       at 0.45 V is above 3.184 GHz and the down-spread rails vctrl.
     - high
     - Adjacent bands overlap by at least 24 MHz between 0.55 and 1.15 V at
       every corner (Kvco near 100 MHz/V). The search aims at the centre of the
       spread when spread is on, and the Kvco counts move the band once if
       3.184 and 3.200 GHz do not both fit.
     - ``vco`` bench, ``spread_overlap_mhz`` held by a goal at every corner.
       The ``logic`` bench's ``half_step`` case offsets the band grid by half a
       step, and the band check moves from band 8 to 9 before lock. The
       ``model`` bench runs the spread with the band forced to the worst
       permitted alignment on each side: 11.69 to 11.70 dB at the three
       corners (schematic blocks).
   * - 2
     - With bypass toggling, the fourth 2/3 cell keeps running while bypassed
       and rejoins half a cycle off, so 16, 15, 17 comes out 8 short.
     - high
     - The fourth cell is held at the start of its cycle while bypassed.
     - ``mmd`` bench: count_errors over a stored sequence with 16, 15, 17 and
       16, 15, 14, 17, 12 and 19. The ``loop`` bench also runs ten cycles on
       transistors with the MASH at the bottom of the spread and checks every
       period's count against the ratio loaded for it.
   * - 3
     - A VCO that never starts or stops leaves the logic frozen with lock high
       or calibration pending for ever.
     - high
     - A reference-domain watchdog raises ``no_clock``, forces lock low and
       retries start-up. A count difference under 10 is a calibration failure.
     - ``logic`` bench: ``no_vco`` (no_clock within 0.5 us, no unknown output,
       also after a second reset), ``vco_stop`` (VCO stops 5 us after lock with
       spread on; no_clock and lock low within 0.5 us, lock again after the
       VCO returns) and ``zero_gain`` (calibration failure with trim 15).
   * - 4
     - The enable register sat in the clk_div domain, so the write that starts
       the VCO needed the VCO's own clock.
     - high
     - Registers are static configuration in the sck domain and drive the bias
       and pump enables directly. Reset values start and lock the IP.
     - ``logic`` bench: ``power_up`` locks at 3.2 GHz with no write,
       ``enable_cycle`` writes enable 0 and then 1 and locks again, and the
       reset test counts unknown outputs (``logic_reset``).
   * - 5
     - Comparing the window count with the sum of issued ratios slips a whole
       ratio whenever a window edge is caught a cycle early, so loss of lock is
       declared every few microseconds with spread on.
     - high
     - The expected count comes from the programmed mean ratio.
     - Reopened by cases 1 and 2 of the second table. The lock detector now
       sums the ideal ratio, the MASH's input before quantization, over exactly
       the 256 divided cycles of each window, so that only the counter's one
       count separates it from the count in lock.
       ``logic`` bench: ``lock_skew`` runs spread for three triangle periods
       with the skew between window and divided clock swept from -1.5 to
       +1.5 ns with no loss of lock (worst window error 2.25 counts).
   * - 6
     - 2620 LSB in 1600 cycles is not a whole step. A step of 1 gives 3052 ppm,
       a step of 2 gives 6104 ppm.
     - medium
     - Eight extra fraction bits and a step of 419/256 LSB, with the turn
       counted: period 3200 cycles, depth 4997 ppm.
     - ``tb/tb_spread.sv`` checks the period and both extremes over two periods.
   * - 7
     - With only vctrl exposed, R3 and C3 became a shunt branch, 276 ohm from
       pump to VCO at 100 MHz.
     - medium
     - The filter has the nodes vcp, vzero and vctrl. The pump drives vcp, the
       VCO sees vctrl after R3, and the dump buffer follows vcp.
     - ``filter`` bench (AC): transimpedance at 100 MHz and the R3C3 pole.
   * - 8
     - Closing the loop at an arbitrary phase with a local gain down to 0.4 of
       mid-window stretched settling to 14 us.
     - medium
     - The loop closes by restarting the MMD on a reference edge. Settling is
       budgeted at 6 us.
     - The settling run of the ``loop`` bench closes from preset with a 100 ps
       phase error. The ``model`` bench runs lock from reset through the
       control logic with the band table shifted to put the target 0.6 of a
       band step above and below the preset frequency: 24.2, 19.4 and
       23.4 us at tt, ss_hot and ff_cold. The search then picks the nearest
       band, so the offsets simulated are 0.04 to 0.60 of a step, noted in
       ``signoff/pending``.
   * - 9
     - The CI critical path was about an hour, not 30 minutes.
     - medium
     - The whole-transistor run is used only if it fits 30 minutes a corner,
       otherwise the two-run form.
     - The ``loop`` bench prints ``transistor_cpu_s_per_us`` at every corner.
       At tt it is 3700 to 5100 s a microsecond, so the two-run form is used.
   * - 10
     - TSPC counter stages lose the count while it is read, up to 2.6 us, at
       125 C.
     - medium
     - Every stage that holds the count is static.
     - ``counter`` bench: stop after a known count, read it 3 us later, at
       every corner including ss_hot.
   * - 11
     - 5000 ppm triangle spread gives only 8.8 dB at the 1.6 GHz phases.
     - note
     - The reduction is judged at 3.2 GHz and reported at the phases.
     - ``model`` bench: ``spread_reduction_db`` at 3.2 GHz and the phases'
       figure beside it (8.74 to 8.75 dB).

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With spread off, a VCO that drifts until vctrl saturates at 3.195 GHz
       counts 4090 against 4096. Loss needs an error beyond 8 counts, so lock
       stays high while cycles slip. Initial lock at 4 counts is 977 ppm.
     - high
     - The lock detector gets a cycle-slip check: a running difference of
       reference and divided edges, never cleared between windows, declares
       loss when it moves by more than two.
     - The lock detector keeps an error that accumulates across windows,
       leaking two counts a window and never cleared, and a slip check in the reference domain keeps a
       balance of reference cycles against clk_div/4 edges while locked.
       ``logic`` bench: ``lock_slow`` (VCO held at 3.195 GHz, loss after
       5.95 us) and ``lock_step_rail`` (1 % step with vctrl at a rail, loss
       after 2.05 us) raise loss within three windows, and ``lock_step`` (a
       1 % step that the loop absorbs, worst window error 2.0 counts) does
       not.
   * - 2
     - The expected count from the programmed mean ratio (15.96) is wrong
       before spread starts (ratio 16) and near the triangle's turn, where two
       windows count about 4077 against 4086, so a healthy loop is declared
       lost.
     - high
     - The expected count is the sum of the ratios applied to the MMD during
       the same window, the integer ratio before spread included.
     - ``logic`` bench: ``lock_align`` starts windows in 16 of 16 positions
       against the triangle over six periods, with three changes from the
       integer ratio to spread, and sees no loss of lock. Both simpler
       designs, tried on a copy, fail it (7 losses, errors up to 8.8 counts
       from the programmed mean, and up to 17 counts from a synchronized sum
       of issued ratios).
   * - 3
     - While the filter is preset for the Kvco counts, the PFD still drives the
       pump, which can push 400 uA against a preset buffer sized for 170 uA and
       shift the measured Kvco.
     - medium
     - The PFD has a reset input. The sequencer holds it while preset is on, so
       both pump currents go to the dump branch, and releases it with the MMD
       restart.
     - ``preset`` bench: bias, PFD in reset, pump and filter on transistors
       with the reference running, error at 300 ns for the 0.55 and 1.15 V
       taps.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 36 30

   * - #
     - Seen
     - Fix
     - Covered by
   * - A
     - ``make`` ended in Error 1 because two loop rows printed nothing.
     - The ``loop`` bench prints every row it owns, and the main job ends 0
       when every row has a figure, met or missed.
     - ``make`` on a fresh clone: the table prints, and the main job fails only
       when a row has no figure.
   * - B
     - 18.8 mV of 6.4 GHz ripple on vctrl.
     - 1.2 pF of C3 moved into the VCO beside the varactors, R3 and C2
       refitted (5 kohm, 4.4 pF).
     - ``vco_ripple`` bench (stretch row), ``filter`` bench, and the vctrl
       injection term of the noise budget.
   * - C
     - Open band switches saw about vdd + 0.6 V.
     - Band-switch ends biased at 0.65 and 0.05 of vdd.
     - ``vco`` bench rows ``vco_device_vgs``, ``vco_device_vgd`` and
       ``vco_device_vds`` at every corner and crossing, against the 1.95 V of
       the kit's documentation.
   * - D
     - The settling run's divided edge stepped by about 10 ps near 4 us.
     - A simulator artefact: the behavioural divider's edge moved less charge
       than ngspice's charge tolerance. The settling deck sets ``chgtol``.
     - ``loop`` bench, ``static_phase_error_ps`` (stretch).
   * - E
     - fmax at ss_hot has 23 MHz of margin before the divide-by-2 is drawn.
     - The extracted divider took 39 MHz of fmax at ss_hot. The VCO's fixed
       tank capacitor went from 19.8 to 19.5 um a side, which leaves about
       28 MHz at both ends of the range.
     - ``vco`` bench with the extracted divide-by-2 and the tank route
       estimate, every corner and crossing.
   * - F
     - Quadrature phase error 2.48 to 2.50 degrees on the schematic.
     - The first drawn buffers read 4.0 to 4.7 degrees. Their inverter chains
       were widened (first stage twice, the rest 1.5 times).
     - ``quad`` bench of ``signoff/quadrature.toml`` and ``divider`` bench,
       20 samples, extracted.
   * - G
     - The loop bench ran 17 minutes under a 60-minute time-out.
     - Each bench's time-out is at least twice its wall time in a whole run.
     - ``minutes`` in ``signoff/sscg.toml``.

Review of the work after the first loop
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - #
     - Case
     - Covered by
   * - 1
     - A saturated VCO 1560 ppm slow, and a 1 % step the loop absorbs.
     - ``logic`` bench cases ``lock_slow``, ``lock_step_rail`` and
       ``lock_step``.
   * - 2
     - The model's agreement judged point by point on vctrl, or on the raw
       phase, would pass a 40 % gain error.
     - ``model/compare.py`` reads the correction once a reference cycle, and
       its pytest cases fail a 40 % gain error in both run types.
   * - 3
     - A model fault reruns the whole ``model`` bench at three corners.
     - The bench runs lock first and ends there when the model does not lock.
       A run through the control logic also stops once vctrl reaches a rail.
   * - 4
     - The spur and power benches need operating points that no other bench
       may hand them.
     - Waits for those benches.
   * - 5
     - The routes from the divide-by-2 to the six buffers are drawn nowhere.
     - The divide-by-2's cell carries the I and Q lines to the buffers' pins,
       so their capacitance is in its extraction. The route from the tank to
       the divider's pins lies between cells and is 3 fF a side in the decks.

Review of the drawn loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - #
     - Case
     - Fix
     - Covered by
   * - H
     - The six drawn buffers drew 16.4 mW at tt against 9.6 mW of budget.
     - The feedback buffer and the dummy are gone: every phase buffer carries a
       small tap and ck0's tap clocks the MMD. The output is halved and chain b
       ends at stage 2. A drawing at 8.7 mW missed the phase row in the divider
       bench, so the tails and stage 3 were widened again (10.6 mW). Tails of
       1 um at about 150 uA drew 9.45 mW with the same sigma over 200 samples,
       so the tails are six 1 um units at 225 uA: 10.43 mW at tt, with a
       seventh less sigma, and the power row stays pending.
     - Project row ``quadrature_buffer_power`` (``divider`` bench, tt), and
       ``make quadrature-power`` for the breakdown by stage.
   * - I
     - The divider bench held band 8 at 0.85 V, so the phases ran at 1.52 to
       1.70 GHz over the corners.
     - The bench finds the band as the band search does and a control voltage
       within 0.1 % of 3.2 GHz in its own deck, then runs 3.2 and 3.184 GHz,
       and prints the tank frequency of each point.
     - ``divider`` bench at every corner, sample and crossing.
   * - J
     - The worst of 20 samples sits near the 97th percentile, and mean plus
       three sigma was 3.2 to 3.5 degrees.
     - Chain a's first nfets four times the area and 1 um tails, chosen by the
       trade of power against sigma in ``doc/quadrature.rst``. Mean plus three
       sigma is 2.19, 2.36 and 2.04 degrees over the 20 samples, and 2.75
       and 2.90 degrees over 200 at tt and ss_hot.
     - Project rows ``quadrature_phase_sigma`` (stretch) and
       ``quadrature_phase_3sigma`` on the locked row's samples;
       ``make quadrature-yield`` (200 samples) and ``make quadrature-sigma``
       (sigma by device group), both outside CI.
   * - K
     - The I and Q buffer stacks stand on opposite sides of the divide-by-2,
       with ideal supplies in every deck.
     - A run with the two sides 10 mV apart moved the Q phases 1.16 degrees
       (``make quadrature-supply``, drawing of 38d590a).
       The divide-by-2's cell draws both stacks' vdd and vss feeds as mirror
       images from pins at its centre, with all four buffers on alike paths.
     - ``make quadrature-supply``, outside CI (no bench of the sign-off holds
       split supplies); the
       drawing, by drc and lvs of ``signoff/quadrature.toml``.
   * - L
     - Rails at 1.15 and 2.1 mA/um against the kit's 2.8 mA/um for metal1,
       which holds at 90 °C.
     - Derated to 125 °C by Black's equation (factor 0.37). The buffer's rails
       are metal1, metal2 and metal3, and every feed strap is sized for its
       whole current at one end.
     - Hand figures in ``doc/quadrature.rst``; no check computes current
       density.

Review of the quadrature landing
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 32 34 30

   * - #
     - Case
     - Fix
     - Covered by
   * - T
     - A whole ``.ci/run`` took 87 minutes on 8 cores and 504 CPU-minutes. The
       loop bench measured every band and trim for model runs that hold one,
       the model bench ran the control logic in Icarus at every time step, the
       divider bench started the tank from zero for every probe, and the pump
       fault reran the model bench at every corner.
     - The loop bench measures only its band and trim and runs its simulations
       side by side. The lock runs use the Verilated logic and end the hold
       time after the lock flag. The divider bench's search and both points
       are segments of one transient. The pump fault is judged by a figure of
       the pump bench. The whole run of 369b795 took 35.8 minutes and 233.8
       CPU-minutes.
     - The cost table in the README, from the whole run of 369b795, and each
       bench's own ``cpu`` prints.
   * - U
     - With the enable low the four buffers' first inverters stay at their trip
       points (6 mW for four at tt), and the MMD's dynamic nodes float.
       Unclocked with the bias on, the buffers of 4d9bb4c draw 14.5 mW.
     - Open. An enable that parks every block with no static current, and a
       power-down row, are left to a later issue.
     - Nothing yet.
   * - V
     - The split-supply figure came from a run that was not kept, on an earlier
       drawing. The same 0.2 ps/mV moves all four edges when the one supply
       moves, which the jitter budget does not count.
     - The run is kept: 1.16 degrees for 10 mV on the drawing of 38d590a, 1.19
       on that of 4d9bb4c. The model bench measures the VCO's supply pushing and
       the phases' delay against the buffers' supply at its lock point, and
       prints the largest flat supply noise that keeps the jitter estimate
       within 2.5 ps, which the datasheet states as the jitter row's condition.
     - ``make quadrature-supply``, outside CI; ``model`` bench rows
       ``vco_supply_pushing``, ``phase_supply_delay`` and
       ``supply_noise_limit`` at every corner.
   * - W
     - The layout plots showed the drawing of 06899df.
     - Both plots are redrawn from the drawing that CI builds.
     - ``make plots`` (``layout/plot.py``) on the committed layout scripts.
   * - X
     - The 3.184 GHz point started the tank afresh, though it reads within
       0.024 degree of the 3.2 GHz point.
     - The second point continues the first point's transient with vctrl
       stepped, and stays a case of its own.
     - ``divider`` bench at every corner, sample and crossing.
   * - Y
     - A lock run ended 2.05 us after the lock flag, while the lock detector
       judges a window of about 2.76 us and drops lock only after two bad ones.
       No record held a window judged after the flag, so a loss of lock and the
       restart after it could not show.
     - Every lock run goes on for two whole detector windows (5.6 us) after the
       flag, past its 42.5 us when the flag is late. A flag that falls in that
       time sends the run on to its whole length, and the lock time is read
       from the whole record with the flag high at its end.
     - ``model`` bench lock runs at every corner; pytest cases for a flag that
       rises and falls (synthetic records) and for the hold's stops in ngspice.
   * - Z
     - No fault in a circuit moved a row that the model computes from block
       measurements.
     - A short ``margin`` bench measures one band's tuning at the lock point,
       the pump's charge a cycle against the ref-to-div lag through the PFD,
       and the filter's elements, and computes the loop's crossover and phase
       margin (project row, at least 45 degrees). The fault
       ``filter_r1_short`` draws R1 a tenth of its length.
     - ``margin`` bench at every corner, and the fault, which fails the phase
       margin at every corner.
   * - AA
     - The mean plus three sigma of the folded phase error is not its 99.87 %
       point.
     - The divider bench prints the three signed departures, and project rows
       hold each at its mean minus and plus three sigma within 3.0 degrees.
       ``make quadrature-yield`` estimates the share of parts beyond 3.0 degrees
       from normal fits of the departures over 200 samples: 0.22 % at tt and
       0.49 % at ss_hot, over the 0.135 % of three sigma, so the figure stands
       in ``signoff/pending``, as does ck270's row at ss_hot.
     - ``divider`` bench at every corner and sample; ``make quadrature-yield``,
       outside CI; pytest cases for the estimate.
   * - AB
     - CI's 20 draws read the phase sigma narrow (0.39 to 0.41 degree against
       0.56 to 0.58 over 200).
     - The seeds stay. The 200-sample figure is the record, and README and
       ``doc/quadrature.rst`` say that the 20 draws read narrow.
     - ``make quadrature-yield``, outside CI.
   * - AC
     - The crossings held nominal devices only.
     - CI's 20 samples run at both crossings at 1.71 V in ``make
       quadrature-yield``. At the slow-cold crossing one sample reads 3.014
       degrees and the fitted share beyond 3.0 degrees is 11.3 %, which stands
       in ``signoff/pending``. The fast-hot crossing passes.
     - ``make quadrature-yield``, outside CI.
   * - AD
     - A budget in CPU-minutes moves with the machine.
     - A run's CPU is divided by the scale factor of the five block benches
       that a change leaves alone (``vco``, ``counter``, ``mmd``, ``pump``,
       ``quad``) against README's cost table, and every closing note gives the
       CPU, the factor and the wall time.
     - README's cost section; ``ci_cpu`` in ``signoff/pending`` while a run
       stays over 250.
   * - AE
     - The datasheet stated the bias and pump currents unconditionally and
       omitted the slow-cold quadrature miss.
     - Currents stated at the three corners, with the bias bench's crossing
       figures; the miss is in Known limits.
     - No bench; ``make quadrature-yield`` for the miss.
