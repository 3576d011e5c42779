# Wake-up stopped at a phase edge with half-size level-shifter outputs

## Symptom

With the three-stage level shifter, the wakeup bench at fast_hot stopped with "Timestep too small" at
68.762 us, 12 ns after the clock edge that ends phi1 of the fifth cycle after the release. ngspice named
the coupling capacitor of the pd shifter (`xdut.xlpd.xcc1.1`), a static node.

## What was tried

The output inverters of the shifter had been halved (PMOS 1 um, NMOS 0.5 um) so that, with VDDD lost,
the keeper flips the pair within the levelup bench's 60 us window at slow_cold (54 us against more than
57 us at full size). Each variant below is the wakeup deck cut to 75 us at fast_hot:

| variant | result |
|---|---|
| half-size output inverters | stops at 68.762 us |
| the same, MOS gate capacitors in place of the MIM ones in the set-type shifter | stops at 68.762 us, now naming `xdut.pd_h` |
| the same, the landed clock generator in place of the new one | stops at 68.762 us |
| full-size output inverters (2 um, 1 um) | runs to 75 us |

## Cause and fix

The stop does not move with the clock generator or the capacitor type, and goes with the smaller
output inverters, whose slower edges on the phase lines reach the new clock generator's ready gates
later. As in `whole_circuit_start_up.md`, the named node is only where ngspice notices a diverged
iterate, so the exact path is not known.

The output inverters are back at full size. The levelup bench now runs 150 us, so the keeper's flip
after VDDD is lost is measured at every corner. It takes 61.5 us at slow_cold and 55.2 us at
cross_ss_bcs, against 44.5 us and 41.7 us with the landed shifter, because the latch nodes now carry
the output inverters' gates. No row limits it, and the steady state with VDDD absent is held by the
vddd_off rows.
