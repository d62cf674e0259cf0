Design review
=============

The plan was reviewed before design work began, and the review of the plan was read a
second time later. This table keeps every fault found, what was done about it and the
test or run that covers it. A status of *open* means that the test or run does not
exist yet or does not pass yet.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - An all-npn series-gated CML latch needs about 2.03 V at typical and 1.87 V at
       slow, against a 1.5 V (1.425 V) supply.
     - blocks the design
     - One npn level. The npn data and hold pairs sit over an sg13_lv clock pair that
       is AC-coupled from the tank.
     - ``cml_chain`` bench at slow and fast, 3.5 and 4.6 GHz, printing the least npn
       Vce.
     - covered at typ, slow, fast and two crossings by the block's own runs; not yet a row
   * - 2
     - An unmatched reference buffer and sampler aperture put 70 to 150 ps between
       ref and div in lock.
     - misses a row
     - Identical input buffers on ref and div, and a replica of the aperture delay on
       div.
     - ``static_phase_error`` row at every corner.
     - open: ``loop`` prints the row, which misses it at typical and fast (14.5 and 16.1 ps)
   * - 3
     - With a proportional step of one code and 0.84 ps of detector noise the
       linearised bandwidth is 15 MHz, over 12.5 MHz.
     - misses a row
     - A quarter-code proportional unit in the tracking groups and a first-order
       sigma-delta on the integral's fraction.
     - ``bandwidth`` row (model), ``deterministic_jitter`` row (transistors).
     - open: the model is not built yet
   * - 4
     - With one cycle of latency the decisions in lock come in runs of two to four, so
       a detector that waits for alternation never declares lock.
     - blocks the design
     - Lock when the integral stays within one code for 256 cycles and the decision
       changes sign at least once in every 16.
     - ``tests/test_rtl.py`` with decision patterns of period 4, 6 and 8; lock rows.
     - covered by ``tests/test_rtl.py``; lock rows open
   * - 5
     - ``early`` changes 250 to 400 ps after ref, inside the capture flop's window at
       the end of the clock tree.
     - risk
     - Capture ``early`` on the falling edge of ref, one cycle of latency.
     - ``transistor_correction`` and ``model_agreement`` rows at slow and fast; the
       flow's setup and hold on that path.
     - built; rows and flow open
   * - 6
     - A binary coarse search leaves up to 0.37 % on one side, which the fine range
       cannot reach from the middle code, and fail is never raised.
     - blocks the design
     - Search coarse at fine 12, clamp the integral, fail when the count after the fine
       search is more than two counts off.
     - Logic bench case sweeping the target over 16 places in a band.
     - open: the searches are not built yet
   * - 7
     - A stopped divider samples as exactly on frequency, because div8 passes exactly 8
       states a reference cycle.
     - misses a row
     - Sample div8 on both reference edges. A watchdog repeats the search once, then
       sets fail.
     - Logic bench cases with a dead divider and a dead oscillator.
     - open: the searches are not built yet
   * - 8
     - One planted step in ten transistor cycles cannot give the sign and agreement
       figures together with the jitter and static error.
     - misses a row
     - Twenty transistor cycles from the settled state, with a 15 ps reference step
       after cycle 10.
     - ``deterministic_jitter``, ``static_phase_error``, ``transistor_count`` and
       ``transistor_correction`` rows.
     - built in ``loop``; count and sign rows met at typical and fast
   * - 9
     - A new binary search after a loss of lock moves clk_out by 4 to 6 % for 2 us.
     - risk
     - Keep the coarse code and repeat only the fine search; step coarse by one only
       when that search ends on a rail.
     - Logic bench case of a loss of lock at a band edge.
     - open: the sequencer is not built yet
   * - 10
     - Trap at 50 steps a cycle runs the oscillator 0.13 % slow, so codes fitted there
       start the transistor run 12 codes off lock.
     - misses a row
     - Fit the start codes and the behavioural oscillator with transients at the
       transistor run's own step, and correct range figures for trap's error.
     - ``loop`` bench prints fitted against transistor frequency; range rows.
     - open: ``loop`` prints ``fit_error_ppm``, which reads 83 to 133 ppm, so the fit is not yet close enough
   * - 11
     - Oscillator transients, ISF kicks and noise take about 28 CPU-min a corner.
     - risk
     - Band frequencies from the tank admittance, calibrated by transients at three
       bands. Parallel workers.
     - Each bench's CPU time in ``runs/``.
     - open: CPU times in ``runs/`` are two to three times the budgets

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - A 15 ps reference phase step gives about 35 equal decisions. A detector that
       declares loss after 16 equal decisions starts a search that moves clk_out by
       up to 0.3 %, although the loop would recover alone.
     - risk
     - The 16-cycle and one-code tests only declare lock. Loss is declared when the
       divider state sampled by ref slips by more than one count, or when the
       integral stays clamped at a rail.
     - ``tests/test_rtl.py`` (40 equal decisions keep lock, a two-count slip loses it).
     - fixed in ``lock_detect``, covered by ``tests/test_rtl.py``
   * - R2
     - The static phase error row taken from a nominal transistor run leaves out the
       detector's 3-sigma offset, which is measured only in another bench.
     - misses a row
     - The ``loop`` bench adds the detector row's full 5 ps limit to the magnitude of
       the measured error, and the detector's mismatch run also holds at slow and
       fast (project row ``detector_offset_extremes``).
     - ``static_phase_error`` and ``detector_offset_extremes`` rows.
     - fixed in ``loop`` and the project row, which misses at slow (7.78 ps)
   * - R3
     - Fine gain taken from codes 0 and 63 alone hides a wrong or reversed step at a
       major carry and two exchanged bits.
     - misses a row
     - The ``blocks`` bench measures each fine bit's weight in every band and reports
       the least and greatest of all 63 steps.
     - ``fine_gain_low`` and ``fine_gain_high`` rows.
     - fixed in ``blocks``
   * - R4
     - Ten equal decisions after a 15 ps step correct only 2.7 ps, so the phase error
       never crosses zero and a model with no loop gain agrees within 20 %.
     - misses a row
     - Take the model's agreement over a response that crosses zero (acquisition
       gains after the step), as a share of the correction made, from identical logic
       states.
     - ``model_agreement`` row.
     - open: the model is not built yet; the rule is kept for it
   * - R5
     - Leaving out the small quarter units of the coarse groups makes the
       proportional step fall by 31 % from coarse code 0 to 63.
     - misses a row
     - Proportional units in the base group and the groups of coarse bits 4 and 5;
       half of bit 3's share is folded into the base unit.
     - Project rows ``prop_step_low`` and ``prop_step_high`` over every band.
     - fixed in ``fine_bank``, rows met at typical, slow and fast

Changes since the review
------------------------

The bang-bang filter gained a pull-in gear between acquire and track (one code of kick,
1/32 code of integral step), because the noiseless behavioural loop handed track more
error than the quarter-code prop can turn round and stayed in a wide limit cycle. Both
gears now add the sigma-delta carry, so the integral carries no truncation bias into
track. These changes have not had a review of their own yet, and the lock time budget
of the plan does not include the pull-in gear's cycles.
