# Simulator settings of the whole-circuit decks

The whole-circuit decks (conversion, wakeup, current) run with gear and reltol 1e-4 from the
sign-off header, `tran 100n` (a 100 ns step cap), `set xtrtol=7`, and supply ramps with a
breakpoint every 10 ns. Why the tolerances cannot be looser is in
`doc/failures/whole_circuit_start_up.md`, and the cost of each cut is in
`doc/failures/conversion_cpu_time.md`.

## Fast settings against accurate ones

We ran the conversion deck cut to 275 us (power-up, wake-up and 24 converting cycles) at tt on
the schematic twice. The fast run used the settings above. The accurate run used gear, reltol
1e-4, a 10 ns step cap and ngspice's XSPICE trtol of 1. The integrator outputs were read 5 ns
before each falling edge of phi1, where integrator 2 and the comparator take them.

| figure | fast | accurate |
|---|---|---|
| accepted and rejected points | 30,566 and 10,515 | 76,920 and 20,548 |
| Newton iterations | 146,517 | 290,786 |
| bitstream of the 24 cycles | 100101001100100110001100 | 100101001100100110001100 |
| largest difference of y1 (swing 0.383 V) | 0.0097% of swing | |
| largest difference of y2 (swing 0.298 V) | 0.063% of swing | |

The bitstreams are equal and both integrator outputs agree within 0.1% of their swing at every
sampling instant, so the fast settings are used. Both runs used the comparator before its SR
latch got its power-up state. That change acts only while the strobe is low.
