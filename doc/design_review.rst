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
     - covered: met at typical, slow and fast (5.92, 5.30 and 6.45 ps)
   * - 3
     - With a proportional step of one code and 0.84 ps of detector noise the
       linearised bandwidth is 15 MHz, over 12.5 MHz.
     - misses a row
     - A quarter-code proportional unit in the tracking groups and a first-order
       sigma-delta on the integral's fraction.
     - ``bandwidth`` row (model), ``deterministic_jitter`` row (transistors).
     - covered: ``blocks`` prints the model's bandwidth (8.7 MHz at typical)
   * - 4
     - With one cycle of latency the decisions in lock come in runs of two to four, so
       a detector that waits for alternation never declares lock.
     - blocks the design
     - Lock when the integral stays within one code for 256 cycles and the decision
       changes sign at least once in every 16.
     - ``tests/test_rtl.py`` with decision patterns of period 4, 6 and 8; lock rows.
     - covered by ``tests/test_rtl.py``; lock rows open
   * - 5
     - ``early`` changes from 0.25 ns after ref's rising edge, later for decisions near
       the balance (536 ps after the reference edge in the balance run at typ), inside
       the capture flop's window at the end of the clock tree.
     - risk
     - Capture ``early`` on the falling edge of ref, one cycle of latency.
     - ``transistor_correction`` and ``model_agreement`` rows at slow and fast; the
       flow's setup and hold on that path.
     - covered: the flow's SDC takes ``early`` 0.25 to 1.0 ns after ref's rising edge
       into the falling-edge flop, and the routed logic meets setup and hold at slow
       and fast (``flow_setup``, ``flow_hold``)
   * - 6
     - A binary coarse search leaves up to 0.37 % on one side, which the fine range
       cannot reach from the middle code, and fail is never raised.
     - blocks the design
     - Search coarse at fine 12, clamp the integral, fail when the count after the fine
       search is more than two counts off.
     - Logic bench case sweeping the target over 16 places in a band.
     - covered by the logic bench at the typical, slow and fast gains
   * - 7
     - A stopped divider samples as exactly on frequency, because div8 passes exactly 8
       states a reference cycle.
     - misses a row
     - Sample div8 on both reference edges. A watchdog repeats the search once, then
       sets fail.
     - Logic bench cases with a dead divider and a dead oscillator.
     - covered by the logic bench
   * - 8
     - One planted step in ten transistor cycles cannot give the sign and agreement
       figures together with the jitter and static error.
     - misses a row
     - Twenty transistor cycles from the settled state, with a 15 ps reference step
       after cycle 10.
     - ``deterministic_jitter``, ``static_phase_error``, ``transistor_count`` and
       ``transistor_correction`` rows.
     - built in ``loop``; count, sign, jitter and static error rows met at typical, slow and fast
   * - 9
     - A new binary search after a loss of lock moves clk_out by 4 to 6 % for 2 us.
     - risk
     - Keep the coarse code and repeat only the fine search; step coarse by one only
       when that search ends on a rail.
     - Logic bench case of a loss of lock at a band edge.
     - covered by the logic bench (greatest excursion 0.26 %)
   * - 10
     - Trap at 50 steps a cycle runs the oscillator 0.13 % slow, so codes fitted there
       start the transistor run 12 codes off lock.
     - misses a row
     - Fit the start codes and the behavioural oscillator with transients at the
       transistor run's own step, and correct range figures for trap's error.
     - ``loop`` bench prints fitted against transistor frequency; range rows.
     - covered: the fit comes from the whole deck's warm-up, and ``fit_error_ppm`` reads +5.0, +1.6 and +2.3 ppm at typical, slow and fast
   * - 11
     - Oscillator transients, ISF kicks and noise take about 28 CPU-min a corner.
     - risk
     - Band frequencies from the tank admittance, calibrated by transients at three
       bands. Parallel workers.
     - Each bench's CPU time in ``runs/``.
     - open: the detector bench fits its budget, ``blocks`` reads 763 to 902 CPU-s against 720 on a loaded machine, and the loop bench does not fit (``runs/``)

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
     - fixed in ``loop`` and the project row, met at slow and fast (within 4.5 ps)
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
     - open: built, the step runs start in the acquire gear and cross their
       balance; ``model_error_pct`` reads 57.0, 13.3 and 37.0 % at typical, slow and
       fast in the CI run of the racing detector
   * - R5
     - Leaving out the small quarter units of the coarse groups makes the
       proportional step fall by 31 % from coarse code 0 to 63.
     - misses a row
     - Proportional units in the base group and the groups of coarse bits 4 and 5;
       half of bit 3's share is folded into the base unit.
     - Project rows ``prop_step_low`` and ``prop_step_high`` over every band.
     - fixed in ``fine_bank``, rows met at typical, slow and fast

Review of the first loop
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
   * - 12
     - The fine bank costs 90 % of every transient, the loop takes 86 CPU-min a
       corner, and the loop at slow did not finish in 90 minutes.
     - blocks the design
     - Unit gating in the logic, one floating switch per capacitor pair, three
       ten-cycle transistor runs side by side, sign-off configurations side by side.
     - Deck CPU-s a nanosecond, each bench's CPU time and CI's wall time in ``runs/``.
     - open: the bank fell from 14 to 5 CPU-s a nanosecond, the deck still costs 16.6
       to 16.8 against 8 on the loaded machine, of which div8's kit flip-flops take
       about 40 %, so the budget is out of reach with the planned div8
   * - 13
     - The transistor run does not start at its own balance, because the fit misses the
       whole deck's frequency and the behavioural divider drives the detector with an
       ideal edge.
     - misses a row
     - Fit offset from the whole deck's warm-up, and the behavioural divider drives the
       detector through div8's own output stage.
     - ``fit_error_ppm`` at every corner, ``static_phase_error``.
     - covered: the coarse bank starts at its operating point and the runs at the settling's own cycle and balance; ``fit_error_ppm`` reads +5.0, +1.6 and +2.3 ppm, and ``static_phase_error`` is met at typical, slow and fast
   * - 14
     - The correction row passes with a detector stuck at early.
     - misses a row
     - Steps of +15 and -15 ps as separate runs; a decision must change sign within two
       cycles of the step and the code follow a cycle later; quiet figures refused
       without a sign change.
     - ``transistor_correction`` at every corner; ``tests/test_measure.py`` with a run
       whose decisions never change sign.
     - covered
   * - 15
     - Released fine-bank nodes and the oscillator pair exceed their voltage limits at
       fast, and only the coarse bank's nodes are checked.
     - blocks the design
     - Check every device on the tank at coarse 0, 32 and 63, fine 0 and 63, every
       corner; bias the oscillator bench from the bias cell.
     - ``blocks`` prints the worst voltage of each device class.
     - covered: the tail is switched by coarse bits 5 and 4; the pair's Vce reads 1.36,
       1.18 and 1.53 V at typical, slow and fast, and at most 1.42 V at the crossings
   * - 16
     - An oscillator that stops with div8 in count 3, 4 or 5 keeps ``locked`` for up to
       28 us.
     - risk
     - Sample div8 on both edges of ref; lost when either half cycle's count is not
       4 ± 1.
     - Logic bench cases of a divider and an oscillator that stop while locked.
     - covered: lock drops 1.4 to 1.6 cycles after the stop (logic bench)
   * - 17
     - The detector's offset moves with the pin edge rate and reaches 7.7 ps at slow.
     - misses a row
     - The detector bench drives div through div8's own output stage, and the detector
       is trimmed for that edge.
     - ``detector_offset`` at every corner.
     - covered at typical, slow and fast (within 4.5 ps); open over temperature at
       the typical process, at the crossings (-29.5 ps slow and cold) and for reference
       edges away from 30 ps
   * - 18
     - div8's state is sampled with no synchroniser, and in lock every ref edge falls on
       a div8 transition.
     - risk
     - Two-flop synchronisers on both edges, the second flop on the opposite edge.
     - Logic bench case with the state changing at the sampling edge;
       ``tests/test_rtl.py``.
     - covered in the logic; the flow's SDC takes div8's state into the synchronisers
       as asynchronous
   * - 19
     - The fine gain rows come from .ac, which reads the major carry up to 3.8 % high.
     - misses a row
     - Calibrate each bit's weight by oscillator transients at three bands a corner.
     - ``fine_gain_low`` and ``fine_gain_high`` with the transient points printed.
     - covered: the steps read 96.9 to 106.0, 97.3 to 105.8 and 95.0 to 103.4 ppm at
       typical, slow and fast after the bank's plate loads were fitted at all three

Review of the logic, model and corners
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 20
     - The detector's offset follows the edges at its pins: -29.5 ps slow and cold,
       +13.1 ps fast and hot at low supply, and up to -16.4 ps with a 300 ps reference
       edge, because a trim load cancelled div8's slow edge against a 30 ps reference
       at the three sign-off corners only.
     - misses a row
     - Both pins receive fast edges of one shape from copies of one driver: div8's
       own detector driver, and the reference path's restoring stage and copy of that
       driver. The detector's two halves are copies, with no trim load.
     - ``detector_offset`` at every corner; project rows ``detector_offset_pin10`` to
       ``detector_offset_pin2000``; the detector at the four crossings.
     - covered: in the CI run the mean and 3 sigma of 30 samples hold within
       1.25, 1.88 and 0.89 ps of zero at typical, slow and fast, the pin-edge rows read
       0.04 to 0.14 ps, and ``make crossings`` reads 0.01 to 0.16 ps at every crossing
   * - 21
     - A fine code change is neither instant nor clean, and the model takes it as both;
       at slow the -15 ps run's decisions part from the model's.
     - misses a row
     - The bank holds the kick of a change and its return within budget, and the loop
       bench measures kick and lag in its own deck for the behavioural oscillator and
       the model.
     - ``model_agreement`` at every corner; kick and lag printed by ``blocks`` and
       ``loop``.
     - covered: the kick was the release-line bias, which held a closing switch until
       its plates fell through 26 kohm, and the 1.0 to 1.5 ns lag was that settling;
       the loop bench now reads delays within 30 ps of the detector's reference edge,
       and with them applied the model departs by 6.3, 6.8 and 4.0 % at typical, slow
       and fast in the CI run in Recorded runs
   * - 22
     - The loop deck costs 16.6 to 16.8 CPU-s a nanosecond and CI 381 CPU-min, with
       div8's kit flip-flops 40 % of the deck and the bank's rhigh bias resistors 21 %.
     - risk
     - See 27.
     - Each bench's CPU time and CI's wall and CPU time in ``runs/``.
     - open: div8's hand-written flip-flops cut the deck from 17.1 to 15.2 CPU-s a
       nanosecond and the plate bias's 108 resistors from 14.41 to 12.81 in side-by-side
       cost runs, and the CI run took 299 CPU-min in 51 min 33 s. The loop bench still
       costs 62 to 63 CPU-min a corner, and ``loop-budget`` and ``ci-budget`` stay in
       the pending list
   * - 23
     - With the reference passed through a copy of div8's old output stage both
       detector edges would be slow, and the input stages' threshold mismatch would
       reach 5.4 to 5.7 ps at slow.
     - misses a row
     - div8's last flip-flop drives the detector through a driver of its own on a
       short, light net, and the reference comes through a restoring stage and an
       identical driver and net.
     - ``detector_offset`` at slow, with the restoring stage and both drivers inside
       the mismatch run.
     - covered: each detector pin receives a 56 ps edge at slow, and the
       mismatch run with ``ref_buf`` and both drivers holds within 1.88 ps at slow in the
       CI run
   * - 24
     - A stage driven straight from the reference pin gives a 520 ps edge at slow for
       a crystal oscillator's 1.26 ns edge, about 8 to 16 ps of offset.
     - misses a row
     - The pin drives a restoring stage sized for the slowest pin edge, which drives
       the copy of div8's detector driver.
     - The detector bench with 1 and 2 ns pin edges at every corner and crossing.
     - covered: the detector reads 0.08 to 0.14 ps with 1 and 2 ns pin edges at
       the three sign-off corners in the CI run, and at most 0.16 ps at the four
       crossings
   * - 25
     - Up and down code changes kick the phase the same way, so a sigma-delta pulse
       across a carry can move the phase the wrong way.
     - misses a row
     - A budget for the kick of a change and its return together, measured both ways.
     - ``blocks`` prints the kicks; a model case with the integral held at x.25 and
       x.75.
     - covered at the sign-off corners: with every plate biased to ground through 26
       kohm, lines from sg13g2_buf_2 and refitted trims, the blocks bench reads the
       major carry and its return at -0.039, -0.004 and +0.061 ps, the one-code change
       at -0.002 to +0.010 ps and the prop unit at -0.008 to +0.011 ps at typical, slow
       and fast (project rows ``kick_carry``, ``kick_code``, ``kick_prop``), where the
       first bank read 1.67, 2.68 and 0.99 ps for the carry. At the fast-hot-low crossing
       the carry reads -0.234 ps (``make crossings``), so the budget is open there
       (``kick-crossings``). In the model case with the
       first bank's delays a pulse across the carry moves the phase by -2.26 codes'
       worth, and with delays 10 ps apart by 0.92 of a code
   * - 26
     - A kick measured in ``blocks`` never reaches the ``loop`` bench, whose fit is
       taken with the lines held.
     - misses a row
     - ``loop`` measures the kick and lag in one transient of its own deck.
     - ``loop`` prints the kicks and the quiet run's drift over its first three cycles.
     - covered: the warm-up of the loop bench goes on as a kick run of the whole deck,
       with the changes made at reference edges by a bench logic, and its delays are
       applied to the behavioural settling and to the model's step runs
   * - 27
     - A ceiling of wall time on 8 cores lets CI's CPU time grow past what a machine of
       2 cores can run within CI's 120 minutes.
     - risk
     - CI's ceiling is counted in CPU time (380 CPU-min, aim 200). div8 becomes four
       hand-written static flip-flops, and the plate bias takes fewer resistors,
       before the bank is drawn.
     - CPU time of each bench and of CI in ``runs/``; the deck's CPU-s a nanosecond
       before and after.
     - covered in part: each bench's CPU time is recorded; div8 is four hand-written
       flip-flops, and the plate bias takes 108 resistors instead of 216, which cut the
       whole deck from 14.41 to 12.81 CPU-s a nanosecond in a side-by-side cost run at
       typical, and the CI run took 299 CPU-min; the deck is still over its budget of 8

Review of the detector edges, div8 and the code step
----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 28
     - div8, a Johnson ring of four, also runs a cycle of eight unused states whose
       counts read 4 each half reference cycle and 2048 each search window, while div
       rises three times a reference cycle; no count sees it, and only a new enable
       leaves it.
     - risk
     - The logic checks every sampled state against the eight legal codes and resets
       div8 for one reference cycle when one is not, and on every loss of lock before
       the fine search repeats.
     - A logic bench case whose divider enters the unused cycle while locked and locks
       again without a new enable; div8's transistor bench from an unused state.
     - covered: the logic bench's ``unused_cycle_locked`` cases drop lock within
       1.125 to 1.375 cycles and lock again 2,877 to 2,897 cycles after the load
       (bound 3,856), ``unused_cycle_in_search`` and ``unused_cycle_in_track`` lock,
       and div8's transistor bench (``runs/div8_unused.md``) stays in the unused cycle
       for 16 clocks and runs the legal cycle after a reset at typical, slow, fast and
       the four crossings
   * - 29
     - The model's agreement is a coin toss: another machine read 60.2 % (typical)
       and 71.4 % (slow) where this project read 6.3 and 6.8 %, because decisions made
       within the detector's noise of the balance parted the model's loop from the
       transistors'.
     - blocks the design
     - The model steps its logic with the transistors' decisions in every cycle; its
       codes must equal the co-simulated logic's; its phase response departs by at
       most 20 % of the correction; and where the transistors are more than 3 ps from
       the balance its own detector must decide as they did.
     - ``model_agreement`` at every corner, printed with the checked decisions and the
       code mismatches; pytest cases of the measurement; the loop bench rerun at slow
       with the reference moved by 0.05 ps and at typical with a 0.1 % smaller step.
     - covered: in the CI run in Recorded runs the model departs by 5.8,
       6.8 and 3.9 % at typical, slow and fast, with its codes equal to the logic's in
       every cycle and its own decisions equal to the transistors' at all 16, 15 and 14
       checked cycles; the perturbed runs at slow and typical keep every verdict, with
       the model at 6.4 and 4.3 %, although the typical run's first acquire kick went
       the other way; replayed on the recorded runs, models of half and twice the gain
       read over 40 %
   * - 30
     - Taking from the transistors only the decisions made within 1 ps of the balance
       does not end the coin toss, because the model departs by up to 1.3 ps.
     - misses a row
     - As 29.
     - As 29.
     - covered: as 29
   * - 31
     - CPU budgets in CPU-seconds hold only for one machine: the same commit cost 299
       CPU-min on one 8-core machine and 126 on another.
     - risk
     - CI times a fixed reference deck at its start and prints each bench's CPU time
       also as a multiple of it, and every budget is read against the slower machine.
     - Recorded runs records each CI run's machine, the reference deck's time and
       each bench as a multiple of it.
     - covered: CI runs the reference deck first and alone and prints each bench at
       each corner as a number of reference decks; the CI run of the code step (Recorded
       runs) took 121 CPU-min, 279 reference decks, on a machine that runs
       the whole deck 2.3 times faster than the one of the earlier runs
   * - 32
     - A reset of div8 holds its state at 0000, which the search reads as a dead
       divider and the lock detector as a stopped one; a reset inside a search window
       also takes counts off it.
     - risk
     - The search and the lock detector ignore div8's state from the fall of
       ``div_rst_n`` until three sampling edges after its release, and a window that a
       reset interrupts starts again.
     - The logic bench case of 28 ends in lock, not fail; a case of a loss of lock
       followed by the repeated search.
     - covered: ``loss_relock`` locks again 2,883 cycles after a slip with the dead
       flag clear, and ``unused_cycle_in_search`` locks with its window restarted
   * - 33
     - A comparison on phase alone cannot see the integral path: a model with Ki
       doubled, or with no integral, stays within 20 %.
     - risk
     - As 29: the model's codes must equal the co-simulated logic's in every cycle.
     - As 29.
     - covered: the code check runs in every cycle of both step runs; replayed on a
       recorded typical run, a model with its integral step doubled departs by only
       5.4 and 13.6 % and one with no integral by 20.6 and 9.2 %, and the code check
       fails all four (pytest)

The review's case that the correction row hangs on the same coin toss was checked and
found sound, because a 15 ps step moves the phase past the acquire gear's 6.4 ps a
cycle. The loop bench's other verdicts were read for the same fault. The quiet run's
figures were refused whenever its ten decisions held no sign change, and runs with a
single sign change had been recorded, so that verdict now also needs the run's phase
to stay more than the 2 ps dead band on one side of the balance. Lock, the count, the
sign of decisions outside the dead band and the correction do not turn on a decision
near the balance.

An unused state met in the acquire, pull-in or track gear before lock also repeats the
fine search and acquisition, because div8's reset moves its edge by whole div8 clocks,
which the track gear cannot slew. This change has not had a review of its own yet.

Findings while drawing the fine bank
------------------------------------

No review of the plan covered the drawn bank. These faults were found while it was
drawn and extracted, and each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 34
     - The drawn plates carry 3.8 to 6.4 fF of wiring where the solve had 0.15 fF, and
       a TopMetal1 overhang in parallel with Ca and Cb, so the extracted bank stepped
       188 to 191 ppm of the tank against 200.
     - misses a row
     - The wiring and the overhang, fitted to the extraction, are in the closed-form
       solve, and the trims are fitted on the extracted bank.
     - The ``fine_step`` row of ``signoff/fine_bank.toml`` at every corner on Magic's
       netlist; the blocks bench's fine step rows on the reduced netlist.
     - covered: ``fine_step`` reads 199.6 to 202.9 ppm in the CI run
   * - 35
     - Code lines side by side over the bank's height couple by up to 25 fF, and a held
       line rose about 0.2 V above vdd when its neighbours switched, 1.44 V across a
       fine switch against 1.32 V.
     - blocks the design
     - vss shields beside, above and below every line, a vss plane between the lines
       and the switches' drain straps, and a fence between the lines and the plates.
     - The blocks bench's worst fine switch voltage at every corner.
     - covered: 1.21, 1.16 and 1.27 V at typ, slow and fast in the CI run
   * - 36
     - Magic's netlist ran the whole loop deck six times slower, because it leaves each
       rhigh body a floating node coupled by a few aF to its plate and the tank.
     - blocks the design
     - ``scripts/reduce_bank.py`` drops the bodies, whose capacitance the PDK's model
       holds, and lumps couplings under 10 aF to ground; ``signoff/spilc.toml``
       simulates that netlist, which signoff checks against the schematic and Magic's
       capacitance.
     - The deck's CPU-s a nanosecond with the schematic, the reduced and Magic's
       netlist side by side; a pytest of the reduction.
     - covered (Recorded runs)
   * - 37
     - The extracted bank adds about 51 fF of differential capacitance to the tank and
       moved the band down by 2.3 %, which would leave slow under its 4.10 GHz row.
     - misses a row
     - The coarse bank's fixed pair is 340 fF a half instead of 366.
     - The range rows at every corner.
     - covered: the highest frequency reads 4.381, 4.194 and 4.590 GHz and the lowest
       3.608, 3.447 and 3.795 GHz at typ, slow and fast in the CI run
   * - 38
     - The prop units step 0.012 to 0.11 fF a side, and the difference of their Ca
       and Cb plates' wiring moves them by about 0.02 fF, so the least prop step read
       19.6 ppm.
     - misses a row
     - ``scripts/fit_bank.py`` trims the prop units by least squares over the
       reference bands.
     - The prop step rows at every corner; a pytest of the prop trims.
     - covered: 22.9 to 27.2 ppm at the corners in the CI run
   * - 39
     - The major carry of the low bands reads 83.3 ppm at fast in large signal, and
       the base MSB's trim that lifts it lifts the greatest step at typ and slow over
       110 ppm.
     - misses a row
     - None yet; the fitted trim keeps the greatest step within its row.
     - The fine step rows at every corner.
     - open (``fine_gain_low``)
   * - 40
     - A slip in the layout script, such as one unit's Cb drawn at its Ca's size,
       would pass every schematic bench.
     - risk
     - LVS of the drawn bank against its schematic in ``signoff/fine_bank.toml``.
     - A planted fault that draws unit 25's Cb at its Ca's length.
     - covered: LVS fails on the fault

Findings while laying out the logic
----------------------------------

No review of the plan covered the logic's layout. These faults were found when the
logic first went through the stock OpenROAD flow, and each has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 41
     - The filter's whole step ran in the half cycle from the falling-edge capture of
       ``early``, and the search's window sum in the half cycle behind div8's rising
       sample, whose second flop takes the falling edge. The routed logic missed setup
       by 1.754 ns at slow.
     - blocks the design
     - The filter forms both decisions' outcomes from its registered state and the
       decision selects one. The search registers each cycle's count and checks
       before its window adds them.
     - ``flow_setup`` at slow and fast; the logic bench and the tests of the logic.
     - covered
   * - 42
     - The flow's setup repairs upsized the bank lines' output cells, where the loop
       and blocks benches model sg13g2_buf_2, and a kept cell stopped the resizer.
     - risk
     - The flow restores sg13g2_buf_2 on every line into the analog blocks after its
       last repair.
     - ``flow/run.sh`` fails when a line leaves through another cell; a pytest of that
       refusal.
     - covered
   * - 43
     - ``locked`` drops at a falling edge of ref too, so it cannot meet a budget taken
       from the rising edge.
     - risk
     - The flags are held to half a cycle from whichever edge launches them, and the
       SoC reads them through its own synchronisers.
     - ``flow_setup``.
     - covered
   * - 44
     - The co-simulated logic changes the codes 10 ps after ref's edge, and the model
       applies the kick runs' delays from the edge, while the routed logic's lines
       change 0.51 ns (fast) to 3.64 ns (slow) after ref's rising edge at its clock
       pin, a part of a cycle of loop latency that neither carries.
     - risk
     - The lines are registered, and a transistor bench of the line flip-flop, its
       line cell and the routed line gives their delay from the reference edge at each
       corner, which the loop deck and the model carry (finding 50 below).
     - ``model_agreement`` at every corner; the loop bench prints
       ``line_delay_rise_ps`` and ``line_delay_fall_ps``.
     - covered

Review of the drawn fine bank, the loop's verdict and the flow
--------------------------------------------------------------

The project was reviewed again after the drawn fine bank and the logic's flow had
landed. The review read the bank's netlist and layout script, the blocks bench's
calibration, the flow's scripts and reports and the records, made a full CI run, and
made direct oscillator transients of the extracted bank in bands that the calibration
does not run. Numbers follow the review's own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 45
     - The least fine step (83.3 ppm at fast, band 0) came mostly from the bench's
       bit weights, read in 3 ns windows at 50 steps a cycle, whose 1.5 % error on
       bit 0 the binary major carry multiplies by 31. Direct 10 ns transients read
       that carry at 96.2 ppm there and below 90 ppm in another fast band that the
       calibration never ran.
     - misses a row
     - Each group's bits 3 to 5 are seven identical 8-code units driven as a
       thermometer code, so the worst carry rests on a 7-code ratio of matched cells.
       Every step of every band is judged by .ac and the carries of the lowest and
       highest group by direct transients.
     - ``fine_gain_low`` and ``fine_gain_high`` at every corner; the direct carries at twice the steps, in Recorded runs.
     - covered
   * - 46
     - The bank lines left the logic through an unregistered decode whose latest
       arrivals spread from 3.05 to 3.64 ns at slow, so a major carry passed through
       code 63 for about 0.3 ns (about 0.9 ps of phase), which no bench saw.
     - misses a row
     - Every line into the analog blocks is a flip-flop output placed by its pin.
     - The flow prints the units' spread of arrivals at each Liberty corner; the kick
       runs apply the routed arrivals and loads.
     - open (``line-skew``)
   * - 47
     - Inside a unit the on line's rise lagged the off line's fall by 31 to 75 ps into
       an equal 160 fF, which floats both pairs of the unit, and equal loads hid route
       differences.
     - misses a row
     - A gap budget of about 20 ps at the switch's threshold, met by the line cell at
       the routed load and judged in the kick runs with each line's routed load.
     - The flow's worst on and off gap at each Liberty corner; the kick rows; ``make
       crossings``.
     - open (``line-skew``)
   * - 48
     - A decode ahead of the line flip-flops would land in the half-cycle path from the
       falling-edge capture of ``early``, which had 0.26 ns of slack at slow.
     - risk
     - Both outcomes are decoded from the registered state a cycle ahead and the
       decision selects at the line flip-flops through copies of the capture flip-flop.
     - ``flow_setup`` at slow and fast.
     - covered
   * - 49
     - Direct transients of every carry in every group would cost 100 to 150 CPU-min a
       corner.
     - risk
     - CI takes the carries of the lowest and highest groups; ``make sweep`` takes the
       rest.
     - Each bench's cost in reference decks in CI.
     - open (``ci-budget``)
   * - 50
     - A line delay taken from the flow has no typ figure and the wrong supplies at
       slow and fast.
     - risk
     - The delay comes from a transistor bench of the line's flip-flop, cell and routed
       line at each CI corner, inside the bench that needs it.
     - ``model_agreement`` at every corner, with the delay printed.
     - covered
   * - 51
     - With 43 units the co-simulation wrapper's on and off vectors exceed 32 bits, and
       Icarus's shim hangs on a wider port.
     - blocks the design
     - The lines are split over vectors of at most 32 bits.
     - The loop bench at every corner.
     - covered

Changes since the review
------------------------

The bang-bang filter gained a pull-in gear between acquire and track (one code of kick,
1/32 code of integral step), because the noiseless behavioural loop handed track more
error than the quarter-code prop can turn round and stayed in a wide limit cycle. Both
gears now add the sigma-delta carry, so the integral carries no truncation bias into
track. These changes have not had a review of their own yet, and the lock time budget
of the plan does not include the pull-in gear's cycles.

The fine bank's gating has moved into the synthesised logic (``fine_decode``), so the
bank's ports are now one on and one off line a unit. The synchronisers' second flops
take the opposite edge of ref, and a fine search that ends within the acquire gear's
kick of a rail counts as ended on the rail. These changes have not had a review of
their own yet.

The oscillator's tail is now switched by coarse bits 5 and 4 and its base bias is
0.18 V higher, the loop decks co-simulate the whole logic (``spilc_top``) from preset
states, and the +15 and -15 ps transistor runs start in the acquire gear, so lock is
judged on the quiet run and the settling. These changes have not had a review of their
own yet.

The detector no longer samples div with a StrongARM clocked by ref behind a replica of
its aperture. A sampler clocked by ref with no trim load read beyond +20 ps at typical,
and one without the replica reached a sigma of 1.1 ps. Each pin now switches its own
half of a sense amplifier (its input device is also that half's tail), whose halves
are copies with the pins swapped, so whichever pin rises first wins and no aperture
needs matching. The reference pin reaches the detector through ``ref_buf``, a block
of its own: a Schmitt trigger, an inverter as div8's flip-flop output, and an exact
copy of div8's detector driver and net. A separate inverter from the Schmitt trigger
clocks the logic. These changes have not had a review of their own yet, and two points
of them are open:

- The detector now decides on the first rising pin edge. When div leads by more than
  about 3.5 ns, which happens only in acquisition near the phase wrap, ``early``
  changes within about 0.5 ns of ref's falling edge, where the logic captures it. In
  lock the decision comes 0.24 to 0.49 ns after the edges, well clear of the capture.
- The Schmitt trigger's input noise sets the reference path's jitter at slow pin edges.
  The ``blocks`` bench estimates it over the same 10 GHz bandwidth as the detector
  noise, at about 0.03 ps for the loop's 30 ps edge and up to about 2.6 ps for a 2 ns
  edge at typical. The model's integrated jitter takes the loop's edge only.

Every plate of the fine bank is now biased to ground through one 26 kohm resistor, in
place of the pair from its unit's release line, the logic's outputs must be
sg13g2_buf_2 where the benches had sg13g2_buf_1, and the binary trims are refitted by
``scripts/fit_bank.py``. The blocks and loop benches each run a kick run, and the model
and the behavioural settling apply the delays of capacitance switched in and out that
each bench measures. These changes have not had a review of their own yet, and one
point of them is open: the major carry's kick at the fast-hot-low crossing
(``kick-crossings``).

Every line into the analog blocks now leaves sg13g2_dfrbpq_2, through sg13g2_buf_8 or
buf_16 on its stored level where it resets low and inv_8 or inv_16 on its stored
complement where it resets high, so that each line rises and falls in step; the benches
drive each line through its own cell's model; and the blocks bench's kick run drives
its lines from behavioural sources and reads its small pairs first. These changes have
not had a review of their own yet. The flow's gap between a unit's on and off lines at
the switch's DC threshold (finding 47) now reads up to 134 ps at slow, mostly the off
line's extra stage, which a change and its return do not see: the kick rows hold at the
sign-off corners, and the gap's own budget stays open (``line-skew``, Design failures,
Capacitance switched in later than out).

The reference path's noise is now read at the Schmitt trigger's rising switching point,
where its rising branch first reaches a gain of one, over the stage's own bandwidth
(80 to 200 MHz), and the model's integrated jitter takes it at the 2 ns pin edge, the
slowest that the datasheet allows: 0.74 to 0.99 ps over the corners against 1.5. The
point above on the Schmitt trigger's noise is therefore closed; the bench that the
review's estimate came from had read the stage on its other branch (Design failures,
Reference path noise read on the wrong branch). The blocks bench also measures the
supply sensitivities for the supply-ripple row, `make sweep` runs the model in every
band at every corner and the transistor quiet run in five bands with the reference
scaled to each, and `make settle` runs the whole transistor deck from preset codes for
300 cycles, which ended about 12 cycles before the lock flag (`settle-lock-flag`). These changes have not had a review of their own. The supply-ripple
stretch row is missed by the CML-to-CMOS buffer's vdd sensitivity at clk_out
(`stretch-supply_jitter`, Design failures, Buffer delay on vdd reaches the output).
