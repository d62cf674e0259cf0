# spilc

spilc is a 4.0 GHz integer-N digital bang-bang LC PLL on IHP SG13G2, the clock
generator from which an SoC divides its core, fabric and peripheral clocks. A 125 MHz
reference and a divide ratio of 32 set the output. The LC oscillator is tuned by a
6-bit coarse bank and a 6-bit ratiometric fine bank. Each fine code moves the frequency
by 100 ppm, the same fraction of the tank in every coarse band, so a plain bang-bang
loop keeps its slew, limit cycle and reference spur across band, process, supply and
temperature without gain calibration.

```
 ref 125 MHz ──► bbpd ──early──► logic (gears, PI filter + ΣΔ, lock detect)
                  ▲                 │ coarse[5:0]   │ fine[5:0], prop
                  │                 ▼               ▼
                  │   coil ═══ osc_core ═══ coarse_bank ═══ fine_bank
                  │                 ║ 4 GHz
 div 125 MHz ◄── div8 ◄─ tspc_div2 ◄─ cml_cmos_buf ◄─ cml_div2
   (Johnson,     1 GHz              2 GHz CMOS = clk_out   2 GHz CML
    state[3:0] ──► logic)
 cgm_bias ──► tail and base bias of osc_core, cml_div2, cml_cmos_buf
```

## Blocks

Every block is a hand-written SPICE subcircuit in `spice/`, with the reason for each
device size beside it. `spice/spilc_core.sp` connects them with estimated route
capacitance. The coil is a pi model, because the PDK has no inductor model.

| Block | Ports | Function |
|---|---|---|
| coil | ta tb ct sub | 1.2 nH differential, Q of 10 at 4 GHz, centre tap to vdda |
| osc_core | ta tb vb vdda vss | npn13G2 cross-coupled pair, capacitively divided base drive, rppd tail |
| coarse_bank | ta tb coarse[5:0] vdd vss | binary cmim bank, 7.8 fF differential unit |
| fine_bank | ta tb on[26:0] off[26:0] vdd vss | ratiometric bank of 27 units, 200 ppm of the tank a code, prop a quarter code |
| cml_div2 | ip in op on ib vdda vss | npn latches over an AC-coupled sg13_lv clock pair |
| cml_cmos_buf | ip in ib clk_out vdda vdd vss | npn stage, AC-coupled self-biased inverters |
| tspc_div2 | clk q vdd vss | TSPC divide-by-2 |
| div8 | clk rst_n state[3:0] div vdd vss | Johnson counter of four kit flip-flops |
| bbpd | ref div early vdd vss | matched input buffers, aperture replica, StrongARM sampler, SR latch |
| cgm_bias | vdda vss en ib_div ib_buf vb | constant-gm bias with start-up, rppd referenced |

The oscillator, the CML divider, the buffer's npn stage and the bias run from vdda
(1.5 V). Everything CMOS runs from vdd (1.2 V).

## Logic

The loop logic in `rtl/` is synthesisable SystemVerilog clocked by the reference.
`early` is captured on the falling edge of ref and acted on at the next rising edge.
`spilc_top` holds the whole logic. The loop deck co-simulates `spilc_logic`, the filter
and lock detector started from preset states, through `spilc_cosim`.

| Module | Function |
|---|---|
| spilc_seq | start-up sequencer: enable, bias settle, divider release, coarse search, fine search, acquire, pull-in, track, locked, lost and fail, with a 16 µs watchdog |
| band_search | binary search of coarse at fine 12, then of fine, counting div8's states against ref over 256-cycle windows |
| early_capture | captures the decision on ref's falling edge |
| bb_filter | proportional-integral filter in three gears, with a first-order ΣΔ on the integral's fraction |
| lock_detect | declares lock after 256 cycles within one code with a sign change in every 16; loses it on a divider slip of two counts, a half cycle whose count is not 4 ± 1, or a railed integral |
| fine_decode | gates each of the fine bank's 27 units by its fine or prop bit and its coarse bit |
| spilc_regs | APB register block, with a request and acknowledge handshake into the ref domain |
| spilc_logic | filter and lock detector with preset states, for the loop deck |
| spilc_cosim | wrapper for ngspice's d_cosim, one input vector and three output vectors of at most 32 bits |
| spilc_top | the sequencer, search, filter, lock detector and registers together |

div8's state reaches the ref domain through two-flop synchronisers on both edges of
ref, each with its second flop on the opposite edge. In lock every ref edge falls on a
div8 transition, and the Johnson code changes one bit at a time, so a late resolve moves
a sample by one count at most. The half-cycle rule needs a reference duty cycle of 38 to
62 %.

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

## Results

Every figure below comes from schematic simulations (no layout is drawn yet), made by
the CI run recorded in `runs/README.md` unless the row says otherwise. Figures of the
model rows do not exist yet, because the phase-domain model is not built.

| Row | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency, every bit set | at most 3.90 GHz | 3.625 | 3.459 | 3.818 | blocks |
| Highest frequency, every bit clear | at least 4.10 GHz | 4.406 | 4.212 | 4.625 | blocks |
| Least overlap of adjacent bands | at least 30 % | 43.5 | 42.4 | 44.1 | blocks |
| Least fine step, every band | at least 90 ppm | 96.5 | 95.7 | 95.6 | blocks |
| Greatest fine step, every band | at most 110 ppm | 104.3 | 104.9 | 103.4 | blocks |
| Prop step, least and greatest | 22.5 to 27.5 ppm | 23.9, 26.4 | 23.7, 26.4 | 23.6, 26.2 | blocks |
| Detector offset, mean and 3 sigma (30 seeds, population sigma of the printed samples; signoff reads 7.78 ps at slow) | within 5 ps | 0.72 ± 3.29 | 3.69 ± 4.02 | 0.09 ± 2.50 | detector |
| Loop reaches and holds lock (typ row and every corner) | 1 | 1 | not recorded | 1 | loop |
| Divided periods not 32 oscillator periods, 20 cycles | 0 | 0 | not recorded | 0 | loop |
| Decisions of wrong sign or code step, 20 cycles | 0 | 0 | not recorded | 0 | loop |
| Static phase error with the detector's 5 ps | at most 10 ps | 14.5 | not recorded | 16.1 | loop |
| Deterministic jitter, cycles 1 to 10 | at most 4 ps | 2.45 | not recorded | 5.28 | loop |
| Reference spur | at most -42 dBc | -68.9 | not recorded | -60.4 | loop |
| Power of both supplies in lock | at most 36 mW | 11.5 | | | loop |
| Behavioural settling, lock declared at cycle | | 390 | 400 | 389 | loop |

The fast-corner blocks figures come from `make blocks CORNER=fast`, because the CI
run's blocks bench at fast stopped at its time limit before it finished. The loop bench
at slow did not finish within its 90-minute limit in that run, so its transistor figures
at slow are not recorded yet. The static phase error and the jitter at fast miss their
limits, because the transistor oscillator runs 83 to 133 ppm faster than the
behavioural fit, so the phase walks early through the twenty transistor cycles. These
rows are listed in `signoff/pending`.

The tuning curves below show every band's resonance range and the least, mean and
greatest fine step in each band. `scripts/plot_tuning.py` draws them from the run
folders of the blocks bench.

![Tuning curves](doc/img/tuning.png)

`make settle CORNER=typ` runs the whole transistor deck from three codes off and 60 ps
of phase error. The recorded run (schematic) pulls the phase to zero in 14 reference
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
| Yosys | the synthesis check of the logic |
| signoff | the project's sign-off |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |

Run the unit tests with

    python3 -m pytest -q tests

`signoff` is the project's sign-off. `make signoff` runs `signoff run` on every
configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. The
rows that are not met yet, and the parts of the specification that are not built yet,
are listed in `signoff/pending`, which CI prints. While you design, run one bench at one
corner with `make blocks CORNER=typ` (or `loop`, `detector`, `logic`).

| Bench | What it runs |
|---|---|
| blocks | tank admittance in every coarse band and fine state, oscillator transients at three bands that calibrate the band frequencies and each fine bit's weight in large signal, the worst voltage of each device class on the tank, range, overlap, fine and prop steps, then the phase-domain model with its oscillator noise, impulse sensitivity and detector noise benches |
| loop | band choice and slope by .ac, the oscillator's frequency from the whole transistor deck's warm-up, behavioural settling with the transistor detector driven through div8's output stage and the co-simulated logic, then three ten-reference-cycle runs of the whole transistor deck side by side: quiet, a +15 ps and a -15 ps reference step |
| detector | the detector's offset by bisection with div driven through div8's output stage, one run for each mismatch sample |
| logic | the Icarus reset test of `spilc_top` with every input unknown, and the self-checking logic bench, in which cocotb closes the loop around a clock model fed with the recorded band gains of each corner |

`make settle CORNER=typ` runs the whole transistor deck from preset codes with a
phase error until it settles, and records the result in `runs/`.

The logic bench reads the band gains of typ, slow and fast from
`tests/logic/band_gains.csv`, which `scripts/band_gains.py` generates from the run
folders of the blocks bench. Benches share no results in CI, so this file is committed
and must be generated again after a change to the tank.
