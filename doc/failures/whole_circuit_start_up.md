# Whole circuit stops at looser tolerances

## Symptom

Every whole-circuit transient with a tolerance looser than gear and reltol 1e-4, or with a
larger step during the supply ramp, stopped with "Timestep too small" and named a front-end
npn13G2 (`xdut.xfe.xqb2`). Once a step failed, every retry failed too, down to a step of 1e-19 s.

## Cause

The cause is in the simulator and the compiled device models, not in the circuit.

- ngspice evaluates every OSDI device (PSP103 for all MOS, r3_cmc for rppd) from the last Newton
  iterate, also on the first iteration after a rejected step. Its own devices predict their
  junction voltages from the accepted history there, OSDI devices do not.
- PSP103 as compiled for the kit has no voltage limiting.
- A trial step that crosses a fast event lets Newton diverge. The diverged iterate reaches the
  OSDI devices, they return non-finite currents, and the retry starts from that iterate again.
  The npn13G2 is named only because it carries the largest error once the solution is lost.

We traced the diverging iterates by wrapping the kit's compiled PSP103 and r3_cmc in a logging
shim outside the project (75 us cut of the conversion deck at tt, gear, reltol 1e-3). They
start at three ordinary events:

| time | event | nodes in the first diverged iterates |
|---|---|---|
| 5.0 us | pd released, bias start-up | `xbias.nsw` (between the series disable switch and the injector) at 128 V, PSP103 internal bulk nodes up to 950 V |
| 5.35 us | diode nodes charge after release | `xsc1.v5` and `xsc1.vbeb` at 28 V to 45 V, then 1e7 V and NaN in the selection switches, rppd at 4 kV |
| 16.3 us | phi2 edge (at reltol 3e-4) | phi2d driver gates of `rt_clockgen` at 22 V and -28 V |

The undefined latches named by the design review (L10) were tested first. Set-type power-up bias
on every plain level shifter, a pd input on the six steering latches with clamps on qa and qb, and
a power-up bias on the comparator's SR latch left the stop unchanged, at the same time point (0.296 us on
the old 2 us ramp) and after 2,908 iterations against 2,910. The review's bisection pointed at them because removing a
block changes the sequence of time steps, not because a latch made the NaN.

## Fix

- The supply ramps of the whole-circuit decks are written point by point every 10 ns. Each point
  is a breakpoint, so the step stays at 10 ns or less while every block crosses its threshold
  region, and is free again once the supplies are up.
- The tolerances stay at gear, reltol 1e-4. No looser setting survived the 75 us cut (see the
  conversion CPU note).
- `set xtrtol=7` gives the analog devices ngspice's own truncation tolerance again, which a deck
  with XSPICE devices otherwise drops to 1.

No circuit change was made for this failure, since none could be shown to remove it: the
divergence starts at ordinary fast events in three different blocks.
