# Recorded runs

Every figure here comes from a simulation of the blocks in `spice/` as schematics with
estimated wire loads, with the fine bank extracted from its layout from the CI run of
the drawn fine bank on, or from the phase-domain model where it says so.
CPU times are ngspice's (or Icarus's) user time summed over a bench's runs, read from
the `took` lines that the benches print. The CI runs below were made in a fresh clone
of the project with `bash .ci/run` on the 8-core machine, with an empty HOME and
`../shared` beside the clone.

## Reading CPU times

CPU times hold only for the machine that gave them, because the same commit's CI took
299 CPU-min on one 8-core machine and 126 on another. CI therefore first runs a fixed
reference deck alone (`make reference`), which is 50 ns of the oscillator without the
fine bank at typ: coil, core and coarse bank at code 32 as copies frozen in the deck, a
fixed 1.28 V base bias, trap at a 1 ps step and one ngspice thread. The deck fails
unless it runs its whole length within 1 % of 4.095 GHz and 5 % of 1.71 V peak to peak.
CI prints `ci: reference deck N CPU-s (M CPU-s a ns)` before anything else starts, and
at its end each bench's CPU time at each corner, from the benches' `took` lines, and its
own total, each also as a number of reference decks. On an 8-core machine (`nproc` 8,
AMD EPYC as /proc/cpuinfo names it) the deck took 26.0 to 27.0 CPU-s in eight runs (0.52
to 0.54 CPU-s a ns) at a load average of 3 to 7 from other work. The records below were
made before the reference deck and give CPU-s alone.

## CI run of the document corrections

The run on commit 3d599cf (the SDC's input delay on ``early`` raised to 1.0 ns, the
logic bench's time-out raised to 30 minutes, and documents), in a clean clone with an
empty HOME and a read-only copy of `../shared` beside it, ended with exit 0 after 73 min
10 s of wall time and 26,530 CPU-s (442 CPU-min), on an 8-core machine (`nproc` 8, AMD
EPYC as /proc/cpuinfo names it) that ran the loop bench 2.25 times slower than the
machine of the CI run of the final design. Nothing else ran on the machine. The
reference deck took 37.9 CPU-s (0.758 CPU-s a ns), so the run is 700 reference decks;
on the same machine an hour earlier the deck took 52.7 CPU-s while the loop and blocks
benches cost within 8 % of this run's, so the deck's reading moved more than they did.
`signoff/fine_bank.toml` ended SIGNOFF PASS (area 44,399 um^2). `signoff/spilc.toml`
ended SIGNOFF PASS: all 35 row items passed and its three planted faults were caught in
1,149 s; the stretch rows `supply_jitter` (9.22 ps at slow) and `bandwidth_spread`
(21.4 % at slow) were printed as missed. `make test` ran 567 tests. Every row's figure
in the spec table equals the CI run of the final design's to its printed digits, the
flow's too: setup slack 0.4249 ns, hold slack 0.0951 ns, 3,695 cells.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 1,328 CPU-s | 1,439 CPU-s | 1,499 CPU-s |
| loop | 4,954 CPU-s | 4,977 CPU-s | 4,942 CPU-s |
| detector, 31 runs | 224 CPU-s | 314 CPU-s | 244 CPU-s |
| logic (no corner) | 200 CPU-s, 345 s of wall time | | |
| flow (no corner) | 1,551 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 83 CPU-s | 82 CPU-s | 83 CPU-s |

The run before it, on commit 741c043 (the documents and the SDC alone), on the same
machine, failed: the logic bench had finished 55 of its 73 cases when its time-out of 5
minutes stopped it, so `logic_bench`, `logic_reset` and the fault `coarse_step_reversed`
failed (Design failures, Logic bench over its time limit). Its other 33 rows passed with
the same figures, and it took 73 min 27 s and 26,763 CPU-s, with the reference deck at
52.7 CPU-s.

## CI run of the final design

The run on commit 8c2f2c6 (the reference path's jitter at its switching point, the
supply sensitivities, the quiet run in any band, the sweep and the settling to the lock
flag), in a clean clone with an empty HOME and a read-only copy of `../shared` beside
it, ended with exit 0 after 41 min 59 s of wall time and 11,940 CPU-s (199 CPU-min), on
the 8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo names it). It was confined to
seven cores, because the settling run held the eighth, and for its first half the
sweep's last quiet runs and its direct carries ran beside it, so its wall time is
longer than alone. The reference deck took 25.9 CPU-s (0.519 CPU-s a ns), so the run is
460 reference decks. `signoff/fine_bank.toml` ended SIGNOFF PASS. `signoff/spilc.toml`
ended SIGNOFF PASS: all 35 row items passed and its three planted faults were caught in
561 s; the stretch rows `supply_jitter` (9.22 ps at slow) and `bandwidth_spread` (21.4 %
at slow) were printed as missed. `make test` ran 567 tests. Every value that signoff
printed equals the release check's below, line for line.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 577 CPU-s | 630 CPU-s | 634 CPU-s |
| loop | 2,201 CPU-s | 2,198 CPU-s | 2,204 CPU-s |
| detector, 31 runs | 142 CPU-s | 173 CPU-s | 126 CPU-s |
| logic (no corner) | 80 CPU-s | | |
| flow (no corner) | 652 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 72 CPU-s | 72 CPU-s | 71 CPU-s |

| Row | typ | slow | fast |
|---|---|---|---|
| Major carry and its return (blocks, budget 0.16 ps) | 0.003 ps | 0.088 ps | 0.030 ps |
| Static phase error | 5.24 ps | 5.75 ps | 5.52 ps |
| Deterministic jitter | 0.95 ps | 0.96 ps | 1.20 ps |
| Reference spur | -78.0 dBc | -85.9 dBc | -76.9 dBc |
| Model agreement | 5.8 % | 7.6 % | 4.4 % |
| Integrated jitter at a 2 ns pin edge (model) | 0.850 ps | 0.994 ps | 0.736 ps |
| Lock from reset (model) | 30.3 us | 31.4 us | 31.0 us |
| Bandwidth at the 30 ps edge (model) | 9.64 MHz | 11.13 MHz | 9.25 MHz |
| Supply ripple, stretch (model from transistor sensitivities) | 6.61 ps | 9.22 ps | 4.76 ps |

The loop's figures equal those of the CI run of the line cells by reset level, so the
quiet run's reference threading left the loop bench at 125 MHz as it was. The whole
deck ran at 5.7 CPU-s a nanosecond in the three transistor runs at typ, against 5.2
alone in earlier runs, because of the runs beside it.

## Sweep of every band

`make sweep` (scripts/sweep.py) ran on commit 8fab348 with four runs at a time beside
the release check: the blocks bench at typ, slow and fast (487, 541 and 543 CPU-s), the
model in every band (90 CPU-s) and the fifteen transistor quiet runs (15,675 CPU-s,
1,033 to 1,334 CPU-s each). It exited 1 with one failure, the quiet run at slow in band
16, which stopped in its warm-up on a solver step (Design failures, Warm-up stopped at
slow in band 16). The sweep then gained the direct carries, and `python3 scripts/sweep.py
--reuse-blocks --reuse-transistors --jobs 3` took those band tables and quiet runs, ran
the model again (97 CPU-s, the same figures) and the direct carries at both end bands of
every group of eight bands (1,311, 1,361 and 1,541 CPU-s at typ, slow and fast, beside
CI), and wrote `sweep.md`, `sweep.json` and `sweep.png`, which say so. The direct fine
steps read 97.1 to 104.3 ppm at typ, 99.1 to 105.8 at slow and 94.5 to 101.9 at fast,
the prop steps 22.6 to 26.3 ppm, all inside their rows, and no step departs from its
.ac twin by more than 1.8 ppm. The quiet run at slow in band 16 with every step 1 %
longer (`SPILC_STEP_SCALE=1.01`, 1,332 CPU-s) ran to its end and locked. The figures are
summarised in the README (Sweep of every band).

## Full transistor settling on the final design

`make settle CORNER=typ` ran on commit 0909b5c's circuits (the extracted bank, div8 and
the reference path as they stand in the CI run of the final design) with the bench of
commit 9221849, alone on one core of the 8-core machine. It chose coarse band 27, took
the warm-up's fitted code 18.365 into the integral, started in the track gear with div
6 ps late, and ran the whole transistor deck for 300 reference cycles (2.41 us) at
1.247 ps a step: 10,943 CPU-s and 10,981 s of wall time in ngspice (4.5 CPU-s a ns),
11,246 CPU-s in all. No cycle held a count error. The phase error fell from 4.7 ps
through zero at cycle 26 and came back to the balance by cycle 56, with 27 and then 29
equal decisions in a row, and from there held between -0.9 and +0.4 ps (-0.39 ps on
average over the last 40 cycles, 1.21 ps peak to peak), with a sign change in at least
every 12 cycles and the integral between 18.21 and 18.33 codes. The lock flag did not
rise within the 300 cycles: each run of 16 equal decisions restarts the lock detector's
count, so its 256 stable cycles began again at cycle 56 and would end near cycle 312
(Design failures, Full settling ended before the lock flag). `settle_typ.log`,
`settle_typ.json` and `settle_typ.png` are the run's record; the plot is drawn by
`scripts/plot_settle.py`.

![Transistor settling at typ](settle_typ.png)

Before the bench was changed to run to the lock flag, the same deck ran 30 cycles from
fine code 21, three codes above the fitted code, with div 60 ps late in the acquire gear
(1,621 CPU-s, 1,340 s wall, 5.0 CPU-s a ns): the phase error fell from 59.7 ps to zero
in 12 cycles and then held the acquire gear's limit cycle of -7.2 to +14.0 ps with no
count error. `settle_acquire_typ.log`, `.json` and `.png` are that run's record.

## Release check of the final design

`signoff run signoff/spilc.toml --release` was run once, on commit 8fab348 in a fresh
clone after `make extract`, with an empty HOME, confined to three cores of the 8-core
machine (`nproc` 8, AMD EPYC) beside the sweep and the settling run. It ended SIGNOFF
PASS with exit 0 after 67 min 26 s of wall time and 10,678 CPU-s: all 35 row items
passed, the three planted faults were caught in 830 s, and signoff's release bars found
nothing open. The stretch rows `supply_jitter` (9.22 ps at slow against 2) and
`bandwidth_spread` (21.4 % at slow against 15) were printed as missed and gate nothing.
signoff's release bars read only its own checks, and `signoff/pending` still holds the
project's own rows (`loop-budget`, `ci-budget`, `bias-crossings`, `line-skew` and the two
stretch rows), so by the specification no release is cut while they stand. Every
blocks, loop and detector figure of the run equals the blocks runs outside CI and the
last CI run of the loop to its printed digit; the datasheet's electrical characteristics
(`doc/characteristics.rst`) are generated from its values.

## Runs outside CI for the reference path, the supply ripple and the quiet run

These runs were made on the 8-core machine (`nproc` 8, AMD EPYC) beside other runs of
the same work, two ngspice runs at a time, so their CPU-s carry some contention.

### Reference path's noise (model estimates, blocks bench)

`signoff sim signoff/spilc.toml blocks` at each corner with the reference path's new
estimate (its noise at its switching point, Design failures, Reference path
noise read on the wrong branch) gave the figures below. The row takes the 2 ns pin
edge. The bench took 474, 540 and 500 CPU-s in ngspice at typ, slow and fast, of which
the model's benches took 64 to 71.

| Figure | typ | slow | fast |
|---|---|---|---|
| ref_buf's switching point, where its rising branch's gain is one | 0.771 V | 0.729 V | 0.810 V |
| its bandwidth there | 100 MHz | 79 MHz | 204 MHz |
| its noise at the pin, from 10 kHz, over that bandwidth | 0.921 mV | 1.064 mV | 0.808 mV |
| added jitter, 300 ps, 1 ns, 2 ns pin edges | 0.29, 0.96, 1.92 ps | 0.35, 1.17, 2.33 ps | 0.24, 0.80, 1.60 ps |
| detector sigma, loop's 30 ps edge | 0.034 ps | 0.059 ps | 0.023 ps |
| integrated jitter, 30 ps edge | 0.350 ps | 0.302 ps | 0.336 ps |
| integrated jitter, 300 ps, 1 ns, 2 ns pin edges | 0.360, 0.541, 0.850 ps | 0.357, 0.601, 0.994 ps | 0.346, 0.482, 0.736 ps |
| bandwidth, 30 ps edge and 2 ns edge | 9.64, 2.38 MHz | 11.13, 2.12 MHz | 9.25, 2.59 MHz |
| lock from reset, worse of the 30 ps and 2 ns edges | 30.3 us | 31.4 us | 31.0 us |

At typ the 2 ns figure is made of 0.61 ps from the reference path, 0.57 ps of
quantisation, 0.18 ps from the oscillator and 0.05 ps from the reference. A sweep step
of 0.1 mV in place of 0.05 mV and a noise analysis of 40 points a decade in place of 20
moved the pin noise at typ from 0.9211 to 0.9210 and 0.9213 mV. The reference path's
bench alone (`make crossings` with `--bench ref_noise`, 4 CPU-s a crossing) read an
added jitter at 2 ns of 1.77 ps (slow and cold), 2.34 ps (fast, hot, low supply), 2.35
ps (slow with bcs passives) and 1.59 ps (fast with wcs passives); at slow and cold the
first version of the bench let the noise run leave the rising branch and refused it,
and holding every node of the path with node sets mended that. ref_buf was not changed,
because the integrated jitter row holds at 2 ns at every corner.

### Supply ripple (model estimate from transistor sensitivities, blocks bench)

The blocks bench measures each sensitivity from two runs with one supply moved 20 mV
either side, and the model's loop takes 20 mV peak to peak at 10 MHz on each supply in
turn (Design failures, Buffer delay on vdd reaches the output). Runs of
`signoff sim signoff/spilc.toml blocks` on the supply branch gave:

| Figure | typ | slow | fast |
|---|---|---|---|
| oscillator pushing from vdda, from vdd | +630, +1297 ppm/V | +2034, +1891 ppm/V | +361, +609 ppm/V |
| delay from the tank to clk_out, to vdda and to vdd | -11.9, -282.8 ps/V | -15.7, -383.2 ps/V | -10.7, -188.1 ps/V |
| delay from clk_out to div, to vdd | -744 ps/V | -1148 ps/V | -474 ps/V |
| delay from the reference pin to ref_det, to vdd | -60.4 ps/V | -88.1 ps/V | -32.8 ps/V |
| jitter at clk_out from vdda, from vdd | 0.50, 6.12 ps pp | 1.09, 8.13 ps pp | 0.50, 4.26 ps pp |
| `supply_jitter_pp_ps`, stretch row of 2 ps | 6.61 | 9.22 | 4.76 |
| the sensitivity runs' CPU | 51 CPU-s | 51 CPU-s | 55 CPU-s |

Steps of 10 and 40 mV agreed with 20 mV within 0.7 % in every sensitivity except the
small vdda delay to clk_out, and delay decks at 50, 100 and 200 steps a cycle and
oscillator runs at 25, 50.5 and 100.5 within 3 %; fed through the model, these moved
the row's figure by -0.2 to +2 %.

### Quiet run in one band (schematic, loop bench's quiet mode)

`python3 scripts/bench.py quiet` with the extracted bank, on the quiet branch's last
bench code, gave:

| Figure | typ, coarse 0 | slow, coarse 63 |
|---|---|---|
| band centre at fine 32, .ac, probe, warm-up | 4.36421, 4.36613, 4.36631 GHz | 3.46508, 3.46056, 3.46078 GHz |
| reference | 136.447 MHz | 108.149 MHz |
| settled fine code | 32 | 32 |
| static phase error | 5.57 ps | 5.21 ps |
| deterministic jitter | 1.07 ps | 1.03 ps |
| reference spur | -86.6 dBc | -81.4 dBc |
| power | 9.45 mW | 10.42 mW |
| sign changes in ten cycles | 2 | 0, within 0.22 ps of the balance |
| CPU-s, wall | 1,109, 1,119 s | 1,079, 1,090 s |

Three earlier runs at slow in band 63 failed (Design failures, Behavioural divider
started half a period late in slow bands, div8's start moved with the logic's presets
in band 63), and each wrote its reason to `quiet.json`.

## CI run of the line cells by reset level

The run on commit b27e7fc (each line's cell in the benches from its reset level in the
flow, Design failures, Line cells taken from the line's sense), in a clean clone with an
empty HOME and a read-only copy of `../shared` beside it, ended with exit 0 after 37 min
7 s of wall time and 13,147 CPU-s (219 CPU-min), on the 8-core machine (`nproc` 8, AMD
EPYC as /proc/cpuinfo names it), with nothing else running. The reference deck took
37.0 CPU-s (0.739 CPU-s a ns) at the start, against 30.0 and 27.5 CPU-s in the two runs
below, so CI's 356 reference decks undercount it against those runs: at 30.0 CPU-s a
deck the same run is 438 decks. `signoff/fine_bank.toml` ended SIGNOFF PASS.
`signoff/spilc.toml` ended SIGNOFF PASS: all 35 row items passed and its three planted
faults were caught in 596 s; the stretch row `bandwidth_spread` read 21.1 % at slow and
`supply_jitter` has no bench, both in `signoff/pending`. `make test` ran 506 tests.
These figures were not repeated outside CI.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 582 CPU-s | 658 CPU-s | 644 CPU-s |
| loop | 2,424 CPU-s | 2,407 CPU-s | 2,452 CPU-s |
| detector, 31 runs | 150 CPU-s | 175 CPU-s | 117 CPU-s |
| logic (no corner) | 90 CPU-s | | |
| flow (no corner) | 707 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 72 CPU-s | 70 CPU-s | 71 CPU-s |

| Row | typ | slow | fast |
|---|---|---|---|
| Major carry and its return (blocks, budget 0.16 ps) | 0.003 ps | 0.088 ps | 0.030 ps |
| One-code change and its return (blocks, budget 0.16 ps) | -0.001 ps | 0.011 ps | -0.003 ps |
| Prop unit and its return (blocks, budget 0.04 ps) | 0.001 ps | 0.002 ps | 0.003 ps |
| Major carry and its return (loop's own kick run) | 0.043 ps | 0.068 ps | 0.063 ps |
| Static phase error | 5.24 ps | 5.75 ps | 5.52 ps |
| Deterministic jitter | 0.95 ps | 0.96 ps | 1.20 ps |
| Reference spur | -78.0 dBc | -85.9 dBc | -76.9 dBc |
| Model agreement | 5.8 % | 7.6 % | 4.4 % |
| Integrated jitter (model) | 0.350 ps | 0.302 ps | 0.335 ps |
| Lock time (model) | 30.3 us | 30.8 us | 29.9 us |
| Bandwidth (model) | 9.62 MHz | 11.10 MHz | 9.25 MHz |

## CI run of the balanced line cells

The run on commit 6067d00, in a clean clone with an empty HOME and a read-only copy of
`../shared` beside it, ended with exit 0 after 42 min 21 s of wall time and 14,832 CPU-s
(247 CPU-min, 494 reference decks), on the 8-core machine (`nproc` 8, AMD EPYC as
/proc/cpuinfo names it), where the reference deck took 30.0 CPU-s (0.601 CPU-s a ns) at
the start. Nothing else ran on the machine. `signoff/fine_bank.toml` ended SIGNOFF PASS
(area 44,399 um^2, its layout fault caught in 11 s). `signoff/spilc.toml` ended SIGNOFF
PASS: all 35 row items passed and its three planted faults were caught in 686 s; the
stretch row `bandwidth_spread` read 21.4 % at slow against 15 % and `supply_jitter` has
no bench, both printed and both in `signoff/pending`. `make test` ran 505 tests. Every
figure of the blocks bench at each corner and of the loop bench at typ equals the runs
outside CI below to its printed digits.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 637 CPU-s | 689 CPU-s | 686 CPU-s |
| loop | 2,868 CPU-s | 2,887 CPU-s | 2,891 CPU-s |
| detector, 31 runs | 176 CPU-s | 180 CPU-s | 136 CPU-s |
| logic (no corner) | 96 CPU-s | | |
| flow (no corner) | 744 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 80 CPU-s | 86 CPU-s | 86 CPU-s |

| Row | typ | slow | fast |
|---|---|---|---|
| Major carry and its return (blocks, budget 0.16 ps) | 0.008 ps | 0.088 ps | 0.036 ps |
| One-code change and its return (blocks, budget 0.16 ps) | -0.001 ps | 0.012 ps | -0.003 ps |
| Prop unit and its return (blocks, budget 0.04 ps) | 0.001 ps | 0.002 ps | 0.003 ps |
| Major carry and its return (loop's own kick run) | 0.059 ps | 0.081 ps | 0.072 ps |
| Static phase error | 5.41 ps | 5.41 ps | 5.19 ps |
| Deterministic jitter | 1.08 ps | 1.00 ps | 1.05 ps |
| Reference spur | -74.9 dBc | -76.7 dBc | -92.0 dBc |
| Model agreement | 5.3 % | 6.6 % | 3.7 % |
| Integrated jitter (model) | 0.348 ps | 0.302 ps | 0.337 ps |
| Lock time (model) | 30.3 us | 30.8 us | 29.8 us |
| Bandwidth (model) | 9.66 MHz | 11.13 MHz | 9.22 MHz |

The loop bench in CI took 2,868 CPU-s at typ against 2,014 alone, because the three
corners' transistor runs and the other benches share the eight cores.

## Runs outside CI for the balanced line cells

These runs were made on the 8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo names
it), with the 43-unit bank's reduced extraction, while other runs shared it (the three
blocks benches ran side by side), so their CPU figures scatter by up to 15 %.

### Kick runs, one change at a time

The blocks bench's kick run alone (`python3 scripts/bench.py kick --corner C` with
`SPILC_BANK=build/extracted/fine_bank_reduced.spice`, about 120 to 170 CPU-s a corner),
each step of the failures Every line on one cell in the benches, Kick run stopped on a
line's breakpoint, Kick pairs read after the acquire change and Capacitance switched in
later than out. The sum of a change and its return, in ps (budgets 0.16, 0.16 and 0.04):

| Run | Carry typ / slow / fast | One code typ / slow / fast | Prop typ / slow / fast |
|---|---|---|---|
| CI run of the thermometer bank: every line on inv_1's model, PWL lines, acquire pair before the prop pair | 0.194 / 0.429 / -0.035 | 0.029 / 0.068 / -0.006 | 0.026 / 0.072 / 0.012 |
| each line on its own cell's model (inv_1, inv_4, inv_8), PWL lines, breakpoints merged within 0.5 ps (fast stopped on a step of 0 at 36.4 ns) | 0.180 / 0.229 / stopped | 0.021 / -0.011 / stopped | 0.052 / 0.073 / stopped |
| the same, behavioural PWL lines without breakpoints, small pairs first | not run / 0.198 / not run | not run / 0.044 / not run | not run / 0.025 / not run |
| the same at twice the steps (101 a cycle) | not run / 0.199 / not run | not run / 0.039 / not run | not run / 0.024 / not run |
| the same with the routed table of the clock branch attempt (branch not landed) | 0.161 / 0.184 / 0.028 | 0.016 / 0.041 / 0.004 | 0.017 / 0.024 / 0.009 |
| line bench on sg13g2_dfrbpq_2 with buf_8, inv_8, buf_16 and inv_16 (each drive's cells alone read as buf), routed table of the landed logic | -0.020 / 0.053 / 0.015 | 0.005 / 0.009 / -0.009 | -0.001 / 0.003 / 0.003 |
| the balanced line cells with their own flow's routed table | 0.008 / 0.088 / 0.036 | -0.001 / 0.012 / -0.003 | 0.001 / 0.002 / 0.003 |
| the same at twice the steps | not run / 0.085 / -0.007 | not run / 0.011 / 0.004 | not run / 0.006 / 0.000 |
| the balanced line cells, each line's cell from its reset level in the flow (Design failures, Line cells taken from the line's sense) | 0.003 / 0.088 / 0.029 | -0.001 / 0.012 / -0.003 | 0.001 / 0.002 / 0.003 |

With the balanced cells, capacitance switched in acts 614, 840 and 454 ps after the
reference edge at the logic's clock pin, and switched out 601, 796 and 434 ps (typ, slow,
fast), against 991 and 886 ps at slow with the clock branch's table and the old cells.
At twice the steps the carry's kick at fast moved by 0.043 ps, the largest move of any
kick in these runs; every verdict stands.

### Flow of the balanced line cells

`bash flow/run.sh --write-loads` with every line on sg13g2_dfrbpq_2 and its buf or inv
cell, the cells over four rows: setup slack 0.425 ns at slow and 2.404 ns at fast, hold
slack 0.367 ns at slow and 0.095 ns at fast, 0 route and 0 antenna violations, 3,695
cells, routed line wires 2.2 to 24.3 fF. The unit lines spread over 220.7 ps at slow and
107.8 ps at fast (405.1 and 167.0 before), and the widest gap between a unit's on and off
lines at the switch's DC threshold is unit 9's at slow (+52.7 ps switched in, -133.7 ps
switched out) and unit 11's at fast (-44.6 and -84.7 ps). 610.1 CPU-s in OpenROAD (600.8 s
user and 9.3 s system), 10:09 wall.

### Line bench

Inside the blocks bench at each corner, the registered lines of units 31 (sg13g2_buf_8
on, inv_8 off, 47 to 52 fF) and 41 (buf_16 on, inv_16 off, 246 to 251 fF):

| Corner | Edges, 10 to 90 % | Switch threshold, rising and falling | On against off, in and out |
|---|---|---|---|
| typ | 41 to 113 ps | 504 to 610 ps | -1.0 and -32.9 ps (unit 31), -43.9 and -19.7 ps (unit 41) |
| slow | 59 to 159 ps | 705 to 847 ps | +1.1 and -43.8 ps, -56.8 and -24.5 ps |
| fast | 29 to 81 ps | 371 to 449 ps | -2.3 and -25.5 ps, -36.0 and -18.5 ps |

The old cells' lines crossed the threshold 634 to 705 ps (typ), about 940 ps (slow) and
about 480 ps (fast) after the reference edge.

### Blocks at the sign-off corners

`signoff sim signoff/spilc.toml blocks --corner C`, the three corners side by side:
every row met but the stretch row `bandwidth_spread` at slow (21.4 %) and
`supply_jitter`, which has no bench yet. The kicks read as in the last rows above; the
fine steps read 96.64 to 104.40 ppm (typ), 98.64 to 105.36 (slow) and 94.11 to 101.58
(fast), and the prop step 23.15 to 26.13, 23.43 to 26.46 and 22.57 to 25.52 ppm, as in
the CI run of the thermometer bank; the integrated jitter 0.348, 0.302 and 0.337 ps; the
bandwidth 9.66, 11.13 and 9.22 MHz. 504, 560 and 557 CPU-s; 5:54, 6:07 and 6:15 wall.

### Loop bench at typ

`signoff sim signoff/spilc.toml loop --corner typ`, alone on the machine, every line of
the whole deck on its own cell's model: every row met. Static phase error 5.41 ps,
deterministic jitter 1.08 ps, reference spur -74.9 dBc (-89.7 dBc with the old cells),
power 9.80 mW, model agreement 5.34 %. The loop's own kick run reads the carry and its
return at 0.059 ps, the one code at 0.001 ps and the prop unit at 0.011 ps, with
capacitance switched in 493 ps and out 448 ps after the reference edge at the detector
pin. The three transistor runs took 1,453 CPU-s (5.2 CPU-s a ns, 5.5 with the old
cells), the warm-up 263 CPU-s (4.9 CPU-s a ns), the bench 2,014 CPU-s in all and 17:43
of wall time.

### Kick at the corner crossings

`python3 scripts/crossings.py --bench fine_kick` with the extracted bank, without a
record, so `runs/crossings.md` still holds the kick rows of its own earlier run:

| Crossing | Carry | Prop | CPU-s |
|---|---|---|---|
| slow_cold | 0.109 ps | 0.002 ps | 162 |
| fast_hot_low | -0.037 ps | 0.002 ps | 172 |
| slow_fast_passives | 0.025 ps | 0.004 ps | 183 |
| fast_slow_passives | 0.001 ps | -0.000 ps | 160 |

This is the run with each line's cell from its reset level in the flow; the run before
that fix read the carry at 0.109, -0.038, 0.025 and 0.007 ps.
Every crossing's kick run ran to its end, slow_fast_passives too.

## CI run of the thermometer bank

The run on commit 273437a, in a clean clone with an empty HOME, ended with exit 0 after
1 h 0 min 37 s of wall time and 14,561 CPU-s (243 CPU-min, 530 reference decks), on the
8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo names it), where the reference deck
took 27.5 CPU-s (0.550 CPU-s a ns) at the start. The machine was shared: a second CI run
of a later branch ran beside it from its 20th to its 59th minute, and `make crossings`
and a flow run for its first minutes, so the CPU times below are inflated; the whole
loop deck ran 7.2 to 7.4 CPU-s a ns against 5.5 alone at typ in the loop bench at typ
above. `signoff/fine_bank.toml` ended SIGNOFF PASS, with the 43-unit bank's area 44,399
um^2 and its layout fault caught. `signoff/spilc.toml` ended SIGNOFF OPEN: 33 of its 35
row items passed, and the two that failed are the carry's kick (0.429 ps at slow, 0.194
at typ) and the prop unit's (0.072 ps at slow) with the routed arrivals, which
`signoff/pending` lists. Its three planted faults were caught in 1,012 s. `make test`
ran 502 tests. Every figure of the blocks and loop benches at typ, and of the blocks
bench at slow and fast, equals the runs outside CI above to its printed digits.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 703 CPU-s | 755 CPU-s | 742 CPU-s |
| loop | 2,674 CPU-s | 2,677 CPU-s | 2,811 CPU-s |
| detector, 31 runs | 165 CPU-s | 167 CPU-s | 122 CPU-s |
| logic (no corner) | 98 CPU-s | | |
| flow (no corner) | 786 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 83 CPU-s | 83 CPU-s | 83 CPU-s |

## Runs outside CI for the thermometer bank and the registered lines

These runs were made on the 8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo names
it) while other runs shared it, so a single CPU figure scatters by up to 15 %; costs
compared side by side are the least of repeated runs. The fine bank is the 43-unit bank
drawn by `layout/fine_bank.py` and extracted, unless a run says schematic.

### Fine bank steps by .ac in every band

`python3 scripts/fit_bank.py --steps --bank build/extracted/fine_bank_reduced.spice`
(each unit's weight and 128 tank runs a corner, three at once, 765 to 842 CPU-s a
corner) on the final fit:

| Corner | One-code steps | Carries (7 to 8 and every eighth code) | Prop | Mean step |
|---|---|---|---|---|
| typ | 96.93 (band 7, code 61) to 103.47 ppm (band 48, code 3) | 96.94 to 103.03 ppm | 23.38 to 25.96 ppm | 100.30 ppm |
| slow | 98.64 (band 7) to 105.48 ppm (band 48) | 98.93 to 105.18 ppm | 23.65 to 26.35 ppm | 102.02 ppm |
| fast | 94.04 (band 7) to 100.97 ppm (band 56) | 94.46 to 100.40 ppm | 22.84 to 25.34 ppm | 97.65 ppm |

Coarse 0 at fine 0 sits at 4.3786 GHz (typ), 4.1984 (slow) and 4.585 GHz (fast), after
the coarse bank's fixed capacitors gave up the 43-unit bank's added 69 fF. `signoff run
signoff/fine_bank.toml` ended SIGNOFF PASS with its layout fault (unit 38's Cb at its
Ca's length) caught by LVS, in 214 CPU-s and 79 s of wall time; its fine_step bench read
199.94 to 200.09 ppm (typ), 201.11 to 201.31 (slow) and 197.01 to 197.18 (fast), about
69 CPU-s a corner. The worst thin-oxide stress, fast with coarse bits 3 to 5 set, is
1.275 V from a switch's gate to its own plate, against 1.32 V.

### Cost of the bank in an oscillator transient

A 5 ns oscillator transient (coil, core, coarse bank, bias and CML divider with the
reduced extracted bank, coarse 32, fine 32, typ, 200 steps a cycle, trap, one thread),
least of five runs each: 0.90 CPU-s a ns without a fine bank (685 equations), 2.03 with
the binary bank of commit 59e0db3 (1,873) and 2.54 to 2.66 with the 43-unit bank
(2,362). The bank's own share rose 1.44 to 1.65 times from round to round (about 1.5,
+0.55 CPU-s a ns). Three bias resistors a unit instead of four saved about 0.2 CPU-s a
ns; linear elements barely count (couplings lumped at 50 aF instead of 10 aF, or cmim
as plain capacitors, saved under 0.15 CPU-s a ns).

### Direct carries against .ac

The blocks bench reads bands 0 and 63 through fine codes 0, 1, 2, 3, 4, 7, 8, 15, 16,
and on to 55, 56, then 32 with prop and 63, at 50.5 steps a cycle, 6 ns a code read in
its last 2 ns, edges by a cubic through four samples. Against a 200.5-step run settled
8 ns with a 4 ns window, that reads 7 to 8 within +0.09 ppm, 31 to 32 within +0.09 and
the prop step within 0.02 ppm (typ, schematic bank). One run at twice the steps
(100.5 a cycle) on the extracted bank at typ read every step within 0.144 ppm (band 0)
and 0.161 ppm (band 63) of the bench's run, and every carry and prop step within 0.17
ppm (416 CPU-s). On the bank before its last refit (commit c7ed7fb), each direct carry
read within +1.4 and -0.4 ppm of its .ac twin at the three corners (bands 0 and 63), the
larger ones at band 0, and none set a row: the fine rows came from .ac.

### Blocks bench with the joined bank and lines

`signoff sim signoff/spilc.toml blocks --corner C` on commit 5cd1734, whose kick run
drives each line with its routed wire and its arrival from the flow's table (the mean of
the slow and fast Liberty corners at typ):

| Figure | typ | slow | fast |
|---|---|---|---|
| Least and greatest fine step (.ac, every band) | 96.64, 104.40 ppm | 98.64, 105.36 ppm | 94.11, 101.58 ppm |
| Least and greatest prop step | 23.15, 26.13 ppm | 23.43, 26.46 ppm | 22.57, 25.52 ppm |
| Spread of the lines' ramp starts | 155 ps | 374 ps | 260 ps |
| Carry, code and prop kick sums | 0.194, 0.029, 0.026 ps | 0.429, 0.068, 0.072 ps | -0.035, -0.006, 0.012 ps |
| Integrated jitter (model) | 0.351 ps | 0.302 ps | 0.334 ps |
| Bandwidth (model) | 9.59 MHz | 11.09 MHz | 9.34 MHz |
| CPU | 506 CPU-s | 571 CPU-s | 555 CPU-s |

With every line switched together 10 ps after the code's edge (the parent commit) the
kick sums read 0.100, 0.042 and 0.022 ps at typ and -0.058, -0.005 and -0.009 ps at
fast, so the routed arrivals nearly double the carry's kick at typ, and the carry (typ
and slow) and the prop unit (slow) miss their budgets of 0.16 and 0.04 ps. The same prop
fault as in CI (`tests/faults/prop_unit_whole_code.patch`) read a bandwidth of 27.5 MHz
at typ.

### Loop bench at typ

`signoff sim signoff/spilc.toml loop --corner typ` on commit 5cd1734's parent, with the
fine bank hung beside the core: every row met. Static phase error 5.44 ps, deterministic
jitter 1.09 ps, reference spur -89.7 dBc, power 9.78 mW, model agreement 4.70 % (the +15
ps step read 2.3 % and the -15 ps step 4.7 %, with every code and every checked decision
equal). The line bench read 665 ps rising and 669 ps falling from the reference edge to
the switch threshold, and the loop's kick run measured capacitance switched in 752 ps and
out 636 ps after the reference edge at the detector pin, the lines' delay included. The
three transistor runs took 1,531 CPU-s at 5.5 CPU-s a ns (520 s of wall time), and the
whole bench 2,142 CPU-s, against 1,997 in the CI run of the logic's layout. Before the
bank moved out of the core, the probe's oscillator died after its start-up kick: with
106 ports the core was left unconnected (Design failures, section Thermometer bank and
registered lines).

### Crossings of the thermometer bank

`make crossings` (`scripts/crossings.py`, one ngspice run at a time, 1,362 CPU-s) on
commit 5cd1734 with the reduced extraction, written to `runs/crossings.md`. The fine
steps by .ac hold at every crossing (91.4 to 107.7 ppm). The kick run, with each line's
routed wire and the arrivals of the Liberty corner of the crossing's process, read the
major carry and its return at 0.674 ps (slow_cold) and -0.264 ps (fast_hot_low), and
the prop unit at 0.043, 0.076 and 0.072 ps at slow_cold, fast_hot_low and
fast_slow_passives, against 0.16 and 0.04 ps. At slow_fast_passives the kick run stopped
on a time step too small at a collector node of the CML divider's latch. The bias
currents read as before, 74 to 154 uA against 90 to 125 uA, and every other bench
passed.

### Flow with the registered lines

`bash flow/run.sh --write-loads` (one thread, 775 CPU-s, 12 min 54 s wall) on the lines
as now: setup slack 0.4115 ns (slow) and 2.4216 ns (fast), hold slack 0.3672 and 0.0937
ns, no route or antenna violation, 4,257 cells (3,247 before). The unit lines' arrivals
spread over 405.1 ps at slow and 167.0 ps at fast, and the worst gap between a unit's on
and off line at the switch threshold reads 101.1 and 93.9 ps, against budgets of 60 and
about 20 ps, mostly from clock skew between the line flip-flops. Routed wires inside the
logic are 2.1 to 9.5 fF. The logic bench ran its 73 cases with no failure and no unknown
output in 80.8 CPU-s.

## CI run of the logic's layout

The run on commit 06d9344 took 27 min 48 s of wall time and 9,786 CPU-s (163 CPU-min,
352 reference decks) and ended with exit 0. It ran on the 8-core machine (`nproc` 8,
AMD EPYC as /proc/cpuinfo names it), where the reference deck took 27.8 CPU-s (0.555
CPU-s a ns) at the start of the run, while one routing run of the flow went on beside
it. `signoff/fine_bank.toml` ended SIGNOFF PASS, as in the CI run of the drawn fine
bank. `signoff/spilc.toml` ended SIGNOFF OPEN: 34 of its 35 row items passed, and the
one that failed is the least fine step at fast (83.3 ppm), which `signoff/pending`
lists. Its three planted faults were caught in 369 s. `make test` ran 478 tests in 83 s
beside the sign-off.

The flow bench met its four rows: setup slack 0.2592 ns (slow; 2.2886 ns at fast), hold
slack 0.0939 ns (fast; 0.3526 ns at slow), no route violation or unrouted net, and no
antenna violation, on 3,247 cells with fill excluded. The bank lines change 0.512 ns
(fast, earliest) to 3.641 ns (slow, latest) after the rising edge of ref at the
logic's clock pin. The flow took 661 CPU-s on one thread (23.8 reference decks), where
the same flow took 519 CPU-s alone before the run.

Every figure of the blocks, loop and detector benches equals the one of the CI run of
the drawn fine bank to its printed digits, because the logic's changes (the decode in
`spilc_top`, the filter's late select and the search's registered counts) leave the
co-simulated loop's codes unchanged cycle by cycle.

| Bench | typ | slow | fast |
|---|---|---|---|
| blocks | 307 CPU-s | 344 CPU-s | 343 CPU-s |
| loop | 1,997 CPU-s | 1,998 CPU-s | 1,989 CPU-s |
| detector, 31 runs | 141 CPU-s | 172 CPU-s | 138 CPU-s |
| logic (no corner) | 66 CPU-s | | |
| flow (no corner) | 661 CPU-s | | |
| fine_step (`signoff/fine_bank.toml`) | 47 CPU-s | 46 CPU-s | 46 CPU-s |

Read against the machine of the earlier CI runs, which ran the whole deck 2.3 times
slower than the machine of the CI run of the code step, whose reference deck took 25.9
CPU-s, this run's 352 reference decks would cost about 350 CPU-min there, within the
ceiling of 380 and over the aim of 200. The flow's 23.8 reference decks are about 24
CPU-min of it there.

Four variants of the flow (core utilisation 30 % and 50 %, Metal2's routing capacity
cut by half in place of 30 %, and both of the first and third) ran side by side on one
thread each. None of the three that finished took more than 10 % less CPU time than
the committed flow, so the committed flow stands.

### Flow runs outside CI

Each run below is `flow/run.sh` or the same flow with one setting changed, alone on
one thread on the 8-core machine, timed one Liberty corner at a time after routing.

| Run | Setup slack (slow, fast) | Hold slack (slow, fast) | Route, antenna | Cells | CPU |
|---|---|---|---|---|---|
| First routed run, the filter's step and the search's sum in the half cycle | -1.754, -0.762 ns | 0.261, 0.043 ns | 0, 0 | not counted | 683 s |
| The filter's late select and the search's registered counts, buffer cells left to the repairs | 0.373, 2.320 ns | 0.257, 0.049 ns | 0, 0 | 3,175 | 571 s |
| sg13g2_buf_2 restored on the lines after the last repair, hold margin 0.05 ns | 0.243, 2.322 ns | 0.257, 0.049 ns | 0, 0 | 3,175 | 548 s |
| hold margin 0.10 ns (commit 06d9344) | 0.259, 2.289 ns | 0.353, 0.094 ns | 0, 0 | 3,247 | 519 s |
| placement density 0.62 in place of 0.60 | 0.273, 2.372 ns | 0.368, 0.094 ns | 0, 0 | 3,257 | |

The run with the placement density moved to 0.62 kept every verdict of the four rows,
with each figure within 40 ps of the committed flow's. In the second run 32 outputs
left through other cells than sg13g2_buf_2 (26 bank lines upsized to buf_4 and buf_8,
six constant bus bits downsized to buf_1), which the flow script refused (Design
failures, section Logic layout).

## make and make test in a clean clone

`make` and `make test` ran in a fresh clone of the project with an empty HOME
(`HOME=/tmp/make-home`) and `../shared` beside the clone, each alone under
`/usr/bin/time -v`, on the 8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo names
it) at a load average of 1.6 to 2.1 from other work when each started. The reference
deck was not timed in these runs. CPU times are user and system time of make and every
process under it, and each bench's CPU time is that of its `signoff sim` and its
children.

| Command | Commit | Wall | CPU | Exit | Notes |
|---|---|---|---|---|---|
| `make` | 74676bb | 15 min 56 s | 2,079 s (34.6 CPU-min) | 0 | `make extract` in the first 6 s, then blocks 287 CPU-s in 2 min 30 s and loop 1,786 CPU-s in 15 min 50 s side by side |
| `make test` | 74676bb | 36 s | 39 s | 2 | 422 passed and 36 of the Makefile tests failed, because the make that they start inherited MAKELEVEL from `make test` and printed directory lines |
| `make` | 2dfdf2a | 14 min 5 s | 1,830 s (30.5 CPU-min) | 0 | `make extract` in the first 5 s, then blocks 283 CPU-s in 2 min 30 s and loop 1,542 CPU-s in 14 min 0 s side by side |
| `make test` | 2dfdf2a | 35 s | 38 s | 0 | 458 passed |

Commit 2dfdf2a runs the Makefile tests without the calling make's variables and words
the closing line of `make` otherwise, and changes nothing that the benches run. Both
runs of `make` printed the same table of 24 rows at typ, to the last digit, and every
figure equals the one of the CI run of the drawn fine bank that the README gives to its
printed digits (static phase error 5.40639 ps, deterministic jitter 1.07049 ps,
reference spur -88.6368 dBc, power 9.75641 mW, model agreement 5.08998 %, least and
greatest fine step 91.7558 and 107.146 ppm). signoff judged 23 rows met and printed no
value for the stretch row of supply-induced jitter, whose bench is not built. The loop
bench took 14 % less CPU time in the second run than in the first on the same benches,
within the spread between runs of one commit on this machine (CI run of the drawn fine
bank).

## CI run of the drawn fine bank

The run on commit 4cf6e50 took 27 min 27 s of wall time and 9,281 CPU-s (155 CPU-min,
303 reference decks) and ended with exit 0. `signoff/fine_bank.toml` ended SIGNOFF PASS:
DRC clean, LVS with 378 devices and 58 ports, the fine step row met at every corner
and its layout fault caught by LVS (11 s). `signoff/spilc.toml` ended SIGNOFF OPEN:
30 of its 35 row items passed, and the five that failed are in `signoff/pending` (the
least fine step at fast and the four flow rows); its three planted faults were all
caught in 383 s. It ran on the 8-core machine (`nproc` 8, AMD EPYC as /proc/cpuinfo
names it), where the reference deck took 30.7 CPU-s (0.613 CPU-s a ns) at the start
of the run, 18 % more than in the CI run of the loop's verdict. `make extract` drew and
extracted the bank before the sign-off started, and `make test` ran beside it (410
tests, 75 s). Every figure of the README's results comes from this run, with the fine
bank extracted from its layout and every other block as its schematic.

| Bench | Corner | CPU | Reference decks | Notes |
|---|---|---|---|---|
| reference deck | typ | 30.7 s | 1 | alone, before anything else started |
| fine_step (fine_bank) | typ, slow, fast | 47 s each | 1.5 each | eight .ac runs of the bank alone on Magic's netlist |
| blocks | typ | 306 s | 10.0 | |
| blocks | slow | 346 s | 11.3 | |
| blocks | fast | 354 s | 11.5 | |
| detector | typ, nominal and 30 samples | 134 s | 4.4 | |
| detector | slow, nominal and 30 samples | 163 s | 5.3 | |
| detector | fast, nominal and 30 samples | 121 s | 3.9 | |
| loop | typ | 2,058 s | 67.1 | fit 439 s, settling 188 s, placement 62 s, three transistor runs 1,556 s in 588 s of wall time, 5.59 CPU-s a ns (9.1 reference decks a ns of the deck's per ns of the reference) |
| loop | slow | 2,035 s | 66.3 | fit 453 s, settling 189 s, placement 74 s, three transistor runs 1,507 s in 564 s of wall time, 5.40 CPU-s a ns |
| loop | fast | 2,027 s | 66.1 | fit 465 s, settling 204 s, placement 80 s, three transistor runs 1,483 s in 559 s of wall time, 5.37 CPU-s a ns |
| logic | none | 62 s | 2.0 | Icarus, reset test and 73 cases |

Against the reference deck the whole deck ran at 8.8 to 9.1 reference decks a ns,
where the CI run of the loop's verdict read 7.7 to 7.8, and the loop bench at 66 to
67 reference decks a corner against 60 to 62. Side by side at one code on the quiet
machine the extracted bank added nothing measurable to the deck (Runs outside CI for
the drawn fine bank, section Loop deck cost with the extracted bank). The 13 to 17 %
between the two CI runs was not traced further: the loop now locks in other bands (27,
13 and 44), and two runs of one commit on this machine have differed by about 10 %.

In this run the loop bench read: model agreement 5.1, 8.4 and 4.3 % (typ, slow, fast),
with 14, 15 and 14 decisions checked more than 3 ps from the balance and none unlike
the transistors', static phase error 5.41, 5.57 and 5.32 ps, deterministic jitter
1.07, 1.09 and 0.89 ps, reference spur -88.6, -85.3 and -92.1 dBc, quiet-run sign
changes 2, 5 and 6, and fit error +0.55, +0.56 and +3.48 ppm. The blocks bench read
the major carry and its return at +0.008, +0.152 and -0.015 ps, the worst fine switch
voltage at 1.21, 1.16 and 1.27 V, and the least fine step at 91.8, 94.2 and 83.3 ppm.

A second CI run, on commit 947b008 (the first run's commit with this record, the
README's results and the plots added) on the same machine, printed every figure of the
spec rows to the same last digit and ended with exit 0 (SIGNOFF PASS and SIGNOFF OPEN
as above) in 27 min 28 s and 9,239 CPU-s (154 CPU-min, 326 reference decks), with a
reference deck of 28.3 CPU-s and the whole deck at 4.90 to 5.06 CPU-s a ns (8.6 to 8.9
reference decks a ns).

Two earlier CI runs of this work failed. The run on commit 7b9e878 (25 min 31 s,
9,217 CPU-s) held the base MSB's trim at +0.1 %, which lifted the greatest fine step to
110.8 ppm at typ and 110.5 at slow, and its fault of the prop unit no longer applied to
the netlist, whose units now carry their sizes. The run on commit 3e74b21 (24 min 3 s,
6,616 CPU-s, reference deck 26.2 CPU-s) lost the loop bench at slow when a note of
ngspice on stderr landed in the middle of a figure's line (Design failures, section
Fine bank layout).

## Runs outside CI for the drawn fine bank

These runs were made on the 8-core machine of the CI runs below (`nproc` 8, AMD EPYC
as /proc/cpuinfo names it) while the bank was drawn, on the working tree of the
commits that follow the CI run of the loop's verdict. Each names what it simulated.

### Extraction and the unit sizes

`signoff run signoff/fine_bank.toml`, the bank alone on Magic's netlist against its
design tank (`fine_step`, .ac, eight coarse settings at each corner):

| Attempt | Fine step, least to greatest of 24 |
|---|---|
| Schematic, not drawn | 200.53 ppm at typ at every setting |
| Drawn with the schematic's sizes | 188.0 to 190.7 |
| Plate wiring and overhang fitted into the solve, redrawn | 200.45 to 202.85 |
| Trims refitted on the extracted bank, redrawn | 200.46 to 202.88 |
| Lines shielded, wiring refitted, trims refitted, prop units trimmed | 199.7 to 203.0 |

### Loop deck cost with the extracted bank

`python3 scripts/bench.py cost --corner typ` times a 13.5 ns warm-up of the whole deck
at the band and code that the bench finds. Each pair or trio ran side by side on the
otherwise quiet machine, with `SPILC_BANK` naming the bank's netlist:

| Bank | CPU-s a ns | Band, fine | Run |
|---|---|---|---|
| Schematic | 5.35 | 27, 27 | the layout before the line shields, three side by side |
| Magic's netlist of that layout | 34.5 | 20, 37 | as above |
| Reduced netlist of that layout | 6.52 | 20, 38 | as above |
| Schematic | 6.85 | 33, 42 | final layout, during `make crossings` |
| Magic's netlist of the final layout | 19.3 | 27, 22 | as above |
| Reduced netlist of the final layout | 7.60 | 27, 22 | as above |
| Schematic | 5.076 | 33, 42 | final layout, pair alone |
| Reduced netlist of the final layout | 5.081 | 27, 22 | as above |

The schematic and the extracted bank find different bands, because the extracted
bank's wiring moved the band until the coarse bank's fixed pair was trimmed. The same
3 ns deck at one code (band 27, fine 22) with only the bank swapped read 6.52 and 7.11
CPU-s a ns with the schematic and 7.01 and 6.44 with the reduced netlist, in two pairs
run side by side, so the reduced bank adds nothing measurable against a spread of
about 8 % between runs. With Magic's netlist of an earlier layout, ngspice's LU
factorisation took 65.6 s of a 3 ns run against 0.89 s with the schematic.

### Blocks with the extracted bank

`signoff sim signoff/spilc.toml blocks --corner CORNER`, three corners side by side:

| Run | Least fine step | Greatest fine step | Prop steps | Kick of the major carry |
|---|---|---|---|---|
| Before the fixed pair, typ | 86.9 | 106.5 | 18.6 to 24.2 | 0.114 |
| Lines shielded, fixed pair trimmed, typ | 92.0 | 108.1 | 19.6 to 25.5 | 0.004 |
| Prop units trimmed, typ | 92.1 | 108.3 | 24.1 to 27.4 | 0.008 |
| Prop units trimmed, slow | 94.2 | 107.3 | 24.2 to 27.6 | 0.152 |
| Prop units trimmed, fast | 83.4 | 105.2 | 23.3 to 26.6 | -0.016 |
| Prop trims at 0.985 and base MSB +0.2 %, slow | 97.5 | 113.9 | 23.9 to 27.2 | 0.155 |
| As above, fast | 89.7 | 108.4 | 22.9 to 26.1 | -0.013 |
| Prop trims at 0.985 and base MSB +0.1 %, slow | 97.4 | 110.5 | 23.9 to 27.4 | 0.154 |
| As above, fast | 88.6 | 106.6 | 22.9 to 25.9 | -0.016 |

The worst fine switch voltage read 1.44 V at typ, band 63, before the lines were
shielded, and 1.21, 1.16 and 1.27 V at typ, slow and fast after.

### Loop bench with the extracted bank

`signoff sim signoff/spilc.toml loop --corner typ`, on the final layout with the base
MSB at +0.1 %, with blocks runs and `make crossings` beside it: lock, 0 wrong counts, 0
uncorrected steps, static phase error 5.68 ps, deterministic jitter 1.09 ps, reference
spur -86.7 dBc, power 9.74 mW, model agreement 5.3 %, 5.34 CPU-s a ns in the transistor
runs.

### Kick run at slow with another time step

The major carry and its return at slow, 0.152 ps, lie nearest their budget of 0.16.
`python3 scripts/bench.py kick --corner slow` with the reduced netlist of commit 947b008
read 0.1522 ps, the CI run's figure within 0.0001, and a copy of the bench with the
kick run's time step 0.1 % smaller read 0.1482 ps; the one-code change read 0.018 and
0.014 ps and the prop unit -0.002 and +0.000 ps. Every verdict stood. The perturbed
copy is not committed.

The whole blocks bench was then run at slow and typ from that copy with the
calibration transients' time step 0.1 % smaller (and the kick run's 0.2 %). At slow the
least and greatest fine steps read 95.3 and 107.6 ppm (CI run: 94.2 and 107.6), the
prop steps 23.9 and 27.2 (the same) and the major carry 0.156 ps (0.152). At typ they
read 90.3 and 105.9 ppm (91.8 and 107.1), the prop steps 23.6 and 26.9 (the same) and
the carry 0.007 ps (0.008). Every verdict stood, but the least fine step at typ lies
within the 1.5 ppm that the time step moves it, and the carry at slow within 0.004 ps;
the least fine step's row is pending at fast either way.

### Crossings of the drawn fine bank

`make crossings` with the reduced netlist (`runs/crossings.md`, 1,127 CPU-s): the
least and greatest .ac fine steps read 94.0 to 108.9 ppm over the four crossings, the
worst fine switch voltage 1.27 V, and the major carry and its return 0.414 ps at
slow_cold and -0.383 ps at fast_hot_low, outside 0.16; the bias currents miss as before.

## CI run of the loop's verdict and div8's unused states

The run on commit 573fcfc took 21 min 43 s of wall time and 7,233 CPU-s (121 CPU-min,
279 reference decks) and ended SIGNOFF OPEN with exit 0: 31 of the 35 row items passed,
and the four that failed are the flow rows in `signoff/pending`. It ran on an 8-core
machine (`nproc` 8, AMD EPYC at 2.45 GHz as /proc/cpuinfo names it), where the
reference deck took 25.9 CPU-s (0.518 CPU-s a ns) at the start of the run. The spec
checks took 989 s, and the three planted faults were all caught in 282 s. `make test`
ran beside the sign-off (399 tests, 47 s). Later commits added tests and documents
only. Every figure of the README's results comes from this run (schematic, or model
where marked).

This machine runs the whole deck at 4.0 to 4.1 CPU-s a nanosecond, where the machine
of the earlier CI runs below ran the same deck at 9.4 to 9.5, so those runs cost about
2.3 times as much as they would here. Its reference deck was never timed, so that
factor is read from the deck's cost alone. Read against that machine, this run would
cost about 280 CPU-min, within the ceiling of 380 and over the aim of 200.

| Bench | Corner | CPU | Reference decks | Notes |
|---|---|---|---|---|
| reference deck | typ | 25.9 s | 1 | alone, before anything else started |
| blocks | typ | 266 s | 10.3 | model 42 s of wall time |
| blocks | slow | 297 s | 11.4 | |
| blocks | fast | 300 s | 11.6 | |
| detector | typ, nominal and 30 samples | 127 s | 4.9 | |
| detector | slow, nominal and 30 samples | 150 s | 5.8 | |
| detector | fast, nominal and 30 samples | 114 s | 4.4 | |
| loop | typ | 1,586 s | 61.2 | fit and settling 402 s (warm-up with the kick run 195 s, settling 174 s), placement 54 s, three transistor runs 1,130 s in 427 s of wall time, 4.06 CPU-s a ns (7.8 reference decks a ns of the deck's per ns of the reference) |
| loop | slow | 1,568 s | 60.5 | fit and settling 405 s, placement 55 s, three transistor runs 1,109 s in 415 s of wall time, 3.98 CPU-s a ns |
| loop | fast | 1,605 s | 61.9 | fit and settling 421 s, placement 55 s, three transistor runs 1,129 s in 423 s of wall time, 4.05 CPU-s a ns |
| logic | none | 58 s | 2.3 | Icarus, reset test and 73 cases |

In this run the loop bench read, with the model stepped by the transistors'
decisions: model agreement 5.8, 6.8 and 3.9 % (typ, slow, fast), with 16, 15 and 14
decisions checked more than 3 ps from the balance, no checked decision and no code
unlike the transistors' run, static phase error 5.40, 5.51 and 5.17 ps, deterministic
jitter 0.95, 0.66 and 0.80 ps, reference spur -77.2, -94.0 and -77.8 dBc, quiet-run
sign changes 3, 7 and 6, and fit error +0.93, +0.91 and +1.28 ppm. The blocks and
detector figures are those of the CI run of the code step, to the last printed digit.

A second CI run, on commit c4ad652 (the first run's commit with tests and documents
added) on the same machine, printed every figure of the loop, blocks and detector
benches to the same last digit, and ended SIGNOFF OPEN with exit 0 in 24 min 0 s and
8,084 CPU-s (135 CPU-min, 295 reference decks), with 400 tests. Its reference deck took
27.4 CPU-s, 6 % more than in the first run, while the whole deck ran at 4.83 to 4.88
CPU-s a nanosecond, 19 % more, so a multiple of the reference deck moves by about 10 %
between two runs on one machine.

### Perturbed loop runs

The loop bench ran twice more on this machine, on commit f4d37b4, whose loop bench,
model, decks and cells are those of the CI run and whose logic differs only in div8's
unused states, which these runs never meet. Each ran by `signoff sim
signoff/spilc.toml loop` at one corner, side by side. At slow the transistor runs'
reference was moved by 0.05 ps after its placement (`SPILC_REFERENCE_SHIFT_PS=0.05`),
and at typ every 200-step transient took a 0.1 % smaller step (`SPILC_STEP_SCALE=0.999`).
Every row's verdict is the same as in the CI run. The figures were read from the runs'
logs.

| Figure | Limit | slow, CI | slow, reference +0.05 ps | typ, CI | typ, step x0.999 |
|---|---|---|---|---|---|
| locked | 1 | 1 | 1 | 1 | 1 |
| count_errors | 0 | 0 | 0 | 0 | 0 |
| sign_errors | 0 | 0 | 0 | 0 | 0 |
| static_phase_error_ps | at most 10 | 5.514 | 5.453 | 5.402 | 5.422 |
| dj_pp_ps | at most 4 | 0.657 | 0.885 | 0.945 | 0.924 |
| ref_spur_dbc | at most -42 | -94.04 | -85.97 | -77.19 | -80.59 |
| power_mw | at most 36 (typ) | 8.967 | 8.965 | 9.724 | 9.724 |
| model_error_pct | at most 20 | 6.77 | 6.40 | 5.84 | 4.30 |
| model_error_pct_plus, minus | | 6.77, 4.24 | 6.40, 4.50 | 3.78, 5.84 | 4.30, 2.35 |
| step correction plus, minus (ps) | | 19.63, 31.63 | 20.82, 31.86 | 31.60, 20.93 | 19.77, 33.67 |
| model_checked_decisions | | 15 | 15 | 16 | 14 |
| model_decision_mismatches, model_code_mismatches | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| quiet_sign_changes | | 7 | 7 | 3 | 2 |
| quiet_nearest_balance_ps | | 0.014 | 0.024 | 0.005 | 0.051 |
| fit_error_ppm | | +0.91 | +0.62 | +0.93 | +1.49 |
| loop bench CPU | | 1,568 s | 1,642 s | 1,586 s | 1,631 s |

At slow the settling, which the shift does not touch, is the CI run's to the last
digit, and the transistor runs move by a few tenths of a ps. At typ the smaller step
moves the warm-up's fit, and with it the settling, whose balance moves by 0.01 ps.
The settling's last decision, on which the step runs' first reference edge acts, goes
the other way, so the acquire gear's first kick is 8 codes down in the CI run and 8 up
in the perturbed one: the +15 ps run corrects 19.8 ps where the CI run's corrected
31.6 ps, and the -15 ps run 33.7 ps where it corrected 20.9 ps. The model follows either
sequence within 6 %, because it takes the transistors' decisions. A model that made
its own decisions would have parted from one of those runs, as it did on the other
machine.

## CI run of the code step

The run on commit 60a5cc1 took 51 min 33 s of wall time and 17,926 CPU-s (299 CPU-min)
and ended SIGNOFF OPEN with exit 0: 31 of the 35 row items passed, and the four that
failed are the flow rows in `signoff/pending`. The spec checks took 2,421 s, and the
three planted faults were all caught in 663 s. `make test` ran beside the sign-off
(336 tests, 151 s). The run is within the ceiling of 380 CPU-min and over the aim of 200
CPU-min and 30 minutes. `make crossings` ran beside it at the lowest priority, so the
wall time is a little longer than the run alone would take. Every figure of the README's
results comes from this run (schematic, or model where marked).

| Bench | Corner | CPU | Budget | Notes |
|---|---|---|---|---|
| blocks | typ | 863 s | 12 min | with the kick run and its still twin; model 127 s of wall time |
| blocks | slow | 948 s | 12 min | |
| blocks | fast | 952 s | 12 min | |
| detector | typ, nominal and 30 samples | 334 s | 6 min | |
| detector | slow, nominal and 30 samples | 395 s | 6 min | |
| detector | fast, nominal and 30 samples | 290 s | 6 min | |
| loop | typ | 3,742 s | 41 min | fit and settling 994 s (warm-up with the kick run 533 s, settling 361 s), placement 101 s, three transistor runs 2,647 s in 1,002 s of wall time, 9.5 CPU-s a ns |
| loop | slow | 3,778 s | 41 min | fit and settling 1,014 s (warm-up with the kick run 537 s, settling 360 s), placement 112 s, three transistor runs 2,652 s in 1,005 s of wall time, 9.5 CPU-s a ns |
| loop | fast | 3,754 s | 41 min | fit and settling 1,020 s (warm-up with the kick run 530 s, settling 383 s), placement 109 s, three transistor runs 2,624 s in 987 s of wall time, 9.4 CPU-s a ns |
| logic | none | 141 s | | Icarus, reset test and 65 cases |

In this run the loop bench read, as its runs with the 26 kohm bank side by side had
read before it: model agreement 6.3, 6.8 and 4.0 % (typ, slow,
fast), static phase error 5.33, 5.53 and 5.24 ps, deterministic jitter 1.16, 0.67 and
1.20 ps, reference spur -84.7, -91.8 and -74.7 dBc, quiet-run sign changes 3, 7 and 4,
fit error +1.08, +0.91 and +1.31 ppm, and the loop's kick run reads the carry and its
return at -0.097, +0.112 and +0.034 ps with delays of -20 and -11, 0 and -15, and 19 and
22 ps from the detector's reference edge.

`make crossings` with the same netlists (runs/crossings.md, 1,817 CPU-s) reads the carry
and its return at +0.145 (slow_cold), -0.234 (fast_hot_low), -0.028
(slow_fast_passives) and -0.042 ps (fast_slow_passives), and the least .ac fine step
over the reference bands within the rows at every crossing. At fast_hot_low
capacitance switched out acts 48 ps after capacitance switched in (39 and 87 ps from
the line's ramp).

## Runs outside CI for the code step

### Kick runs of the blocks bench

Each line is the blocks bench's kick run alone (`python3 scripts/bench.py kick`), band
63, with the bank lines driven through the model of the logic's output cell named. The
sums are those of a change and its return, in ps, against a budget of 0.16 ps for the
carry and the one-code change and 0.04 ps for the prop unit. The delays count from the
start of a line's ramp. The first two variants were read without the still twin and
with the windows of the first kick runs (start 16 ns, 5 ns dwell), the others with the
twin and the windows kept (start 24 ns, 6 ns dwell, 2 ns settling).

| Bank and line cell | Corner | Carry | Code | Prop | Delay in, out (ps) | CPU |
|---|---|---|---|---|---|---|
| plates biased from the release lines, buf_1 | typ | +1.666 | +0.102 | +0.084 | 390, 133 | 124 s |
| plates biased from the release lines, buf_1 | slow | +2.676 | +0.145 | +0.092 | 607, 192 | 130 s |
| plates biased from the release lines, buf_1 | fast | +0.992 | +0.096 | +0.056 | 234, 74 | 133 s |
| 104 kohm to ground, buf_1 | typ | -0.051 | +0.064 | +0.026 | 116, 113 | 108 s |
| 104 kohm to ground, buf_1 | slow | +0.073 | +0.062 | +0.056 | 183, 173 | 110 s |
| 104 kohm to ground, buf_1 | fast | -0.251 | +0.051 | +0.039 | 70, 102 | 125 s |
| 52 kohm to ground, buf_1 | typ | -0.062 | +0.026 | +0.030 | 157, 168 | 252 s |
| 52 kohm to ground, buf_1 | slow | +0.081 | +0.022 | +0.022 | 182, 171 | 254 s |
| 52 kohm to ground, buf_1 | fast | -0.177 | +0.003 | -0.006 | 119, 146 | 284 s |
| 52 kohm to ground, buf_4 | typ | +0.142 | +0.021 | +0.004 | 27, 5 | 260 s |
| 52 kohm to ground, buf_4 | slow | +0.104 | +0.021 | +0.013 | 114, 88 | 263 s |
| 52 kohm to ground, buf_4 | fast | +0.184 | +0.019 | +0.021 | 6, -11 | 297 s |

The bank with 104 kohm to ground, buf_2 lines and trims refitted by
`scripts/fit_bank.py` read, in whole blocks runs at each corner (766, 851 and 844 CPU-s
with the kick run and its twin): carry +0.082, +0.002 and +0.136 ps, code +0.017,
+0.025 and +0.016 ps, prop +0.010, +0.008 and +0.001 ps, delays 63 and 45, 171 and 162,
18 and 9 ps (typ, slow, fast), with the least fine step at 96.2, 97.4 and 91.7 ppm.
Runs with 104 kohm and buf_4 read a least fine step of 89.2 (typ) and 86.8 ppm (fast),
and with the switch capacitance of the sizing raised for junctions at 0 V but the old
trims 92.7 and 87.3 ppm. The kept bank has 26 kohm plates, with the sizing's resistor
end lowered and the trims refitted again; its figures are those of the CI run above.

### Loop deck cost with the new plate bias

The `cost` mode ran the same 13.5 ns warm-up of the whole deck at typ, with the old
bank (216 bias resistors) and the new one (108) side by side on the loaded machine:
14.41 and 12.81 CPU-s a nanosecond, 11 % less.

### Loop bench with the 104 kohm plate bias

The loop bench at each corner (`python3 scripts/bench.py loop`, side by side), with the
bank of 104 kohm plate resistors and buf_2 lines, its kick run after the warm-up, and
the delays applied to the settling and the model:

| Figure | typ | slow | fast |
|---|---|---|---|
| Band | 27 | 12 | 45 |
| Carry and its return in the loop's kick run (ps) | +0.035 | +0.160 | +0.052 |
| Delays in and out from the detector's reference edge (ps) | -15, -27 | -8, -30 | 13, 15 |
| Static phase error (ps) | 5.33 | 5.40 | 5.12 |
| Deterministic jitter (ps) | 0.94 | 0.90 | 0.99 |
| Reference spur (dBc) | -80.2 | -73.0 | -75.9 |
| Quiet run's sign changes | 4 | 5 | 2 |
| Fit error (ppm) | +1.32 | -2.03 | +0.06 |
| Quiet run's drift against the behavioural trace, first three cycles (ps) | -0.146 | -0.000 | +0.343 |
| Model against transistors, +15 and -15 ps runs (%) | 4.8, 2.1 | 7.6, 5.3 | 3.1, 65.8 |
| Loop bench CPU | 3,512 s | 3,500 s | 3,959 s |
| Warm-up with the kick run, settling, three transistor runs (CPU-s) | 599, 364, 2,305 | 592, 356, 2,291 | 461, 492, 2,787 |

In the -15 ps run at fast the transistors fall 0.66 ps behind the model in the cycle
after a 16-code change up and stay there, and one decision 0.4 ps from the balance
parts from the model's. In the +15 ps run at fast the same change puts them 0.69 ps
behind, which then decays over about two reference cycles: the plates' bias relaxes
through 104 kohm with a time constant of several ns after a change, which the kick
run's windows, 4 ns apart, take into the step.

## CI run of the hand-written div8, the reference path and the racing detector

The run on commit f6b0889 took 63 min 50 s of wall time and 22,704 CPU-s (378 CPU-min)
and ended SIGNOFF OPEN with exit 0: 27 of the 32 row items passed, and every failure
is listed in `signoff/pending`. The spec checks took 3,132 s, and the three planted
faults, which signoff runs after them, were all caught in 684 s. `make test` ran beside
the sign-off (312 tests, 200 s). The run is within the ceiling of 380 CPU-min and over
the aim of 200 CPU-min and 30 minutes, because the loop bench costs 86 to 88 CPU-min a
corner. Later commits changed documents, one test's helpers and `signoff/pending`, and
moved the placement run's measurement into a function of its own with tests, with the
same arithmetic.

A first run on commit a39b1cb took 62 min 41 s and 22,455 CPU-s and ended SIGNOFF FAIL:
the quiet transistor run at slow decided late in all ten cycles, so static phase error,
deterministic jitter and spur had no figure at slow (see the failures log, "Settling
balanced on a behavioural edge"). Its last 15 minutes shared the machine with other
runs.

| Bench | Corner | CPU | Budget | Notes |
|---|---|---|---|---|
| blocks | typ | 851 s | 12 min | model 233 s of wall time |
| blocks | slow | 1,017 s | 12 min | model 227 s of wall time |
| blocks | fast | 952 s | 12 min | model 213 s of wall time |
| detector | typ, nominal and 30 samples | 387 s | 6 min | nominal run 62 s |
| detector | slow, nominal and 30 samples | 445 s | 6 min | nominal run 70 s |
| detector | fast, nominal and 30 samples | 331 s | 6 min | nominal run 56 s |
| loop | typ | 5,267 s | 41 min | fit and settling 891 s (warm-up 230 s, settling 535 s), placement 223 s, three transistor runs 4,153 s in 1,575 s of wall time |
| loop | slow | 5,179 s | 41 min | fit and settling 907 s (warm-up 239 s, settling 510 s), placement 227 s, three transistor runs 4,045 s in 1,543 s of wall time |
| loop | fast | 5,291 s | 41 min | fit and settling 964 s (warm-up 250 s, settling 552 s), placement 251 s, three transistor runs 4,076 s in 1,547 s of wall time |
| logic | none | 151 s | | Icarus, reset test and 65 cases |

The whole loop deck costs 14.9 (typ), 14.5 (slow) and 14.6 (fast) CPU-s a nanosecond at
200 steps a cycle on the loaded machine, against a budget of 8. The same loop bench at
the same commit, run outside CI with the three corners side by side and nothing else,
read 11.3 to 11.4 CPU-s a nanosecond and 4,061 to 4,095 CPU-s a corner, so the loaded
machine adds about 30 % to every CPU figure. The settling now toggles one of div8's own
flip-flops and costs about 190 CPU-s more a corner than before, and the transistor runs
cost 550 to 630 CPU-s less, against the CI run of commit a78d0e8 below.

### Loop bench

| Figure | typ | slow | fast |
|---|---|---|---|
| coarse band chosen | 27 | 12 | 45 |
| fine gain fitted by .ac (ppm a code) | 100.0 | 100.1 | 98.0 |
| .ac against the probe (ppm) | -532 | -83 | -1966 |
| behavioural lock declared at cycle | 389 | 388 | 385 |
| balance of the behavioural decisions (ps) | -0.33 | -0.45 | -0.21 |
| reference delay from the source to the detector pin, measured (ps) | 281.3 | 387.5 | 215.3 |
| its spread over the settling (ps) | 1.06 | 1.12 | 1.22 |
| placement of the reference by the run to the first judged edge (ps) | +0.43 | +0.49 | -0.06 |
| transistor oscillator against the fit, `fit_error_ppm` | +4.4 | +1.5 | +2.4 |
| sign changes in the quiet run | 5 | 1 | 1 |
| lock held, count errors, sign and code-step errors (with uncorrected steps) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| measured phase error, quiet run (ps) | -0.43 | -0.64 | -0.25 |
| static phase error with the detector's 5 ps (ps) | 5.43 | 5.64 | 5.25 |
| deterministic jitter (ps pp) | 0.83 | 0.56 | 0.93 |
| reference spur (dBc) | -79.8 | -93.1 | -76.5 |
| power with the line drivers (mW) | 10.46 | 9.59 | 11.35 |
| model against transistors, +15 ps and -15 ps runs (%) | 5.8, 57.0 | 13.3, 9.2 | 3.3, 37.0 |
| correction made after the step, +15 ps and -15 ps runs (ps) | 30.6, 21.2 | 19.6, 33.0 | 19.3, 32.8 |

The co-simulated logic took an input late, behind an analog step taken back, 1,037
times by at most 8.1 ps in the settling at slow, and never in any transistor run. In the
-15 ps runs at typical and fast, the cycle after an acquire step of 15 to 17 codes up
gains 1.0 to 1.6 ps less in the transistors than in the model, and the next decision,
taken within 1.6 ps of the balance, parts from the model's.

### Detector (schematic, detector bench)

| Figure | typ | slow | fast |
|---|---|---|---|
| offset, mean and 3 sigma of 30 samples (ps) | 0.05 ± 1.25 | 0.10 ± 1.88 | 0.04 ± 0.89 |
| offset with nominal devices, reference pin edge 10 ps (ps) | 0.04 | 0.07 | 0.04 |
| 100 ps | 0.04 | 0.08 | 0.06 |
| 300 ps | 0.05 | 0.06 | 0.04 |
| 1 ns | 0.05 | 0.08 | 0.09 |
| 2 ns | 0.10 | 0.14 | 0.11 |
| reference path delay from the pin, 10 ps edge (ps) | 259 | 363 | 194 |
| 100 ps | 292 | 395 | 227 |
| 300 ps | 379 | 481 | 314 |
| 1 ns | 671 | 784 | 585 |
| 2 ns | 1,021 | 1,165 | 903 |
| detector supply current (µA) | 15.7 | 14.9 | 16.9 |
| `ref_buf` supply current (µA) | 23.6 | 21.7 | 26.3 |
| edge at the detector's div and reference pins, 300 ps pin edge (ps) | 40.8, 40.4 | 56.0, 55.8 | 31.1, 30.2 |
| capacitance of the detector's div and reference pins (fF) | 15.7, 15.3 | 14.8, 14.5 | 16.7, 16.3 |

### Model (estimates, blocks bench)

| Figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 62.5 MHz (ps rms) | 0.294 | 0.332 | 0.322 |
| lock from reset, worst of 16 places (µs) | 29.8 | 30.1 | 30.6 |
| linearised bandwidth (MHz) | 11.66 | 10.30 | 10.85 |
| bandwidth against the design value of 9.17 MHz (%) | 27.2 | 12.4 | 18.4 |
| reference path jitter an edge, loop's 30 ps edge (ps rms) | 0.032 | 0.036 | 0.029 |
| the same, 300 ps pin edge | 0.39 | 0.45 | 0.36 |
| the same, 2 ns pin edge | 2.62 | 3.02 | 2.43 |

The reference path's jitter is the Schmitt trigger's input noise over 10 GHz divided by
the pin's slope, so it grows in proportion to the pin edge, and the integrated jitter
above takes the loop's 30 ps edge only.

## Runs outside CI for the hand-written div8 and the reference path

### Loop deck cost before and after

`python3 scripts/bench.py cost --corner typ` runs the whole loop deck's 13.5 ns warm-up
at typ (coarse 27, fine 24). The old design (commit 4f4333b, div8 of four kit
flip-flops, the sampling detector) and the present one (commit a39b1cb) ran side by side
at the same time:

| Design | Warm-up CPU | CPU-s a nanosecond |
|---|---|---|
| div8 of four kit flip-flops, sampling detector, no reference path | 231.0 s | 17.11 |
| hand-written div8, racing detector and `ref_buf` | 205.3 s | 15.20 |

The same run of the old design alone read 14.58 CPU-s a nanosecond, so the figures
depend on the machine's load and are compared only side by side. div8 has 88
transistors, against 140 for the four kit flip-flops and their output buffer.

### Crossings

`make crossings` ran on the design recorded in commit fb4c527 (31 runs, 1,120 CPU-s,
`runs/crossings.md`). The detector reads 0.01 to 0.16 ps at every crossing and every
reference pin edge from 10 ps to 2 ns. div8 divides, and holds its state and reset with
the clock stopped, at every crossing. The bias currents read 74 to 154 µA against 90 to 125 µA at the
sign-off corners and stay in `signoff/pending`.

### Loop bench with the settling on div8's own flip-flop

The loop bench ran at typ and slow on commit 9180514, outside CI and side by side, with
the same figures as the CI run above (slow: 1 sign change, static phase error 5.64 ps,
deterministic jitter 0.56 ps, spur -93.1 dBc) at 4,061 to 4,095 CPU-s a corner. The
run at fast was stopped in its transistor runs by a restart of the machine.

## CI run of the refitted fine bank and the loop started at its balance

The run on commit a78d0e8 took 59 min 53 s of wall time and 22,737 CPU-s (379 CPU-min)
and ended SIGNOFF OPEN with exit 0: 22 of the 27 row items passed, and every failure
is listed in `signoff/pending`. The spec checks took 2,787 s, and the three planted
faults, which signoff runs after them, were all caught in 795 s. `make test` ran beside
the sign-off (301 tests, 151 s). The run is over the aim of 30 minutes and the budget of
45 minutes and 200 CPU-min, because the loop bench costs 89 to 91 CPU-min a corner,
and 12 minutes shorter than the previous CI run.

A first run on commit 83cc4e2 was stopped after its spec check, which failed only on
three rows of `signoff/pending` (static phase error, deterministic jitter and spur)
under which nothing failed any more. Commit a78d0e8 removed those rows and changed
nothing else, and every figure of the two runs is the same. Later commits changed
documents, the plots (redrawn from the blocks folders of the first run) and the reasons
and project rows of `signoff/pending` only.

| Bench | Corner | CPU | Budget | Notes |
|---|---|---|---|---|
| blocks | typ | 763 s | 12 min | model 188 s of wall time |
| blocks | slow | 902 s | 12 min | model 185 s of wall time |
| blocks | fast | 843 s | 12 min | model 190 s of wall time |
| detector | typ, 30 samples | 270 s | 6 min | |
| detector | slow, 30 samples | 324 s | 6 min | |
| detector | fast, 30 samples | 229 s | 6 min | |
| loop | typ | 5,340 s | 41 min | fit and settling 692 s (warm-up 237 s, settling 335 s), three transistor runs 4,648 s in 1,782 s of wall time |
| loop | slow | 5,397 s | 41 min | fit and settling 721 s (warm-up 234 s, settling 343 s), three transistor runs 4,677 s in 1,772 s of wall time |
| loop | fast | 5,459 s | 41 min | fit and settling 754 s (warm-up 258 s, settling 343 s), three transistor runs 4,705 s in 1,783 s of wall time |
| logic | none | 126 s | | Icarus, reset test and 65 cases |

The whole loop deck costs 16.6 (typ), 16.7 (slow) and 16.8 (fast) CPU-s a nanosecond at
200 steps a cycle on the loaded machine, against a budget of 8. Each transistor run is
93 ns long: the warm-up to the divider's first edge, the priming reference cycle and
the ten judged cycles.

### Loop bench

| Figure | typ | slow | fast |
|---|---|---|---|
| coarse band chosen, lock code expected | 27, 18.8 | 12, 34.1 | 45, 18.1 |
| fine gain fitted by .ac (ppm a code) | 100.0 | 100.1 | 98.0 |
| .ac against the probe (ppm) | -532 | -83 | -1966 |
| behavioural lock declared at cycle | 429 | 448 | 415 |
| balance of the behavioural decisions (ps) | -0.77 | -0.32 | 1.67 |
| reference pin delay, measured (ps) | 18.79 | 18.40 | 19.38 |
| transistor oscillator against the fit, `fit_error_ppm` | +5.0 | +1.6 | +2.3 |
| sign changes in the quiet run | 4 | 3 | 1 |
| lock held, count errors, sign and code-step errors (with uncorrected steps) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| measured phase error, quiet run (ps) | -0.92 | -0.30 | 1.45 |
| static phase error with the detector's 5 ps (ps) | 5.92 | 5.30 | 6.45 |
| deterministic jitter (ps pp) | 1.10 | 1.34 | 1.21 |
| reference spur (dBc) | -89.0 | -74.1 | -94.0 |
| power with the line drivers (mW) | 10.55 | 9.68 | 11.46 |
| model against transistors, +15 ps and -15 ps runs (%) | 7.6, 4.3 | 14.2, 51.9 | 5.6, 2.9 |
| correction made after the step, +15 ps and -15 ps runs (ps) | 19.0, 32.5 | 28.4, 20.6 | 18.4, 32.5 |

At slow, the first cycle after a 16- or 17-code acquire step gains 2.6 to 2.8 ps in
both step runs where the model gains 6.3 ps, and a later decision of the -15 ps run then
parts from the model's (see the failures log).

### Model (estimates, blocks bench)

| Figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 62.5 MHz (ps rms) | 0.292 | 0.330 | 0.322 |
| lock from reset, worst of 16 places (µs) | 29.8 | 30.1 | 30.5 |
| linearised bandwidth (MHz) | 11.81 | 10.60 | 10.94 |
| bandwidth against the design value of 9.17 MHz (%) | 28.9 | 15.7 | 19.4 |

## CI run of the switched tail, the whole logic in the loop and the model's agreement

The run on commit e572d28 took 71 min 38 s of wall time and 22,142 CPU-s (369 CPU-min)
and ended SIGNOFF OPEN with exit 0: 18 of the 27 row items passed, and every failure
is listed in `signoff/pending`. The spec checks took 3,187 s, and the three planted
faults, which signoff runs after them, were all caught in 907 s, most of it the blocks
bench at three corners for the fault that moves the model's bandwidth. The run is far
over the aim of 30 minutes and the budget of 45 minutes and 200 CPU-min, and 24 minutes
longer than the previous CI run. The loop bench sets most of it, because its deck costs
15.2 to 15.3 CPU-s a nanosecond against 8 on the loaded machine, and the faults add 15
minutes at the end. Later commits changed documents, and the reasons and project rows
of `signoff/pending`, only. Beside the CI run, `make crossings` ran at the lowest priority
(904 CPU-s, `runs/crossings.md`).

| Bench | Corner | CPU | Budget | Notes |
|---|---|---|---|---|
| blocks | typ | 761 s | 12 min | model 203 s of wall time |
| blocks | slow | 906 s | 12 min | model 224 s of wall time |
| blocks | fast | 849 s | 12 min | model 194 s of wall time |
| detector | typ, 30 samples | 289 s | 6 min | about 10 s a sample |
| detector | slow, 30 samples | 333 s | 6 min | |
| detector | fast, 30 samples | 240 s | 6 min | |
| loop | typ | 5,180 s | 41 min | fit and settling 933 s, three transistor runs 4,247 s in 1,661 s of wall time |
| loop | slow | 5,027 s | 41 min | fit and settling 667 s, three transistor runs 4,360 s in 1,766 s of wall time |
| loop | fast | 5,239 s | 41 min | fit and settling 973 s, three transistor runs 4,266 s in 1,669 s of wall time |
| logic | none | 122 s | | Icarus, reset test and 65 cases |

The CPU times were read with the machine loaded at 9 to 14 runs on 8 cores, which
raises them against the runs made alone.

### Loop bench

| Figure | typ | slow | fast |
|---|---|---|---|
| coarse band chosen | 26 | 12 | 45 |
| fine gain fitted by .ac (ppm a code) | 100.1 | 98.6 | 97.7 |
| .ac against the deck's warm-up (ppm) | -462 | -96 | -1801 |
| behavioural lock declared at cycle | 411 | 437 | 418 |
| settled phase error, behavioural (ps) | -1.07 | -0.14 | 1.73 |
| transistor oscillator against the fit, `fit_error_ppm` | -31.7 | +22.6 | -107.8 |
| sign changes in the quiet run | 1 | 0 | 1 |
| lock held, count errors, sign and code-step errors (with uncorrected steps) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| measured phase error, quiet run (ps) | -0.74 | refused | 3.31 |
| deterministic jitter (ps pp) | 1.24 | refused | 1.86 |
| reference spur (dBc) | -84.6 | refused | -71.4 |
| power (mW) | 9.82 | refused | 10.50 |
| model against transistors, +15 ps and -15 ps runs (%) | 61.6, 32.0 | 9.1, 6.8 | 31.2, 35.6 |
| correction made after the step, +15 ps and -15 ps runs (ps) | 22.5, 30.6 | 18.7, 32.9 | 21.6, 25.2 |

At typ the settled fine code is 56, so the acquire gear's kick saturates at code 63 in
the step runs. Each step run's folder holds `agreement.txt`, the two responses cycle by
cycle.

### Model (estimates, blocks bench)

| Figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 62.5 MHz (ps rms) | 0.298 | 0.340 | 0.278 |
| lock from reset, worst of 16 places (µs) | 30.6 | 29.8 | 29.8 |
| linearised bandwidth (MHz) | 11.54 | 10.03 | 12.06 |
| bandwidth against the design value of 9.17 MHz (%) | 25.9 | 9.4 | 31.6 |

## CI run of the repairs, the logic and the model

Two runs were made. The first, on commit 92c64d8, took 47 min 18 s of wall time and
19,574 CPU-s and ended SIGNOFF FAIL, because the loop bench at slow stopped when its
quiet run refused its figures, which also took lock, count and correction out at slow.
The bench now leaves out only the quiet run's figures. The second run, on commit
f44b091, took 47 min 51 s of wall time and 19,546 CPU-s (326 CPU-min) and ended
SIGNOFF OPEN: 18 of the 27 row items passed, every failure is listed in
`signoff/pending`, and both planted faults were caught (285 s). Both are over the aim of
30 minutes and the budget of 45 minutes and 200 CPU-min, mostly because of the loop
bench. Later commits changed documents and project rows of `signoff/pending` only. The
figures below are those of the second run, which repeated the first run's figures
except at the slow loop, where lock, count and correction are now printed.

| Bench | Corner | CPU | Budget | Notes |
|---|---|---|---|---|
| blocks | typ | 633 s | 12 min | model 132 s of it |
| blocks | slow | 764 s | 12 min | model 149 s of it |
| blocks | fast | 807 s | 12 min | model 126 s of it |
| detector | typ, 30 samples | 914 s | 6 min | about 30 s a sample |
| detector | slow, 30 samples | 978 s | 6 min | |
| detector | fast, 30 samples | 937 s | 6 min | |
| loop | typ | 4,307 s | 41 min | fit and settling 710 s, three transistor runs 3,597 s in 1,391 s of wall time |
| loop | slow | 4,288 s | 41 min | fit and settling 697 s, three transistor runs 3,591 s in 1,360 s of wall time |
| loop | fast | 4,326 s | 41 min | fit and settling 718 s, three transistor runs 3,608 s in 1,357 s of wall time |
| logic | none | 105 s | | Icarus, reset test and 65 cases |

The whole loop deck costs 12.9 (typ), 12.8 (slow) and 13.0 (fast) CPU-s a nanosecond
at 200 steps a cycle, against a budget of 8, measured over the three transistor runs.
The fine bank alone fell from about 14 to about 5 CPU-s a nanosecond in the oscillator
bench (typ, coarse 23, 3 ns run less 1 ns run, on a shared machine), but its 216 rhigh
bias resistors cost about as much as transistors, and the rest of the deck is over the
budget's share.

### Loop bench

| Figure | typ | slow | fast |
|---|---|---|---|
| coarse band chosen | 27 | 12 | 45 |
| fine gain fitted by .ac (ppm a code) | 99.2 | 98.5 | 97.6 |
| .ac against the deck's warm-up (ppm) | -1485 | -1199 | -2596 |
| behavioural lock declared at cycle, held | 409, yes | 422, yes | 420, yes |
| settled phase error, behavioural (ps) | -1.02 | 0.31 | 1.86 |
| transistor oscillator against the fit, `fit_error_ppm` | -30.0 | +10.9 | -111.4 |
| sign changes in the quiet run | 1 | 0 | 1 |
| lock held, count errors, sign and code-step errors (with uncorrected steps) | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| measured phase error, quiet run (ps) | -0.96 | refused | 3.10 |
| deterministic jitter (ps pp) | 1.43 | refused | 2.32 |
| reference spur (dBc) | -87.2 | refused | -69.7 |
| power (mW) | 11.45 | refused | 11.87 |

### Model (estimates, blocks bench)

| Figure | typ | slow | fast |
|---|---|---|---|
| integrated jitter, 10 kHz to 62.5 MHz (ps rms) | 0.358 | 0.352 | 0.286 |
| lock from reset, worst of 16 places (µs) | 29.8 | 29.8 | 30.1 |
| linearised bandwidth (MHz) | 8.44 | 9.53 | 11.79 |
| bandwidth against the design value of 9.17 MHz (%) | 7.9 | 4.0 | 28.6 |
| free-running oscillator at 1 MHz (dBc/Hz) | -114.7 | -112.9 | -114.5 |

## Runs outside CI for the refitted fine bank, the loop's balance and the line drivers

These runs were made with `python3 scripts/bench.py MODE --corner C` on the 8-core
machine while other runs shared it.

### Blocks with the refitted fine bank

The fine bank's plate loads and trims were fitted together at typ, slow and fast, and
its tank constant corrected (see the failures log). Blocks runs on that bank:

| Figure | typ | slow | fast |
|---|---|---|---|
| fine step least, greatest, calibrated (ppm) | 96.90, 105.96 | 97.33, 105.82 | 94.96, 103.41 |
| fine step least, greatest, .ac (ppm) | 96.44, 102.92 | 97.14, 104.38 | 95.14, 102.04 |
| prop step least, greatest (ppm) | 23.80, 26.54 | 23.94, 26.75 | 23.52, 26.10 |
| highest, lowest frequency (GHz) | 4.381, 3.609 | 4.186, 3.443 | 4.603, 3.803 |
| least band overlap (%) | 44.22 | 43.79 | 44.01 |
| bandwidth, model (MHz) | 11.81 | 10.60 | 10.94 |
| integrated jitter, model (ps rms) | 0.292 | 0.330 | 0.322 |
| lock from reset, model (µs) | 29.78 | 30.09 | 30.54 |
| blocks CPU | 627 s | 796 s | 791 s |

`tests/logic/band_gains.csv` was generated from these runs, and the logic bench then
read 65 cases with no failure (116.5 CPU-s). With the fault
`tests/faults/prop_unit_whole_code.patch` applied, the blocks run at slow read a
bandwidth of 25.38 MHz and prop steps of 78.1 to 104.0 ppm (882 CPU-s).

### Loop bench started at its balance

The loop bench with the coarse bank started at its operating point, one warm-up, the
priming reference edge, the measured pin delay and the settling's own cycle, before the
10 ps pole on the behavioural divider's edge, the line driver model and the refitted
fine bank were added. The logs are `runs/loop_typ.log`, `runs/loop_slow.log` and
`runs/loop_fast.log`, with the bench's record beside each.

| Figure | typ | slow | fast |
|---|---|---|---|
| coarse band, lock code expected | 27, 25.8 | 12, 42.0 | 45, 24.6 |
| `fit_error_ppm` | 7.27 | 1.68 | 3.09 |
| sign changes in the quiet run | 5 | 1 | 1 |
| model against transistors, +15 and -15 ps runs (%) | 9.58, 4.50 | 10.04, 48.08 | 4.95, 6.91 |
| lock, count errors, sign errors | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 |
| static phase error with the detector's 5 ps (ps) | 5.78 | 5.27 | 7.68 |
| deterministic jitter (ps pp) | 0.89 | 1.17 | 0.66 |
| reference spur (dBc) | -84.6 | -77.9 | -87.9 |
| power (mW) | 9.80 | 9.02 | 10.52 |
| fit and settling CPU, of it settling | 642 s, 332 s | 643 s, 307 s | 703 s, 376 s |
| three transistor runs, CPU and wall | 4,210 s, 1,530 s | 4,221 s, 2,922 s | 4,264 s, 1,461 s |
| whole deck (CPU-s a ns) | 15.1 | 15.1 | 15.3 |

`runs/balance_typ.log` is `python3 scripts/bench.py balance --corner typ` with the pole
on the divider's edge (1,626 CPU-s): three quiet cycles of the whole deck follow the
behavioural trace within 0.26 ps. The same bench with the line driver model and the
refitted bank, but without the pole, held no sign change in its quiet run at typ
(5,255 CPU-s), because the behavioural divider's edge had moved by up to 1.4 ps.

### Line driver model

The output cell sg13g2_buf_1, measured by `benches/line_driver.sp` at each corner
(3.4 to 4.6 CPU-s):

| Figure | typ | slow | fast |
|---|---|---|---|
| output resistance high, low (ohm) | 1717, 970 | 2330, 1358 | 1200, 800 |
| edge on the prop line, up and down (ps) | 177, 116 | 262, 175 | 113, 82 |

In 4 ns of the whole deck at typ the model costs 2 to 7 % more than the bare bridges,
with the same time points. The pull-up current of the 60 lines, now drawn from vdd,
adds 0.63 mA to the supply current at typ.

## Runs outside CI for the switched tail, the step runs and the loop deck's cost

These runs were made with `python3 scripts/bench.py MODE --corner C` or `signoff sim`
on the 8-core machine while other runs shared it, so their wall times are long.

### Blocks with the tail switched by band

| Figure | typ | slow | fast |
|---|---|---|---|
| oscillator pair Vce, worst (V) | 1.356 | 1.176 | 1.529 |
| thin oxide on the tank: fine, coarse, CML clock (V) | 1.197, 1.210, 1.034 | 1.143, 1.152, 1.159 | 1.249, 1.268, 0.941 |
| amplitude at bands 0, 32, 63 (V pp) | 1.64, 1.57, 1.40 | 1.45, 1.28, 1.09 | 1.72, 1.71, 1.56 |
| start-up at bands 0, 32, 63 (ns) | 3.40, 3.51, 3.82 | 4.27, 5.00, 6.30 | 3.03, 3.10, 3.36 |
| fine gain least, greatest, calibrated (ppm) | 95.64, 104.93 | 95.01, 112.26 | 91.34, 103.78 |
| bandwidth, model (MHz) | 11.54 | 10.03 | 12.06 |
| blocks CPU | 605 s | 692 s | 778 s |

These runs were made on the design that this CI run tests, and
`tests/logic/band_gains.csv` was generated from them. With the previous tail the pair
reached 1.75 V at typ and 1.98 V at fast in band 0.

### Loop deck cost at typ

Each line is 3 ns of the whole loop deck at coarse 27, fine 19, 200 steps a cycle,
with one part replaced by plain nets. The whole deck took 53.2 CPU-s, at 3.04 Newton
iterations a step, 41 s of its 49.6 s in loading the matrix (3151 equations).

| Variant | CPU | Saving |
|---|---|---|
| no divider chain | 28.1 s | 47 % |
| no div8 | 32.0 s | 40 % |
| no fine bank | 36.6 s | 31 % |
| ideal resistors for the 242 rhigh devices | 41.8 s | 21 % |
| no CML divider and buffer | 44.6 s | 16 % |
| no detector | 46.2 s | 13 % |
| `.option klu` | 47.4 s | 11 % |
| plain capacitors for the fine bank's cmim | 48.3 s | 9 % |
| no coarse bank | 48.4 s | 9 % |
| no logic and bridges | 50.9 s | 4 % |

div8's four kit flip-flops cost about 40 % of the deck, so the budget of 8 CPU-s a
nanosecond cannot be met by the fine bank alone. KLU stops the deck at its first time
point at fast, so it is not used.

### Step runs in the acquire gear at typ

The loop bench at typ with the step runs in the acquire gear (before the tail was
switched by band) printed model_error_pct 12.44 %: the +15 ps run differs from the
model by 12.44 % of its 22.52 ps correction, worst at cycle 7, and the -15 ps run by
10.38 % of 29.98 ps, worst at cycle 8. The model's decisions and codes equal the
transistors' in every cycle of both runs. The runs are kept as a test case in
`tests/cases/loop/typ_step_runs.json`. The loop bench took 4,522 CPU-s: fit and
settling 789 s, the three runs 3,733 s (13.4 CPU-s a nanosecond).

### Detector bench

| Corner | Offset, mean and 3 sigma (ps) | CPU for 30 samples | Former bench |
|---|---|---|---|
| typ | -0.982 ± 3.040 | 194 s | 914 s |
| slow | -0.699 ± 3.736 | 276 s | 978 s |
| fast | 1.553 ± 2.402 | 214 s | 937 s |

The nominal offsets at 30, 10 and 100 ps reference edges match the former bench within
0.001 ps at every corner. With the replica load halved the bench reads 6.93 ± 3.16 ps
at typ, and the row fails.

### Fault that moves the model's bandwidth

`tests/faults/prop_unit_whole_code.patch`, applied to a copy, sizes the base
proportional unit as a whole code. The blocks bench then reads a bandwidth of 26.98,
27.79 and 28.04 MHz at typ, slow and fast (limit 12.5 MHz), and prop steps of 77 to
102 ppm, in 717, 746 and 928 CPU-s.

## Earlier runs

### Bench CPU time of the first loop's CI run

| Bench | Corner | CPU | Budget | Run |
|---|---|---|---|---|
| blocks | typ | 25.2 min | 12 min | CI run |
| blocks | slow | 30.7 min | 12 min | CI run |
| blocks | fast | 25.6 min | 12 min | `signoff sim ... blocks --corner fast`, after the CI run's blocks bench at fast hit its 40-minute limit |
| detector | typ, one sample | 9 to 11 s | 12 s | CI run |
| loop | typ | 86 min | 35 min | CI run |
| loop | fast | 87 min | 35 min | CI run |
| loop | slow | over 64 min, stopped at the 90-minute limit | 35 min | CI run |

The blocks bench is two to two and a half times over its budget. Most of its time is
the .ac sweep of 64 bands in 9 fine states, where each analysis solves a new operating
point, and at fast most operating points need gmin stepping. The loop bench is over its
budget because the whole transistor deck costs about 17 CPU-s a nanosecond at 200 steps
a cycle, most of it in the fine bank's switches and gating.

The recorded CI run of `bash .ci/run` took 92 minutes of wall time against the aim
of 45, with 17,064 CPU-s in all. The loop bench sets it: each corner's twenty-cycle
transistor run takes about 64 minutes alone. In that run the loop bench at slow hit its
90-minute limit, and the blocks bench at fast hit its 40-minute limit. The limits are
now 115 and 90 minutes.

### Loop bench of the first loop's CI run

| Figure | typ | fast |
|---|---|---|
| coarse band chosen | 28 | 47 |
| behavioural lock declared at cycle, held to the end | 390, yes | 389, yes |
| settled phase error, behavioural (ps) | -5.09 | -3.11 |
| transistor oscillator against the fit (ppm) | +83.5 | +132.8 |
| count errors, sign errors, code step errors | 0, 0, 0 | 0, 0, 0 |
| measured phase error, cycles 1 to 10 (ps) | -9.47 | -11.07 |
| deterministic jitter (ps pp) | 2.45 | 5.28 |
| reference spur (dBc) | -68.9 | -60.4 |
| power (mW) | 11.5 | 11.9 |

### Full transistor settling

`make settle CORNER=typ` was run once, on the commit that the CI run tested, and took
6,769 CPU-s. It chose coarse band 28, fitted 100.4 ppm a code, and ran the whole
transistor deck from fine code 40 (three codes above the fitted lock code) with div
60 ps late, in the acquire gear, for 30 reference cycles at 1.244 ps a step. The phase
error fell from 59 ps to zero in 14 cycles and then stayed in the acquire gear's limit
cycle of -10.7 to +10.5 ps, with no count error in any cycle. The run ends before the
gear shifts: 16 sign changes had not yet been seen, and lock is declared only after
about 390 cycles in the behavioural loop, which would take some 17 CPU-hours on
transistors. `settle_typ.log`, `settle_typ.json` and `settle_typ.png` are the run's
record; the plot is drawn by `scripts/plot_settle.py` from the JSON file.

![Transistor settling at typ](settle_typ.png)

### Standalone model runs

`model_typ.log`, `model_slow.log` and `model_fast.log` record the model's runs made with
`scripts/model_bench.py` while the model was built, with the fine bank of that time and
a band table of .ac runs at 10 bands without the transient calibration. Their figures
are model estimates and are superseded by the CI run above.
