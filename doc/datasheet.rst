spilc datasheet
===============

spilc is a 4.0 GHz integer-N digital bang-bang LC PLL on IHP SG13G2, the clock
generator from which an SoC divides its core, fabric and peripheral clocks. It
multiplies a 125 MHz reference by 32. An LC oscillator is tuned by a 6-bit coarse bank
and a 6-bit ratiometric fine bank, in which every code moves the frequency by the same
100 ppm in each coarse band, at each corner, without trimming. A sense-amplifier
bang-bang detector and a digital proportional-integral filter close the loop, so its
slew, limit cycle and reference spur stay the same across band, process, supply and
temperature without gain calibration. The IP delivers the oscillator divided by two
(2.0 GHz in lock) as a CMOS clock.

Features
--------

* Integer-N synthesis of 4.0 GHz from a 125 MHz reference, divide ratio 32.
* LC oscillator of 64 overlapping coarse bands that covers 3.90 to 4.10 GHz at every
  corner.
* Ratiometric fine bank of 43 units in four tracking groups, 100 ppm a code in every
  band untrimmed, with a quarter-code proportional unit.
* Racing sense-amplifier bang-bang detector behind matched reference and divider edges,
  and a Schmitt-trigger reference input for pin edges of up to 2 ns.
* Digital loop in synthesised SystemVerilog: start-up sequencer, binary band search by
  frequency count, three-gear proportional-integral filter with a first-order ΣΔ, lock
  and loss-of-lock detection with a watchdog.
* Every line into the analog blocks leaves a flip-flop of its own, clocked by the edge
  that updates its code.
* APB register block for enable, manual codes, gains, status and codes.
* Supplies of 1.5 V (oscillator, CML and bias) and 1.2 V (CMOS), each ±5 %, from -40
  to 125 °C.

Block diagram
-------------

::

   ref pin ──► ref_buf ──► bbpd ──early──► logic (seq, search, PI filter + ΣΔ, lock, regs)
   125 MHz       │ ref_clk  ▲               ▲    │ coarse[5:0]   │ on[42:0], off[42:0]
                 └──────────┼───────────────┘    ▼               ▼
                            │      coil ═══ osc_core ═══ coarse_bank ═══ fine_bank
                            │                   ║ 4 GHz
   div 125 MHz ◄── div8 ◄─ tspc_div2 ◄─ cml_cmos_buf ◄─ cml_div2
     (Johnson,     1 GHz              2 GHz CMOS = clk_out   2 GHz CML
      state[3:0] ──► logic)
   cgm_bias ──► tail and base bias of osc_core, cml_div2, cml_cmos_buf

The analog core (``spilc_core``) holds the coil, oscillator, coarse bank, divider chain,
reference buffer, detector and bias. The fine bank hangs on the tank beside it and is
the one drawn block. The loop logic (``spilc_top``) runs on the buffered reference.

The coil is a pi model of a 1.2 nH differential inductor with a Q of 10 at 4 GHz and
its centre tap at vdda, because the PDK has no inductor model. It is not drawn, so
every figure in this datasheet assumes a coil of that inductance and Q.

Ports
-----

Analog core
~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Port
     - Direction
     - Supply
     - Meaning
   * - ``ref``
     - input
     - vdd
     - Reference pin, 125 MHz, rail to rail at vdd, into the Schmitt trigger of
       ``ref_buf``
   * - ``clk_out``
     - output
     - vdd
     - Clock to the SoC, the oscillator divided by two in CML and restored to CMOS. The
       benches load it with the TSPC divider and 50 fF of route.
   * - ``ref_clk``
     - output
     - vdd
     - Buffered reference from a branch of ``ref_buf`` of its own, to the logic's
       ``ref_clk``
   * - ``early``
     - output
     - vdd
     - Detector decision, high when div's rising edge came before the reference's, to
       the logic's ``early``
   * - ``s3`` to ``s0``
     - output
     - vdd
     - div8's Johnson state, to the logic's ``div_state[3:0]`` (``s3`` to bit 3)
   * - ``div``
     - output
     - vdd
     - Divided clock at 125 MHz, the detector's other input. The benches give it no
       load outside the core, and a load there would slow div's edge against the
       reference path's matched copy, so leave it unconnected.
   * - ``en``
     - input
     - vdd
     - Bias enable, from the logic's ``en``
   * - ``rst_n``
     - input
     - vdd
     - div8 reset, low active, from the logic's ``div_rst_n``
   * - ``c5`` to ``c0``
     - input
     - vdd
     - Coarse code, from the logic's ``coarse[5:0]``. ``c5`` and ``c4`` also set the
       oscillator's tail current to 0.7, 0.8, 0.9 or 1.0 of full current.
   * - ``ta``, ``tb``
     - tank
     - vdda
     - Tank nodes, about vdda, where the fine bank is connected
   * - ``vdda``
     - supply
     - 1.5 V
     - Oscillator, coil centre tap, CML divider, the buffer's npn stage and the bias
   * - ``vdd``
     - supply
     - 1.2 V
     - Every CMOS circuit
   * - ``vss``
     - ground
     -
     - Common ground and substrate

Fine bank
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Port
     - Direction
     - Supply
     - Meaning
   * - ``ta``, ``tb``
     - tank
     - vdda
     - Tank nodes, to the core's ``ta`` and ``tb``
   * - ``on0`` to ``on42``
     - input
     - vdd
     - Gate line of each unit's Cb switch, from the logic's ``on_units[42:0]``
   * - ``off0`` to ``off42``
     - input
     - vdd
     - Gate line of each unit's Ca switch, from the logic's ``off_units[42:0]``
   * - ``vss``
     - ground
     -
     - Plate bias, switch bodies and the line shields
   * - ``vdd``
     - supply
     - 1.2 V
     - Kept for the decks that feed it, and reaches no device of the bank

A unit is live when its on line is high and its off line low. Each line is loaded by
25 to 302 fF, of which 20 fF is its route of about 120 µm from the logic's edge, and
the benches and the logic's timing assume that route. Place the logic next to the
bank's bottom edge, where the line ports are, to keep it.

Logic
~~~~~

Every port of ``spilc_top`` is a standard-cell pin at vdd (1.2 V).

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - Port
     - Direction
     - Clock
     - Meaning
   * - ``ref_clk``
     - input
     -
     - 125 MHz loop clock, from the core's ``ref_clk``
   * - ``rst_n``
     - input
     - ref_clk
     - Reset of the loop logic, low active. Release it 0.2 to 1.0 ns after a rising
       edge of ``ref_clk``, from a reset synchroniser of the SoC.
   * - ``early``
     - input
     - ref_clk
     - Detector decision, which changes from 0.25 ns after ref's rising edge, later for
       decisions near the balance (536 ps after the reference edge in the balance run
       at typ), and is captured on its falling edge
   * - ``div_state[3:0]``
     - input
     - none
     - div8's state, taken through two-flop synchronisers on both edges of ``ref_clk``
   * - ``pclk``
     - input
     -
     - Register bus clock, up to 100 MHz, asynchronous to ``ref_clk``
   * - ``presetn``
     - input
     - pclk
     - Bus reset, low active
   * - ``psel``, ``penable``, ``pwrite``, ``paddr[7:0]``, ``pwdata[31:0]``
     - input
     - pclk
     - APB request
   * - ``prdata[31:0]``, ``pready``, ``pslverr``
     - output
     - pclk
     - APB response
   * - ``en``
     - output
     - ref_clk
     - Bias enable, to the core's ``en``
   * - ``div_rst_n``
     - output
     - ref_clk
     - div8 reset, to the core's ``rst_n``
   * - ``coarse[5:0]``
     - output
     - ref_clk
     - Coarse code, to the core's ``c5`` to ``c0``
   * - ``on_units[42:0]``, ``off_units[42:0]``
     - output
     - ref_clk
     - Fine bank lines, to ``on0`` to ``on42`` and ``off0`` to ``off42``
   * - ``fine[5:0]``, ``prop``
     - output
     - ref_clk
     - Fine code and proportional bit, for observation only (the bank takes its lines)
   * - ``locked``
     - output
     - ref_clk
     - Lock flag
   * - ``fail``
     - output
     - ref_clk
     - Calibration failed, held until enable is cleared

Register map
------------

The registers sit on an APB port with a clock of its own. An access is answered once
it has reached the reference domain through a request and acknowledge handshake, so a
write has landed there before ``pready``, and a read of a status register returns a
snapshot taken during the access. With the reference stopped an access ends with
``pslverr`` after 255 pclk cycles, and a write that timed out still lands once the
reference runs. A write to a read-only register, an access to an unknown or unaligned
address, and an access that finds the previous one still unanswered also end with
``pslverr``. Bits not listed read 0 and ignore writes. ``presetn`` resets the bus
side's copy of the control fields and ``rst_n`` the reference side's, so assert both
resets together. The reset values of the read-only fields are those read after reset
with the loop off.

.. list-table::
   :header-rows: 1
   :widths: 8 10 8 16 6 10 42

   * - Address
     - Register
     - Bits
     - Field
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - [0]
     - enable
     - RW
     - 0
     - Starts the sequencer when set. Clearing it turns the loop off.
   * - 0x00
     - CONTROL
     - [1]
     - override
     - RW
     - 0
     - Takes the manual codes in place of both searches
   * - 0x04
     - MANUAL
     - [5:0]
     - manual_coarse
     - RW
     - 32
     - Coarse code used under override
   * - 0x04
     - MANUAL
     - [13:8]
     - manual_fine
     - RW
     - 32
     - Fine code used under override
   * - 0x08
     - GAIN
     - [3:0]
     - acquire_shift
     - RW
     - 3
     - Integral step of the acquire gear, 2^-shift code (1/8)
   * - 0x08
     - GAIN
     - [7:4]
     - pull_in_shift
     - RW
     - 5
     - Integral step of the pull-in gear (1/32)
   * - 0x08
     - GAIN
     - [11:8]
     - track_shift
     - RW
     - 6
     - Integral step of the track gear (1/64). A shift of 9 or more holds the integral.
   * - 0x0C
     - WINDOW
     - [9:0]
     - window
     - RW
     - 256
     - Lock window of the integral, in 1/256 code (256 is ±1 code)
   * - 0x10
     - STATUS
     - [3:0]
     - state
     - RO
     - 0
     - Sequencer state (see Start-up and lock)
   * - 0x10
     - STATUS
     - [8]
     - locked
     - RO
     - 0
     - Loop in lock, as the ``locked`` port
   * - 0x10
     - STATUS
     - [9]
     - lost
     - RO
     - 0
     - Lock was lost since the last enable
   * - 0x10
     - STATUS
     - [10]
     - fail
     - RO
     - 0
     - Calibration failed, as the ``fail`` port
   * - 0x10
     - STATUS
     - [11]
     - dead
     - RO
     - 0
     - The search found a dead divider
   * - 0x14
     - CODES
     - [5:0]
     - coarse
     - RO
     - 32
     - Coarse code in use
   * - 0x14
     - CODES
     - [13:8]
     - fine
     - RO
     - 12
     - Fine code in use
   * - 0x14
     - CODES
     - [16]
     - prop
     - RO
     - 0
     - Proportional unit in use
   * - 0x18
     - INTEGRAL
     - [13:0]
     - integral
     - RO
     - 8192
     - Filter integral in 1/256 code (8192 is code 32)
   * - 0x1C
     - COUNTS
     - [11:0]
     - count
     - RO
     - 0
     - Count of the last search window
   * - 0x1C
     - COUNTS
     - [27:16]
     - check_count
     - RO
     - 0
     - Count of the final check window, 2048 at exactly 4.0 GHz

Under override the searches are skipped, and the final check window counts at the
manual codes. Those codes must therefore land within two counts of 2048 (0.1 %), or
calibration fails.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - vdda
     - 1.425
     - 1.5
     - 1.575
     - V
   * - vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Reference frequency
     -
     - 125
     -
     - MHz
   * - Reference duty cycle
     - 38
     -
     - 62
     - %
   * - Reference pin edge, 10 to 90 %
     - 0.01
     -
     - 2
     - ns
   * - Register bus clock ``pclk``
     -
     -
     - 100
     - MHz

The reference pin swings from vss to vdd. The benches drive it through 50 Ω (detector
bench) and 100 Ω (loop bench). The range of pin edges is the span that the detector
bench covers. The duty-cycle range comes from the lock detector, which counts div8's
states in each half of the reference cycle.

The phase-domain model assumes a 125 MHz crystal oscillator reference whose phase noise
is -140 dBc/Hz at 10 kHz, falling by 20 dB a decade to a floor of -160 dBc/Hz. Every
integrated-jitter figure below takes this reference.

Sign-off corners
~~~~~~~~~~~~~~~~

Every SPICE bench is judged at three corners. The slow corner pairs hot with the slow
process and the fast corner pairs cold with the fast process.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 38

   * - Corner
     - Process
     - vdd
     - vdda
     - Temperature
     - Resistors, capacitors, npn
   * - typ
     - tt
     - 1.2 V
     - 1.5 V
     - 27 °C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 1.425 V
     - 125 °C
     - wcs
   * - fast
     - ff
     - 1.26 V
     - 1.575 V
     - -40 °C
     - bcs

Each block's shortest bench also runs at four crossings of these ranges (slow process
cold, fast process hot at low supply, and each process with the other corner's
resistors and capacitors). The bias currents there fall outside the span of the
sign-off corners (Known limits).

Reference input
~~~~~~~~~~~~~~~

``ref_buf`` restores pin edges of up to 2 ns before the detector. Its delay from the
pin to the detector and the detector's offset at each pin edge come from the detector
bench with nominal devices (schematic) in the CI run of the hand-written div8, the
reference path and the racing detector (Recorded runs). The jitter that the path adds
to each edge, and the integrated jitter of the loop with it, are model estimates of the
CI run of the final design (Recorded runs). The added jitter is the Schmitt trigger's
noise at the point where its rising branch first amplifies, 0.92, 1.06 and 0.81 mV rms
at the pin (typ, slow, fast) over the stage's own bandwidth of 80 to 200 MHz, divided
by the pin edge's slew.

.. list-table::
   :header-rows: 1
   :widths: 12 22 16 25 25

   * - Pin edge
     - Delay to the detector, typ, slow, fast (ps)
     - Detector offset, worst corner (ps)
     - Added jitter, typ, slow, fast (ps rms)
     - Integrated jitter, typ, slow, fast (ps rms)
   * - 10 ps
     - 259, 363, 194
     - 0.07
     - 0.010, 0.012, 0.008
     -
   * - 100 ps
     - 292, 395, 227
     - 0.08
     - 0.10, 0.12, 0.08
     -
   * - 300 ps
     - 379, 481, 314
     - 0.06
     - 0.29, 0.35, 0.24
     - 0.36, 0.36, 0.35
   * - 1 ns
     - 671, 784, 585
     - 0.09
     - 0.96, 1.17, 0.80
     - 0.54, 0.60, 0.48
   * - 2 ns
     - 1021, 1165, 903
     - 0.14
     - 1.92, 2.33, 1.60
     - 0.85, 0.99, 0.74

The integrated jitter row of the electrical characteristics takes a 2 ns edge, the
slowest that you may apply. The added jitter lowers the bang-bang detector's gain, so
the loop's bandwidth falls with the pin edge, from 9.6 MHz at a 30 ps edge to 2.4 MHz
at 2 ns (typ). A faster reference edge therefore gives less jitter and a wider loop.
At the four crossings the added jitter at 2 ns reads 1.59 to 2.35 ps.

In the detector bench of the CI run of the hand-written div8 both detector pins receive
edges of 41, 56 and 31 ps (typ, slow, fast), div's and the reference's within 0.9 ps of each other, and ``ref_buf`` draws
21.7 to 26.3 µA at 125 MHz. At the four crossings the detector's offset reads 0.01 to
0.16 ps at every pin edge (Recorded runs, Runs outside CI for the hand-written div8 and
the reference path, section Crossings).

Start-up and lock
-----------------

Hold ``rst_n`` and ``presetn`` low until both supplies are up, and release ``rst_n``
synchronously to the reference. The loop then rests in state 0 with the bias off and
div8 in reset. Write the gains, the lock window and, if you need them, the manual codes,
then set CONTROL.enable. The sequencer steps through the states below on its own.

.. list-table::
   :header-rows: 1
   :widths: 8 18 74

   * - State
     - Name
     - Action
   * - 0
     - off
     - Bias off, div8 in reset
   * - 1
     - enable
     - Bias enabled, one cycle
   * - 2
     - bias settle
     - 128 reference cycles (1 µs) with div8 in reset
   * - 3
     - divider release
     - div8 released, 8 cycles
   * - 4
     - coarse search
     - Binary search of the coarse code at fine 12
   * - 5
     - fine search
     - Binary search of the fine code from 32, then a check window
   * - 6
     - acquire
     - Fine code = integral ± 8 codes, integral step 1/8 code
   * - 7
     - pull-in
     - Fine code = integral ± 1 code, integral step 1/32 code
   * - 8
     - track
     - Fine code = ΣΔ of the integral, integral step 1/64 code, prop unit follows the
       decision
   * - 9
     - locked
     - As track, with ``locked`` asserted
   * - 10
     - lost
     - One cycle after a loss of lock, before the fine search repeats
   * - 11
     - fail
     - Codes held, ``fail`` asserted, until enable is cleared

The band search counts div8's states against the reference over windows of 8 settling
cycles and 256 counted cycles, 2048 counts at exactly 4.0 GHz and 0.049 % a count. Each
bit is kept when the oscillator stays at or above 4.0 GHz with it, so each search ends
on the highest code, the most capacitance, still at or above the target. Six coarse
windows, six fine windows and one check window make up most of the lock time. A fine
search that ends within 8 codes of either end moves coarse by one band and searches
fine again once, so the acquire gear's kick never clamps on a rail.

Each gear of the filter ends after 16 sign changes of the decision. The proportional
unit moves a quarter code and acts only in track, and a first-order ΣΔ carries the
integral's fraction into the fine code in every gear.

``locked`` is asserted when the integral has stayed within the lock window of its
anchor for 256 cycles, with a change of the decision's sign in at least every 16
cycles. Lock is lost when div8's count slips by more than one, when a half reference
cycle does not count 4 ± 1 states (a stopped divider or oscillator drops lock within two
reference cycles), when the integral stays on a rail, or when div8 is found in a state
outside its Johnson cycle. After a loss the sequencer resets div8 for one cycle, keeps
the coarse code and repeats the fine search, so ``clk_out`` stays within the two
neighbouring bands. A 15 ps step of the reference keeps lock.

Calibration fails (``fail`` asserted, ``locked`` never) when the check count after the
fine search is more than two counts from 2048, when the divider is dead, or when the
watchdog finds no lock 16 µs into acquisition twice in a row. STATUS.dead tells a dead
divider apart. The fail flag clears with enable, and the lost and dead flags when the
next enable starts.

The lock transient below is the whole transistor deck at typ, with the extracted fine
bank, from the fitted code in the track gear with div 6 ps late, for 300 reference
cycles (Recorded runs, Full transistor settling on the final design). Every reference
cycle counts 32 oscillator periods. The phase error crosses its balance after 26 cycles
and settles by cycle 56, and then holds within -0.9 to +0.4 ps, with the fine code
dithering between 18 and 19 and the integral within 0.12 code. The correction's runs of
27 and 29 equal decisions restart the lock detector's count, so ``locked`` would rise
near cycle 312, after the run's end (Known limits). An earlier run of 30 cycles from
three codes above lock with div 60 ps late, in the acquire gear, fell from 60 ps to zero
in 12 cycles and then held the acquire gear's limit cycle of -7 to +14 ps. The lock
time from reset, band search included, is the model's (Electrical characteristics).
The model takes 16 cycles of start-up and 2 settling cycles before each search window,
where the sequencer takes 137 and 8, and starts acquisition within 1 ns of the balance,
where the search can leave up to half a reference cycle, so lock can come several
microseconds later than this figure.

.. image:: ../runs/settle_typ.png
   :alt: Phase error and fine code of the whole transistor loop settling at typ
   :width: 480

Electrical characteristics
--------------------------

Each row gives its figure at typ, slow and fast, and Min and Max over the three
corners. The typical value is the typ corner's. A row judged on 30 mismatch samples
gives the mean less and plus three sigma. Runs are named by their section in Recorded
runs. A schematic figure comes from every block simulated as its schematic
with estimated wire loads and the fine bank as the reduced extraction of its layout.
An extracted figure comes from the drawn fine bank alone (Magic's netlist) or from the
routed logic with its parasitics. A model figure comes from the phase-domain model, fed
with that run's own oscillator noise, impulse sensitivity, detector noise and band
gains at the same corner. ngspice's devices are silent in transient, so random jitter
and phase noise are model estimates, and the deterministic jitter of the noiseless
transistor run is never random jitter. The logic's timing is read at its own slow and
fast Liberty corners (1.08 V at 125 °C and 1.32 V at -40 °C, 5 % derate), which stand
in the slow and fast columns of its rows.

.. include:: characteristics.rst

The table is generated by ``scripts/characteristics.py`` from the values that the
sign-off printed for every row of ``signoff/spilc.toml``. The fine bank's own step
against its design tank, by .ac on its extraction alone at eight coarse settings, is
199.94 to 200.09 ppm at typ, 201.11 to 201.31 at slow and 197.01 to 197.18 at fast
against 180 to 220 (``signoff/fine_bank.toml``; Runs outside CI for the thermometer bank
and the registered lines, Fine bank steps by .ac in every band).

Typical curves
--------------

The tuning curves show every coarse band's resonance range from fine 0 to 63 and the
least, mean and greatest fine step in each band by .ac, before the large-signal
calibration. They were drawn by ``scripts/plot_tuning.py`` from the blocks benches of
the sweep of every band on the final design (Recorded runs, Sweep of every band), with
the extracted fine bank.

.. image:: img/tuning.png
   :alt: Tank resonance and fine step of every coarse band at typ, slow and fast
   :width: 480

The loop's behaviour does not move with the band. In the sweep of every band the
model's limit cycle reads 0.95 to 1.06 ps peak to peak and its deterministic jitter
1.05 to 1.35 ps over all 64 bands at the three corners, and the whole transistor loop,
run in bands 0, 16, 32, 48 and 63 at each corner with the reference at each band's
centre, reads 5.1 to 5.6 ps of static phase error, 0.95 to 1.26 ps of deterministic
jitter and -73 dBc or less of reference spur, with no trim between bands (Recorded
runs, Sweep of every band; one run at slow stopped on a solver step).

.. image:: ../runs/sweep.png
   :alt: Limit cycle, deterministic jitter, slew and spur against coarse band at typ, slow and fast
   :width: 480

The phase noise by source at typ, with a 2 ns reference pin edge, is a model estimate
from the same typ run. The oscillator's noise comes from .noise at 16 bias points of
its cycle, weighted by the impulse sensitivity function from 20 charge kicks in one
transient, the reference is the crystal oscillator assumed under Operating conditions,
and the reference path's own noise is taken at its switching point (Reference input).
At this slowest edge the reference path and the bang-bang quantisation set the total.
The integrated jitter and bandwidth in the plot's title are that run's own.

.. image:: img/phase_noise_typ.png
   :alt: Output phase noise at 4 GHz by source at typ, model estimate
   :width: 480

Layout
------

The fine bank is drawn from the PDK's own cmim, nmos, rhigh, ptap1 and via_stack
generators. It passes the PDK's KLayout DRC deck (without density rules) and LVS in
the CI run of the line cells by reset level, and its area is 44,399 µm² (CI run of the
balanced line cells, Recorded runs). The 43 units are
tiles stacked up the bank, the two tank sides are mirror images about its axis, where
each unit's switches sit, and the code lines run down the axis to their ports along
the bottom edge, each between vss shields over a vss plane. The Fine bank layout
document gives the floorplan's reasons.

.. image:: img/layout.png
   :alt: Fine bank layout, the whole cell and its lowest 40 µm
   :width: 560

The loop logic goes through the PDK's stock OpenROAD flow, with every bank line on an
sg13g2_dfrbpq_2 flip-flop and a buf or inv cell sized for its load, placed by its pin
on the top edge. The routed logic holds 3,695 cells (Runs outside CI for the balanced
line cells, Flow of the balanced line cells). The GDS of the bank and of the logic is
built from source and never committed.

Known limits
------------

The items below stand in the sign-off's pending list, which holds every row not met yet
and every part not built yet, each with its best figure and its reason.

Supply-induced jitter (stretch)
   The model estimate from transistor sensitivities reads 6.61 ps at typ, 9.22 ps at
   slow and 4.76 ps at fast for 20 mV peak to peak of ripple at 10 MHz, against 2 ps
   peak to peak. Nearly all of it is the CML-to-CMOS buffer's CMOS stages on vdd, whose
   delay from the tank to ``clk_out`` moves by -283 ps/V at typ and reaches
   ``clk_out`` directly, because the loop cannot follow 10 MHz. The jitter scales with
   the ripple, about 0.33 ps peak to peak a millivolt at typ and 0.46 at slow, so keep
   the ripple on vdd near 10 MHz to 4 mV peak to peak or less. No attempt at the
   circuit is recorded yet.

Lock flag on transistors
   The whole transistor deck settles from preset codes with a phase error at typ, but
   the 300-cycle run ends about 12 cycles before the lock detector's count would
   complete, so ``locked`` has been shown rising only in the model and in the loop
   bench's behavioural settling, not on transistors.

Bandwidth spread (stretch)
   The model's bandwidth at a 30 ps reference edge departs from its design value by
   5.2 % at typ, 21.4 % at slow and 0.9 % at fast against 15 % (CI run of the final design). The row is printed and gates nothing.

Bias at the corner crossings
   The bias currents read 74 to 154 µA at the crossings against 90 to 125 µA at the
   sign-off corners, because the sign-off corners pair hot with wcs resistors and cold
   with bcs ones. The dividers still divide at every crossing.

Bank line skew
   With the balanced line flip-flops and cells the flow reads the unit lines' arrivals
   over 221 ps at slow and 108 ps at fast against a budget of 60 ps, and the widest gap
   between a unit's on and off lines at the switch's DC threshold at 134 ps (slow, unit
   9) and 85 ps (fast, unit 11) against about 20 ps (Runs outside CI for the balanced
   line cells, Flow of the balanced line cells). Most of it is the off line's extra
   stage and clock skew between the line flip-flops. A delay between lines adds nothing
   to a change and its return, and the kick rows hold at every corner and crossing. Two
   attempts are recorded in Design failures.

Loop deck cost
   The whole transistor deck costs 5.7 CPU-s a nanosecond in the three transistor runs
   at typ in the CI run of the final design, which shared the machine, and 4.5 in the
   settling run alone; the loop bench takes 2,198 to 2,204 CPU-s a corner. The budget
   of 8 CPU-s a nanosecond and 41 CPU-min was set on a machine that ran the deck 2.3
   times slower than this one, and read there this is over both. Five attempts are
   recorded in Design failures.

CI budget
   The CI run of the final design took 41 min 59 s of wall time and 11,940 CPU-s (199
   CPU-min) on seven cores of the 8-core machine, 460 times its reference deck of 25.9
   CPU-s, over the ceiling of 380 and the aim of 200 read on the slower machine. The
   three loop benches are 55 % of it.

Fractional-N operation through a phase interpolator in the feedback path is not part
of this IP.
