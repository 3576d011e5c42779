# Whole-circuit conversion over its CPU budget

The first cut of the conversion deck cut to 150 us took 1290 CPU-s at tt, which extrapolates to
about 350 CPU-min for a 240-cycle conversion against a ceiling of 35 CPU-min a corner.

## Cuts on the 75 us cut

Each row is the conversion deck cut to 75 us (power-up, wake-up and five converting cycles) at
tt, schematic, one thread, with the settings of the row above plus the change named. The runs
shared the machine with two to ten other simulations, so the CPU seconds are only a guide. The
points and iterations do not depend on the load.

| change | CPU-s | accepted points | rejected points | iterations | result |
|---|---|---|---|---|---|
| first cut: gear, reltol 1e-4, `tran 10n` (step cap 10 ns) | 244 | 19,640 | 5,084 | 73,757 | runs |
| supply ramps with a breakpoint every 2 ns, step cap 100 ns | 229 | 17,648 | 5,007 | 70,331 | runs |
| `set xtrtol=7` | 149 | 11,772 | 2,566 | 46,012 | runs |
| breakpoints every 10 ns instead of 2 ns | 126 | 8,336 | 2,595 | 38,559 | runs, kept |
| KLU | 143 to 175 | 8,329 | 2,607 | 38,504 | runs, no gain seen under load |
| vntol 1e-5, abstol 1e-11 | 189 | 8,319 | 2,589 | 36,864 | runs, no gain in points |
| dac_bridge edges 1 ns instead of 0.2 ns | 406 | 8,272 | 2,652 | 38,962 | runs, same points |
| 20 fF of route on each sequencer output | 389 | 8,467 | 2,688 | 39,001 | runs, same points |
| reltol 2e-4 | | | | | stops at 11.28 us |
| reltol 3e-4 | | | | | stops at 16.28 us |
| reltol 1e-3 | | | | | stops at 5.34 us |
| reltol 1e-3 with a 20 ns step cap and KLU | | | | | stops at 5.35 us |
| reltol 1e-3 with cshunt 1 fF | | | | | stops at 5.20 us |
| xtrtol 20 | | | | | stops at 21.28 us |
| chgtol 1e-13 | | | | | stops at 5.34 us |
| trap instead of gear | | | | | stops at 11.28 us |

Why no looser setting survives is in the start-up note.

## Where the time goes

A converting cycle costs about 1,100 accepted points. Nearly all of them sit in four bursts, at
the clock edges where the sequencer's outputs change (ph rising and falling, the strobe, and the
selects in the middle of slot 1). In each burst the smallest steps are 2.5 ps to 3 ps, spent on
the edges of the logic buffers and level shifters and on the clock generator's delayed phases
20 ns to 35 ns later. Between bursts the step sits at the 100 ns cap. Slower bridge edges and
route capacitance on the sequencer outputs left the count unchanged.

## Full conversion at tt

`signoff sim signoff/ruddytherm.toml conversion --corner tt` with these settings ran for 3,959 s
(about 61 CPU-min beside three to nine other simulations) and then stopped at 1.344 ms, in the
131st converting cycle, with "Timestep too small" in a front-end npn13G2. The stop came 10 ns
after the clock edge that raises the strobe, when the comparator decides. It has the signature of
the divergence in the start-up note, at another fast event. Which nodes diverged there was not
traced, since reaching that point takes an hour. At about 27 CPU-s a cycle, a whole
conversion would take about 110 CPU-min, three times the 35 CPU-min ceiling.

## Full conversion at every corner

In the sign-off run of `bash .ci/run` on a clean clone, the conversion ran into its 40 minutes at
tt and slow_cold, and stopped with "Timestep too small" at 273.8 us at fast_hot, naming the
internal node `xdut.xlpd.q` of the pd level shifter. Both stops came at a clock edge that raises
the strobe, in different cycles, and named different nodes.

## The comparator's latch

We traced the fast_hot stop with the same logging shim as in the start-up note. In the first
iterate that ran away, at the clock edge that raises the strobe, nodes of the comparator's dynamic
latch (`p1` at 21 V, `la` and `lb` beyond ±27 V) and of the strobe level shifter went wild
together, so the trace does not tell which block started it. The comparator alone, with its strobe
level shifter and the bitstream register, driven for 200 cycles by seeded inputs from 1 uV to
100 mV at the conversion's settings, stopped as well:

| comparator latch nodes | tt | slow_cold | fast_hot |
|---|---|---|---|
| no wire load | stops at 112.5 us | stops at 1.09 ms | 200 cycles |
| 2 fF each | stops at 312.5 us | | |
| 5 fF each | 200 cycles | 200 cycles | 200 cycles |
| 10 fF each | 200 cycles | 200 cycles | 200 cycles |

The latch, SR latch and down-shift nodes had no wire load at all, so each now carries an
estimated 5 fF. The decision delay of the comparator bench rose from 1.35 ns to 2.14 ns at tt
(2.76 ns at slow_cold, 1.85 ns at fast_hot), with 0.1 mV still resolved and no wrong decision.
The sign-off run after this change still stopped at fast_hot at the same 273.8 us, naming the
same node, so that stop has another cause. The level shifters' internal nodes carry no wire load
either. The same fast_hot deck, with 5 fF added in a scratch copy on `in_b`, `q`, `qb`, `q_n` and
`qb_n` of every level shifter, ran past 300 us without a stop. The design does not carry that
change yet, and whether it lets the conversion run to its end was not tried.

## Status

The deck runs at gear, reltol 1e-4, `tran 100n`, `set xtrtol=7`, with 10 ns breakpoints on the
supply ramps. No full conversion has run to its end. The conversion keeps its 40 minutes in the
sign-off, so that CI is not held up by it, and its rows stay in `signoff/pending` with these
figures until the edge bursts are cut and the comparator's decision runs without a divergent
step.
