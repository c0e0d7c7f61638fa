Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and
worked from the specification and the plan alone. They worked concrete cases by hand and
simulated nothing, and the plan was fixed for every finding. A second reading of the plan
found six more cases. Each case below is tied to its fix and to the test or run that covers
it. Where that part is not built yet, the case stands in ``signoff/pending`` under the key
given here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Nothing acquires frequency between the band search and the bang-bang loop. At
       tt and N = 16 the search can end with the target 97 fine LSB outside its band,
       and the integrator then needs over 3 us, far past the 2 us cold-lock row.
     - high
     - The band search counts from an aligned restart (ring held by ``en``, ring and
       divider released on a reference edge), a fine binary search on the detector's
       sign follows, and at most one band move is allowed.
     - ``model`` bench: cold lock at N = 8, 12 and 16 at every corner with the target at
       six places across its band. ``logic`` bench: cold lock at N = 8, 12 and 16, the
       band found for each, and the fine search started 15 LSB either side at every N.
   * - 2
     - Whole-LSB gains cannot meet either bandwidth row, and the phase step per LSB
       spreads 2.8 times over corners.
     - high
     - The filter works in 1/16 LSB with a first-order sigma-delta on the fine code,
       KP and KI are scaled by the band code, and KP is 0.25 and 0.125 LSB.
     - Filter arithmetic and sigma-delta in the logic's unit bench. The ``model`` bench's
       jitter transfer from 0.5 ps of reference modulation with every noise source on, in
       both gears at every corner and at N = 16 and 8, with the detector's rms phase error
       printed beside each bandwidth. The fault ``fine_unit_doubled`` (fine element entered
       at twice its capacitor) against the tracking bandwidth.
   * - 3
     - The frequency plan has almost no window at ss_hot. A tuning ratio of 5.4 to 5.7
       with cspread 1.15 gives either a fine step over 2 MHz at 4.0 GHz or an overlap
       under 25 %.
     - high
     - Budget at ss_hot with cspread, F >= 1.37, low-threshold ring, top of range 5 %
       above 4.0 GHz at ss_hot, and the DCO bench at every corner before anything is
       built on it.
     - ``dco`` bench at tt, ss_hot and ff_cold (band ends, overlap, fine step).
   * - 4
     - A divider restart at a level change leaves up to one DCO period of phase error,
       and relock from 310 ps at ff_cold takes about 590 ns.
     - high
     - No restart on a level change while locked. N and the codes are written on one
       reference edge after the divided edge, so the clock never stops and the start
       error is 25 to 40 ps.
     - Divider bench hops without restart (``bench/divider.sh``), and the ``model``
       bench's relock 12 to 16 at every corner. The hop 16 to 12 and a sweep of the DCO
       phase at the write are not run yet.
   * - 5
     - A slipping loop passes the lock detector. At 8.8 MHz off, runs of 14 early and
       14 late balance every 32-cycle window.
     - high
     - Lock needs exactly W divided edges in a block of W reference cycles, no run of
       more than 8 equal decisions, and no fine rail.
     - Lock detect cases in the logic's unit bench, and the ``logic`` bench's slipping
       loop 2 %, 3.5 % and 6 % fast and slow with the integrators off. The case that
       cannot succeed (targets at 6.4 and 1.0 GHz) asserts ``cal_fail`` without lock.
   * - 6
     - The transistor loop run is shorter than its own sequence. From 60 ps the shift
       comes at cycle 53 to 92, leaving few tracking cycles, and 130 cycles cost about
       25 minutes.
     - medium
     - W = 16 for the run, a 30 ps start and ten cycles timed first.
     - ``loop`` bench, which logs lock, shift, held cycles and its own CPU time.
   * - 7
     - With one cycle of loop delay the limit cycle is 3 KP dt peak to peak, not 2, and
       a whole-LSB wide gear at ss_hot reaches 9 to 12 ps.
     - medium
     - Formula corrected; the wide gear's KP dt is kept near 1 ps.
     - Model unit test: 1 ps of KP dt gives 3 ps peak to peak with period 6.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In the tracking gear, ordinary ring noise gives runs of more than 8 equal
       decisions often enough that most 64-cycle blocks fail, so a locked loop drops
       back to the wide gear again and again.
     - high
     - The run limit is a register for each gear (``run_max`` 8 in the wide gear,
       ``run_max_track`` 64 in the tracking gear), and the number of failed blocks that
       means loss is a register (``loss_blocks``). The noiseless loop already showed a
       15-cycle run after the shift. With the noise of the fit on, the tracking gear's
       longest run in 2^16 locked cycles is 43 at tt, so ``run_max_track`` stays at 64.
     - Runs of 64 and 65 in the tracking gear in the logic's unit bench, and the
       transistor loop, which holds the tracking gear. The ``model`` bench's
       ``lock_noise`` case: 2^16 reference cycles in lock with noise on, in the tracking
       gear and with the wide gains, must give no loss of lock, and prints the longest
       runs and the blocks that would fail ``run_max``.
   * - 2
     - A hop from N = 12 to 16 starts the fourth divider cell in an undefined state,
       and the first divided edge can be 8 DCO cycles wrong.
     - high
     - The fourth cell is held in its start-of-count state while bypassed.
     - Divider bench hops 16 to 12, 12 to 16, 16 to 8 and 8 to 16 at each corner and
       counts the first period.
   * - 3
     - A stale stored code after a drift of 1 % leaves the loop slipping with no way
       back to the search.
     - high
     - A level that does not lock within a set number of blocks after a hop loses its
       valid bit and takes the cold-start search. Stored codes are refreshed in lock.
     - Unit bench (stale codes cleared after the set number of failed blocks) and the
       ``logic`` bench's hops with the DCO 1 % off, which recover through the searches
       but miss the bench's 2 us (listed under ``logic_failures``).
   * - 4
     - The edge counter is sampled just as it changes when the loop is in lock, so the
       per-block count reads W - 1, W or W + 1 at random.
     - high
     - For lock detection the Gray count is sampled on the falling reference edge,
       half a cycle from its changes.
     - Logic unit bench and the transistor loop, whose lock asserts on the real edges.
   * - 5
     - The fine search cannot undo an early decision made wrong by the restart offset,
       and can end 15 LSB off.
     - high
     - Overlapping search steps, so that later steps can undo the offset error of
       earlier ones.
     - ``logic`` bench: the fine search started 15 LSB above and below the target at
       every N from 8 to 16, and the ``model`` bench's cold lock across the band.
   * - 6
     - A band hop at a fine rail leaves the fine code where it was, which puts the
       output up to 140 LSB off and loses lock.
     - high
     - On a band hop the integrator moves by the band step in fine LSB on the same
       edge.
     - Band hop both ways in the logic's unit bench, and the ``logic`` bench's slow drift
       through both rails, which still loses lock at the hop (listed under
       ``logic_failures``).

Review of the first loop
------------------------

The first closed loop was read with its netlists, benches, logic and measurement tool. DCO
variants were simulated on a trial copy and the logic cases ran in a copy of the unit bench. Each
case below has its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The coarse bits are not binary in effect. A fixed 0.15 fF plate wire and switch
       junction are 6.6 % of bit 0 and 0.2 % of bit 5, so the carry from band 31 to 32 at
       ff_cold is 174 fine LSB against 126 for an ordinary step (overlap about 9 %).
     - high
     - Bit k is 2^k copies of the bit-0 cell, plate wire, switch fins and junctions
       included, and the range is re-centred.
     - ``dco`` bench at tt, ss_hot and ff_cold (band overlap, largest carry), and the
       ``dco_mismatch`` bench's carry 31 to 32 over ten seeds at tt. The fault
       ``coarse_msb_halved`` (bit 5 at 16 unit cells) against the band overlap.
   * - 9
     - Open bank plates float. An opened plate is kicked 0.35 V (fine) to 0.65 V
       (coarse) below ground and clamped by its switch, and the loop at ff_cold stopped at
       158.8 ns with "Timestep too small".
     - high
     - Every plate has a DC path to vdd of at least 10/(w Cp) at 4 GHz, with the same
       1.4 ns time constant on coarse and fine plates.
     - ``loop`` bench at ff_cold without loosened tolerances, and the ``dco`` bench without
       its retries.
   * - 10
     - ref_in had no crossing-wire load, so 50 ohm drove about 0.3 fF.
     - medium
     - 1 fF on ref_in in the top netlist.
     - Every ``loop`` bench run.
   * - 11
     - The transistor loop cost 50 minutes of CPU a corner (518 devices, 184 k points,
       4.1 Newton iterations, step capped at 2.5 ps).
     - medium
     - Step chosen from a recorded convergence check at 1.25, 2.5 and 5 ps, lock on the
       first block after the preset, exactly 32 tracking cycles, and the preset from the
       DCO alone with at most two placement runs. ss_hot and ff_cold take the split run
       (settling with the behavioural DCO and divider, ten transistor cycles near lock).
     - ``loop_step_check``, the ``loop`` bench's CPU at each corner, and ``make
       loop-whole`` for the whole run at ss_hot and ff_cold.
   * - 12
     - With shifting disabled a slipping loop asserts lock, because the tracking run limit
       (32) also judged acquisition.
     - high
     - Before lock the tracking gear's run limit is capped at W/2 - 1.
     - Unit bench slip cases at 2, 3.5 and 6 %, shifting on and off, and the slipping
       cases of the ``logic`` bench, 0.5 to 6 % with shifting disabled.
   * - 13
     - The band step was not range-checked. A band step of 200 LSB leaves the integrator
       at -8 LSB after a hop, so the band hops back.
     - medium
     - Writes above 192 are refused and the integrator is clamped after compensation.
     - Unit bench cases.
   * - 14
     - p and ext reached the divider from combinational logic, so a change of N from 15
       to 16 at the divided edge could glitch ext.
     - medium
     - p and ext are driven from flops.
     - Unit bench case that checks p and ext change only on a clock edge, and the
       ``divider`` bench's hops without restart.
   * - 15
     - The behavioural DCO assumed a linear binary band code, which would put a split run
       or the model up to 40 % of a band wrong at a carry.
     - medium
     - The behavioural DCO and the model read a band table from the DCO bench.
     - Behavioural DCO test, ``model`` bench fits.

Review of the plan's changes
----------------------------

Bank unit cells, plate bias and the standby state were reviewed before they were built. The
standby state is later work, so findings 16 to 18 and 20 are covered by tests that come with it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A divider held in restart with its clock stopped loses its dynamic nodes in about
       100 us at 1 pA, and the first divided edge at wake can be 3.75 ns off.
     - high
     - Restart forces every cell to its start state without the clock.
     - Divider bench with restart held 10 us at 125 C. Not built yet (``standby``).
   * - 17
     - Drift while asleep defeats the catch-up gear. A DCO 4 LSB slow reverses only at
       cycle 19 and 8 LSB never reverses.
     - high
     - The catch-up ends after 14 cycles, and a wake not locked after two blocks runs the
       fine search in the stored band.
     - Model wake with 2, 4 and 12 LSB of drift both ways at every corner. Not built yet
       (``standby``).
   * - 18
     - The sequencer had no standby state, so a level write in standby would take the cold
       path and standby mid-search would store a trial band.
     - high
     - Lock detect, filter and stale counter held in standby, a level write only sets N
       and the slot, and codes are stored only while locked.
     - Logic bench cases for a level write in standby, standby mid-search and wake then
       hop. Not built yet (``standby``).
   * - 19
     - A DC path on the plates does not stop the first kick after a switch opens, and a
       path fast enough to hold the plate costs 80 % of the fine step.
     - medium
     - A path of at least 10/(w Cp) at 4 GHz, stated as setting the level, not stopping
       the kick.
     - ``loop`` bench at ff_cold.
   * - 20
     - The catch-up gear can end on a standby decision, because the frozen divider reads
       early at every reference edge.
     - medium
     - The previous sign is preset to late at release, and a reversal counts only after
       the first divided edge.
     - Model wake case at every corner. Not built yet (``standby``).

Review of the logic, the model and the corners
----------------------------------------------

The third landing was read with its DCO netlist and generator, its benches, the logic, the model
and the plots. Short trial decks of varactors, switches and bare rings were run outside the
project, and the model was driven with its own tt fit through hops, steps and range ends that the
project's benches did not run. Findings 37 to 46 came from a reading of the plan's fixes. Where a
part is not built yet, or was built and not kept, the case stands in ``signoff/pending`` under
the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The fine bank's step depends on its plate wire. At wlscale = 2 the fine step falls from
       1.28 to 0.90 MHz, the band step grows from 127 to 167 LSB and the overlap falls to 9.6 %
       (tt) and 7.0 % (ff_cold), and the open coarse plates top ss_hot out at 3.52 GHz.
     - high
     - Fine elements are pMOS varactors with source, drain and body on the code line, ring
       stages are single gates, and the range is re-centred (``tools/gen_dco.sh``).
     - ``dco`` bench at every corner, and at wlscale 2 (``make wire-loads``). The fine step at
       ss_hot with wlscale 1 stays open (``nosgear:spec:fine_step``).
   * - 22
     - The sram coarse switch is too slow at ss_hot (9.3 ps against a 25 ps stage delay).
     - medium
     - Two-fin LVT coarse switches. Larger switches were tried and load every open plate
       (``doc/failures.md``, rebuilt DCO).
     - ``dco`` bench (band overlap and fine step at every corner). The fine LSB still grows
       about 11 % from band 0 to band 4 at ss_hot, which leaves the fine step there open
       (``nosgear:spec:fine_step``).
   * - 23
     - Open coarse plates biased at vdd reach 1.02 to 1.07 V, and dithered fine plates settle
       in 4 to 7 ns against a 4 ns reference period.
     - medium
     - Varactor fine bank with no plates, and coarse plates held at vdd/2 by a divider on
       each plate.
     - ``dco`` bench, which prints the open coarse plates' lowest and highest levels.
   * - 24
     - The restart offset is one number, while the ring starts in 209 ps at 4.0 GHz and 400 ps
       at 2.0 GHz.
     - high
     - Offset by N, with the divider and receiver part measured at calibration.
     - The offset is taken by N from the target period, with the divider part fixed at the
       middle of its corner spread. ``model`` bench restart runs at N = 16, 12 and 8, row
       ``restart_offset``.
   * - 25
     - ``cal_fail`` is dead just beyond the fastest code.
     - high
     - A rail test that accepts a code within the last search step of a rail.
     - Not built yet (``rail_cal_fail``).
   * - 26
     - Only the 12 to 16 hop is fast. 16 to 8 settles in 1152 ns.
     - high
     - Cancel the known error at the hop or slew it in the pull-in gear.
     - The hop hands the filter its known start error, paid out on the fine level. Unit
       bench hop cases; ``model`` bench relock over 15 table scales, every corner. Worst of
       the 72 hops: not built (``hops_all_levels``).
   * - 27
     - Large errors wind up the integrator and cost the codes.
     - high
     - Bounded integrator change within a run, pull-in gains after a loss, codes cleared only
       on slips.
     - Not built yet (``large_errors``).
   * - 28
     - The wide gear's run limit of 8 is tighter than its window.
     - high
     - Each gear's hold limit from the +-10 ps window and its slew.
     - Not built yet (``wide_gear_run_limit``).
   * - 29
     - The noise figures rest on an optimistic ring.
     - high
     - Gains that hold over 3 and 6 dB more white noise and ten times the flicker.
     - Fails at 3 dB: ``lock_noise``, ss_hot, tracking gear, 6 to 11 falls (``noise_cases``).
   * - 30
     - Bandwidth is read inside the peaking.
     - medium
     - -3 dB against the low-frequency gain of a sweep from 0.1 MHz.
     - Not built yet (``bandwidth_reference``). The sweep still starts at 1 MHz.
   * - 31
     - The ring's supply sensitivity is not known.
     - medium
     - The DCO bench measures it, and the datasheet gives the supply noise for 1 ps rms.
     - ``dco`` bench figure ``supply_sensitivity_mhz_per_mv`` at every corner, and the supply
       noise for 1 ps rms in the datasheet's DCO section.
   * - 32
     - The mismatch overlap uses f(32, fine 0) - f(31, fine 192), which reads a reversed carry
       as a large overlap.
     - medium
     - The DCO bench's form, the lower top less the higher bottom, with ``coarse_msb_halved``
       aimed at the mismatch row.
     - ``dco_mismatch`` bench (``band_overlap_mismatch`` at tt), and the fault
       ``coarse_msb_halved`` aimed at it.
   * - 33
     - The loop bench starts inside its window, so it shows no settling.
     - medium
     - A 12 ps start that the pull-in gains close within the first block, cycles counted from
       lock, registers and windows printed.
     - ``loop`` bench at every corner, with the deterministic jitter taken over the 24 cycles
       after the gear's hand-over and the hand-over given on its own (``hand_over_jitter``).
   * - 34
     - The loop's cost is judged in load-dependent minutes, and the step check's rule cannot
       pass for a bang-bang loop.
     - medium
     - Time points and Newton iterations with every CPU figure. The step check compares up to
       the first decision within 0.5 ps of zero and an open run within 1 ps, and the model
       comparison is judged on the same part of the response.
     - ``loop_step_check`` at every corner on the rebuilt DCO (4 ps safe at tt, 3 ps at ff_cold,
       only 1.25 ps at ss_hot, where the 3 ps run drifts from it along a line; 3 ps kept and
       listed as ``loop_step_ss_hot``), the ``loop`` bench's points and iterations,
       ``model_agreement``.
   * - 35
     - The learned band step can absorb a transient.
     - medium
     - Learn only while lock holds through the window, within a range of the calibrated step.
     - Not built yet (``large_errors``).
   * - 36
     - Circuit faults are patches to generated netlists, and nothing checks the netlist against
       its generator.
     - medium
     - Faults patch ``tools/gen_dco.sh`` with a build step, and the committed netlists are
       compared with their generators' output.
     - Sign-off's ``rebuilt`` check on ``spice/dco.sp`` and ``spice/nosgear.sp``, and both
       circuit faults as patches to ``tools/gen_dco.sh`` with the build step
       ``make dco-netlist all``.
   * - 37
     - Holding the integrator during long runs strands a frequency error.
     - high
     - No plain hold, the rule shown in the model on a phase step and a 2 LSB start.
     - Not built yet (``large_errors``).
   * - 38
     - A restart offset by band code is right at one corner only.
     - high
     - Offset by N, measured at calibration.
     - The offset is taken by N, not by band. ``model`` bench restart runs and cold lock at every
       corner, rows ``restart_offset`` and ``cold_lock``.
   * - 39
     - Run limits from the window alone bring back the slipping lock.
     - high
     - Lock asserts with runs of at most W/2 and the exact count, and the hold limit only keeps
       a lock already asserted.
     - Built for the tracking gear before lock (58), not yet for the wide gear
       (``wide_gear_run_limit``). The slip cases stay in the unit bench.
   * - 40
     - Scaling the gains by N as well as by band counts 1/N twice.
     - high
     - One scale by Ctotal, and KP dt checked flat over N in the model.
     - The band step is measured in the fine search and the gains are scaled by 16/N alone
       (``scale_n16``). The model bench's tracking and wide bandwidths at N = 8 and 16 at every
       corner.
   * - 41
     - A varactor driver per element would add 384 devices to the loop deck.
     - medium
     - The code line drives the varactor.
     - ``make dco-bounce``: the fine step with the code lines driven through the decoder
       cell's 1 kohm against the same lines driven through 10 ohm, recorded in the datasheet. The
       ``loop`` bench's points and CPU cover the deck's cost.
   * - 42
     - Look-ahead alone leaves a 4.2 ns state loop in the logic.
     - high
     - Shorten the path first, else a flop ahead of the decoder carried into the model.
     - Not built yet (the flow rows).
   * - 43
     - The wide gear at N = 8 still misses 25 MHz at ff_cold.
     - high
     - A wide gain that holds both N.
     - ``model`` bench figure ``bw_wide_n8_mhz``. Open (``bandwidth_wide_n8``).
   * - 44
     - Faults and the flow push CI past its cap.
     - high
     - Faults counted inside 150 quiet CPU-minutes, aimed at short benches or one-corner rows,
       the loop deck near 20 minutes a corner.
     - CI's summed CPU, taken with ``/usr/bin/time`` around ``.ci/run`` on a clean clone, and each
       bench's time points and iterations. After the cuts of 2026-12-22 in the dco, model, divider
       and loop benches CI took 147.3 CPU-minutes on a machine 1.29 times slower than the run
       before them (about 115 at that run's speed), so the flow's 30 fit only when the machine
       runs fast. Open (``ci_budget``).
   * - 45
     - One integral step a run, or KI/4, fails the 2 LSB handoff.
     - high
     - Full KI, the integrator's change within a run bounded.
     - Not built yet (``large_errors``).
   * - 46
     - The W/2 rule does not fit the cold-lock budget or the loop deck.
     - medium
     - The loop deck's start closed within W/2 cycles, and the fine search's last step long
       enough to hand over within 1 LSB.
     - ``loop`` bench lock cycle at every corner. The fine search's hand-over is not built yet
       (``large_errors``).

Review of the rebuilt DCO's landing
-----------------------------------

Findings 54 and 58 are built in this release, and finding 50 of the review of the fourth DCO's
plan. The other findings of this review, and the others of that one (47 to 49 and 51 to 53), are
not yet listed here.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - Neighbour search reached band steps of 70 to 135 LSB; slow and cold gives 161, and starts
       never locked.
     - high
     - Starts 118 LSB away, steps 28 to 7: reaches about 50 to 185.
     - Rows ``cold_lock_slow_cold``, ``cold_lock_no_shift_slow_cold``; ``model`` cold sweep.
   * - 54
     - Cold lock fails on the ring's real start, and the model hides it.
     - high
     - Glitch-free divider clock, first divided edge on ck edge N at either rest level, offset
       by N.
     - ``model`` bench restart runs, rows ``restart_count``, ``restart_offset``, ``cold_lock``.
   * - 58
     - Disabling shifting also turned off the searches' pull-in and the band-hop stages; cold
       starts never locked.
     - high
     - Both run in either gear; tracking run limit before lock capped at W/2 - 1.
     - Row ``cold_lock_no_shift``; ``logic`` cases with shifting disabled.
