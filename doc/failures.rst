Design failures
===============

Each failure met while the blocks and benches were built, with its cause and fix. The
runs named are schematic runs at the corner given.

Oscillator and coarse bank
--------------------------

Band far too high
   The first tank resonated at 5.70 GHz at typical, because the fixed tank capacitance
   had been estimated low. A floating fixed cmim pair in the coarse bank now sets the
   band, sized from the code 0 and code 63 resonances of ``tank_ac``.

Uneven coarse bit weights
   With equal unit capacitors the MSB step was 35.5 LSBs and the step from code 31 to
   32 only 1.6 LSBs, because the fixed wire and resistor capacitance at each switch node
   weighs more on the small bits. Each bit's cmim is now trimmed against its own
   parasitics, and the six steps are binary within 0.1 % (``tank_ac``, typical).

Oscillator pair over its Vce rating
   With one tail current for every band the tank swung 3.42 V pp at fast in band 0,
   where the tank's parallel resistance is highest, and the pair reached 1.75 V (typ)
   and 1.98 V (fast) against the kit's vce_max of 1.6 V. The tail is now an always-on
   rppd resistor with two segments switched by coarse bits 5 and 4, so the four groups
   of sixteen bands run on 0.7, 0.8, 0.9 and the full current, and the base bias rose
   by 0.18 V. A first split of 0.56, 0.71, 0.85 and 1.0 left slow band 12 at about
   1.1 V pp with its phase noise 7 dB worse, and was dropped. The blocks runs read
   1.356, 1.176 and 1.529 V at typ, slow and fast.

Oscillator amplitude and saturation
   With about 0.54 of the tank swing at the npn bases and 7 mA of tail current the
   amplitude was 1.7 V differential peak and the base-collector junction was forward
   biased by 0.9 V. The base divider now passes 0.38 of the swing and the tail is set
   for 5 mA at mid band (``osc_tran``, typical).

Thin-oxide limit in the coarse bank at fast
   The first bank let an off switch node follow 0.8 of the tank swing, which put
   1.44 V across an lv device at fast, code 0. A cmim from each switch node to ground
   now holds the node at 0.7 of the swing, and the worst figure is 1.27 V
   (``osc_tran``, fast).

Fine bank
---------

Switch on-resistance ate the small steps
   With minimum-width switches the on-resistance took about 3(wRC)^2 off each unit, so
   the mean step was 13 % low and the major carry 38 % high. Each switch is now sized
   so that every unit loses the same 1 % to its resistance, and Cb is solved for the
   on-resistance and the squared off-capacitance terms (``fine_step``, every corner).

Pull-up devices loaded the switch nodes
   A 1 um long pull-up showed its channel capacitance at the operating point and cost
   6 % of the step, and a pull-up from a 0.95 V rail saw 1.51 V at fast once a switch
   opened. Released nodes are now clamped from below by short devices on low rails.

Clamp rail sagged on a mass release
   The clamps drew their charge from the replica rail, which sagged when many nodes
   were released at once. The clamp drains now take their charge from a separate
   follower rail.

Fine bank sized for the planned tank
   The bank was first sized for the planned 1.10 pF tank, and the fine step read 104 to
   107 ppm of frequency a code. Its design constants were set from the ``blocks`` bench
   at typical (tank 1.081 pF at coarse 0, coarse unit 7.87 fF), and the coarse bank's
   fixed capacitor was enlarged by the 106 fF that the bank presents less than planned.
   The steps then read 96.5 to 104.6 ppm at typical, slow and fast.

Gated bank over its simulation budget
   The first bank held 27 units of four switches, four clamps and a gate each, about 500
   transistors, and cost 90 % of every transient (13.6 against 1.5 CPU-s a nanosecond
   for the oscillator bench at typical). The gating of each unit by its fine and coarse
   bits moved into the synthesised logic (``fine_decode``), and each capacitor pair is
   now closed by one floating switch between its plates. The bank itself fell from
   about 14 to about 5 CPU-s a nanosecond.

Floating plates rectified the tank swing
   Plates held only by a gated pull-down rectified to about -0.3 V at 2.7 V pp, and the
   open switch conducted at the troughs, so bit 0's large-signal step fell to 0.31 of
   its .ac step (band 0, typical). Each plate is now biased by a pair of rhigh
   resistors from its pair's release line, so a released pair rests at vdd/2 and its
   open switch stays off.

Clamps set the fine weights
   Clamps from a 0.45 V rail, and clamps from the release line with their gates on a
   vdd/2 rail, made the .ac weights follow the clamps' subthreshold conductance (bit 0
   read 0.09 of its weight at slow) and pumped the plates with nothing to sink the
   charge. Both were dropped for the resistor bias.

Bias resistors placed a pole in the band
   At 52 kohm the first resistor bias and the plate put a pole near 4 GHz, and the major
   carry moved from 1.03 to 0.90 between 3.6 and 4.4 GHz. At 190 kohm on the later
   25 fF plate a closed switch settled in 2.4 ns and the bits read 3 to 10 % low in the
   large-signal calibration. The final bank loads each plate with cmim, so 52 kohm
   settles it in 0.6 ns with no pole near the band.

Plate parasitics did not track cmim
   With about 3.3 fF of resistor and junction capacitance on a 2.2 fF Ca, a unit's
   share moves with cp/Ca, so the small units lost share at slow and gained at fast.
   The large-signal fine gain read 63.4 ppm at slow and 143.0 ppm at fast. Each plate
   now has a cmim to ground of 12 to 19 fF, the switches lose 0.3 % instead of 1 % to
   their resistance, and Cb is solved in closed form, because the fixed-point solve no
   longer converged with the larger plate load. The coarse bank's fixed capacitors give
   back the 28.5 fF that the loads added.

Fine gain high at fast, band 0
   At fast, band 0 (3.42 V pp) the oscillator transients read bits 0 to 5 at 0.96 to
   0.99 of their .ac weights, so the major carry read 125.1 ppm against 110, while .ac
   gave 92.3 to 101.9 ppm. Three blocks runs were recorded: 143.7 ppm with 190 kohm
   resistors, 125.1 ppm with 52 kohm, and 112.1 ppm with the calibration window 30 ns
   after start-up, which broke other rows and was not kept. The oscillator's tail is
   now switched by band (see below), and the blocks run at fast reads 103.8 ppm.

Calibration read trap's grid phase
   At 50 steps a cycle each calibration window's frequency wandered by about 3 ppm with
   the fine code held (fast, band 0), which is 3 % of bit 0. Trap's error per cycle
   depends on where the time points fall on the wave, and at 50.04 steps a cycle the
   points slipped past it every 23 cycles, against a window of 14. The calibration
   transients now run at 50.5 steps a cycle, and the same held-code run drifts by about
   1 ppm.

Fine gain high at slow
   With the switched tail the blocks run at slow read 112.26 ppm against 110, at the
   major carry from code 31 to 32 in the lowest band of each group of eight (.ac
   113.0 ppm in band 0). The plate loads had been fitted for 190 kohm bias resistors,
   and after the change to 52 kohm only the typical trims were refitted. With the switch
   resistance rising when hot as well, bit 5 gained 1.3 % against bit 0 at slow, which
   is about 13 % on the carry. The switches now lose 0.1 % of the step to their
   resistance, each unit's cx and dc are fitted together at typical, slow and fast, and
   the tank constant is corrected to 1.094 pF, which centres each group of eight. The
   blocks runs read 96.9 to 106.0, 97.3 to 105.8 and 95.0 to 103.4 ppm at typical, slow
   and fast. A first refit that kept the old tank constant left every group about
   1.2 % low, and a refit with plate loads up to 48 fF tracked better but settled the
   largest plates in about 2.5 ns, so neither was kept.

Code step kicked the phase the same way both ways
   In the loop's step runs the cycle after a 16-code change departed from the model by
   about the same amount whichever way the code moved. The kick run of the blocks bench
   (band 63, lines through the model of sg13g2_buf_1) showed why: a released pair's
   plates rested at vdd/2 from its release line and a closed pair's at ground, so a
   closing switch waited for its plates to fall through 26 kohm while an opening switch
   opened at once. Capacitance switched in acted 611 ps after the line's ramp began and
   capacitance switched out 180 ps after it (slow), and the major carry and its return
   moved the phase by 2.74, 1.67 and 0.99 ps beyond their steps at slow, typical and
   fast, against 0.16. Every plate now goes to ground through one rhigh resistor, so a
   closed and a floating pair sit at the same level and a swap moves no bias. The
   attempts, each read by the blocks kick run at the three corners, were:

   - 104 kohm resistors, buf_1 lines: delays in and out of 183 and 173 ps at slow but
     70 and 102 ps at fast, and a carry sum of -0.25 ps at fast, read without the still
     twin described below.
   - 52 kohm, to let injected charge settle sooner: carry sums +0.08, -0.06 and
     -0.18 ps, and the carry's step fell to 71 ppm in the blocks run at typical,
     because each plate lost the 0.84 fF of a resistor end that the trims counted on.
   - 52 kohm with buf_4 lines: the threshold's share of the delays shrank with the
     edge, but a part that does not follow the edge remained, and the carry sums read
     +0.10, +0.14 and +0.18 ps.
   - 104 kohm with buf_4 lines: carry sums +0.16, +0.21 and +0.14 ps, and the least
     fine step 89.2 ppm at typical and 86.8 ppm at fast, because the floating switches'
     junctions at 0 V hold more capacitance than the sizing's 1.0 fF a micron.
   - 104 kohm, buf_2 lines, and the sizing's switch capacitance at 1.14 fF a micron
     for junctions at 0 V: carry sums within 0.14 ps at every corner, but the least
     fine step still 87.3 ppm at fast, because bits 0 to 3 of every group stood 0.2 to
     0.4 % heavy against bits 4 and 5.

   The binary trims are now refitted by ``scripts/fit_bank.py``, which separates each
   group's bit weights by .ac over the eight reference bands at the three corners.
   With 104 kohm, buf_2 lines and refitted trims the blocks runs read the carry's sum
   at +0.08, +0.00 and +0.14 ps, a one-code change's at most 0.025 ps and the prop
   unit's at most 0.010 ps, with the least fine step at 96.2, 97.4 and 91.7 ppm
   (typical, slow and fast). At the crossings that bank read +0.150, +0.073 and +0.056
   ps, but -0.235 ps at fast and hot with low supply, where capacitance switched out
   acted 46 ps after capacitance switched in. The prop unit and the code change were
   within budget in every attempt. The kept bank, with 26 kohm plates (next note),
   has 108 bias resistors instead of 216.

Plates relaxed for several ns after a change
   With 104 kohm to ground the largest plates, with their Cb in series, took their
   bias back through a time constant of several ns after the switch gates' charge
   moved it. The loop bench at fast then fell 0.66 to 0.69 ps behind the model in the
   cycle after a 16-code change, and in the +15 ps run the gap decayed over about two
   reference cycles. The kick run's windows, 4 ns apart, had taken that tail into the
   step, and one decision 0.4 ps from the balance parted from the model's, so
   ``model_agreement`` read 65.8 % at fast (4.8 % at typical, 7.6 % at slow). Each
   plate now has 26 kohm (8 um), a tenth of the plate load's conductance at 4 GHz as
   the release-line bias had, the sizing's capacitance for the resistor's end is
   lowered by the 1.24 fF that the shorter resistor drops, and the trims are refitted.
   The loop bench then reads 6.3, 6.8 and 4.0 % at typical, slow and fast, and the
   blocks kick run reads the carry's sum at -0.039, -0.004 and +0.061 ps.

Kick run read the oscillator's own settling
   The first kick runs read the prop unit's change and its return at 0.05 to 0.07 ps,
   and a change of the fit windows by 0.5 ns moved the carry's sum by up to 0.2 ps at
   fast. The oscillator still settles 24 ns after start-up, and trap's grid error
   wanders by a few ppm, and both entered each window's line. The kick run now has a
   still twin with the same source breakpoints and the first code held, and each
   change is read from the kick run's edges less the twin's departure from its own
   line. The time step is a 50.5th of the period at the first code rather than at
   fine 0, so that the codes of the run keep the half-step alternation.

Fine bank layout
----------------

The runs named here are extractions of the drawn bank by ``signoff extract`` and the
fine bank's own ``fine_step`` bench (.ac, the bank alone against its design tank), or
the blocks bench at typical with the extracted bank, unless another run is named.

Minimum Ca and Cb under TopMetal1's width rule
   The kit's cmim generator draws a 1.14 um capacitor with a 1.26 um TopMetal1 plate,
   which fails TM1.a (1.64 um). Every plate is now drawn 1.64 um wide over its Ca and
   Cb, so it overhangs the capacitor's tank-side Metal5 by 0.25 um on both long sides,
   0.16 fF and 0.048 fF a um of length in parallel with the capacitor. Off-grid
   corners from odd sizes halved failed the grid and notch rules until every
   coordinate was snapped to the 5 nm grid.

LVS stalled on the schematic's parameters
   The first run of LVS worked for over 12 minutes without an answer, in the evaluation
   of the unit's closed-form solve: each of its ``.param`` lines names the one before it
   several times, and the evaluator works every name out again each time it is met.
   The solve is now ``scripts/bank_sizes.py``, which writes each unit's ``lb``, ``ax``
   and ``wsw`` onto its line in the netlist on the 5 nm grid, and LVS takes seconds. A
   test fails when the written sizes differ from their solve.

Extracted steps 6 % low
   Drawn with the schematic's sizes, the extracted bank stepped 188.0 to 190.7 ppm of
   the tank against 200.5 for the schematic. Each plate carried 3.8 to 6.4 fF of wiring
   to ground and to its neighbours, where the solve had 0.15 fF, and the plate overhang
   above lay in parallel with Ca and Cb. A least-squares fit of both over the 54 plates
   of the extraction is now in the solve (``WIRE0``, ``WIRE_W``, ``WIRE_L``, ``TANK0``,
   ``TANK_L``), and the binary trims are refitted on the extracted bank
   (``make fit-bank`` with ``--bank``). The three attempts read 200.45 to 202.85 ppm
   (the fit in the solve), 200.46 to 202.88 (the trims refitted) and, after the shields
   below, 199.6 to 203.0.

Stacked code lines
   The first line channel carried Metal2 and Metal3 lines on the same tracks, and each
   pair of stacked lines coupled by up to 48 fF. Offset tracks on three metals still
   coupled neighbours by 25 fF over the bank's height, and in the blocks bench the
   crosstalk of the calibration's code changes lifted held lines about 0.2 V above vdd,
   1.44 V across a fine switch at band 63 against 1.32 V. The lines now run on Metal3
   and Metal4 with a vss shield beside and above or below each one, over a Metal2 vss
   plane that covers the switches' drain straps, with a vss fence on both metals between
   the lines and the plates' via stacks. The worst fine switch voltage at typical read
   1.21 V. Each long line now carries up to about 160 fF to ground.

Extracted bank six times slower in transient
   With Magic's netlist in place of the schematic the whole loop deck ran at 34.5 CPU-s
   a ns against 5.35 (``bench.py cost`` at typ, side by side on one machine), and
   ngspice's LU factorisation took 65.6 s against 0.89 s in a 3 ns run. Magic leaves the
   body of every rhigh resistor a node of its own, tied to ground by nothing but
   1e15 ohm, and couples it by a few aF to its plate, the tank and the next body; these
   nodes and the couplings of the code lines to every plate they pass spread the
   matrix's fill-in across the bank. The kit's rhigh model already holds the body's
   capacitance to the substrate. The layout now shields the lines (above), covers each
   resistor body with its vss end's Metal1, and moves the switches' active 0.5 um under
   the vss plane. ``scripts/reduce_bank.py`` then drops the bodies and lumps couplings
   under 10 aF to ground, and that netlist is what ``signoff/spilc.toml`` simulates as
   its ``extracted`` netlist; signoff checks it against the schematic and against
   Magic's capacitance. The same 3 ns run read 5.80 against 5.58 CPU-s a ns.

Band moved down by the bank's wiring
   The extracted bank adds about 51 fF of differential capacitance to the tank, mostly
   its Metal5 bottom plates and buses to ground, and the band at fine 0 fell from
   4.383 to 4.281 GHz at typical, which would leave slow under its 4.10 GHz row. The
   coarse bank's fixed pair is now 340 fF a half instead of 366, and the range read
   3.608 to 4.381 GHz.

Small units off by a fixed amount
   The base group's prop unit and those of coarse bits 4 and 5 step 0.11, 0.012 and
   0.024 fF a side, and the difference of their Ca and Cb plates' wiring moves them by
   about 0.02 fF whatever their size. The least prop step read 19.6 ppm against 22.5.
   ``scripts/fit_bank.py`` now trims the prop units too, by least squares over the
   reference bands, and the trim of coarse bit 5's prop unit was set by one secant step
   after the multiplicative trim overshot to 3.45 times its share; the three units then
   read within 7 % of their shares at every corner. At full share the prop step still
   reached 27.6 ppm at slow, because it follows the fine step from band to band, so
   the fit now trims each prop unit to 98.5 % of its share (``PROP_CENTRE``), and the
   prop steps read 22.9 to 27.2 ppm at the three corners (CI run).

Major carry at fast and slow
   With the extracted bank the least large-signal fine step read 83.4 ppm at fast and
   the greatest 107.3 at slow (blocks bench). Both sit at the major carry of the low
   bands. The .ac carry there reads 93 ppm at fast, and at fast, band 0, the
   large-signal calibration reads bits 0 to 4 heavier against their .ac weights than
   bit 5 (by 1.5 to 1.9 % for bit 0 and 0.1 to 0.2 % for bit 4) in three runs alike, where at slow
   they read alike. The base MSB's trim moves both carries together: at 0, +0.1 and
   +0.2 % the least step at fast read 83.4, 88.6 and 89.7 ppm and the greatest at slow
   107.3, 110.5 and 113.9, and +0.1 % lifted typ to 110.8 (CI run). The fitted trim is
   kept, so only the least step at fast stays pending, at 83.3 ppm in the CI run.

Code line load and the carry's kick
   The shields that end the lines' crosstalk load each long line with up to about
   160 fF to ground, where the schematic had 2 fF. A line rises through the output
   cell's 859 ohm and falls through 485 ohm, so a switching unit's opening switch acts
   before its closing one and both its pairs float for longer. The major carry and its
   return read 0.008, 0.152 and -0.015 ps at typ, slow and fast (blocks bench, CI run), within
   0.16, but 0.414 ps at the slow_cold crossing and -0.383 ps at fast_hot_low, where
   the schematic read 0.145 and -0.234 (``make crossings``). The crossings stay pending.

A note of ngspice in a figure's line
   In one CI run the loop bench at slow stopped at its coarse operating point, because
   the line ``coarse_sb5 = ...`` read ``coarse_sNote: Starting dynamic gmin stepping``:
   ngspice writes its notes to stderr unbuffered and the deck's figures to stdout, and
   both went into one file. The extracted bank's operating point now needs gmin
   stepping, so such notes come more often. Each run now keeps stderr in
   ``ngspice.err`` beside ``ngspice.log``, and both are read for failures.

CML divider, buffer and bias
----------------------------

Clock gates too high when hot, tail starved when cold
   The divider's clock gates were first biased at a long device's Vgs plus a fixed
   drop. That put them at 1.41 to 1.45 V at slow and collapsed the tail at ss and
   -40 °C, where 4.6 GHz no longer divided. A clock-device replica stacked on a
   tail-device replica now sets the gate bias (``cml_chain``, slow and slow-cold).

Keepers made a DC latch in the buffer
   Cross-coupled keepers on the buffer's second inverters gave two DC solutions and the
   operating point failed. The keepers were removed, and the resistive self-bias alone
   sets the duty cycle.

Buffer self-bias settled too slowly
   The coupling capacitors charged through 100 kohm, a 2 ns time constant, so the
   duty cycle drifted over the first cycles. The feedback resistor is now 7.7 kohm.

Buffer too weak at slow-cold
   At ss and -40 °C the 1.2 V inverters did not follow 4.6 GHz. The npn stage's load
   was raised from 0.6 to 0.8 kohm, for 0.4 V of swing.

Bias start-up stayed off at -40 °C
   A start-up circuit that sensed the core's base voltage turned off while the core
   still ran at nanoamperes. It now senses a copy of the core current, through a weak
   0.5/4 um device (``bias``, fast and slow-cold).

Self-heating broke the bias operating point
   The npn thermal nodes gave NaN during the operating-point search at -40 °C. The four
   bias npn devices carry 25 to 70 uA and heat by under 1 K, so they run with
   ``selft=0``.

Buffer delay on vdd reaches the output (open)
   The supply-ripple estimate of the blocks bench reads 6.6, 9.2 and 4.8 ps peak to
   peak at typ, slow and fast for 20 mV peak to peak at 10 MHz, against 2 ps. Nearly all
   of it is the CML-to-CMOS buffer's CMOS stages on vdd, whose delay from the tank to
   clk_out moves by -283 ps/V at typ (-383 at slow, -188 at fast) and reaches clk_out
   directly: 5.7 ps peak to peak at typ. The bang-bang loop moves the phase by about
   0.5 ps in half a ripple period, so it cannot follow 10 MHz, and the divider's larger
   -744 ps/V adds only about 0.5 ps. The row needs that delay to move by under about 60
   ps/V, from a quiet or regulated supply for the buffer's CMOS stages or from less
   CMOS delay before clk_out. No attempt has been made yet.

Dividers and detector
---------------------

Mid-rail reference in the sampler
   A StrongARM sampler comparing div with a 0.6 V reference showed about 100 ps of
   offset at typical, because it keeps integrating after the clock edge and the
   full-swing div outweighs the reference. It now compares div with its complement.

Detector without an aperture replica
   The complement sampler alone had +24, +28 and +18 ps of offset at typical, slow and
   fast, because the tail must first pull its node down from about vdd - Vt. A replica
   delay on div now cancels it (``detector``, every corner within 1.2 ps).

RC replica too sensitive to mismatch
   An RC replica of the aperture tracked the corners within 1 ps, but its slow edges
   turned threshold mismatch of the restoring inverter into a 3.1 ps sigma. A single
   inverter with sharp edges replaced it.

Long-length replica drifted with temperature
   A replica inverter of 0.2 um length gave a sigma of 1.34 ps but drifted to -5.7 ps
   at ff, 125 °C and 1.14 V. The replica now uses minimum length, like the sampler.

Detector decision memory
   In the behavioural loop the detector turned from late to early only when div led by
   8.5 ps and back only at 4.6 ps, a memory of about 4 ps that held the loop in a wide
   limit cycle. Near balance, div swapped the sampler's inputs while it regenerated, the
   losing output floated near mid-rail, and the NAND latch loaded by the sampler kept
   its last state. A weak clock-gated bypass now lets the sampler always finish, and
   inverters isolate it from a NOR latch. ``detector_memory`` shows under 0.1 ps of
   hysteresis at typical, slow and fast.

Detector offset moves with the pin edge rate
   The first buffer stage's delay grows as the pin edge slows, so an 80 ps div edge
   against a 30 ps ref edge moved the offset by 12.4 ps. Opposite threshold shifts in
   the first two stages cut this to 3 to 6 ps. It does not cancel at every corner, so
   the loop bench's static phase error, which is taken with the real divider's edge,
   is the figure to watch.

Detector tuned to div8's slow edge
   With div8's real output stage driving the bench (a 174 to 335 ps edge) the detector
   read +2.0, +2.5 and +5.0 ps at typical, slow and fast, and 30 samples at fast reached
   8.3 ps. The replica stage, its dummy load, the ref side's second stage and the
   sampler tail were resized, and the three corners now hold within 4.5 ps. The offset
   still moves by -8.8 and +11.7 ps at -40 and 125 °C at the typical process, and holds
   only for reference edges near 30 ps, because the low-threshold first stage catches
   div8's slow edge early.

Detector bench over its CPU budget
   Each mismatch sample ran twelve separate 5.5 ns transients from the DC point, about
   30 CPU-s a sample against 12. One run now settles the detector after the falling pin
   edges and stops just before the earliest div edge of the search, its state is
   written as ``.ic`` lines, and every trial restarts from that state and ends once the
   decision cannot change. A first stop rule ended trials when early rose, which failed
   at fast with the 100 ps edge, where early starts high, and a rule on the sampler
   alone moved the slow offset by 0.08 ps. A trial now ends on early's change from its
   settled level. The offsets match the former bench within 0.001 ps at every corner,
   at 5 to 11 CPU-s a sample.

Bisection from a settled state
   A bisection trial that started from a settled low state read 1.4 to 2.2 ps away from
   the periodic value. Each trial now starts with both pins high and falling 4 ns
   before the trial edge, as in lock.

Detector trial stopped on a time step
   One mismatch sample at slow stopped with "time step too small" where a bisection
   trial ended exactly at 5.5 ns, on an edge. The trial now ends at 5.52 ns.

Detector without its trim load
   With the trim load taken off the div side and fast, matched edges on both pins, the
   sampler clocked by ref read beyond +20 ps at typical (every trial of the ±20 ps
   search said early), because its one-inverter replica matched the aperture only with
   that load. The replica was dropped.

Ramp stages ahead of the sampler
   A sampler clocked from ref with a ramp stage on each side held its nominal offset
   within +0.14 to +0.19 ps over the corners and crossings, but its sigma was 2.4 ps:
   the ramp inverters alone gave 1.76 ps, because each stage's delay multiplies its
   current mismatch. A smaller clock inverter let the sampler fire after the ramps had
   ended and moved the mismatch to the regenerating pair (1.84 ps). The stages were
   removed.

Sampler on the pins, tail on ref
   A StrongARM with the pins on its input pair and its tail on ref needs no replica,
   but reached a sigma of 1.1 ps at typical over 20 seeds, because its regenerating
   pair decides on a few millivolts. The tail is now split, so each pin drives its own
   input and tail device and the two halves race (0.42, 0.63 and 0.29 ps sigma at
   typical, slow and fast).

Detector bench read the decision too early
   The search read early 700 ps after the edge, and at slow and cold the detector
   takes up to 800 ps near its threshold, which showed as 1.7 to 4.8 ps of false
   hysteresis. Trials now allow 2 ns and still end at their stop conditions.

Stop condition left a pause pending
   A stop condition met at a trial's last point left ngspice paused, and the next trial
   stopped at time zero. The conditions now hold only before the decision time.

Latch state through the output buffers
   With buffers tripping near half vdd, the SR latch's state loaded one half through
   its buffer and moved the threshold by 0.35 ps at typical and 1.9 ps fast and hot at
   low supply. The buffers now trip low, so they switch only once a half has won.

Memory in the sense nodes
   The winner's x node recharged later than the loser's through its cross-coupled
   device, a memory of 0.32 ps at typical. A pair of pmos devices now joins x1 and x2
   while both pins are low.

Narrow precharge stacks
   Precharge stacks of 0.75 um left on and op 2 to 5 mV apart at slow, a memory of
   0.2 ps. They are now 1.5 um wide.

div8 lost counts at 1.5 GHz
   The first hand-written div8 hung the s3 line's driver on the ring's feedback node,
   with 0.3 um devices in the master and the slave's pass gate. At slow the s3 line fell
   562 ps after the clock, and at 1.5 GHz the ring counted five states for four. The s3
   line now has an inverter of its own from the last slave node, and the master and
   the pass gate were widened (``divider``, slow and slow-cold).

div8's output duty at slow
   With one clock inverter for the four flip-flops, the slave node's rise waits for
   clkb, so q fell 70 to 110 ps later than it rose and div's duty read 51.2 to 51.7 %
   at slow. A q inverter with a strong pull-down and a wider pass-gate pmos bring it to
   50.4 %.

div8's last slave too slow to latch
   The last flip-flop drives div8_drive's 7 fF input, and at 1.75 GHz, slow, its slave
   loop had not closed when the clock fell, so the ring counted five states. The slave
   NAND was widened, and the ring now divides at 1.75 GHz at slow and slow-cold.

div8's hold bench read reset too early
   Reset reaches div in up to 563 ps at slow with the clock stopped low, through the
   minimum-size hold gate, and the first hold bench looked 0.4 ns after reset. It now
   looks 0.8 ns after each event.

Phase-domain model
------------------

Model without the loop's latency
   Each divided period first ran on the code just set, which left out the cycle of
   latency from the falling-edge capture. It now runs on the code in force before the
   edge that acts on its decision.

Code change before the reference edge
   The loop's kick run with buf_2 lines found capacitance acting up to 30 ps before
   the detector's reference edge at typical and slow, because the logic's clock
   inverter leads the detector's driver by 94 to 135 ps, and the model refused a
   negative delay, so the loop bench would have stopped at its model comparison.
   Both delays now move to start at the reference edge, which keeps their difference
   that makes the kick; the phase lost is about 0.03 ps a 16-code change.

Impulse sensitivity from clustered kicks
   Kicks spaced by 1/20 of a cycle fell on half the cycle when the frequency estimate
   was 0.27 % off, and the fit gave a meaningless sensitivity. The kicks are now spread
   by the golden section after a probe run at the same step measures the frequency, a
   crossing within 20 ps after a kick is left out of the fit, and a fit with a gap in
   the cycle is refused.

Oscillator noise hidden by ideal base holds
   Holding the bases with ideal sources in ``.noise`` hid the base resistor and bias
   noise (-118 against -107 dBc/Hz at 1 MHz). The bases are now held through 10 H, and
   each tank side is folded on its own, because folding the differential magnitude lost
   the opposite modulation of the two sides.

Detector noise from a DC-held chain
   The detector's four-stage input chain held at DC gave 42 mV of input noise, because
   its gain falls within the band. Only the first stage is used, with its white floor
   over the edge's bandwidth.

Solver notes broke the noise table
   ngspice's solver notes on standard error broke lines of the printed noise densities.
   The densities now go to a file of their own.

Reference path noise read on the wrong branch
   The detector noise bench took ref_buf's pin noise 1 mV short of its rising trip, but
   the noise analysis solved its own operating point, and the Schmitt trigger settled on
   its other branch there (sa at 0.4 uV against 1.18 V in the rising sweep), where its
   gain from the pin is 1.6e-6. The floor of the referred density over a fixed 10 GHz
   then stood for the pin noise. ``ref_noise.sp`` now sweeps the pin up from 0 V, holds
   the noise run on that branch with node sets at the point where its gain first
   reaches one, refuses a run whose sa departs from the sweep by over 1 mV, and refers
   the stage's output noise from 10 kHz on by its gain there. In the whole detector
   bench the detector's latch kept the node sets from holding, so the reference path has
   a deck of its own.

Closed loop
-----------

Bias cell off for the first 260 ns
   The first transistor loop run ramped the bias enable at time zero, and the bias
   cell's start-up takes 180 to 350 ns, so the oscillator had no tail current and the
   dividers counted noise. The loop deck now enables the bias from the operating point.

Truncation bias in the acquire gear
   The acquire gear used the integer part of the integral, so the integral settled half
   a code above the lock code and handed that error to track. Both gears now add the
   sigma-delta carry of the fraction.

Wide limit cycle after the handoff to track
   In the noiseless behavioural loop, track started with up to 0.7 code of frequency
   error and 10 ps of phase error, more than the quarter-code prop can turn round. The
   loop then stayed in a limit cycle of 80 to 100 cycles with runs of 40 to 50 equal
   decisions, and lock was never declared. A pull-in gear (one code of kick, 1/32 code
   of integral step) now sits between acquire and track.

Reference edge placed late
   The transistor run placed the reference source's edge at the divider's edge time, so
   the pin crossed 18 ps later (half the 30 ps edge and the source resistance). The
   source edge now leads by that delay.

Reference delay moved with the div edge
   With the reference path in the loop decks the delay from the reference source to
   the detector pin moved over the settling, by 0.77 ps at typical with a first cut of
   the path (166.45 to 167.22 ps) and by 1.6, 2.4 and 0.8 ps at typical, slow and fast
   with the present one, against the 0.1 ps within which the bench took it as one
   delay. The detector's pins load each other, so the div edge's timing reaches the
   ref pin (correlation -0.52 with the phase error in the first cut). Each transistor
   run now places its reference with the delay of the settling's own preset cycle, and
   a spread of over 10 ps is refused as a misread edge.

Quiet run at slow started off its balance
   With the racing detector the quiet run at slow started 1.26 ps late where the
   settling stood at 0.56 ps, against a balance of 0.60 ps, and its ten decisions were
   all late, so its figures were refused. The detector's pins load each other, so a
   reference edge moves the div edge by about a ps, and the warm-up that places the
   reference has no reference edge. A run of the whole deck to the first judged edge
   now measures that cycle's phase error, and the three runs' reference moves by the
   difference (+0.23, +0.70 and +0.39 ps at typical, slow and fast).

Settling balanced on a behavioural edge
   With the reference placed right, the CI run's quiet run at slow still decided late
   in all ten cycles, down to -0.24 ps against a settled balance of +0.60 ps, and the
   quiet runs at typical and fast sat 0.65 and 0.18 ps below theirs. The racing
   detector's threshold follows the shape of the edge into div8_drive, and the
   settling fed div8_drive from a behavioural edge. The settling now drives it from one
   of div8's own flip-flops, toggled by a behavioural clock, and settles at -0.33,
   -0.45 and -0.21 ps. It costs about 150 CPU-s more a corner (about 190 CPU-s in CI).
   In the next CI run the quiet runs changed sign 5, 1 and 1 times at typical, slow and
   fast.

Logic took its clock late in the settling
   At slow the co-simulated logic reported up to 79 time reversals of up to 7.7 ps in
   the settling, each where the analog side took back a step just after the logic's
   clock edge. The Icarus shim allows a reversal shorter than the analog step and then
   takes that input late by as much, so the loop benches now count such reversals and
   print them, and a longer one fails the run.

Transistor oscillator faster than its fit
   In the CI run the twenty-cycle transistor run's oscillator ran 83 ppm (typical) and
   133 ppm (fast) faster than the behavioural fit at the same code, although the fit was
   taken at the transistor run's own step. Every decision was then early, the phase
   walked from -6 to -11 ps, and the static phase error and, at fast, the deterministic
   jitter missed their rows. The fit's deck loads the tank with a stand-in for the
   buffer and an ideal base bias, where the whole deck has the real buffer, the bias
   cell and the logic-driven banks. The offset is now taken from the whole deck's own
   warm-up, which turned the error around (see below).

Loop bench over its time limit
   The twenty-cycle transistor run costs about 17 to 20 CPU-s a nanosecond, 64 minutes
   a corner, so the loop bench at slow did not finish within 90 minutes in the CI run.
   The limit was raised to 115 minutes. The fine bank's gating has since moved into the
   logic and the twenty cycles became three ten-cycle runs side by side, but the deck
   still costs 16.6 to 16.8 CPU-s a nanosecond against 8 on the loaded machine.

Logic bench over its time limit
   The logic bench's 73 cases cost 80 CPU-s in Icarus on the 8-core machine whose
   reference deck takes 26 CPU-s. In a CI run on an 8-core machine whose reference deck
   took 52.7 CPU-s, with the other benches beside it, the bench had finished 55 of its
   cases when its time-out of 5 minutes stopped it, so the logic rows and the fault that
   the logic bench catches failed on the machine's speed alone. The time-out is now 30
   minutes; the bench's length is set by its count of cases and cycles. In the next CI
   run (reference deck 37.9 CPU-s) the bench took 199.5 CPU-s and 345 s of wall time.

Loop deck over its CPU budget (open)
   Three attempts are recorded. Moving the bank's gating into the logic cut the bank
   from about 14 to about 5 CPU-s a nanosecond in the oscillator bench, and the whole
   deck from 17 to 12.9. ``.option klu`` saved 11 % but stops the deck at fast (see
   below). A profile of the deck at typical (3 ns runs, each part in turn replaced by
   plain nets) puts 40 % in div8, 31 % in the fine bank and 21 % in the 242 rhigh
   devices. div8 is four sg13g2_dfrbp_1 flip-flops of 34 transistors each, 136 of the
   deck's lv devices, and the plan fixes it as a Johnson counter of four kit
   flip-flops. With the fine bank costing nothing the deck would still need about 10
   CPU-s a nanosecond, so the budget of 8 is out of reach with the planned blocks.
   A fourth attempt replaced the kit flip-flops by four hand-written static ones (88
   transistors with the drivers, against 140), and the deck's warm-up at typical fell
   from 17.1 to 15.2 CPU-s a nanosecond with both designs run side by side. The
   reference path and the settling on div8's own flip-flop took part of the saving back,
   and the loop bench still costs 86 to 88 CPU-min a corner in CI. A fifth attempt
   biased every plate of the fine bank through one resistor, 108 rhigh devices in
   place of 216, and the same warm-up fell from 14.41 to 12.81 CPU-s a nanosecond side
   by side. In CI the three transistor runs cost 9.4 to 9.5 CPU-s a nanosecond and the
   loop bench 62 to 63 CPU-min a corner, with the loop's kick run added to its warm-up.

Icarus hung on a wide co-simulation port
   The wrapper's 83-bit output vector hung the loop deck at time 0. Ports of 32 bits
   work and 33 bits hang, so the wrapper now gives three output vectors of at most 32
   bits, which map in declaration order.

Warm-up still settling at its end
   The whole deck's oscillator moved 190 ppm between the halves of its 8 to 16 ns
   warm-up while its amplitude grew, so a window mean read fast. An exponential fitted
   to each cycle's frequency gives the final value. The .ac fit sits 14 (typical) to 27
   (fast) codes above the whole deck, so a second warm-up runs at the corrected code.

Oscillator below its warm-up fit in the loop
   In the CI runs the quiet run's oscillator sat -30, +11 and -111 ppm from the warm-up
   fit at typical, slow and fast. The operating point is solved with every code at 0,
   because the co-simulated logic sets the codes after time zero, so the coarse bank's
   open switch nodes started away from their levels and relaxed through their 26 kohm
   resistors with 12 to 23 ns time constants, which moved the oscillator by about
   110 ppm after the warm-up. The loop deck now starts those nodes at the levels that
   ``tank_ac`` prints for the chosen band, probes the code near lock with an 8 ns run,
   and warms up once. The CI run reads +5.0, +1.6 and +2.3 ppm.

Probe stopped at slow
   The 8 ns probe at 50 steps a cycle, started from the coarse bank's operating point,
   stopped with a time step too small at slow. It now runs at 100 steps a cycle, which
   costs about 75 CPU-s.

First detector decision biased
   Once the runs started near balance, the quiet runs held no sign change at any
   corner. The detector's input stages start fully restored at time zero, so its first
   decision after the start came early 0.14 ps above the balance, as a decision 2 ps
   away would. The reference now gives a priming edge at the divider's first edge while
   the logic is held in reset, and decisions are judged from the second edge. The
   reference pin delay is also measured in the settling run (18.78, 18.40 and 19.38 ps
   at typical, slow and fast) rather than taken as 18 ps, and the runs take the phase
   error of the settling's own cycle whose logic state they load, not a mean.

Behavioural divider edge outside the step control
   The behavioural divider's s3 edge is a B-source of the phase, which the time step
   control does not see, so the div edge moved by 1 to 5 ps (1.16 ps rms at typical)
   whenever a code change moved the time points. A 10 ps pole on s3 brings this to
   0.10 ps rms, and three quiet cycles of the whole deck then follow the behavioural
   trace within 0.26 ps (typical).

Model's lock detector without the divider checks
   The model's lock detector locked at cycle 405 of the settling, earlier than the
   logic, because it has no divider checks. Lock for the transistor runs' presets is now
   read from the logic's own record.

Model apart after a large code step (open)
   In the CI run at slow, the first cycle after a 16- or 17-code acquire step gains 2.6
   to 2.8 ps in both step runs where the model gains 6.3 ps. Two cycles later the -15 ps
   run's phase error is -3.35 ps in the transistors and +0.65 ps in the model, the
   decisions part, and ``model_error_pct`` reads 51.9 %. The same shortfall, about
   1 to 1.5 ps, was seen at typical with the bank's earlier 0.6 ns plates. The bank's
   plates now settle with time constants of 0.5 to 1.4 ns after a code change, and the
   model applies a new code at once. That is the likely cause, and it is not confirmed.
   With the racing detector and the settling on div8's own flip-flop the slow runs
   agree (13.3 and 9.2 %), and the -15 ps runs at typical and fast part instead (57.0
   and 37.0 %): the cycle after an acquire step of 15 to 17 codes up gains 1.0 to 1.6 ps
   less than in the model, and the next decision falls within 1.6 ps of the balance.
   Not fixed yet.

Decision sign judged against zero
   At the loop's balance the phase error is not zero, because the detector with div8's
   edge has its own offset, so judging each decision against zero counted correct
   alternating decisions as wrong. Decisions are now judged against the settled
   balance of the behavioural run (same detector, same div edge) with a 2 ps dead band.

Loss of lock three cycles after a stop
   With the two-flop synchronisers a stopped divider or oscillator dropped lock 1.9 to
   2.7 reference cycles after it stopped. Each synchroniser's second flop now takes the
   opposite edge, which leaves half a cycle to resolve, and both halves of the cycle
   are judged, the second on the falling edge with its flag clearing locked at once.
   The logic bench now reads 1.4 to 1.6 cycles, read after both edges of ref.

Acquisition near a rail after a loss
   A fine search after a loss ended at fine 3, so the acquire gear's kick of 8 codes
   clamped on one side and acquisition took 13 us. A fine search that ends within 8
   codes of either end now counts as ended on a rail, so coarse steps by one.

Decoded enables could glitch div8's reset
   en, div_rst_n and fail were decoded from the sequencer state, which can glitch when
   several state bits change. They now come from flops.

Logic bench read lock once a cycle
   The logic bench read ``locked`` only 1 ns after each rising edge of ref, so a drop
   on a falling edge was timed half a cycle late, and two stop cases read 2.125 cycles
   against the bound of 2 once the band gains came from the final bank. The bench now
   reads the outputs after both edges.

Quiet run at slow without a sign change
   At slow the quiet transistor run sat 0.1 to 1.3 ps early for all ten cycles with
   prop held high and the fine code dithering between 37 and 38, so its decisions never
   changed sign and its figures were refused. The bench first stopped on the refusal,
   which also took lock, count and correction out at slow, and now leaves out only the
   quiet run's figures. With the fit error mended and the runs started at the settling's
   own cycle and balance, the quiet runs in the CI run change sign 4, 3 and 1 times at
   typical, slow and fast.

Step runs that never crossed the balance
   In the track gear ten equal decisions after a 15 ps step correct 1 to 3 ps, so the
   phase never crosses its balance and the model's agreement could not be judged. The
   +15 and -15 ps runs now start in the acquire gear, whose 8-code kick moves the phase
   about 6 ps a cycle and crosses in three to six cycles. The logic holds locked low
   in that gear, so lock is judged on the quiet run and the settling.

Acquire-gear code checks without the carry
   The code-step and step-correction checks ignored the sigma-delta carry that the
   filter also adds in the acquire gear, and flagged 26 to 40 of 200 cycles of the
   model's bit-true filter as wrong. A held decision may now lose one code to the carry,
   and a wrong Ki still fails.

Loop power without the bank lines' drivers
   The bank and code lines took their current from the co-simulation's bridges, so the
   loop's power left out what the logic's output cells source into the bank's 52 kohm
   plate bias. Each line's model now draws its pull-up current from vdd, which adds
   0.63 mA to the supply current at typical.

Output cell bench over its cost
   The first characterisation of the output cell ran at 0.5 ps steps and cost 27 CPU-s
   a corner. At 5 ps steps over a 1.7 ns window it costs 3.4 to 4.6 CPU-s, and its edges
   agree with the finer run within 0.1 ps.

KLU at fast
   ``.option klu`` saves 11 % of the loop deck's time at typical with the same waveform,
   but stops the deck at its first time point at fast (time step too small at the
   oscillator pair), so the loop decks keep the default solver.

Crossings outside the sign-off corners (open)
   ``make crossings`` first found, with one tail current for every band, the CML clock
   pair at 1.38 V with slow MOS and bcs passives and the oscillator pair up to 1.87 V,
   both in band 0. With the tail switched by band every device voltage holds at every
   crossing (the pair's Vce at most 1.42 V, the CML clock pair at most 1.27 V). The
   detector read -29.5 ps slow and cold and +13.1 ps fast and hot at low supply until
   its pins were given matched edges and its trim load was removed; it now reads 0.01
   to 0.16 ps at every crossing and pin edge. Still open: the bias currents read 74 to
   154 uA against 90 to 125 uA at the sign-off corners, because those corners pair hot
   with wcs resistors and cold with bcs ones. The dividers and the buffer still divide
   at every crossing. Blocks at the corner crossings holds the figures.

Model agreement on the last digits of a simulation
   A clean clone of the landed design on another 8-core machine read
   ``model_agreement`` at 60.2 % (typical) and 71.4 % (slow) where this project's
   record read 6.3 and 6.8 %, and every other figure agreed within a few tenths. The
   model made its own decisions from its own phase. Where the transistors decided within
   the detector's noise of the balance (0.02 ps in the slow +15 ps run), the last digits
   of ngspice set the decision, the two loops then took different codes, and the
   comparison measured that coin toss. The model now steps its logic with the
   transistors' decisions, its codes must equal the co-simulated logic's in every
   cycle, and its own detector is checked only where the transistors lie more than
   3 ps from the balance. The perturbed loop runs in Recorded runs (the
   reference moved by 0.05 ps at slow, a 0.1 % smaller time step at typical) keep every
   verdict.

Quiet figures refused on a coin toss
   The quiet run's figures were refused whenever its ten decisions held no sign change.
   Runs with a single sign change were recorded at slow and fast, so a decision made
   within the detector's noise of the balance could refuse static phase error, jitter,
   spur and power on another machine. The figures are now refused only when the run
   holds no sign change and its phase stays more than the 2 ps dead band on one side
   of the balance, which no last digit can turn. A detector stuck at one level is still
   caught by the correction row, which needs decisions of both signs in the +15 and
   -15 ps runs.

div8 in its unused cycle
   A Johnson ring of four also runs a second cycle of eight unused states, whose counts
   still read 4 each half reference cycle and 2048 each search window, while div rises
   three times a reference cycle, so neither the search nor the lock detector saw it
   and only a new enable left it. ``lock_detect`` now checks each sampled state, rising
   and falling apart, against the eight legal codes, and the sequencer resets div8 for
   one cycle on a state outside them and on every loss of lock. The transistor bench
   from an unused state (``runs/div8_unused.md``) shows the ring staying in the unused
   cycle until the reset and running the legal cycle after it.

A reset read as a dead divider
   div8 held at 0000 by a reset reads as a divider that does not advance, which the
   search took as dead (fail) and the lock detector as stopped. Both now ignore div8's
   samples from the fall of ``div_rst_n`` to the third sampling edge after its
   release, and a search window that a reset interrupts starts again. Four resets in
   one window end the search as a dead divider, so that a stuck state line still ends
   in fail.

Unused state while acquiring
   A reset of div8 in the acquire, pull-in or track gear before lock only restarted the
   ring, whose edge then lands whole div8 clocks off the reference, which the track
   gear cannot slew before the watchdog. A logic bench case that releases div8 three
   of its clocks off the reference edge never locked within its bound. An unused state
   met in those gears now also repeats the fine search and acquisition, as a loss of
   lock does, and the case locks 2,901 cycles after the load. The clock model itself
   releases div8 on the reference edge, so every case of a div8 reset now releases it
   three div8 clocks late, which puts the relock after an unused state or a slip at
   2,877 to 2,901 cycles where the release on the edge read 2,395 to 2,427.

Behavioural divider started half a period late in slow bands
   The quiet run in band 63 at slow (3.46 GHz) never locked in the behavioural
   settling: with the first reference edge at 2 ns, the behavioural divider's clock
   started low, its copy of div8_flop takes its state only while the clock is high, and
   the first divider edge came 16 oscillator cycles late. After 600 cycles the loop was
   still 160 ps off. The settling run's first reference edge now comes a quarter period
   in, which is 2 ns at 125 MHz, so the clock starts high in every band.

div8's start moved with the logic's presets in band 63
   At slow in band 63 div8's first edge after its reset moved by 0.3 to 1.2 ns between
   the kick run, the second warm-up and the placement run, whose logic differed only in
   its program or presets, while their oscillator edges agreed within 1.2 ps, and the
   placement refused each time. The quiet run now takes the divider's edge from the
   placement run itself, drawn out to half a reference period past the warm-up's
   divider edge (-289 ps there, -0.3 ps at typ in band 0). Why div8's start is this
   sensitive in that band has not been looked into.

Reference period as a parameter moved the time steps
   Passing the settling run's reference period as a parameter (8e-09) instead of the
   literal 8n changed ngspice's time steps after the second reference edge at 125 MHz.
   The bench writes the period into the deck as a number in ns, which gives the
   original text at 125 MHz.

Warm-up stopped at slow in band 16 (open)
   In the sweep's quiet run at slow in band 16 the warm-up that goes on as the kick run
   stopped 0.2 ns in, where the logic's reset falls: the thermal node of the
   oscillator's npn took NaN and the time step fell to 1.6e-24 s. The probe run before
   it, from the same start at twice the step, ran through. The same quiet run with
   every transient's step 1 % longer (``SPILC_STEP_SCALE=1.01``) ran to its end and
   read 5.45 ps of static phase error, 1.09 ps of deterministic jitter and -75.2 dBc,
   so the stop is the solver's at that step and not the circuit's. The sweep keeps the
   failure in its record; the bench has no guard against it yet.

Full settling ended before the lock flag (open)
   The settling run of 300 cycles started in the track gear at the fitted code with div
   6 ps late. The track gear corrects about 0.2 ps a cycle at first, so the phase took
   27 equal decisions to cross its balance and 29 more to come back, and each run of 16
   equal decisions restarts the lock detector's count. From cycle 56 the decisions
   change sign in at least every 12 cycles and the integral stays within 0.12 code, so
   the count's 256 stable cycles would end near cycle 312, twelve cycles after the run.
   A run of about 330 cycles, some 3.4 CPU-hours on one thread, would show the flag; it
   has not been made.

Logic layout
------------

The runs named here are the logic's routed layout from the stock OpenROAD flow
(``make flow``), timed one Liberty corner at a time with the 5 % derate.

Half-cycle paths at slow
   ``early`` is captured on the falling edge and acted on at the next rising edge, so
   the filter's whole step (the integral's sum and clamp, the ΣΔ sum and the acquire
   gear's kick and clamp) had half a cycle, and so had the search's window sum behind
   div8's rising sample, whose second synchroniser flop takes the falling edge. The
   first routed run read a setup slack of -1.754 ns at slow (the filter's fine code)
   and -0.936 ns on the search's codes, 66 endpoints in all. The filter now forms the
   outcomes of both decisions from its registered state, and the decision only
   selects one, which gives the same codes cycle by cycle. The search registers each
   cycle's count, its stall check and the divider's legality check before the window
   adds them, so its windows follow the divider one cycle later, inside their eight
   settling cycles. The logic bench's 73 cases and the tests pass unchanged, and the
   next routed run read +0.373 ns at slow.

Lock flag timed as a code line
   ``locked`` also drops at a falling edge of ref, and the first SDC held it to the
   code lines' budget of half a cycle from the rising edge, so the path from the
   falling edge read -1.633 ns at slow. The flags are levels that the SoC reads
   through its own synchronisers, and each is now held to half a cycle from
   whichever edge launches it.

Line cells resized by the repairs
   ``buffer_ports`` put sg13g2_buf_2 on every output, and the setup repairs then
   upsized 26 of the bank lines' cells to buf_4 and buf_8 to meet their margin. A
   ``dont_touch`` on the cells stopped global placement with RSZ-3006, because the
   resizer could not buffer the net into a kept cell. The flow now puts sg13g2_buf_2
   back on every line into the analog blocks after the last repair, before detailed
   routing, and renews those routes, and the flow script fails when any line leaves
   through another cell. The lines then read 0.13 ns later at slow, within their
   budget.

Thermometer bank and registered lines
-------------------------------------

The runs named here are the blocks, loop and flow benches on the 43-unit bank, drawn by
``layout/fine_bank.py`` and extracted, with the registered bank lines. Each is a
schematic run of the other blocks.

Fixed capacitance of the 43-unit bank
   Seven 8-code units in each group each carry a floating Cb share and a Ca pair, so the
   bank at fine 0 held 197.7 fF against 138.4 fF for the binary bank. Coarse code 0 fell
   from 4.378 to 4.264 GHz at typ and the base step by 7 %. The coarse bank's two fixed
   capacitors now lose the same capacitance (15.005 to 14.22 um a side), and coarse 0
   is back at 4.379 GHz.

Neighbouring units weighed more together
   The first drawing coupled one tile's Ca plate to the next tile's Cb plate by 0.3 fF
   across the strap, so two neighbouring units live together weighed 3 to 7 aF more than
   each alone, against 12.6 aF for a code of the coarse bit 3 group. The fit of each unit
   alone could not see it, and the fine_step bench read 180 ppm at the carries. A grounded
   TopMetal1 strip over every strap cuts the interaction to under 0.5 aF, and the bank
   grew from 537 to 592 um.

Step read from one tank side
   With three bias resistors a unit is not symmetric, and its step read 2.6 % larger from
   ta's current than the tank sees. The fit and the fine_step bench now take the mean of
   both sides' currents, and the trims were refitted.

Composed codes without the neighbours' share
   The blocks bench composes every code of every band from .ac of each unit alone. On the
   extracted bank that read up to 4.05 ppm high at band 63, because the extraction still
   couples each unit to its neighbours by about 44 aF. The bench now sweeps each pair of
   units that an extracted element joins (42 pairs, the layout's neighbours) and adds
   each pair's excess where both are live. 32 codes swept directly agree within 0.02 ppm.

Resonances rounded by the measure statement
   ``meas ac ... when`` keeps seven digits, so each resonance was rounded to 1 kHz
   (0.27 ppm) and a step from two of them could be 0.5 ppm off. The bench now reads the
   admittance with ``wrdata`` and finds each resonance by a spline.

Window frequencies limited by straight-line crossings
   Zero crossings interpolated by a straight line left 3.2 fs rms of noise on the edges
   at 50.5 steps a cycle, about 1 ppm in a 2 ns window. A cubic through the two samples
   on either side brings it to 0.2 fs, which lets the direct carries run at 50.5 steps a
   cycle.

Line flip-flops folded into the registers they copy
   Yosys merged the first line flip-flops with the registers whose next values they
   take, and the copies of the capture of ``early`` with the filter's own capture. Every
   line is now an instance of the kit's flip-flop, and the copies carry ``keep``.

Lines that reset high behind an inverter
   The kit has no flip-flop that only sets, so a line that resets high left through an
   inverter. Every line now uses sg13g2_sdfbbp_1, so lines of either reset level switch
   through the same stages.

On line late against the off line
   With sg13g2_buf_2 on the flip-flop's output the on line crossed the switch threshold
   21.5 ps (typ) to 31.1 ps (slow) after the off line, in the line bench. The line cell is
   now an inverter on the flip-flop's inverted output, sized by the line's load in the
   drawn bank (inv_1 up to 80 fF, inv_4 up to 160 fF, inv_8 above), and the bench reads
   gaps of -17 to +2 ps at the three corners.

Clock skew between the line flip-flops (open)
   Clock tree synthesis hangs some line flip-flops on a level-4 buffer and others on a
   leaf buffer below it, 127 ps apart at slow, so the flow read the unit lines' arrivals
   over 405 ps at slow and 167 ps at fast and the worst on and off gap at 101 and 94 ps,
   against budgets of 60 and about 20 ps. One attempt, which the design does not hold,
   moved the line flip-flops after clock tree synthesis to a clock branch of their own
   (one root buffer and twelve leaves grouped by their lines' delay, each delayed to the
   latest group) and placed each unit's two flip-flops and line cells as one mirrored
   group under its pins. Its flow read a spread of 205 ps (slow) and 86 ps (fast) and a
   worst gap of 47 and 63 ps, but its blocks runs read the carry's kick at 0.330 (typ),
   0.642 (slow) and 0.075 ps (fast) and the prop unit's at 0.091 to 0.113 ps, worse than
   without it. What is left of the gap is each line cell's own rise against its fall at
   its load (sg13g2_inv_1 into 50 to 80 fF has 0.4 to 0.5 ns edges at slow), which no
   clock delay lines up in both directions. With the balanced line flip-flops and cells
   of Capacitance switched in later than out below, the flow reads the spread at 221 ps
   (slow) and 108 ps (fast), and the widest gap at the switch's DC threshold at 134 and
   85 ps, because an off line passes one more stage than its on line. A delay between
   a unit's two lines adds nothing to a change and its return, whose kicks now hold, so
   the spread and the gap stay open only against their own budgets.

Core past ngspice's port limit
   With 86 bank lines the analog core had 106 ports, and ngspice connected none of them
   once the deck set any parameter: the tank sat at 0 V in the operating point and the
   probe's oscillator died after its start-up kick. A subcircuit of 100 ports still
   connects. The fine bank now hangs on the tank ports beside the core in the loop deck.

Kick run stopped at one crossing (open)
   At slow_fast_passives (slow transistors, bcs passives, hot, low supply) the kick run
   of ``make crossings`` stopped on a time step too small at a collector node of the CML
   divider's latch, 36.8 ns into the run. The same deck runs at the other three
   crossings and the sign-off corners. Not yet diagnosed.

Every line on one cell in the benches
   The line bench fitted one driver, unit 31's sg13g2_inv_1, and the kick runs and the
   loop deck drove every line through it (86 in the kick runs, 92 in the loop deck), so a heavy line of 184 to 302 fF, on inv_8
   in the logic, rose through 2.3 kohm instead of 0.29 kohm at slow. The line bench now
   drives one unit of each of the logic's drives and measures each line cell alone, and
   the kick runs and the loop deck drive each line through its own cell's model, which
   they take from the logic's mask. With that alone the carry's kick at slow read
   0.229 ps instead of 0.429.

Kick run stopped on a line's breakpoint
   With each line's own ramps, one line's PWL corner fell 0.1 ps after an accepted time
   point at slow, and the step after it collapsed to 7e-24 s at the CML divider's hold
   pair, 24.80 ns into the run; moving that one corner by 0.05 ps let the run pass. A
   least breakpoint spacing of 0.5 ps (ngspice's minbreak) let slow pass but stopped
   fast with a step of 0 at 36.4 ns. The kick runs now drive the lines from behavioural
   sources whose PWL in time sets no breakpoints. A behavioural pwl carries its last
   segment's slope on past its last point, which first read the prop unit's return
   step at -94.5 ppm and stopped fast at a bias transistor; each source now holds its
   last level to 1 s.

Kick pairs read after the acquire change
   The prop unit's change and return ran after the acquire gear's 16-code change and
   its return, and their windows read its step at -51.9 and +8.3 ppm at slow (CI run of
   the thermometer bank), so its kick moved by up to 0.05 ps between runs that differed
   only in their time steps. The small pairs now run first, and the prop unit's step
   reads -24.0 and +24.5 ppm. With the lines of that time on sg13g2_sdfbbp_1, a run at
   twice the steps (101 a cycle) moved the carry's, the one code's and the prop unit's
   kicks by 0.001, 0.005 and 0.002 ps at slow.

Capacitance switched in later than out
   With each line's own cell, the kick runs still read capacitance switched in acting
   105 to 118 ps after capacitance switched out at slow (87 at typ, 42 at fast), and the
   major carry's change and return add fifteen codes of that difference: 0.18 to 0.23
   ps at slow against 0.16. The line bench put each line's rise and fall within 6 ps of
   each other at the switch's DC threshold (0.43 V), but a switch passes the tank's 4
   GHz only well above it, near half the swing, where the lines rose 80 to 115 ps after
   they fell at slow: sg13g2_sdfbbp_1's outputs rise 79 to 89 ps late at slow in its
   Liberty, and sg13g2_inv_1 into 50 to 80 fF gives 0.4 to 0.5 ns edges. Every line now
   leaves sg13g2_dfrbpq_2, whose output rises and falls within 10 ps of each other at
   both Liberty corners, through sg13g2_buf_8 or buf_16 where it resets low and inv_8
   or inv_16 on its stored complement where it resets high, so each line rises and
   falls in step with edges of 30 to 160 ps (fast to slow). The kick runs then read capacitance
   switched in 44, 14 and 21 ps after capacitance switched out (slow, typ, fast), and
   the carry's kick at 0.088, 0.008 and 0.036 ps. The line cells take four rows of the
   logic instead of two, because 68 of them are 9 to 12 um wide.

Line cells taken from the line's sense
   The kick runs and the loop deck took every on line to reset low and leave a buffer,
   and every off line an inverter. The flow builds the logic with its default presets
   (fine 12 in coarse 32), so units 2, 3, 34 and 35 reset live: their on lines leave
   sg13g2_inv_16 or inv_8 and their off lines buf_16 or buf_8, and the benches modelled
   those eight lines with the other cell. Each line's cell now follows its reset level
   in the flow, read from the logic's top and its presets. The carry's kick moved from
   0.008 to 0.003 ps at typ and from 0.036 to 0.029 ps at fast, and held at 0.088 ps at
   slow.
