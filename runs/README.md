# Recorded runs

Every figure here comes from a schematic simulation of the blocks in `spice/`, with
estimated wire loads and no layout. CPU times are ngspice's user time summed over a
bench's runs, read from the `took` line that `scripts/bench.py` prints. The CI runs
below were made in a fresh clone of the project with `bash .ci/run` on the 8-core
machine, where every bench and corner ran at once, so wall times include waiting for
cores.

## Bench CPU time against the budgets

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

## Loop bench, CI run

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

## Full transistor settling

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
