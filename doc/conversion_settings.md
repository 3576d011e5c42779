# Simulator settings of the whole-circuit decks

The whole-circuit decks (conversion, wakeup, current) run with gear and reltol 1e-4 from the
sign-off header, `tran 100n` (a 100 ns step cap), `set xtrtol=7`, and supply ramps with a
breakpoint every 10 ns. Why the tolerances cannot be looser is in
`doc/failures/whole_circuit_start_up.md`, and the cost of each cut is in
`doc/failures/conversion_cpu_time.md`.

## Fast settings against accurate ones

We ran the conversion deck cut to 275 us (power-up, wake-up and 24 converting cycles) at tt on
the schematic, with the level shifters' and clock generator's wire loads, three times. The fast
run used the settings above. The accurate run used gear, reltol 1e-4, a 10 ns step cap and
ngspice's XSPICE trtol of 1. A third run used the fast settings with a 1 us step cap. The
integrator outputs were read 5 ns before each falling edge of phi1, where integrator 2 and the
comparator take them. The runs shared the machine with four to seven other simulations.

| figure | fast | fast, 1 us cap | accurate |
|---|---|---|---|
| accepted and rejected points | 31,945 and 11,282 | 30,400 and 11,290 | 79,295 and 21,207 |
| Newton iterations | 151,544 | 148,606 | 295,097 |
| CPU time | 804 s | 874 s | 1,778 s |
| bits of the 26 cycles, two held in reset | 00100101001100100110001100 | the same | 00100101001100100110001100 |
| largest difference of y1 from the accurate run (swing 0.383 V) | 0.0055% of swing | 0.0048% of swing | |
| largest difference of y2 from the accurate run (swing 0.299 V) | 0.0052% of swing | 0.0120% of swing | |

The bitstreams are equal and both integrator outputs agree within 0.1% of their swing at every
sampling instant, so the fast settings are used. The 1 us cap saves 5% of the points and is not
used yet, because the whole conversions were run with the 100 ns cap. An earlier comparison,
before the wire loads, gave the same bitstream with y2 within 0.063% of swing.
