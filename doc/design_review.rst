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
     - ``ring`` bench rows range_bottom, range_top and band_overlap at tt, ss and ff, and the crossing rows
       range_bottom_fast_hot and range_top_slow_cold.
   * - R2
     - A plain beta multiplier (current as 1/(μR²)) runs the ring at half its frequency at ss and -40 °C
       and twice it at ff, 125 °C and 0.665 V.
     - fails range rows at the crossings
     - The multiplier's resistor is a switched capacitor clocked by the reference, made of the same
       capacitors as the bands, with its ripple filtered on the mirror gates.
     - ``bias`` bench currents at tt, ss and ff, each corner with its own temperature and cap_scale. ``ring``
       bench crossing rows range_bottom_fast_hot and range_top_slow_cold.
   * - R3
     - A sign-change rule for lock is never met in a noiseless bang-bang limit cycle, so the coarse gear never
       ends and the watchdog raises cal_fail on good channels.
     - blocks lock
     - The step halves at each change of sign down to 1/32 code, and lock needs the fine step and a stable
       word (tightened further by case S1 below).
     - Logic bench cases ``lock_n16`` to ``lock_n20`` (each ratio on the budget tables, locked in the expected
       band with the lock flag within 2 µs and cp_boost low at the flag). The ``model`` bench stops when N = 16
       or 20 has no lock flag by 10 µs on the corner's tables. The ``loop`` bench stops before the lock flag
       can rise and does not judge it.
   * - R4
     - A fine step of one code gives a limit cycle near 4.5 ps, a damping near 0.24 and about 7 dB of peaking.
     - fails peaking and bandwidth_high
     - 16-bit accumulator, DAC on its top 10 bits, fine step of 1/32 code. The accumulator is now 20 bits
       with a dithered fraction (see Changes to the plan since).
     - ``model`` bench rows bandwidth_low, bandwidth_high and peaking at tt, ss and ff.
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
     - ``pump`` bench figure icp_boost_ua, which no row judges (the pump bench is not part of ``signoff
       run``). Logic bench cases ``placements_*``, channels over one band step each closed from word 0 at vlow,
       on the budget tables, and the ``model`` bench row lock_time on each corner's tables.
   * - R8
     - A BBPD clocked by the reference misreads a lag beyond the divider's short output pulse.
     - blocks lock
     - The BBPD is clocked by the divided clock and samples the reference, whose duty is near 50%.
     - ``bbpd`` bench sweep from -45% to +45% of a period.
   * - R9
     - A band-override to band 0 at N = 20 after lock slips cycles and never ends in lock or cal_fail.
     - breaks the end-state rule
     - The watchdog restarts at every entry to calibration, and the top-code rule counts 96 of 128 cycles.
     - Logic bench cases ``override_slipping`` (N = 20) and ``unreachable_override`` (N = 16), each an
       override to band 0 after lock that must raise cal_fail within the watchdog and never declare lock.
   * - R10
     - The lock-time budget left 1.0 µs for acquisition at one code a cycle against about 500 codes a band.
     - fails lock_time
     - Coarse step of 8 codes, budget of 0.1 µs bias, 0.4 µs search, 0.6 µs climb and 0.5 µs descent.
     - ``model`` bench row lock_time at tt, ss and ff.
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

Review of the first transistor loop
-----------------------------------

The first transistor cut (all thirteen blocks, the logic in d_cosim, the loop bench in its two-run form) was
read by three reviewers who had no part in it, one on the analog blocks and benches, one on the logic, model
and measurements, one on the repository against its rules. Each case was shown by a run unless it says
arithmetic. R28 to R32 come from a further reading of the changed plan. A test or run marked pending is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The loop bench's tail fit looped ``for word in 0 1`` in the same shell, so the settling run started at
       word 1 instead of the preset (370 at tt, 725 at ss), 6.6% below 5.0 GHz at tt.
     - blocks every lock row
     - The two-run form is gone. The bench prints the preset word and the word read back from the code lines
       2 ns after the close, and fails when they differ.
     - ``loop`` bench, figures preset_word and applied_word at every corner.
   * - R13
     - The divider released at 3 ns dropped the reference edge at 5 ns, so the switched-capacitor bias held
       one phase for 4.1 ns and the tail current fell 9%.
     - blocks lock_cycle_count
     - The reference is periodic from t = 0, and the phase error is placed by delaying the whole reference
       train.
     - ``loop`` bench (placement of the first error, which fails beyond 20 ps of its aim).
   * - R14
     - The fitted run integrated in gear against a preset taken in trap (63 ps of static error) and stopped
       after 15 cycles with the error still falling.
     - blocks lock_transistors
     - Trap in every loop deck, and a settling run that goes on until the last ten cycles hold, up to a
       stated cap.
     - ``loop`` bench figures cycles_run and settle_cycles (printed only when the last ten comparisons hold),
       and the cap reached printed as a miss.
   * - R15
     - A signed count error passed -7 slipped cycles, the sign test read a shrinking error as wrong, and the
       runt count gave 0 on flat columns.
     - a row can pass a broken circuit
     - The count error's magnitude, the sign judged by whether the error moves toward zero, and runts and
       quadrature fail without full-swing edges at the expected rate.
     - meas tests (early and late errors of both signs, a stopped clock, a flat file).
   * - R16
     - The buffers' first stage slices a 0.45 V swing at 9 mV/ps, about 3.2 ps σ a buffer.
     - fails quadrature_error
     - A first stage sized for under 0.35 ps σ, or a differential slicer.
     - ``ring_mismatch`` bench (pending).
   * - R17
     - The binary DAC in weak inversion gave a DNL σ of 35.8 LSB at the 512 carry over 16 seeds, 8 of them
       non-monotonic.
     - lol and cal_fail on reachable channels
     - A segmented DAC with unary upper bits and long unit cells in strong inversion. Open: the binary DAC is
       still the IP's DAC, and three recorded attempts at a segmented DAC missed (best worst DNL 1.66 LSB,
       never monotonic over the 16 seeds, 4.3 to 5.5 ns of settling).
     - ``idac`` bench rows idac_monotonic and idac_dnl over 16 mismatch seeds, unmet at tt, ss and ff (worst
       DNL 73.7, 54.4 and 96.5 LSB). Pending as ``idac-segmented``.
   * - R18
     - The beta multiplier put n·VT·ln 4 across the switched capacitor, which is proportional to absolute
       temperature, and the ring bench fed an ideal 10 µA × cap_scale, so the band ends moved 8 to 15% between
       -40 and 125 °C unseen.
     - fails range rows at the crossings
     - Two cores on the threshold difference of an rvt and an slvt device (about 118 mV, set by the work
       function and flat over process and temperature), one across the switched capacitor for the tail and
       DAC. The ring bench is driven by the bias block and the real DAC.
     - ``bias`` bench currents at every corner, ``ring`` bench rows range_bottom_fast_hot and
       range_top_slow_cold.
   * - R19
     - At ff the bias gave 6.6 µA while the pump and DAC benches used 10 µA, 51% and 47% high.
     - model tables off by more than the agreement row
     - Every block bench takes its bias from the bias block.
     - ``pump``, ``idac``, ``ring`` and ``model`` benches.
   * - R20
     - The trim current was (vprop - VGS)/2.4 kΩ, so the relative gain was 0.77, 1.26 and 1.81 per volt at
       ss, tt and ff, 25% lower at full word.
     - bandwidth at the crossings
     - A trim leg that steers a fixed fraction of the base current by vprop.
     - ``ring`` bench rows ring_gain_word0 and ring_gain_wordfull (0.88 to 1.32 1/V) at tt, ss and ff. At ss,
       -40 °C, 0.665 V with passives at 1.2 the gain is 1.386 and 1.367 1/V, which no row judges (pending as
       ``ring-gain-slow-cold``).
   * - R21
     - The model's PFD had no enable, so every close got a boosted up pulse of a whole period.
     - lock_time judged on another loop
     - The model's PFD is held in reset while cp_en is low.
     - Model tests ``pfd_first_after_close`` and ``pfd_first_charge``.
   * - R22
     - The coarse step halved within the pull-in transient, so N = 18 locked only at 4.34 µs on the ss ring
       tables.
     - fails lock_time
     - Sign changes ignored for 32 cycles after a close, a dwell of 8 cycles before a gear halves, the
       coarse gear again after a band move, the band step in codes as a register field.
     - ``model`` bench row lock_time on each corner's tables, not yet run with the blanking or the dwell
       removed. On the budget tables the logic bench passes on a copy of the logic without the blanking, and
       fails ``lock_n18``, ``step_down``, ``placements_gain80`` and ``placements_gain100`` on a copy without
       the dwell.
   * - R23
     - Once locked the watchdog stopped, so a 6% ring step in band-override left lol set and no cal_fail.
     - breaks the end-state rule
     - Every loss of lock re-arms the watchdog.
     - Logic bench cases ``override_step`` and ``hold_drift``.
   * - R24
     - With both loss-of-lock rules removed, or restart ignored, all 12 cases of the logic bench still passed.
     - weak test
     - A reference with phase and frequency steps in the model, reset during a run, and cases for lol, its
       clear, restarts, overrides and reset in every state.
     - Logic bench cases ``lol_phase_step``, ``lol_frequency_step``, ``restart_*``, ``override_*``,
       ``reset_in_*``, ``mode_*``. A copy of the logic at this release without both loss rules fails
       ``dither_top``, ``override_step``, ``lol_phase_step``, ``lol_frequency_step`` and ``hold_drift``.
       Without the count rule it fails ``lol_phase_step`` and ``hold_drift``, and without the one-sign rule
       ``dither_top`` and ``lol_frequency_step``. With restart ignored it fails the three ``restart_*``
       cases. A copy without the blanking of R22 fails none.
   * - R25
     - ``f_bottom3 nan`` was accepted and a one-line table ran on 17 budget entries.
     - a figure said to come from the benches can be a budget number
     - Every name required and finite.
     - Model tests ``tables_one_line``, ``tables_nan`` and the other ``tables_*`` refusals.
   * - R26
     - The loop bench took about 3,600 s a corner, at its own limit, and CI about an hour.
     - CI past its aim
     - The whole transistor settling run without a repeated pass, and a preset sweep of the bands at mid word
       and three words around the target.
     - CI time recorded in the README.
   * - R27
     - 68% of the ring's current passed 20 nm mirrors at a ratio near 277 (arithmetic).
     - margin on random_jitter
     - Long, large mirrors at a low ratio and 40 nm ring devices with less padding.
     - Random-jitter estimate by source (pending).
   * - R28
     - At 1/32 code a cycle "within ±2 codes for 64 cycles" always holds, so a slipping override was declared
       locked (arithmetic).
     - breaks the end-state rule
     - Lock needs equal counts over 64 cycles and no long run of one sign; lol on a count difference or 64
       cycles of one sign; in normal mode lol closes again in the coarse gear.
     - Logic bench cases ``unreachable_override``, ``override_slipping``, ``hold_drift`` and
       ``lol_frequency_step``.
   * - R29
     - A strict table check refused signed entries such as offsets and the DAC current at word 0
       (arithmetic).
     - every model row fails
     - Finite for signed entries, positive only for frequencies, one-way currents, noise densities and DAC
       currents above word 0.
     - Model tests ``tables_load``, ``tables_signed_*`` and the ``tables_*`` refusals.
   * - R30
     - Icp followed cap_scale and R followed res_scale, so Icp·R was 0.64 at ff and 1.44 at ss (arithmetic).
     - fails bandwidth_low at ff
     - The pump's bias current comes from the threshold-difference step across a resistor of R's kind.
     - ``bias`` bench figure ibias_cp_scaled_ua and ``pump`` bench figure icp_r_mv at every corner, which no
       row judges.
   * - R31
     - Two buffers of 0.5 ps σ sit in every phase pair, about 4.7° worst of 16 seeds before the ring
       (arithmetic).
     - fails quadrature_error
     - 0.35 ps σ a buffer.
     - ``ring_mismatch`` bench (pending).
   * - R32
     - A ring bench at 3 minutes a point needed 17 points a corner (arithmetic).
     - CI past its aim
     - One transient a corner through the 16 band ends from the settled bias.
     - ``ring`` bench CPU time in the README.

Changes to the plan since
-------------------------

The first loop changed the plan in the places below. Each is covered by the run named, and the review that
follows read them.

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
   * - The dac register takes a preload word. A close from it starts at the fine step, halving at every change
       of sign, with the pump boosted until the first change of sign or for 16 cycles.
     - A stored word shortens relock. It first started at one code a cycle, which after the loop's dynamics
       changed rang by 17 ps for 40 cycles after a 30 ps error in the transistor loop at every corner.
     - Logic bench cases ``preload_close`` and ``step_down``, ``loop`` bench.
   * - The gain register holds the bias wait (bits 15 to 12, four cycles a count, 24 cycles after reset).
     - A start from a settled bias need not wait 96 ns, which is a quarter of a transistor run.
     - ``loop`` bench.
   * - A close with a preloaded word (the dac register's preload or a band move's) leaves vprop at rest.
       Only a close at word 0, after the race, parks it at vlow.
     - The preload is a word for vprop at rest. Parked at vlow, vprop rose about 9 mV in the first few
       nanoseconds after the close at tt, which sped the ring by about 1% and drove an early preset error
       from -27 ps to -59 ps before the pump turned it.
     - ``loop`` bench, phase errors of the first comparisons. Logic bench case ``step_down``.
   * - Lock allows a run of one BBPD sign of up to 48 cycles in its 64-cycle window, not 32.
     - A settled loop at the fine step of 1/32 code runs one sign for up to one code of fine steps plus the
       loop's lag. The logic bench measured runs of up to 35 cycles on the budget tables and 37 with a
       slow-corner ring gain, and 4 of 240 placements never declared lock under 32.
     - Logic bench cases ``placements_*``, ``override_slipping`` and ``hold_drift``
       (design note *Lock missed on a one-sign run of 35 cycles*).
   * - In integral-hold, loss of lock is judged on the feedback count alone.
     - The frozen word holds a static phase error of a few ps, so late keeps one sign in a good hold, and the
       one-sign rule set lol with no drift at all.
     - Logic bench cases ``integral_hold``, ``hold_drift_small`` and ``hold_drift``
       (design note *One-sign loss of lock in integral-hold*).
   * - The band step in codes moves from the gain register to a register of its own at address 5 (reset 600),
       and the gain register's bits 11 to 8 are unused.
     - The step is a whole DAC word, wider than the four-bit field that held the lock span.
     - Logic bench cases ``step_down`` and ``step_register``.
   * - The accumulator is 20 bits with 10 fraction bits, and a first-order sigma-delta dithers the fraction
       into the DAC word while the accumulator runs. The dither drops its carry at the top code and only
       adds, so the word never wraps.
     - The ring saw only whole codes, about 0.8 ps of phase a reference cycle each, so the bang-bang path
       followed the 2 ps of modulation and set a bandwidth near 15 MHz with 2.3 to 5.2 dB of peaking.
     - ``model`` bench rows bandwidth_high and peaking; logic bench cases ``dither_zero``, ``dither_top``
       and ``dither_lock`` (design note *Jitter-transfer bandwidth and peaking*).
   * - Past the fine step of 1/32 code, which still gates lock, the step keeps halving to a tracking step of
       1/512 code, held in the gain register's bits 11 to 8 (reset 9, so the gain register resets to
       0x6958). cp_boost drops, and the range rules for a word near either end act, once the step is below
       one code rather than at the fine step.
     - The boosted pump's current with both sides on (-34 µA at tt, +90 µA at ff) moved vprop while boost
       was on, so the word settled about ten codes off and crept back at 1/32 code a cycle for over 1 µs.
     - ``model`` bench row lock_time (design note *Lock time*).
   * - Loss of lock on one BBPD sign needs 256 cycles, not 64.
     - With the tracking step, 2 ps of modulation near 1 MHz gives runs of one sign of up to 115 cycles at
       ss, N = 20, and at 64 the sweep raised lol and regeared the loop. A 2% frequency step is then
       reported after about 1 µs.
     - Logic bench case ``lol_frequency_step``, which must relock within 2 µs after a 2% frequency step (design
       note *Lock missed on a one-sign run of 35 cycles*).
   * - R of the proportional node is 3.3 kΩ, not 4.5 kΩ.
     - The proportional path alone gave 7.8 MHz at tt. Under cp_boost the worst lag while holding one band
       step is 0.18, 0.23 and 0.24 of a period at tt, ss and ff, under the 0.35 of the plan.
     - ``model`` bench rows bandwidth_low and bandwidth_high.

Review of the loop locking at typical and slow
----------------------------------------------

The loop locked on transistors at tt and ss, the model bench ran on measured tables, and the logic gained its
lock detector and gears. Three reviewers who had no part in the work read the netlists, the loop and model
benches, the logic and the documents, with the clean-clone CI run of that state beside them, and worked cases
by hand (R33 to R41). A further reviewer read the plan's changes for those and found R42 to R44. A test or run
marked not yet run does not exist or has not passed at this commit, and these rows are to be checked against
the tests when they are built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R33
     - The settling run stopped at the first window of ten comparisons under 10 ps and judged that same window,
       so lock_error lay under 10 ps whenever the run stopped before its cap (9.04 ps at tt with the newest
       error still falling, 8.59 ps at ss with it rising).
     - lock rows pass without showing settling
     - After the first hold the run goes on for ten more comparisons, and lock_error is the worst of those ten.
       The slope of the ten (ps a cycle) is printed beside it.
     - ``loop`` bench figure lock_error_ps over the ten comparisons after the first hold (rows
       lock_transistors_typical and lock_transistors) at tt, ss and ff, with ``iliq-meas lock --hold-by`` and
       its tests. The runs s2-loop-tt-1, s2-loop-ss-1 and s2-loop-ff-1 held at comparisons 13, 18 and 13, and
       lock_error over the ten after the hold was 4.76, 6.85 and 0.71 ps with count_error 0 and slopes of
       +0.16 to +0.25 ps a cycle toward the BBPD's threshold. Before that, no run had held, because the preset
       sweep's 4 ps step put the ring 790 ppm slower than the closed loop's 3 ps (doc/notes/loop-preset-step.md).
   * - R34
     - vrest was a 35 kΩ / 35 kΩ tap with about 7.8 pF, a time constant near 136 ns. The pump's average current
       during pull-in moves it, which adds a slow pole and zero near the loop bandwidth that the model held
       ideal (arithmetic).
     - fails model_agreement, bandwidth optimistic
     - vrest comes from a stiff source whose impedance stays under R/10 from DC to five times the bandwidth.
       The model's tables measure that impedance and the model carries it as a second RC state.
     - Project row vrest_impedance on the ``bias`` bench (a 20 µA step each way, the worst over 40 ns as a
       share of R): 0.031, 0.037 and 0.029 at tt, ss and ff (bias bench runs h-vrest-bias-\*-4). The model's
       tables carry vrest_r and vrest_c, with model tests ``rest_two_node_*`` and ``rest_stiff_*``. The
       ``loop`` bench row model_agreement on the stiff vrest, with the pump's charge per comparison from a
       table, is 10.34%, 21.77% and 4.27% at tt, ss and ff (runs s3-loop-tt-1, -ss-1, -ff-1). At ss the
       transistors leave the boost after three comparisons and the model after seventeen, because the logic
       takes the late flag from before the close as its first decision (doc/notes/logic-stale-late.md). The
       mend is in the IP (R45).
   * - R35
     - A close from a stored word halved at every change of sign with no dwell, so it reached the tracking
       step whether or not the word was right, and a 0.07% offset (about 3.5 codes) took about 1,800 cycles
       to remove. In normal mode the stored word was also taken after a race, so a close in another band
       started about 600 codes off (arithmetic).
     - lock_transistors, cal_fail on a reachable channel
     - The fine step is the floor until lock is declared, and tracking starts only after lock. The stored word
       is used only in band-override and integral-hold. A close from a stored word that sees 48 cycles of one
       sign before lock returns to the coarse gear.
     - Logic bench cases ``stored_word_off13``, ``stored_word_off600`` and ``stale_stored_word`` (pass in
       run h-logic-2, and fail on the removal copies warm-run, warm-slip and stored-word-in-normal). The
       removal fine-floor is not caught. The ``loop`` bench is not yet measured with them.
   * - R36
     - The near-end rule acted in tracking whatever the lock state, so drift after lock moved the band and
       cleared lock with lol low. After an earlier move the same drift raised cal_fail and parked a running
       loop (arithmetic).
     - breaks the flags' meaning
     - The near-end and zero-run rules act only before lock. After lock a word within the edge margin raises
       lol, and in normal mode the loop recalibrates. lol is set whenever lock falls other than at a
       requested calibration.
     - Logic bench case ``drift_after_lock`` (passes in run h-logic-2, and fails on the removal copies
       edge-loss and loss-keeps-tracking). The removal band-rules-after-lock is not caught.
   * - R37
     - tail.sp mirrored the bias's 10 µA by 34 and then 12.9 into the ring with no filter. The two devices'
       white current noise gives 10 to 13 ps rms above the loop bandwidth at tt and 12 to 16 ps at ss
       (arithmetic).
     - fails random_jitter
     - The tail's base mirror gate is filtered below the loop bandwidth, with the filter resistor's own noise
       counted, and the DAC's reference gate the same way. The random-jitter estimate lists the bias path as a
       source.
     - Project row tail_noise on the ``tailnoise`` bench, at most -152 dB/Hz at 5 MHz: -145.3, -146.5 and
       -144.1 dB/Hz at tt, ss and ff (runs h-tail-noise-\*-6), pending as ``iliq:spec:tail_noise``. The tail's
       own share is -151.1 dB/Hz at tt, and the DAC's unfiltered reference gate passes the bias block's
       noise (pending ``idac-reference-filter``). An attempt with both gates filtered, made on a helper branch
       that was never merged, gave -154.48, -155.39 and -152.88 dB/Hz (runs s3-bias-tailnoise-tt-3, -ss-3,
       -ff-2), but the closed loop did not hold on it (doc/notes/loop-tail-dac-branch.md), and the repository
       does not hold its netlists. random_jitter by source is not
       built.
   * - R38
     - In weak inversion the 511 to 512 step spreads by about 22 LSB σ, and the 16 seeds gave gaps of 74 to
       97 LSB. A channel inside the gap dithers between 511 and 512, a 1.5% frequency step of about 60 ps of
       phase a reference cycle (arithmetic).
     - lock and jitter at a major carry
     - The best segmented attempt replaces the binary DAC, its settling judged on the step that the loop
       makes. The DAC's code register updates on the falling reference edge, away from the PFD's and pump's
       edges.
     - ``idac`` bench rows idac_monotonic and idac_dnl and its dithered-carry row (R43), and the model tests
       ``dac_gap_*``. The register's edge is in the IP. The segmented DAC missed in a fourth attempt and is
       pending as ``idac-segmented``, so the binary DAC's rows stay unmet.
   * - R39
     - vprop is held to vss by cprop, while vmid, the trim pair's other input, is a bare 50 kΩ / 50 kΩ
       divider of vdd. Above about 60 MHz vprop - vmid follows half the supply ripple, so 1 mV at 250 MHz
       gives about -44 dBc (arithmetic).
     - reference spur on a die
     - vmid is decoupled to vss as vprop is.
     - ``ring`` bench supply_pushing_dc_pct_per_v (38.4 %/V at tt, run h-tail-tt-6) and the ``tailnoise``
       bench's vmid ripple at 250 MHz (1.16 µV a mV, against 546 before). The ring current's own ripple
       through the DAC's reference device grew and is pending as ``supply-ripple-dac``.
   * - R40
     - In tracking the dithered code lines switched 30 to 50 ps after each reference edge, on the PFD's rise
       and its reset pulse, and the ff settling run stopped on "timestep too small" at 117.08 ns (loop4-ff).
     - ff lock rows open
     - The code register moves on the falling reference edge. If the step still fails, the ff run alone
       takes a charge tolerance of 1e-16 C.
     - ``loop`` bench at ff. The register's edge is in the IP. The run diag-ff-2 placed its second close and
       was stopped before the first comparison. The CI run of 502b16a made 21 comparisons at ff with no
       time-step stop and held from the thirteenth, before its 75-minute time-out. The run s2-loop-ff-1 went
       through without a time-step stop and without the charge tolerance, and held with lock_error 0.71 ps.
   * - R41
     - This table named cases ``lock_all_channels`` and ``override_unreachable``, which the logic bench calls
       otherwise. It said that every rule removed from a copy of the logic was caught, while the design note
       *Coarse step spent during pull-in* records the bench passing with the blanking or the dwell removed,
       and it gave the segmented DAC as R17's fix while the DAC is binary. The ring's relative gain at the
       slow-cold crossing (1.386 and 1.367 1/V) lay above 1.32 unlisted, the reset test judged none of the
       states it reached, and three design notes named machine paths.
     - the review table cannot be trusted
     - Every test named here was checked against the logic bench, the benches and the signoff configuration,
       and each name or claim that differed was corrected (R1 to R4, R7, R9, R10, R14, R17, R20 to R22, R24,
       R25, R29, R30). The crossing gain is pending as ``ring-gain-slow-cold``. The reset test prints
       cal_fail_reached and exits non-zero when its unreachable case does not end in cal_fail.
     - The reset test's cal_fail_reached, judged by the logic bench's exit code. It reads 0 on copies of the
       logic with cal_fail's flag or the watchdog's move to fail removed. This table, read at each review.
   * - R42
     - In band-override a reachable channel settling at word 990, inside the 48-code margin, declared lock,
       lost it at once and declared it again at the next window, so the watchdog never ran out. In
       integral-hold a one-sign loss rule would raise lol and then cal_fail on a good hold (arithmetic).
     - breaks the end-state rule
     - The loss rules depend on the mode. Normal mode uses the count, the one-sign run and the edge margin,
       integral-hold the count only, and band-override the count and the one-sign run.
     - Logic bench cases ``override_in_margin`` and ``hold_one_sign`` (pass in run h-logic-2, and fail on the
       removal copies band-rules-any-mode, edge-loss-any-mode and sign-loss-in-hold).
   * - R43
     - The sigma-delta sends whole codes, so an accumulator at 511.5 toggles 511 and 512 every reference cycle,
       a full carry on ten code lines, which the best segmented attempt settles in 4.3 to 5.5 ns against
       4.0 ns between updates. The DNL rows and the model's table are static (arithmetic).
     - carries untested in motion
     - The idac bench toggles 511 and 512, and one 16-code carry, on every falling reference edge for 16
       cycles, and the mean current must lie within 0.5 LSB of the static mean. The model's seed case uses
       that step.
     - Project row idac_dither_mean_error on the ``idac`` bench: 1.83, 2.11 and 1.67 LSB at tt, ss and ff
       with the binary DAC (runs h-dac-tt-3, h-dac-ss-2, h-dac-ff-1), pending; 0.021, 0.083 and 0.069 LSB
       with saturated switches in an attempt that was not kept (runs s3-bias-idac-tt-3, -ss-3, -ff-3).
       Model tests ``dac_gap_*``.
   * - R44
     - A mirror keeps its relative noise whatever its ratio. The bias block's copied diode alone is about
       -140 dB/Hz, 12 dB above the row, and current alone would need about 0.4 mA a branch (arithmetic).
     - an attempt spent on a dead end
     - The tail's base gate, after every 10 µA device, and the DAC's reference gate are filtered. Nmn2, Nmp1
       and the trim pair are sized with the row in view.
     - Project row tail_noise on the ``tailnoise`` bench (see R37). The tail's base gate is filtered; the DAC's
       reference gate was filtered only in an attempt that was not kept (pending ``idac-reference-filter``).

Review of the fourth state and its change
-----------------------------------------

One reviewer who had no part in the design read it as built, with the plan and the specification, for the
rows not yet measured (spur, period jitter, power, quadrature and random jitter), and a clean-clone CI run of
9537f79 gave the figures of R45 and R51. A further reviewer read the plan's changes for those findings and found
R54 to R58 by reading and arithmetic. The findings R47 to R49, R52 to R55, R57 and R58 are not in this table
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R45
     - The stale-late mend (the accumulator skips the first cycle after a close, whose late flag is the
       decision from before it) met model_agreement at ss (2.91%) and every lock row on a branch, and the
       tail and DAC of another branch met tail_noise and the dithered-carry row on their benches. Neither
       branch was merged, and signoff/pending still named both and a commit that the repository does not
       hold.
     - a met figure is lost, and the pending list cites what the repository does not hold
     - The stale-late mend is made again from its note (acc_run low for the first cycle in S_TRACK). Pending
       rows and notes describe only what the repository holds, and a figure from a change that was not kept
       is named as an attempt by its runs.
     - Logic bench case ``stale_late``, which passes in run h19-meas-logic-1 with the boost lasting 17
       comparisons whether late was left low or high, and fails on the removal copy first-track (16 and 3
       comparisons; 9 of 11 removals caught in run h19-meas-logic-removals-1). The ``loop`` bench row
       model_agreement on the IP with the mend: 8.54%, 2.91% and 4.27% at tt, ss and ff (runs
       r19-mend-loop-tt, -ss, -ff).
   * - R46
     - obuf's first stage is 1 pmos fin and 2 nmos fins. Over 16 seeds (delvtrand 25 mV/√fins) it gives
       1.3 ps σ on rising and 1.8 ps on falling edges against 0.35 ps in the budget, and pair skews up to
       7.6° from the buffers alone. Reaching 0.35 ps by size alone adds 3.4 to 7.8 fF on ring nodes of about
       270 fF, which pulls band 7's top at ss from 5.09 GHz to 4.94 to 5.02 GHz.
     - blocks quadrature_error
     - A first stage of at least 14 pmos and 28 nmos fins, or a pseudo-differential first stage slicing p0
       against p180, with the added capacitance taken out of the ring nodes' base load in the same change.
     - ``ring_mismatch`` bench figure quadrature_deg (row quadrature_error) over its 16 fixed seeds on the
       two-stage buffer with a first stage of 56 and 112 fins: 3.09°, 3.42° and 3.54° at tt, ss and ff (runs
       h19-ring-mm-tt-10, -ss-10, -ff-10). ``ring`` bench rows range_top at ss, 5.163 GHz, and
       range_top_slow_cold, 5.775 GHz (runs h19-ring-ring-ss-5 and its crossing).
   * - R50
     - The held loop saved divclk and control nodes, not ck0 to ck270 or the supply current, and divclk
       carries the live divider's load, which no output phase has. The boost lasts 16 comparisons after a
       close while the hold ends at comparison 13 to 15, so the judged ten hold the boost's release, and the
       run stops half a period after the tenth comparison, leaving nine whole reference cycles.
     - the in-lock rows cannot be measured as locked
     - The in-lock window is 8 whole reference cycles from a rising reference edge after the first hold and
       the end of the boost, with cp_boost_n high throughout, saving ck0 to ck270 and the supply current.
       The floor is read first by the same measurement on an open-loop window at a fixed word and the same
       step, and on a synthetic clock sampled on the same grid. Where it passes 0.3 ps of period or -60 dBc,
       the window runs at 200 points a ring cycle.
     - ``loop`` bench figures period_jitter_pp_ps (worst of the four phases), ref_spur_dbc and power_mw (rows
       period_jitter, reference_spur and power): 0.115, 0.094 and 0.329 ps, -76.13, -82.50 and -68.07 dBc,
       4.546 mW at tt (runs r19-final-loop-tt, -ss, -ff), and their floor figures on the ``ring``
       bench's open-loop window, 0.023 to 0.089 ps and -90.6 to -107.4 dBc (runs h19-ring-ring-*-5). The synthetic clock is a test of ``iliq-meas``: a clean
       clock on a 3 ps grid reads under 0.25 ps, -80 dBc and 0.02°, beside known-answer tests of
       period-jitter, spur, quadrature and power (``make -C meas test``, 336 checks).
   * - R51
     - In the clean-clone CI run of 9537f79 (45.0 minutes, 316 processor minutes) the loop bench took
       40 minutes a corner, its closed loop 1,956 to 1,998 s of processor time for 163 to 183 ns. The first
       close, which only finds the divider's timing for the placed error, takes the first 69 ns of that
       run, and the 8 in-lock cycles add about 32 ns.
     - the in-lock window would push the loop bench past the specification's 30 minutes a corner
     - The error is placed without a first close (for example from the ring period read before the release
       and the divider's delay from its own bench at the corner), or another change keeps the step, with
       the loop bench and its in-lock window within 40 minutes a corner (R56).
     - The ``loop`` bench's processor time per deck, printed in its log and recorded in the README: the
       closed loop 826 to 937 s for 153 ns and the chain 1,070 to 1,193 s a corner (runs
       r19-final-loop-tt, -ss, -ff), with one close in place of two.
   * - R56
     - Without the first close, reset, the start cycles, the register writes, the bias wait, a parked cycle
       and two edges to the release still put the first comparison near 45 ns, which saves about 290 s. With
       the in-lock window the closed loop stays near 28 to 35 minutes and the chain near 35 to 44. Switching
       to 200 points a ring cycle inside the run moves the ring by about 900 ppm, and the two-run form that
       the specification allows past 30 minutes would lose the transistors' response to the placed step.
     - the specification's 30 minutes a corner stays missed
     - The whole transistor run stays, because model_agreement needs it. The loop bench with its in-lock
       window stays within 40 minutes a corner and CI within 60 minutes, and the 30-minute aim stays listed
       with this reason. A row that misses at the loop's own step is confirmed once by the whole run at 200
       points a ring cycle outside CI.
     - Each deck's processor time, printed in the ``loop`` bench's log and recorded in the README (runs
       r19-final-loop-tt, -ss, -ff and the CI run named there). No in-lock row misses at the loop's step or
       lies within its floor of the limit, so no run at 200 points a ring cycle was made.
