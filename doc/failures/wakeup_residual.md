# ΔVBE residual in the first cycles after a power-down

After the pd release the bias loop restarts, the diode nodes charge, and the sequencer holds both
integrators in reset for WAKE_CYCLES cycles before the first integrating cycle. An earlier reading
of the wakeup bench at tt found ΔVBE 0.13% low about 11 us after the release, although vbp and
vbpc were within 0.02% of their final values by then. The front end was therefore not the
obvious cause.

## What the runs show

We ran the wakeup bench (`signoff sim signoff/ruddytherm.toml wakeup --corner C`) at tt, slow_cold
and fast_hot with pd released 25 ns after a rising clock edge, the worst phase, and with vcm, vbp,
vbpc, the cascode node of source 0 (xs0.nd) and both of its source drains written beside the
diode nodes.

- vbp is within 0.1 mV of its final value 6 us after the release, and the cascode node 4 us
  after it. vbpc and the source drains take 8 to 11 us, but the cascodes stay in saturation, so
  ΔVBE at the diode nodes is within 0.001% of its final value from 4 to 5 us on at every corner,
  before the phases start.
- The first phi1 starts 7.5 us after the release. At that moment ΔVBE drops, by 0.47% at tt,
  1.7% at slow_cold and 0.13% at fast_hot, and recovers with a time constant of about 2 us. The
  unit node qa moves more than the five-unit node qb.
- During phi2 ΔVBE returns to its final value. The next phi1 (17.5 us) shows the same dip, much
  smaller (0.02% at tt, 0.14% at slow_cold).
- vcm is the one node still moving. It starts from ground at the release and is still 4 mV low
  at the end of the first phi1 (12.5 us) at tt, and 21 mV low at slow_cold.

| corner | vcm low by, 8 us after the release | ΔVBE at 8 us | first held cycle, two-instant reading |
|---|---|---|---|
| tt | 35 mV | −0.47% | −0.030% |
| slow_cold | 114 mV | −1.74% | −0.190% |
| fast_hot | 12 mV | −0.13% | −0.005% |

## Cause

In phi1 rt_sc1 connects the top plates of its sampling capacitors to vcm and the bottom plates to
the diode nodes. About 0.65 pF sit on each node. While vcm rises, the current C·dvcm/dt flows
through them into the diode nodes, and each node moves by that current times its small-signal
resistance nVt/I, which is five times larger on the unit node. At tt, 9 mV/us on 0.65 pF gives
6 nA, or 0.17 mV on the 26 kΩ of the unit node, as seen. The 0.13% read 11 us after the release
is this current, not a front-end error.

vcm comes from a 1.5-unit source and cascode in rt_bias into the PMOS follower XP11 and about
10 pF of reservoir (XC2 to XC5). It slews from ground with the source current, then settles with
the reservoir against the follower's transconductance, about 2 us.

## Lever

vcm sets the front end's settling after the release, so it is the lever for the 20 us stretch
row. A faster vcm (more current into the reservoir during the wake-up, a smaller reservoir, or a
stronger follower) would let the first integrating cycle come sooner. vbp, vbpc and the cascodes
already settle in time.

With the sequencer built with WAKE_CYCLES = 0 (a copy of the deck, 150 us at each corner), the
first integrating cycle at slow_cold reads −0.19% and the first settled ΔVBE cycle ends 47.5 us
after the release. In the runs with two held cycles the second held cycle, where the first
integrating cycle falls with one, read −0.010% at slow_cold and within 0.001% at tt and fast_hot.

The comparator's first decision matters as much. It is taken on integrators just out of reset,
and at tt and fast_hot it gave bs = 1, so the first integrating cycle integrated VBE and the first
ΔVBE cycle came 10 us later: 47.5 us at those corners with two held cycles, past the 40 us limit.

## Fix

The sequencer now holds one cycle after a release (WAKE_CYCLES = 1). The first integrating cycle
ends at most 27.5 us after the release, and the first ΔVBE cycle at most 37.5 us after it when the
first decision is a VBE cycle. The logic bench checks the 27.5 us at every release phase, and the
wakeup bench judges the ΔVBE cycles on the transistors at every corner.
