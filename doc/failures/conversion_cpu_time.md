# Whole-circuit conversion far over its CPU budget

Run: `signoff sim` of the conversion deck cut to 150 us (power-up, wake-up and about ten
modulator cycles) at tt, schematic, one thread: 1290 CPU-s, 40,320 time points. A 240-cycle
conversion (2460 us) extrapolates to about 350 CPU-min against the plan's 20 CPU-min a corner.
With ngspice's trtol restored to 7 for the XSPICE devices (`set xtrtol=7`) the same run took
1064 CPU-s (28,176 points); with a 50 ns maximum step, or reltol 1e-3, the run stopped at the
supply ramp with "Timestep too small" in a front-end npn13G2.

Cause: not yet found. About 30 ms per time point for some 430 devices points at the device
evaluations (PSP, VBIC with self-heating and the r3_cmc resistors) rather than at the step count.

Fix: open. The density row stays pending until a full conversion runs inside its minutes.
