# No operating point for the whole circuit

The operating point of the whole analog top, with the sequencer replaced by sources in
power-down (pd and int_reset high, state-0 selects) at tt, gear and reltol 1e-3, failed through
gmin stepping, source stepping and the transient operating point (94 CPU-s). With the other blocks
replaced by 1 GOhm loads, two sets fail on their own: the modulator with its level shifters, and
the bias, front end and clock generator without the modulator. The switched-capacitor networks
hold nodes that only capacitors and open switches touch (top plates, summing nodes in power-down),
so their DC solution is not defined.

Fix: the whole-circuit decks ramp both supplies from 0 V and start the transient with `uic`,
which is also the real power-up. The ramps carry a breakpoint every 10 ns (see the start-up note).
The loop-margin bench needs an operating point for its AC analyses and defines its floating nodes
in the bench, with each helper said there.
