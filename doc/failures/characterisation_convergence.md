# Characterisation decks that stopped or ran slow

The characterisation runs four decks at every corner and mismatch sample. Each failure below was met while the decks
were written, at tt, slow_cold, fast_hot or in a tt mismatch sample.

- Fresh DC operating points of rt_bias with the front end failed at fast_hot at 27 °C and 60 °C, and a sweep upwards
  from −40 °C stopped at −38 °C at tt. Each state is now swept down from 105 °C in 1 °C steps, which holds the 5 °C
  grid and 27 °C. The 105 °C start converged at every corner and sample tried.
- A change of state inside one DC sweep never converged, even with make-before-break half steps. The state is the
  outer loop, so each run has twelve fresh operating points.
- The packet transient stopped at 1.07 us in a mismatch sample with 'timestep too small' in a front-end npn13G2,
  after a self-heating NaN warning, on a two-point supply ramp. Starting from an operating point instead failed in
  another sample. The ramp is now written as PWL breakpoints every 50 ns.
- The decks did not simulate one die, because ngspice draws the mismatch in netlist order. Every deck now places the
  blocks in one order (rt_bias, rt_frontend, rt_sc1, OTA 1, OTA 2, rt_comparator), and the packet run's VBE must match
  the DC sweep's within 0.2 mV.
- Holding the sampling order for two cycles put the whole chopper step into one VBE packet (a gain of 0.984 in one
  sample). The order alternates every cycle, as the sequencer drives it.
- Reading the diode nodes at the mid-fall of φ1d gave ΔVBE about 1% high from edge feedthrough. The nodes are read
  10 ns before φ1 and φ2 fall, where the top plates freeze the charge.
- The OTA deck took 48 s at slow_cold against 4 s at tt, because Sparse pivots fell below its default tolerance and
  it reordered at every factorisation, and KLU found no operating point there. Sparse with pivtol=1e-16 gives the
  same solution in 6 s.

## Still open

In the sign-off about one mismatch sample in ten still stops, in the OTA and comparator deck (no operating point, a
front-end npn13G2 named) or in the packet transient, so the rows with mismatch on the model are listed in
`signoff/pending`. The whole characterisation takes about 27 s of one thread at tt on a quiet machine and 35 to 52 s
under load.
