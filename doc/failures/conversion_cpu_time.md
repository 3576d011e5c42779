# Whole-circuit conversion over its CPU budget

The first cut of the conversion deck cut to 150 us took 1290 CPU-s at tt, which extrapolated to
about 350 CPU-min for a 240-cycle conversion against a ceiling of 35 CPU-min a corner. Three
rounds of simulator settings brought a whole conversion to 117 to 120 CPU-min with the three corners
side by side, which CI could not hold. The lean drive chain at the end of this note halved the cost
of a converting cycle, and the conversion now runs in the sign-off at every corner.

## Where the time goes

We profiled the conversion deck cut to 50 us at tt, schematic, before the level shifters' and
clock generator's wire loads, with `perf`. PSP103, the kit's compiled MOS
model, takes 56% of the CPU time, the maths library (mostly called from it) 15%, and ngspice
itself 27%. The whole circuit holds 684 PSP103 instances, each with up to seven internal nodes,
so the matrix has 4,947 equations. A Newton iteration costs 3.9 ms on a quiet machine (two other simulations beside it).

On the 95 us cut of the same circuit (below), a converting cycle (10 us) costs about 1,100
accepted and 360 rejected points and 5,400 Newton
iterations. Nearly all of them sit in four bursts at the clock edges where the sequencer's
outputs change:

| burst | points a cycle |
|---|---|
| ph rising | 350 |
| ph falling, with the strobe falling | 330 |
| selects, in the middle of slot 1 | 170 |
| strobe rising | 125 |
| the rest: step cap, clock edges that change nothing | 140 |

Each ph edge starts a chain of about 25 logic stages, one after another: the sequencer's output
buffer, the level shifter's two sides, the clock generator's gates and drivers for both phases and
their delayed copies, and the switch decoders of both integrators. Each stage's edge takes about
nine points of 10 ps to 60 ps, so the burst lasts 35 ns and holds about 230 accepted points.
Slower edges do not help, because the number of points on an edge does not depend on how long the
edge lasts. Neither do more wire loads (see below).

The CPU time of a point depends on how busy the machine is. The same 95 us cut took 199 CPU-s
beside two other simulations and 319 CPU-s beside seven, with the same points and iterations. CI
runs the corners side by side, so a conversion there would cost about 1.6 times its figure on a
quiet machine.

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

## Cuts on the 95 us cut

The later rows use the deck cut to 95 us (power-up, wake-up and six converting cycles) at tt,
schematic, one thread, with the kept settings above. The first three changes are made against the first row, and the rows below the kept wire loads
against that row.

| change | accepted points | rejected points | iterations | result |
|---|---|---|---|---|
| kept settings, no wire loads in the level shifters and clock generator | 10,615 | 3,449 | 49,422 | runs |
| step cap 1 us (`tran 1u`) | 10,094 | 3,454 | 48,407 | runs, 5% fewer points |
| `.option maxord=3` or `maxord=4` | 10,615 | 3,449 | 49,422 | no change |
| `.option newtrunc` | 10,615 | 3,449 | 49,422 | no change |
| 5 fF on the internal nodes of every level shifter | 10,873 | 3,641 | 50,755 | runs, 2% more points |
| the same, and 5 fF on the clock generator's logic nodes | 11,035 | 3,684 | 51,117 | runs, 4% more points, kept |
| abstol 1e-11 | 11,034 | 3,684 | 50,878 | 0.5% fewer iterations |
| itl4 20 | 11,035 | 3,684 | 51,117 | no change, so no point failed for want of Newton iterations |
| chgtol 1e-13, or 1e-12 | | | | stops at 5.3 us |
| reltol 1e-3 with a 10 ns step cap | | | | stops at 5.35 us |
| reltol 1e-3, a breakpoint every 10 ns from 4.9 us to 45 us | | | | runs through the release, stops at 11.28 us |
| reltol 5e-4, the same breakpoints | | | | runs through the wake-up, stops at 46.28 us, at the first ph edge after the last breakpoint |

Every rejected point is a truncation-error rejection, and no looser tolerance survives a ph edge
even with the step held to 10 ns. Why is in the start-up note: the compiled PSP103 has no voltage
limiting, and ngspice restarts it from a diverged Newton iterate.

## Full conversion at every corner

We ran the conversion deck on the schematic at the three corners side by side, by hand outside
the sign-off: the
deck of `make conversion` with the corner's models, this version's cells (wire loads included)
and `rusage` added. One to five other simulations shared the 8 cores with them. Every run went to
its end.

| corner | count | density | CPU time | accepted points | rejected points | Newton iterations |
|---|---|---|---|---|---|---|
| tt | 6,179 | 0.4256 | 120.4 min | 285,320 | 104,504 | 1,375,818 |
| slow_cold | 4,874 | 0.3357 | 120.2 min | 287,227 | 104,298 | 1,382,970 |
| fast_hot | 7,661 | 0.5276 | 117.3 min | 280,044 | 101,606 | 1,345,267 |

A Newton iteration cost 5.2 ms there, against 3.9 ms on the 95 us cut beside two other
simulations. `make conversion` at tt, alone on the machine, had not finished after 108 CPU-min,
so a quiet machine saves less than that ratio suggests.

## Lean drive chain

Tolerances were not the lever, so the drive chain was redrawn for fewer logic stages in sequence
after each clock edge, fewer bursts a cycle and fewer MOS, every block still transistors:

- The level shifter has three stages: the pull-down pair, driven in both polarities by the
  sequencer's inverters, the cross-coupled loads, and one output inverter a side (12 MOS, 18 before).
- The comparator is strobed by the phase bit as phi1 begins, so its level shifter and its burst are
  gone. bs and every select move on the rising edge that starts slot 1, which carried the strobe.
- The clock generator drives each phase off directly from the phase bit and on from a ready gate
  that waits for the far side's delayed phase (34 MOS and three stages, 52 MOS and 18 stages before).
- The switch decoders of both integrators are single complex gates, with bs compared with order
  ahead of the phase gates (88 MOS, 104 before).
- The step cap is 1 us.

Each row below is the conversion deck cut to 95 us (power-up, release at 5 us, wake-up and six or
more converting cycles) and to 35 us at tt, schematic with the extracted front end, one thread, gear,
reltol 1e-4, xtrtol 7, run on this machine beside other simulations, with the changes of the rows
above it. A converting cycle is the difference of the two cuts over the six cycles between them.
MOS counts the PSP103 instances of the IP and the bench's sequencer drivers.

| change | accepted / rejected points, 95 us | iterations, 95 us | MOS | iterations × MOS, 95 us | a converting cycle: accepted / rejected / iterations | iterations × MOS a cycle | CPU-s, 95 us |
|---|---|---|---|---|---|---|---|
| landed chain | 11,212 / 3,760 | 52,283 | 733 | 38.3 M (1.00) | 1,175 / 429 / 5,673 | 4.16 M (1.00) | 220 |
| three-stage level shifters, strobe on ph, selects and bs on the slot-1 edge | 9,640 / 3,072 | 44,024 | 637 | 28.0 M (0.73) | 993 / 350 / 4,723 | 3.01 M (0.72) | 162 |
| new clock generator | 8,333 / 2,347 | 36,967 | 619 | 22.9 M (0.60) | 855 / 272 / 3,973 | 2.46 M (0.59) | 137 |
| complex-gate decoders, one held cycle after a release | 8,127 / 2,252 | 34,619 | 603 | 20.9 M (0.55) | 799 / 250 / 3,542 | 2.14 M (0.51) | 142 |
| 1 us step cap | 7,620 / 2,252 | 33,546 | 603 | 20.2 M (0.53) | 744 / 250 / 3,428 | 2.07 M (0.50) | 189 |

The row of the new clock generator was run with the level shifters' output inverters at half size
(`level_shifter_output_stop.md`), and the rows above the last two with two held cycles after the
release, which moves the start of the conversion but not the cost of a converting cycle.

Where the points of a converting cycle sit, from the time points of the 95 us cut with the 100 ns
cap:

| burst | landed chain | lean chain |
|---|---|---|
| ph rising (phi2 to phi1, and now the comparator) | 335 | 232 |
| strobe rising | 141 | merged into ph rising |
| selects (bs with them now) | 158 | 133 |
| ph falling | 353 | 223 |
| the rest: step cap, clock edges that change nothing, tails of the bursts | 188 | 211 |

The bursts at the phase edges are still the largest part. In the clock generator's own bench the
level shifter is now about 85 of the roughly 205 points of an edge. The clock edges that change
nothing on the analog side cost about 12 points each, because each corner of the bench clock's
pulse is a breakpoint.

## Status

A converting cycle of the lean chain costs half the iterations × MOS of the landed one, and the
95 us cut 0.53 of it, against the design aim of half on the cut; the start-up and the wake-up keep
the cut above half. The conversion runs in the sign-off at every corner, the three corners side by
side with the rest of the configuration, and `make conversion CORNER=...` runs one corner by hand.
The conversion's CPU time at each corner and CI's wall time are in README. The row
conversion_cpu_time stays in `signoff/pending` until the cut meets half.
