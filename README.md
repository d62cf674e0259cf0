# spilc

spilc is a 4.0 GHz integer-N digital bang-bang LC PLL on IHP SG13G2, the clock
generator from which an SoC divides its core, fabric and peripheral clocks. A 125 MHz
reference and a divide ratio of 32 set the output. The LC oscillator is tuned by a
6-bit coarse bank and a 6-bit ratiometric fine bank. Each fine code moves the frequency
by 100 ppm, the same fraction of the tank in every coarse band, so a plain bang-bang
loop keeps its slew, limit cycle and reference spur across band, process, supply and
temperature without gain calibration.

The datasheet (`doc/datasheet.rst`) gives the ports, registers, operating conditions,
start-up, electrical characteristics and known limits that you need to integrate the IP.

```
 ref pin ──► ref_buf ──► bbpd ──early──► logic (seq, search, PI filter + ΣΔ, lock, regs)
 125 MHz       │ ref_clk  ▲               ▲    │ coarse[5:0]   │ on[26:0], off[26:0]
               └──────────┼───────────────┘    ▼               ▼
                          │      coil ═══ osc_core ═══ coarse_bank ═══ fine_bank
                          │                   ║ 4 GHz
 div 125 MHz ◄── div8 ◄─ tspc_div2 ◄─ cml_cmos_buf ◄─ cml_div2
   (Johnson,     1 GHz              2 GHz CMOS = clk_out   2 GHz CML
    state[3:0] ──► logic)
 cgm_bias ──► tail and base bias of osc_core, cml_div2, cml_cmos_buf
```

## Summary of results

The table holds the specification's rows at the three sign-off corners. Every figure
comes from the CI run of the final design (Recorded runs), with the thermometer bank,
every line registered on sg13g2_dfrbpq_2 with its balanced cell, and the flow's routed
logic; that run ended SIGNOFF PASS for both configurations. A schematic figure
comes from every block simulated as its schematic with estimated wire loads and the fine
bank as the reduced extraction of its layout (Fine bank layout). A model figure comes
from the phase-domain model, fed with that run's own oscillator noise, impulse
sensitivity, detector noise and band gains at the same corner. A figure in bold misses
its limit and is listed in `signoff/pending`.

| Row | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, every bit set | at most 3.90 GHz | 3.609 | 3.450 | 3.792 | blocks bench, schematic |
| Highest frequency, every bit clear | at least 4.10 GHz | 4.381 | 4.200 | 4.585 | blocks bench, schematic |
| Least overlap of adjacent bands | at least 30 % | 44.5 | 44.3 | 43.8 | blocks bench, schematic |
| Least fine step, every band, large signal | at least 90 ppm | 96.6 | 98.6 | 94.1 | blocks bench, schematic |
| Greatest fine step, every band, large signal | at most 110 ppm | 104.4 | 105.4 | 101.6 | blocks bench, schematic |
| Loop reaches and holds lock | 1 | 1 | 1 | 1 | loop bench, schematic |
| Static phase error with the detector's 5 ps | at most 10 ps | 5.24 | 5.75 | 5.52 | loop bench, schematic |
| Deterministic jitter, quiet run | at most 4 ps | 0.95 | 0.96 | 1.20 | loop bench, schematic |
| Reference spur | at most -42 dBc | -78.0 | -85.9 | -76.9 | loop bench, schematic |
| Power of both supplies and the bank lines' drivers in lock | at most 36 mW | 9.8 | | | loop bench, schematic |
| Integrated jitter, 10 kHz to 62.5 MHz, 2 ns reference pin edge | at most 1.5 ps | 0.85 | 0.99 | 0.74 | blocks bench, model estimate |
| Lock from reset, worst of 16 places, 30 ps and 2 ns pin edges | at most 60 µs | 30.3 | 31.4 | 31.0 | blocks bench, model |
| Linearised bandwidth, 30 ps reference edge | at most 12.5 MHz | 9.6 | 11.1 | 9.2 | blocks bench, model |
| Model against transistors on the ±15 ps steps, stepped with the transistors' decisions | at most 20 % | 5.8 | 7.6 | 4.4 | loop bench, model and schematic |
| Bandwidth against its design value (stretch) | at most 15 % | 5.2 | **21.4** | 0.9 | blocks bench, model |
| Supply-induced jitter, 20 mV peak to peak at 10 MHz (stretch) | at most 2 ps | **6.61** | **9.22** | **4.76** | blocks bench, model estimate from transistor sensitivities |
| Worst setup slack of the routed logic, slow and fast Liberty corners | at least 0 ns | 0.425 | | | flow bench, routed layout |
| Worst hold slack of the routed logic, slow and fast Liberty corners | at least 0 ns | 0.095 | | | flow bench, routed layout |
| Detailed-route violations and unrouted nets | 0 | 0 | | | flow bench, routed layout |
| Antenna violations | 0 | 0 | | | flow bench, routed layout |

The flow times the logic at its own slow and fast Liberty corners, so its rows stand in
the typ column. The drawn fine bank passes DRC and LVS (Fine bank layout). The
integrated jitter takes the reference path's own jitter at a 2 ns pin edge, the slowest
that the datasheet allows (Reference input).

The lock time from reset is the model's. The model takes 16 cycles of start-up and 2
settling cycles before each search window, where the sequencer takes 137 and 8, and
starts acquisition within 1 ns of the balance, where the search can leave up to half a
reference cycle, so lock can come several microseconds later than this figure.

## First commands

On a fresh machine you need the tools listed under Verification on the path, the
Python packages of `requirements.txt` (`python3 -m pip install -r requirements.txt`, as
CI does) and `PDK_ROOT` set to the folder that holds ihp-sg13g2. From the project's
root, two commands then cover the main job and the tests.

| Command | What it runs | Wall time | CPU time |
|---|---|---|---|
| `make` | `make extract`, then the blocks and loop benches at typ side by side | 14 min 5 s and 15 min 56 s | 30.5 and 34.6 CPU-min |
| `make test` | the unit tests (`python3 -m pytest -q tests`) | 35 s | 38 CPU-s |

The times come from two runs of `make` and one of `make test` in a clean clone with an
empty HOME, on the 8-core machine of the recorded runs (Recorded runs, section make and
make test in a clean clone).

`make` first draws the fine bank and extracts it (`make extract`, a few seconds),
because every bench of `signoff/spilc.toml` simulates its reduced extraction. It then
starts `signoff sim signoff/spilc.toml blocks --corner typ` and the same for `loop`
side by side, on the configuration as committed. A `SPILC_` variable in your
environment is named and left out of the runs. Each bench's progress lines are
printed as they come, after the bench's name, and a bench that has printed nothing for
five minutes is reported as still running. The blocks bench ends after about 3
minutes, and the loop bench, whose three transistor runs go side by side, after 14 to
16. At the end `make` prints one table of every row that signoff printed, with its
value, its limit and signoff's own verdict, and then each bench's exit, wall time and
CPU time. The verdicts are signoff's, and `make` ends with a non-zero exit when either
`signoff sim` does, prints no row, or prints a row that is not a stretch row as not met. signoff's verdicts read "on the schematic", and
its closing line for each bench names the cells that ran as schematics, which are all
but the fine bank, simulated as its reduced extraction. In the recorded run of `make`
(Recorded runs, make and make test in a clean clone) the end of the output read as
below, with one line in the table for each of the 24 rows, and every figure there
equalled that CI run's typ figure to its printed digits. The supply-ripple row has had
a bench since then, so its line now carries its figure and reads as not met (stretch).

```
| Bench  | Row                   | Value at typ     | Limit                        | Verdict (signoff)              |
|--------|-----------------------|------------------|------------------------------|--------------------------------|
...
benches: blocks at typ: exit 0, 2 min 30 s of wall time, 4.7 CPU-min
benches: loop at typ: exit 0, 14 min 00 s of wall time, 25.7 CPU-min
benches: 23 of 24 rows met as signoff printed them, and not met: blocks supply_jitter not measured (stretch)
benches: all benches took 14 min 00 s of wall time, 30.4 CPU-min; logs in build/benches
```

signoff's whole output for each bench is kept in `build/benches/`, and each run's
decks and logs in `build/signoff/spilc.sim.blocks/` and `build/signoff/spilc.sim.loop/`.
`make CORNER=slow` (or `fast`) runs the same benches at another corner. The whole
sign-off is `make signoff` after `make extract` (Verification), and `make ci` runs CI.

`make test` runs 567 tests of the model, the measurements, the scripts, the logic in
Icarus and Yosys, and the Makefile's own checks. It needs Python with the packages of
`requirements.txt`, ngspice, Icarus Verilog and Yosys, but no PDK, and it runs none of
the sign-off's benches.

Before anything runs, make checks the tools, the PDK and the corner that the targets
you name need. A missing one stops make at once with one line that names it, and exit 2:

```
$ make CORNER=nocorner
Makefile:47: *** CORNER=nocorner is no corner of signoff/spilc.limits.toml, whose corners are typ slow fast.  Stop.
$ env -u PDK_ROOT make
Makefile:38: *** PDK_ROOT is not set, and make all needs ihp-sg13g2 under it.  Stop.
$ PDK_ROOT=/opt/nokit make
Makefile:41: *** PDK_ROOT is /opt/nokit, which does not hold ihp-sg13g2.  Stop.
$ make        # with ngspice missing from PATH
Makefile:34: *** ngspice is not on PATH, and make all needs it.  Stop.
```

`make` needs signoff, python3, ngspice, iverilog, klayout and magic. `make signoff`
needs vvp, yosys and netgen too, and `make ci` checks and installs what it uses itself.

## Blocks

Every block is a hand-written SPICE subcircuit in `spice/`, with the reason for each
device size beside it. `spice/spilc_core.sp` connects them with estimated route
capacitance. The coil is a pi model, because the PDK has no inductor model. The fine
bank is also drawn, from the PDK's own device generators, and every bench simulates
it extracted from its layout (Fine bank layout, below).

| Block | Ports | Function |
|---|---|---|
| coil | ta tb ct sub | 1.2 nH differential, Q of 10 at 4 GHz, centre tap to vdda |
| osc_core | ta tb vb c5 c4 vdda vss | npn13G2 cross-coupled pair, capacitively divided base drive, rppd tail switched by coarse bits 5 and 4 to 0.7, 0.8, 0.9 and 1.0 of full current, so the swing stays within the pair's Vce limit in every band |
| coarse_bank | ta tb coarse[5:0] vdd vss | binary cmim bank, 7.8 fF differential unit |
| fine_bank | ta tb on[42:0] off[42:0] vdd vss | ratiometric bank of 43 units in four groups (three binary units and seven 8-code thermometer units each), 200 ppm of the tank a code, prop a quarter code |
| cml_div2 | ip in op on ib vdda vss | npn latches over an AC-coupled sg13_lv clock pair |
| cml_cmos_buf | ip in ib clk_out vdda vdd vss | npn stage, AC-coupled self-biased inverters |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2 |
| div8 | clk rst_n state[3:0] div vdd vss | Johnson counter of four hand-written static flip-flops with reset (20 transistors each); the last one drives div through a detector driver of its own (`div8_drive`) on a 5 fF net, and the state lines on separate drivers |
| ref_buf | ref ref_det ref_clk vdd vss | Schmitt trigger for pin edges up to 2 ns, an inverter as div8's flip-flop output, and an exact copy of `div8_drive` and its net to the detector; a separate inverter clocks the logic |
| bbpd | ref div early vdd vss | two halves that are copies with the pins swapped, each pin switching its own half of a sense amplifier, so the first pin to rise wins; low-trip buffers, SR latch |
| cgm_bias | vdda vss en ib_div ib_buf vb | constant-gm bias with start-up, rppd referenced |

The oscillator, the CML divider, the buffer's npn stage and the bias run from vdda
(1.5 V). Everything CMOS runs from vdd (1.2 V).

## Logic

The loop logic in `rtl/` is synthesisable SystemVerilog clocked by the reference.
`early` is captured on the falling edge of ref and acted on at the next rising edge.
`spilc_top` holds the whole logic, and the loop decks co-simulate it through
`spilc_cosim`. A run starts from a search taken as done: preset parameters, whose
defaults are the reset values, put the sequencer, the codes, the filter and the lock
detector into the run's starting state, and the register bus is held idle.

| Module | Function |
|---|---|
| spilc_seq | start-up sequencer: enable, bias settle, divider release, coarse search, fine search, acquire, pull-in, track, locked, lost and fail, with a 16 µs watchdog |
| band_search | binary search of coarse at fine 12, then of fine, counting div8's states against ref over 256-cycle windows |
| early_capture | captures the decision on ref's falling edge |
| bb_filter | proportional-integral filter in three gears, with a first-order ΣΔ on the integral's fraction |
| lock_detect | declares lock after 256 cycles within one code with a sign change in every 16; loses it on a divider slip of two counts, a half cycle whose count is not 4 ± 1, or a railed integral |
| fine_decode | decodes fine bits 0 to 2 to binary units and bits 3 to 5 to a thermometer of seven units in each group, and gates each of the 43 units by its coarse bit |
| bank_lines | registers every line into the analog blocks in a flip-flop of its own, with both outcomes of the next decision decoded a cycle ahead and selected at the flip-flop |
| spilc_regs | APB register block, with a request and acknowledge handshake into the ref domain |
| spilc_cosim | wrapper for ngspice's d_cosim, one input vector and five output vectors of at most 32 bits |
| spilc_top | the sequencer, search, filter, lock detector, registers and decode together, with the coarse code and the fine bank's on and off lines as its outputs |

div8's state reaches the ref domain through two-flop synchronisers on both edges of
ref, each with its second flop on the opposite edge. In lock every ref edge falls on a
div8 transition, and the Johnson code changes one bit at a time, so a late resolve moves
a sample by one count at most. The half-cycle rule needs a reference duty cycle of 38 to
62 %.

A Johnson ring of four also has a cycle of eight unused states (0100, 1010, 1101,
0110, 1011, 0101, 0010 and 1001 as s0 to s3), whose counts still read 4 each half
cycle, so no count can see it. `lock_detect` therefore checks each sampled state, on
either edge, against the eight legal codes. The sequencer resets div8 for one cycle on
a state outside them and on every loss of lock, and an unused state met while
acquiring also repeats the fine search, because the reset moves div's edge by whole
div8 clocks. The search and the lock detector ignore div8's samples from the fall of
`div_rst_n` to the third sampling edge after its release, a search window that a reset
interrupts starts again, and four resets in one window end the search as a dead
divider.

The filter's gears are listed below. Each gear ends after 16 sign changes of the
decision.

| Gear | Fine code | Integral step | prop |
|---|---|---|---|
| acquire | integral ± 8 codes | 1/8 code | 0 |
| pull-in | integral ± 1 code | 1/32 code | 0 |
| track | ΣΔ of the integral | 1/64 code | decision |

Calibration fails (flag `fail`, never `locked`) when the count after the fine search is
more than two counts off, when the divider is dead, or when the watchdog finds no lock
twice. After a loss of lock the sequencer keeps the coarse code and repeats the fine
search. It steps coarse by one when that search ends within the acquire gear's kick of
8 codes from either end.

### Register map

The registers sit on an APB port of their own clock. An access is answered once it has
reached the ref domain, and ends with `pslverr` after 255 pclk cycles when ref is
stopped. A write to a read-only register or to an unknown or unaligned address also
ends with `pslverr`.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CONTROL | RW | [0] enable, [1] override (manual codes in place of the searches) | 0x0 |
| 0x04 | MANUAL | RW | [5:0] manual coarse, [13:8] manual fine | 0x2020 |
| 0x08 | GAIN | RW | [3:0] acquire, [7:4] pull-in, [11:8] track integral step as a shift (step = 2^-shift code) | 0x653 |
| 0x0C | WINDOW | RW | [9:0] lock window in 1/256 code | 0x100 |
| 0x10 | STATUS | RO | [3:0] state, [8] locked, [9] lost, [10] fail, [11] dead divider | |
| 0x14 | CODES | RO | [5:0] coarse, [13:8] fine, [16] prop | |
| 0x18 | INTEGRAL | RO | [13:0] integral in 1/256 code | |
| 0x1C | COUNTS | RO | [11:0] last window's count, [27:16] final check count (2048 at 4.0 GHz) | |

The states read in STATUS are 0 off, 1 enable, 2 bias settle, 3 divider release, 4
coarse search, 5 fine search, 6 acquire, 7 pull-in, 8 track, 9 locked, 10 lost and 11
fail. The lost, fail and dead flags clear when the next enable starts.

### Layout of the logic

`make flow` (`flow/run.sh`) takes `spilc_top` through the stock OpenROAD flow
scripts for ihp-sg13g2 under `$FLOW_HOME`, from synthesis to the routed and filled
layout, with its configuration (`flow/config.mk`) and constraints
(`flow/spilc_top.sdc`). Its products stay in `build/flow/`. The flow repairs at the
slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C) Liberty corners together, and the
script then times the routed layout with its extracted parasitics one corner at a
time. It prints the worst setup and hold slack of the two corners, the detailed
route's violations with any unrouted net, and the antenna violations, and it stops
with a message when a report or a line of one is missing or cannot be read. It runs
on one thread, so every machine gives the same layout.

| Constraint | Value |
|---|---|
| ref_clk | 125 MHz |
| pclk (register bus) | up to 100 MHz, asynchronous to ref_clk |
| derate | 5 % on every delay, early and late |
| `early` | changes from 0.25 ns after ref's rising edge, later for decisions near the balance (536 ps after the reference edge in the balance run at typ); timed from 0.25 to 1.0 ns, captured on the falling edge |
| `div_state` | asynchronous into the two-flop synchronisers |
| `rst_n` | released within 1 ns of ref's rising edge by the SoC's reset synchroniser |
| coarse code, bank lines, `en`, `div_rst_n` | settled within half a reference cycle, each bank line loaded with its unit's line capacitance in the drawn bank and 20 fF of route (25 to 302 fF), 50 fF on the others |
| `locked`, `fail` | settled within half a reference cycle of the edge that launches them |
| bus handshake | each crossing between pclk and ref_clk within one reference cycle |

Every line into the analog blocks (the coarse code, the 43 on and 43 off lines, `en`
and `div_rst_n`) is the output of a flip-flop of its own, placed by its pin on the top
edge: sg13g2_dfrbpq_2, whose output rises and falls within 10 ps of each other at both
Liberty corners. A line that resets low leaves it through sg13g2_buf_8 (lines up to 80
fF) or buf_16 (above); a line that resets high (the off line of every unit dead at reset, and the on lines and coarse[5] that the flow's presets set) stores its
complement and leaves through sg13g2_inv_8 or inv_16. Each line's rise and fall so
cross every level of the bank switch's gate together, with edges of 30 to 160 ps over the corners, and
the kick of a change and its return, which follows capacitance switched in against
capacitance switched out, stays within its budget (Design failures, Capacitance
switched in later than out). Both outcomes of the next decision are decoded from the
registered state a cycle ahead, and the decision selects between them at each line
flip-flop through one of eight copies of the capture of `early`, so the decode stays out
of the half-cycle path. The flow keeps each line's cell after its repairs, and the
script fails when a line leaves through any other cell. It prints, at each Liberty
corner, the spread of the unit lines' arrivals and the worst gap between a unit's on
and off line at the switch's threshold.

The routed logic reads as below in the CI run of the logic's layout (Recorded runs).

| Figure | Value |
|---|---|
| cells, fill excluded | 3,247 |
| worst setup slack | 0.259 ns (slow), 2.289 ns (fast) |
| worst hold slack | 0.353 ns (slow), 0.094 ns (fast) |
| route violations and unrouted nets | 0 |
| antenna violations | 0 |
| bank lines' change after ref's rising edge at the clock pin | 0.51 ns (fast, earliest) to 3.64 ns (slow, latest) |
| CPU time on one thread | 661 CPU-s in CI, 519 CPU-s alone |

The table above is the logic's layout before the lines were registered. The loop bench
measures the registered lines' delay from the reference edge to the switch threshold on
transistors at its own corner (the line flip-flop, its line cell, the routed wire and
the bank), and the loop deck and the model carry it. With the balanced line cells the
flow reads setup slack 0.425 ns (slow) and hold slack 0.095 ns (fast), 3,695 cells, and
the unit lines' arrivals spread over 221 ps (slow) and 108 ps (fast), with the widest gap
inside a unit at the switch's DC threshold 134 and 85 ps: still over their budgets
(`signoff/pending`, `line-skew`), mostly from the off line's extra stage, which the kick
of a change and its return does not see (Recorded runs, Flow of the balanced line
cells).

## Results

The specification's rows are in the Summary of results at the top. The rows below are
the other rows of the sign-off and the project's own. They come from the binary bank
and the unregistered lines; the figures of the thermometer bank and the registered lines
are in Recorded runs, sections CI run of the balanced line cells, Runs outside CI for
the balanced line cells, CI run of the thermometer bank and Runs outside CI for the
thermometer bank and the registered lines. Every figure below comes from the CI run of
the drawn fine bank (Recorded runs), from the
schematics with estimated wire loads and the fine bank extracted from its layout (Fine
bank layout, below), or from the phase-domain model where a row says so.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Prop step, least and greatest | 22.5 to 27.5 ppm | 23.6, 26.9 | 23.9, 27.2 | 22.9, 25.9 | blocks |
| Detector offset, mean and 3 sigma of 30 seeds | within 5 ps | 0.05 ± 1.25 | 0.10 ± 1.88 | 0.04 ± 0.89 | detector |
| Detector offset, reference pin edges of 10 ps to 2 ns, nominal devices (project rows) | within 5 ps | 0.04 to 0.10 | 0.06 to 0.14 | 0.04 to 0.11 | detector |
| Divided periods not 32 oscillator periods, three runs | 0 | 0 | 0 | 0 | loop |
| Decisions of wrong sign or code step, and uncorrected steps | 0 | 0 | 0 | 0 | loop |
| Model's codes unlike the co-simulated logic's, and its decisions unlike the transistors' more than 3 ps from the balance (14, 15 and 14 checked) | 0 | 0 | 0 | 0 | loop |
| Fine bank area, drawn (project row) | | 44,399 µm² (74.86 × 593.09 µm) | | | fine_bank lvs |
| Fine bank wiring capacitance, extracted by Magic (project row) | | 5,469 fF | | | fine_bank pex |
| Fine bank step against its design tank, extracted | 180 to 220 ppm | 201.7 to 202.3 | 202.4 to 202.9 | 199.6 to 200.2 | fine_bank fine_step |
| Failed checks of the logic bench | 0 | 0 | | | logic |
| Outputs unknown after reset | 0 | 0 | | | logic |

The quiet transistor run changes sign at every corner (2, 5 and 6 times in its
ten decisions at typ, slow and fast), because each run starts at the settling's own
cycle, its logic state and its balance, with the coarse bank at its operating point,
and a short run of the whole deck to the first judged edge places the reference. The
oscillator in the transistor runs sits +0.5, +0.6 and +3.5 ppm from the fit that the
settling used (`fit_error_ppm`), and the quiet run drifts by -0.05, -0.38 and
+0.06 ps from the behavioural trace over its first three cycles. The model's agreement
is taken over the +15 and -15 ps runs in the acquire gear, from the step to the tenth
cycle, with the loop's own delays of a code change applied in the behavioural
settling and in the model. The model's logic takes the transistors' decision in every
cycle, because a decision made within the detector's noise of the balance is a coin
toss in silicon and in the last digits of a simulation. Its codes must equal the
co-simulated logic's in every cycle, and where the transistors' phase lies more than
3 ps from the balance the model's own detector, reading the model's phase, must decide
as they did. In the CI run the model's codes equal the logic's in every cycle of both runs at every corner, and its own decisions equal the transistors' at all 14, 15 and 14 checked cycles. The loop bench run again at slow with the reference moved by 0.05 ps, and at typical with a 0.1 % smaller time step, kept every verdict (Recorded runs); those runs were made with the schematic bank before it was drawn, and have not been repeated with the extracted one. The stretch row of the bandwidth spread is listed in
`signoff/pending` with the parts not built yet.

### Reference input

The reference pin drives `ref_buf`, whose Schmitt trigger restores edges of up to 2 ns
(10 to 90 %) before the detector. The delay from the pin to the detector and the
detector's offset come from the schematic detector bench with nominal devices. The
jitter that the reference path adds to each edge is a model estimate: the Schmitt
trigger's output noise from 10 kHz on, at the point where its rising branch first
reaches a gain of one (0.77, 0.73 and 0.81 V at typ, slow and fast), referred to the pin
by that gain, over the pin edge's slew. The stage's own bandwidth there is 100, 79 and
204 MHz, and its noise 0.92, 1.06 and 0.81 mV rms at the pin.

| Pin edge | Delay typ, slow, fast (ps) | Offset, worst corner (ps) | Added jitter typ, slow, fast (ps rms) | Integrated jitter typ, slow, fast (ps rms) |
|---|---|---|---|---|
| 10 ps | 259, 363, 194 | 0.07 | 0.010, 0.012, 0.008 | |
| 100 ps | 292, 395, 227 | 0.08 | 0.10, 0.12, 0.08 | |
| 300 ps | 379, 481, 314 | 0.06 | 0.29, 0.35, 0.24 | 0.36, 0.36, 0.35 |
| 1 ns | 671, 784, 585 | 0.09 | 0.96, 1.17, 0.80 | 0.54, 0.60, 0.48 |
| 2 ns | 1021, 1165, 903 | 0.14 | 1.92, 2.33, 1.60 | 0.85, 0.99, 0.74 |

The detector's own noise adds 0.018 to 0.037 ps at each of its pins, so the reference
path sets the detector's noise at slow pin edges. The integrated jitter row takes the
slowest pin edge that this datasheet allows, 2 ns. The added jitter lowers the
bang-bang detector's gain, so the bandwidth falls from 9.6 MHz at the loop bench's
30 ps edge to 2.4 MHz at a 2 ns edge (typ), and the bandwidth rows take the 30 ps edge,
where it is highest. At the four corner crossings the added jitter at 2 ns reads 1.59
to 2.35 ps (Runs outside CI for the reference path's noise). In the same run's
schematic detector bench both detector pins receive edges of 41, 56 and 31 ps at typ,
slow and fast (div and reference within 0.9 ps of each other), and `ref_buf` draws 22
to 26 µA at 125 MHz.

The worst voltages that the tank puts across its devices are printed by the blocks
bench over coarse 0, 32 and 63 and fine 0 and 63.

| Device class | Limit | typ | slow | fast |
|---|---|---|---|---|
| Fine bank switches | 1.32 V | 1.21 | 1.16 | 1.27 |
| Coarse bank switches | 1.32 V | 1.21 | 1.15 | 1.27 |
| CML divider clock pair | 1.32 V | 1.03 | 1.16 | 0.94 |
| Oscillator pair Vce | 1.6 V | 1.36 | 1.18 | 1.53 |
| Oscillator pair Vcb | 5.1 V | 0.80 | 0.65 | 0.96 |

The oscillator's tail is switched by coarse bits 5 and 4, so the four groups of sixteen
bands run on 0.7, 0.8, 0.9 and the full current, and the swing stays between 1.1 and
1.7 V pp over bands 0, 32 and 63 at every corner.

### Sweep of every band

`make sweep` ran the model in all 64 coarse bands at typ, slow and fast on each
corner's band table from its blocks bench, with each band scaled to lock at its own
centre, and the whole transistor loop's quiet run in coarse bands 0, 16, 32, 48 and 63
at each corner with the reference moved to the band's centre over 32 (108 to 143 MHz).
`runs/sweep.md` holds every band's figures, and Recorded runs (Sweep of every band) the
runs. Nothing was trimmed between bands or corners.

| Figure, over 64 bands | typ | slow | fast | Source |
|---|---|---|---|---|
| fine step at fine 32 (ppm) | 98.8 to 104.4 | 100.5 to 106.3 | 96.4 to 101.6 | model's band table |
| limit cycle (ps pp) | 0.98 to 1.04 | 0.99 to 1.06 | 0.95 to 1.02 | model |
| deterministic jitter with the code changes' kicks (ps pp) | 1.05 to 1.11 | 1.27 to 1.35 | 1.06 to 1.14 | model |
| phase slew with the detector saturated (ps a cycle) | 0.087 to 0.109 | 0.104 to 0.129 | 0.089 to 0.111 | model |
| frequency slew of the integral (ppm/µs) | 192 to 202 | 195 to 205 | 187 to 197 | model |
| largest line below the reference (dBc) | -46.2 to -45.2 | -44.9 to -43.8 | -46.0 to -45.2 | model, noiseless |

| Quiet run, bands 0, 16, 32, 48, 63 | typ | slow | fast | Source |
|---|---|---|---|---|
| static phase error with the detector's 5 ps (ps) | 5.27 to 5.57 | 5.21 to 5.32 | 5.14 to 5.30 | schematic |
| deterministic jitter (ps pp) | 1.01 to 1.26 | 1.03 to 1.23 | 0.95 to 1.19 | schematic |
| reference spur (dBc) | -86.6 to -77.0 | -111.4 to -75.8 | -82.1 to -73.2 | schematic |
| power (mW) | 9.45 to 11.26 | 9.19 to 10.60 | 9.60 to 11.43 | schematic |

Every quiet run locked with no count error. At slow the run in band 16 stopped in its
warm-up on a solver step (Design failures, Warm-up stopped at slow in band 16), so its
slow column holds four bands; the same run with every step 1 % longer read 5.45 ps,
1.09 ps, -75.2 dBc and 9.68 mW. The model's largest line below the reference is the
noiseless loop's own limit cycle near an eighth of the reference; with the detector's
noise it spreads into the integrated jitter above. The direct carries in both end
bands of every group of eight bands are in `runs/sweep.md`.

### Fine code step

A fine code change reaches the tank through the logic's output cells and the bank's
switches, so it is neither instant nor clean. Every plate of the bank is biased to
ground through one 26 kohm resistor, so the closed and the floating pair of a unit sit
at the same level and a swap moves no plate's bias. A unit's four plates need three
resistors (129 in the bank): Ca's and Cb's plates on the ta side go to ground, and the
tb side's Ca plate to its Cb plate, so in either switch state the closed switch ties the
fourth plate. The logic's line cells, whose edges set how far apart the switches close
and open, are sized by each line's load, and each line rises and falls in step.

The blocks bench reads four pairs of a change and its return in band 63, with each
line driven through its own cell's model, at its routed wire and arrival, and each
change read against a still twin of the run: the prop unit, a one-code change away from
a carry (30 to 31), the major carry (fine 31 to 32) and the acquire gear's 16-code
change (31 to 47), the small pairs first. A pair's sum is
the phase it moves beyond its two steps, which is what a ΣΔ pulse across that change
adds. The bench also fits two delays from the start of a line's ramp, until
capacitance switched in acts and until capacitance switched out acts, and the model
applies them at every code change. The loop bench reads the same pairs in its own deck
after its warm-up, with the changes made at reference edges by a bench logic, and
applies its own delays to the behavioural settling and to the model's step runs.

| Figure (extracted bank) | Budget | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Major carry and its return (project row) | within 0.16 ps | +0.008 | +0.152 | -0.015 | blocks |
| One-code change and its return (project row) | within 0.16 ps | +0.020 | +0.017 | +0.006 | blocks |
| Prop unit and its return (project row) | within 0.04 ps | +0.005 | -0.003 | -0.005 | blocks |
| Acquire change and its return | | +0.075 | +0.090 | +0.012 | blocks |
| Delays in and out from the line's ramp (ps) | | 117, 110 | 114, 92 | 57, 57 | blocks |
| Acquire change at 90 % of its step, from the line's ramp (ns) | within 0.5 | 0.45 | 0.40 | 0.36 | blocks |
| Major carry and its return | | -0.084 | +0.055 | +0.140 | loop |
| Delays in and out from the reference edge at the detector (ps) | | -17, -5 | -6, -15 | 15, -7 | loop |

The table above comes from the binary bank and its unregistered lines. With the
thermometer bank, each line registered on sg13g2_dfrbpq_2 and its balanced cell, and
each line driven in the kick run through its own cell at its routed wire and arrival,
the major carry and its return read 0.003, 0.088 and 0.030 ps (typ, slow, fast), the
one-code change -0.001, 0.011 and -0.003 ps and the prop unit 0.001, 0.002 and 0.003 ps
(CI run of the line cells by reset level),
and at the four crossings the carry reads -0.037 to 0.109 ps and the prop unit -0.000 to
0.004 ps (Recorded runs, Runs outside CI for the balanced line cells; extracted bank).

The first bank read 2.68 ps for the major carry and its return at slow (schematic,
blocks kick run), because a closing switch waited for its plates to fall from vdd/2,
and its changes acted 1.0 to 1.5 ns after the reference edge in the loop. Each attempt
is in the design failures and the recorded runs. The loop's kick run has no still
twin, so its sums are read within a few hundredths of a ps.

### Fine bank layout

The fine bank is drawn by `layout/fine_bank.py` (`make layout`), which places the PDK's
own cmim, nmos, rhigh, ptap1 and via_stack generators in KLayout, with each unit's
sizes read from `spice/fine_bank.sp`. The units are tiles stacked up the bank, each a
Cb strip and a Ca strip over a vss strap, and the two tank sides are mirror images about
the axis, where each unit's two floating switches sit and the code lines run down to
their ports along the bottom edge. The four tracking groups are interleaved along the
bank. Every code line has vss shields beside it and a vss plane under it, so no line
faces another, and none couples to another unit's plate by more than a few aF. `doc/layout.rst` gives the floorplan's reasons. The GDS
is built in `build/layout/` and never committed; `scripts/plot_layout.py` draws the
picture from it.

![Fine bank layout](doc/img/layout.png)

The units are solved for the drawn plates' wiring, fitted to the extraction
(`scripts/bank_sizes.py`), and the binary and prop trims are fitted on the extracted
bank. Magic's netlist leaves each resistor's body a floating node, which the PDK's
resistor model already accounts for and which made every transient six times slower,
so `scripts/reduce_bank.py` drops those nodes and lumps couplings under 10 aF to
ground. That reduced netlist is the one that `signoff/spilc.toml` simulates in every
bench, while `signoff/fine_bank.toml` judges the layout and Magic's own netlist.

| Figure (extracted) | Limit | typ | slow | fast | Source |
|---|---|---|---|---|---|
| Area | | 44,399 µm² (74.86 × 593.09 µm) | | | fine_bank lvs |
| Wiring capacitance, Magic's netlist | | 5,469 fF | | | fine_bank pex |
| DRC (PDK's KLayout deck, no density rules), LVS (378 devices, 58 ports) | clean | clean | | | fine_bank drc, lvs |
| Fine step as a share of the design tank, 8 coarse settings | 180 to 220 ppm | 201.7 to 202.3 | 202.4 to 202.9 | 199.6 to 200.2 | fine_bank fine_step |
| Layout fault (one Cb drawn at its Ca's size) | caught | caught by LVS | | | fine_bank faults |

The tuning curves below show every band's resonance range and the least, mean and
greatest fine step in each band by .ac, before the large-signal calibration (the
extracted bank in the blocks bench of the CI run in Recorded runs). `scripts/plot_tuning.py`
draws them from the run folders of the blocks bench.

![Tuning curves](doc/img/tuning.png)

The phase noise by source at typ is a model estimate. Devices are silent in transient,
so the oscillator's noise comes from .noise at 16 bias points of its cycle, weighted by
the impulse sensitivity function from 20 charge kicks in one transient. The reference
is taken as a 125 MHz crystal oscillator with -140 dBc/Hz at 10 kHz and a -160 dBc/Hz
floor. `scripts/plot_phase_noise.py` draws the plot from the record of the blocks bench
in the same CI run.

![Phase noise by source at typ](doc/img/phase_noise_typ.png)

`make settle CORNER=typ` runs the whole transistor deck from three codes off and 60 ps
of phase error. The recorded run (schematic, made with the first loop's fine bank and
not yet repeated with the present one) pulls the phase to zero in 14 reference
cycles and then holds the acquire gear's limit cycle of about ±10 ps, with 32
oscillator periods in every reference cycle. Its plot is drawn by
`scripts/plot_settle.py`.

![Transistor settling at typ](runs/settle_typ.png)

## Verification

You need the tools below on the path. `.ci/run` installs the Python packages and the
Debian packages it uses, and stops with a message when one of the others is missing.

| Tool | Used for |
|---|---|
| ngspice 45 with d_cosim and ivlng | every bench |
| Icarus Verilog | the logic in co-simulation, its tests and the logic bench |
| cocotb (from the Python registry) | the logic bench around the clock model |
| Yosys | the synthesis check of the logic, and the flow's synthesis |
| OpenROAD and its flow scripts under `$FLOW_HOME` | the logic's layout (`make flow`) |
| signoff | the project's sign-off |
| KLayout 0.30 with the PDK's device generators | the fine bank's layout, and the PDK's DRC deck under signoff |
| Magic and netgen | the fine bank's extraction and LVS, under signoff |
| IHP SG13G2 PDK under `$PDK_ROOT` | models, standard cells and device generators |

Run the unit tests with

    python3 -m pytest -q tests

`signoff` is the project's sign-off. `make signoff` runs `signoff run` on every
configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. Run
`make extract` first: it draws the fine bank (`make layout`), extracts it with
`signoff extract` and reduces that netlist for the transient benches. There are two
configurations. `signoff/spilc.toml` holds every row of the specification and
simulates the reduced extraction of the bank, and `signoff/fine_bank.toml` holds the
bank's DRC, LVS, extraction, its own fine step row on Magic's netlist at every corner
and its layout fault. The
rows that are not met yet, and the parts of the specification that are not built yet,
are listed in `signoff/pending`, which CI prints. While you design, run one bench at one
corner with `make blocks CORNER=typ` (or `loop`, `detector`, `logic`). `make fit-bank`
refits the fine bank's binary and prop trims by .ac at the three corners on its reduced
extraction, and writes them and the unit sizes solved for them into
`spice/fine_bank.sp` (`make extract` then draws them); `python3 scripts/bench.py kick --corner typ` runs the blocks
bench's kick run alone, and `kick_loop` the loop bench's warm-up with its kick run.

| Bench | What it runs |
|---|---|
| blocks | tank admittance in every coarse band and fine state, oscillator transients at three bands that calibrate the band frequencies and each fine bit's weight in large signal, the worst voltage of each device class on the tank, range, overlap, fine and prop steps, a kick run in band 63 with each bank line driven through its own line cell's model at its routed wire and arrival, from behavioural sources, and its still twin (the kicks of four pairs of a change and its return, and the delays of capacitance switched in and out), then the phase-domain model, which applies those delays at every code change, with its oscillator noise, impulse sensitivity and detector noise benches |
| loop | band choice and slope by .ac, the oscillator's frequency from a probe and a warm-up of the whole transistor deck with the coarse bank started at its operating point, which goes on as the loop's own kick run (a bench logic, `benches/kick_cosim.sv`, makes the four pairs of code changes at reference edges 4 ns apart, and the delays of capacitance switched in and out are fitted from the reference edge at the detector), behavioural settling with those delays applied to every fine and prop bit with the transistor detector, driven through the reference path and through one of div8's own flip-flops and its detector driver, and the co-simulated logic, then a run of the whole deck to the first judged edge that places the reference, then three ten-reference-cycle runs of the whole transistor deck side by side, each loaded with the logic state, phase error and reference delay to the detector pin of the settling's own last cycle and primed by one reference edge before the judged cycles: quiet in the track gear, and a +15 ps and a -15 ps reference step in the acquire gear, each compared cycle by cycle with the phase-domain model started from the same logic state and stepped with the run's own decisions. The quiet run's figures are refused when its decisions never change sign and its phase stays more than 2 ps on one side of the balance. In the whole deck every bank and code line is driven through a model of its own line cell in the logic (sg13g2_buf_8, inv_8, buf_16 or inv_16: its edge, output resistance and capacitance and its delay from the reference edge, measured by the line bench at the run's corner, its routed wire and a 20 fF route), and the current that the cell sources into its line is drawn from vdd |
| detector | the detector's offset between its two pins, with the reference pin driven from a 50 ohm source through `ref_buf` and div through `div8_drive`: one run settles the detector just before the decision, and every trial of a ten-step bisection restarts from that state. The nominal run takes reference pin edges of 10 ps, 100 ps, 300 ps, 1 ns and 2 ns and prints the offset and the reference path's delay for each; each mismatch sample takes the 300 ps edge |
| fine_step (`signoff/fine_bank.toml`) | the bank alone on Magic's netlist by .ac at 4 GHz, at each of the eight settings of coarse bits 3 to 5, in every fine code and with the prop unit alone; its step is read against the tank that the schematic's groups are sized for (`ctank0` and `cunit` in `spice/fine_bank.sp`), scaled with the corner's cmim |
| flow | `flow/run.sh`: the logic through the stock OpenROAD flow, timed after routing at the slow and fast Liberty corners one at a time, with its route, antenna and output cell checks |
| logic | the Icarus reset test of `spilc_top` with every input unknown, and the self-checking logic bench, in which cocotb closes the loop around a clock model fed with the recorded band gains of each corner; its cases include div8 put into its unused cycle in a search window, in the track gear and in lock, each of which must end in lock without a new enable, a loss of lock that must end in lock and not in fail, and a stuck state line that must end in fail |

A run of the loop bench outside sign-off can be perturbed to show that no verdict
turns on the last digits of a simulation: `SPILC_REFERENCE_SHIFT_PS=0.05` moves the
transistor runs' reference after its placement, and `SPILC_STEP_SCALE=0.999` scales
every 200-step transient's step. A perturbed run prints both in its figures, and CI
sets neither.

`python3 scripts/bench.py balance --corner typ` settles the loop at two largest steps
and runs three quiet cycles of the whole deck beside the behavioural record, to show
that the transistor runs start at the loop's balance.

`python3 scripts/bench.py quiet --corner typ --coarse 0 --folder build/quiet` runs the
loop bench's quiet run alone in the band that you give, with the reference moved to
that band's frequency at fine code 32 divided by 32, so the loop locks near fine 32.
The centre is taken from `.ac`, then from the probe and last from the warm-up, and
every stage of the loop bench then runs at that reference. The quiet run takes the
divider's edge from a run of the whole deck with its own logic presets, because at slow
in band 63 div8's start after its reset moved by up to 1.2 ns with the logic's program
and presets, and a second warm-up with the loop logic gives the fit. The run writes its figures,
its phase errors and fine codes to `quiet.json`. A run whose quiet figures the loop
bench would refuse, or that fails, still writes `quiet.json` with the reason (under
`refused` or `failed`) and exits non-zero. The warm-up lasts longer with a reference
below 125 MHz, because the divider's edges come later in a slower band. `--coarse` is
taken by this mode only.

`make settle CORNER=typ` runs the whole transistor deck with the extracted bank from
preset codes in the track gear with a phase error for 300 reference cycles, and records
the result and its plot in `runs/`. On the final design the run settled without a count
error but ended about 12 cycles before the lock flag (`signoff/pending`,
`settle-lock-flag`). `make crossings` runs
each block's shortest bench (bias, oscillator at bands 0 and 63, CML divider and
buffer, TSPC divider and div8, div8's hold and reset with the clock stopped, div8 from
an unused state and its reset, and the detector at every reference pin edge) once at
four crossings of the corners: slow process cold, fast process hot at low supply, and
each process with the other corner's resistors and capacitors, with the fine bank's
reduced extraction. It writes its record, Blocks at the corner crossings, to `runs/crossings.md`, with every miss listed. Any run
outside sign-off takes the extracted bank when `SPILC_BANK` names its netlist
(`SPILC_BANK=build/extracted/fine_bank_reduced.spice`), and the schematic otherwise. `python3 scripts/crossings.py --bench
detector` runs one bench alone, and `--corners slow fast` runs the chosen benches at
those sign-off corners instead, without a record.

`make sweep` runs the blocks bench at typ, slow and fast with the extracted bank, and
the phase-domain model in every one of the 64 coarse bands on each corner's band table
(`bands.json` in the bench's folder), each band scaled to run at the target at fine 32.
It records each band's fine and prop steps, phase and frequency slew, limit cycle,
deterministic jitter and largest spur, and the transistor quiet runs at coarse 0, 16,
32, 48 and 63 beside the model, in `runs/sweep.md`, `runs/sweep.json` and
`runs/sweep.png`. Every failure is listed there, and the sweep then exits non-zero.
`python3 scripts/sweep.py --corners typ --no-transistors` runs the model part at one
corner, and `--reuse-blocks` takes the band tables of an earlier sweep's blocks runs.

The unused-state bench (`benches/div8_unused.sp`) starts div8 in 0100 (s0 s1 s2 s3)
with `.ic` on every flip-flop's master and slave node, clocks it at 1 GHz for 17
clocks, resets it for 7.5 ns with the clock running and clocks it 10 more times. A
plain Johnson ring stays in its unused cycle of eight (0100, 1010, 1101, 0110, 1011,
0101, 0010, 1001), where div rises three times in 8 clocks, and the reset must bring it
to 0000 and then through the legal cycle, where div rises once. The state is read 0.6
of a clock after each edge and given as s0*8 + s1*4 + s2*2 + s3.

`make reference` runs the reference deck, 50 ns of the oscillator without the fine bank
at typ, whose cells are copies frozen in the deck so that its cost never follows the
design. CI runs it first and alone, fails when it stops short or reads another
frequency or amplitude, and states every bench's CPU time also as a number of reference
decks (Recorded runs, section Reading CPU times).

The logic bench reads the band gains of typ, slow and fast from
`tests/logic/band_gains.csv`, which `scripts/band_gains.py` generates from the run
folders of the blocks bench. Benches share no results in CI, so this file is committed
and must be generated again after a change to the tank.
