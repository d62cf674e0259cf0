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
| fine_bank | ta tb fine[5:0] prop coarse[5:3] vdd vss | ratiometric bank, 200 ppm of the tank a code, prop a quarter code |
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

| Module | Function |
|---|---|
| early_capture | captures the decision on ref's falling edge |
| bb_filter | proportional-integral filter in three gears, with a first-order ΣΔ on the integral's fraction |
| lock_detect | declares lock after 256 cycles within one code with a sign change in every 16; loses it on a divider slip of two counts or a railed integral |
| spilc_logic | holds the preset coarse code and shifts gears |
| spilc_cosim | wrapper with one input and one output vector for ngspice's d_cosim |

The filter's gears are listed below. Each gear ends after 16 sign changes of the
decision.

| Gear | Fine code | Integral step | prop |
|---|---|---|---|
| acquire | integral ± 8 codes | 1/8 code | 0 |
| pull-in | integral ± 1 code | 1/32 code | 0 |
| track | ΣΔ of the integral | 1/64 code | decision |

The full start-up sequencer, the band search and the register block are not built
yet, so the loop starts from preset codes.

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
| Icarus Verilog | the logic in co-simulation and its tests |
| Yosys | the synthesis check of the logic |
| signoff | the project's sign-off |
| IHP SG13G2 PDK under `$PDK_ROOT` | models and standard cells |

Run the unit tests with

    python3 -m pytest -q tests

`signoff` is the project's sign-off. `make signoff` runs `signoff run` on every
configuration in `signoff/`, and only a last line of SIGNOFF PASS is signed off. The
rows that are not met yet, and the parts of the specification that are not built yet,
are listed in `signoff/pending`, which CI prints. While you design, run one bench at one
corner with `make blocks CORNER=typ` (or `loop`, `detector`).

| Bench | What it runs |
|---|---|
| blocks | tank admittance in every coarse band and fine state, transients at three bands, range, overlap, fine and prop steps |
| loop | band choice and oscillator fit at the transistor run's step, behavioural settling with the transistor detector and co-simulated logic, then twenty reference cycles of the whole transistor deck with a 15 ps reference step after cycle 10 |
| detector | the detector's offset by bisection, one run for each mismatch sample |

`make settle CORNER=typ` runs the whole transistor deck from preset codes with a
phase error until it settles, and records the result in `runs/`.
