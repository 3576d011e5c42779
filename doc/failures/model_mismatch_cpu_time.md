# CPU time of the model bench's mismatch run

Aim: the mismatch run of the three element-matching orders, 30 samples, in 10 CPU-min, that is about 20 s of one
thread a sample. Measured: about 45 s a sample, 22 CPU-min for 30.

## Where the time goes

One slow_cold mismatch sample (sample 1), `python3 -m ruddytherm.characterise` from its saved header and netlist,
then the whole bench command (`python3 -m ruddytherm.temperature`):

| part | Newton iterations | CPU |
|---|---|---|
| char_frontend.sp, 12 states from 105 to −40 °C in 1 °C steps | 9,228 | 10.4 s |
| char_packets.sp, 55 us transient, 3,318 time points | 12,503 | 19.2 s |
| char_ota.sp with its nominal start (the start is about 4 s) | 2,932 | 12.6 s |
| char_noise.sp | 465 | 1.9 s |
| the Icarus runs of the three orders and the matched baseline | | a few seconds |

In the packet transient 84% of the analysis time is the loading of the matrix, that is the evaluation of the kit's
PSP103 in every MOS of rt_bias, rt_frontend, rt_sc1 and OTA 1, and the points gather at the breakpoints of the
phase edges (about 110 in the run, some 30 points each), not in the flat parts between them.

## Attempts

1. The OTA deck's AC analysis run before its DC sweep, so that one operating point might serve both: 2,932
   iterations either way, 10.5 s against 10.8 s.
2. The packet transient's step cap raised from 200 ns to 500 ns: 12,304 iterations against 12,503, 2% fewer.
3. The packet deck's supply ramp written as two points instead of twenty: the run stopped at 0.67 us with
   'timestep too small' in a front-end npn13G2.

## Where this leaves it

Tolerances and step settings do not reach the aim. The lever is the structure of the characterisation: every deck
carries every block before it in netlist order, so that a mismatch sample draws the same die in each, and the whole
block set is evaluated again in every deck. Halving the time needs fewer decks over that set, for instance OTA 1's
offset read from the packet run, where its chopped offset is measured already. That is not built; the row stays in
`signoff/pending`.
