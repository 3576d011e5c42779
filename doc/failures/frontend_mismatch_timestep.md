# Front-end mismatch samples stop with "Timestep too small"

frontend_mismatch at tt, 30 samples: 14 samples stopped at 13.75 us, where the element-matching
selects, swap, order and bs all switched together, with "Timestep too small" in a front-end
npn13G2.

Cause: the 5 ns ramps of the bench's control and phase sources, not the coincidence of the
edges. With every select switching at one instant on 1 ns edges, all six failing seeds that were
tried ran; with 5 ns ramps, two of them still stopped even with the falling lines leading the
rising ones. Once the selects were fixed, two of 30 samples still stopped in the middle of a 5 ns
phi2d ramp. A slow ramp holds latches and switches half on over many solver steps, which is where
the divergence of the whole-circuit start-up note begins.

Fix: the bench drives the controls as the level shifters do. Falling outputs follow the clock
edge by 0.9 ns and rising ones by 2.5 ns, each path 0.1 ns longer than the one before, with 0.7 ns
and 1 ns edges through 1 kOhm. The phases have 1 ns edges through 500 Ohm. All 30 samples now
complete at 37 CPU-s to 43 CPU-s each, and two other timings of the paths and edges also
completed 30 of 30 with the same figures.

With Cu back at 50 fF (and the extracted front end), one sample of 30 at tt (seed 29) stopped the
same way at 125.05 us, on the last phi2d edge, in the front end's npn13G2, while the bench capped
its step at 100 ns. The packets now move twice the charge on the diode nodes at that edge. A cap
of 50 ns or 20 ns let the sample run to its end (scratch runs of the failing sample's deck), and
the bench now uses 50 ns. All 30 samples then completed.
