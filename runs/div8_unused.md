# div8 from an unused state

These runs of the unused-state bench were made on commit f44c27c, on a machine with 8
cores (`nproc`) whose `/proc/cpuinfo` names the CPU "AMD EPYC", with ngspice-45, one
run at a time and one ngspice thread each. Every figure comes from the schematic
(transistors) with estimated wire loads. You can repeat the sign-off corners with

```
python3 scripts/crossings.py --corners typ slow fast --bench div8_unused
```

and the crossings with `python3 scripts/crossings.py --bench div8_unused`. `make
crossings` runs the bench at every crossing with the others.

## States

The bench starts div8 in 0100 (s0 s1 s2 s3) by `.ic` on every flip-flop's master and
slave node, clocks it at 1 GHz, holds rst_n low for 7.5 ns from about 0.2 ns after the 17th
clock edge with the clock running, and releases it about 0.3 ns before the 25th edge. Each
state below is s0*8 + s1*4 + s2*2 + s3, read 0.6 of a clock after an edge. The first
state is read before the first edge, and the state after the 17th edge is not read,
because the reset falls between that edge and its sample.

| Part | Edges | States |
|---|---|---|
| before the reset | start, 1 to 16 | 4 10 13 6 11 5 2 9 4 10 13 6 11 5 2 9 4 |
| in the reset | 18 to 24 | 0 0 0 0 0 0 0 |
| after the release | 25 to 34 | 8 12 14 15 7 3 1 0 8 12 |

Every corner and crossing below read exactly these states. Without a reset the ring
passes through all eight unused states (0100, 1010, 1101, 0110, 1011, 0101, 0010, 1001)
twice, and div rises three times in every 8 clocks. The reset brings it to 0000, and
after the release it takes 1000 at the first edge and runs the legal cycle, in which div
rises once in 8 clocks.

## Figures

Every row of the bench was met at every corner and crossing, with the same figures:

| Figure | Value | Row |
|---|---|---|
| held_from_start | 1 | at least 1 |
| start_state | 4 | reference |
| clocks_before_reset | 16 | at least 16 |
| unused_clocks_before_reset | 16 | at least 16 |
| unused_states_before_reset | 8 | at least 8 |
| div_rises_per_8_unused | 3 | exactly 3 |
| reset_state | 0 | exactly 0 |
| reset_nonzero_samples | 0 | at most 0 |
| first_state_after_reset | 8 | exactly 8 |
| clocks_after_reset | 10 | at least 8 |
| legal_clocks_after_reset | 10 | at least 8 |
| legal_states_after_reset | 8 | at least 8 |
| illegal_after_reset | 0 | at most 0 |
| div_rises_per_8_legal | 1 | exactly 1 |
| undecided_samples | 0 | at most 0 |

## CPU time

Each run is one 35 ns transient. CPU-s is ngspice's user and system time.

| Corner or crossing | CPU-s |
|---|---|
| typ | 5.18 |
| slow | 4.65 |
| fast | 4.59 |
| slow_cold | 4.64 |
| fast_hot_low | 4.31 |
| slow_fast_passives | 5.13 |
| fast_slow_passives | 4.71 |

At slow, s3 rises 231 ps after div8's clock edge, and at fast 116 ps, so the sample
0.6 ns after the edge leaves a wide margin. The clock edge at div8's pin is 54 ps (slow)
and 30 ps (fast) from 10 to 90 %.
