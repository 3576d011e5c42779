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

- In the clean-clone sign-off of the earlier decks, 21 of 150 mismatch runs stopped (90 on the locked corners, 60 at
  the crossed passives). Each was rerun by hand from its saved header and netlist:
  - 18 stopped in the OTA and comparator deck at slow_cold and fast_hot: no operating point from a plain start (gmin
    stepping, source stepping and ngspice's transient start all failed, with a self-heating NaN in a front-end
    npn13G2). More Newton iterations (itl1=500) did not help. The same deck without mismatch converges there in about
    2,000 iterations, so under mismatch the deck now starts from that operating point: the characterisation runs it
    once with the kit's sections without mismatch and passes every circuit node to the mismatch run as a .nodeset
    (nodes that the deck's own sources set are left out, as KLU refuses them). All 18 then passed. ngspice's transient
    start is not taken as an answer: with the 100 GH test inductors it gave an OTA gain of 117 against 26,000.
  - 3 stopped in the packet transient just after the 1 us ramp (tt sample 28; hbt wcs with res bcs, samples 23 and 25).
    Slower or faster ramps, trap integration and a larger gmin were tried on six samples; the 3 us ramp in 150 ns
    points passed all six and is now used.
  - One fast_hot sample stopped in the front-end sweep at state 2, 105 °C: after the change of state no operating
    point converged, and ngspice's transient start, which then passed, left every later state 0.5 mV off its own
    curve at 105 °C. Three settings were run over all 155 saved runs: the deck's KLU with gmin stepping first and 20
    iterations a point failed that one sample only; KLU with 200 iterations a point failed ten and left a point 16 uV
    off its curve in another; Sparse with 500 and 200 iterations failed only slow_cold without mismatch. The deck
    keeps the first setting, and the characterisation runs it again with Sparse and more iterations where it finds
    no point, with a note in its output. The sweep is now checked for smoothness: a second difference above 3 uV
    along the 1 °C steps stops the run (VBE's own curvature gives about 1 uV).

## Still open

The whole characterisation takes about 27 s of one thread at tt on a quiet machine and 35 to 65 s under load, with
about 5 s more under mismatch for the nominal operating point of the OTA deck.
