Design review
=============

The plan was given, with the specification and its limits, to reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and no simulation was run for the review itself. Each
fault below is kept with its fix and with the bench, case or run that covers it. A run marked pending is listed
in ``signoff/pending`` until it exists and passes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Band 0 bottom at 4.3 GHz at ff and band 7 top below 5.0 GHz at ss, because the corner spreads
       multiply and the top was taken with vprop at its maximum instead of at rest.
     - fails range rows
     - Band plan of 2.8 GHz (band 0 bottom) to 6.3 GHz (band 7 top, full word, vprop at vrest) at typical.
     - ``ring`` bench rows range_bottom, range_top and band_overlap at tt, ss and ff. Crossing runs pending.
   * - R2
     - A plain beta multiplier (current as 1/(μR²)) runs the ring at half its frequency at ss and -40 °C
       and twice it at ff, 125 °C and 0.665 V.
     - fails range rows at the crossings
     - The multiplier's resistor is a switched capacitor clocked by the reference, made of the same
       capacitors as the bands, with its ripple filtered on the mirror gates.
     - ``bias`` bench (currents against cap_scale and temperature). Crossing runs of the ring bench pending.
   * - R3
     - A sign-change rule for lock is never met in a noiseless bang-bang limit cycle, so the coarse gear never
       ends and the watchdog raises cal_fail on good channels.
     - blocks lock
     - The step halves at each change of sign down to 1/32 code, and lock needs the fine step and a stable
       word (tightened further by case S1 below).
     - Logic bench case ``lock_all_channels``, lock flag of the ``loop`` bench.
   * - R4
     - A fine step of one code gives a limit cycle near 4.5 ps, a damping near 0.24 and about 7 dB of peaking.
     - fails peaking and bandwidth_high
     - 16-bit accumulator, DAC on its top 10 bits, fine step of 1/32 code.
     - Model rows bandwidth and peaking (pending).
   * - R5
     - A channel just above a band's bottom at rest pins the word at 0, because the race runs at vlow and the
       loop rests at vrest.
     - blocks lock on a reachable channel
     - vrest within 0.15 of a band step above vlow, and one band step down when the word stays at 0 for
       64 cycles after the close.
     - Logic bench case ``step_down``.
   * - R6
     - Comparing counts after a two-flop synchroniser delays the feedback side by 12 to 25% of an 8-cycle race.
     - margin on band choice
     - The first synchroniser stage samples the feedback counter's done bit at the K-th reference edge.
     - Logic bench case ``race_edge`` (done bit 1 ps before and after that edge).
   * - R7
     - At 2.5 MHz the proportional path holds 6.3% of frequency against band steps of 8 to 11%.
     - blocks lock at low bandwidth
     - The pump runs at four times Icp under cp_boost until the fine gear is reached.
     - ``pump`` bench figure icp_boost_ua. Model close from a band bottom pending.
   * - R8
     - A BBPD clocked by the reference misreads a lag beyond the divider's short output pulse.
     - blocks lock
     - The BBPD is clocked by the divided clock and samples the reference, whose duty is near 50%.
     - ``bbpd`` bench sweep from -45% to +45% of a period.
   * - R9
     - A band-override to band 0 at N = 20 after lock slips cycles and never ends in lock or cal_fail.
     - breaks the end-state rule
     - The watchdog restarts at every entry to calibration, and the top-code rule counts 96 of 128 cycles.
     - Logic bench case ``override_unreachable``.
   * - R10
     - The lock-time budget left 1.0 µs for acquisition at one code a cycle against about 500 codes a band.
     - fails lock_time
     - Coarse step of 8 codes, budget of 0.1 µs bias, 0.4 µs search, 0.6 µs climb and 0.5 µs descent.
     - Model row lock_time (pending).
   * - R11
     - The in-lock bench at 1 ps steps and every fault rerun at three corners overrun CI.
     - CI overrun
     - In-lock settling at 50 points a ring cycle, measurement at 200, circuit faults aimed at ring rows, CPU
       table kept under 200 CPU minutes.
     - CPU time of every bench in the README.

Second review
-------------

A second reading of the plan and the specification gave four more cases. Nothing was simulated for the
review. Each was then run on the logic bench around the loop model, and the rule is kept in the logic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - At 1/32 code a cycle the word cannot move 2 codes in 64 cycles, so "within ±2 codes for 64 cycles"
       holds at any frequency. At N = 20 with band 7 spanning 4.0 to 4.7 GHz the fine step is reached with
       feedback slipping a cycle every 10 reference cycles, lock is declared and cal_fail never rises.
     - wrong lock, breaks the end-state rule
     - Lock also needs the feedback count to equal the reference count over the 64-cycle window and late to
       show both values. A count mismatch raises lol after lock.
     - Logic bench cases ``range_low`` and ``range_high`` (channels below band 0 and above band 7 end in
       cal_fail with lock never asserted).
   * - S2
     - late is taken at the reference edge that coincides with the feedback edge in lock, while the BBPD
       output moves tens of ps after feedback, so the accumulator's flops can take different values of late.
     - loss of lock at a carry
     - late is captured in one flop on the falling edge of the reference and used at the next rising edge.
     - RTL (``iliq_ctrl``), ``loop`` bench. The constraint of the path from feedback waits for the flow script.
   * - S3
     - A channel 0.2% above the word-0 frequency locks at about word 10 and keeps its band. A later drift of
       1.2% leaves the DAC at 0 and a static error near 350 ps.
     - drift out of range
     - When the fine step is reached with the word within 48 codes of either end, the band moves once with the
       accumulator preloaded about one band step (600 codes) into the new band. A preloaded close starts at a
       step of one code a cycle so it still pulls in before the watchdog.
     - Logic bench case ``step_down``. A model case that drifts temperature and supply after lock is pending
       with the model bench.
   * - S4
     - A ratio written in integral-hold recalibrates with the accumulator frozen, so the word stays at 0, the
       band steps twice and cal_fail rises on a reachable channel. Entering hold from lock would also
       recalibrate, and lol would set on the steady phase offset of a frozen word.
     - cal_fail on a good channel
     - Hold acts only once lock is declared, calibration always runs with the accumulator active, entering
       hold does not recalibrate, and in hold lol is judged by the cycle count alone.
     - Logic bench case ``integral_hold``.

Changes to the plan since
-------------------------

The first loop changed the plan in the places below. Each is covered by the run named, and none has yet had
a review by readers who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run
   * - The PFD has an enable port (``en``, from cp_en) that holds both flops reset.
     - While the pump is parked the divider is held, so the reference flop stays set and the pump saw a
       full-period up pulse at the close.
     - ``loop`` bench, first comparison.
   * - The divider's first rising edge after release comes exactly N input cycles later (it came after 1.5
       divisions), and tspc23 has ``rst``, ``clr`` and ``set`` ports for that.
     - The race compares K feedback periods from one release with K reference periods.
     - ``div`` bench figures first_edge_cycles_r0 and first_edge_cycles_r4.
   * - The dac register takes a preload word, and a preloaded close starts at one code a cycle.
     - A stored word shortens relock, and a band move with its 600-code preload must pull in before the
       watchdog.
     - Logic bench case ``step_down``, ``loop`` bench.
   * - The gain register holds the bias wait (bits 15 to 12, four cycles a count, 24 cycles after reset).
     - A start from a settled bias need not wait 96 ns, which is a quarter of a transistor run.
     - ``loop`` bench.
   * - A close with a preloaded word (the dac register's preload or a band move's) leaves vprop at rest.
       Only a close at word 0, after the race, parks it at vlow.
     - The preload is a word for vprop at rest. Parked at vlow, vprop rose about 9 mV in the first few
       nanoseconds after the close at tt, which sped the ring by about 1% and drove an early preset error
       from -27 ps to -59 ps before the pump turned it.
     - ``loop`` bench, phase errors of the first comparisons. Logic bench case ``step_down``.
