# Specified element-matching order misses the temperature error with mismatch

## What failed

With the specified order (the state advances every cycle, swap in states 6 to 11), the model's temperature error
after the one-point trim reached 2.85 °C as mean + 3σ over the mismatch samples at tt, against the 2.0 °C limit.
Its element-matching part alone was 3.0 °C at 3σ, twelve times the 0.25 °C line of the error budget.

## Cause

The kit's npn13G2 area mismatch makes the single-state ΔVBE error about ±20% at 3σ, a square wave at the swap period.
The bitstream of a second-order loop is correlated with that square wave, so the sinc2 count does not weigh the
twelve states equally, and the residual does not average out over a conversion. It grows with the distance from the
trim point and jumps from one conversion to the next.

A different permutation of the twelve states in each rotation, mirrored about cycle 120 so that every state keeps
1,210 of W, was worse (6.4 °C at 3σ). Its irregular swap pattern moves the mismatch square wave into the band where
the loop's quantisation noise sits, and the sinc2 filter passes more of it.

## Fix

The sequencer runs the bitstream-controlled order (`ORDER = 2` in `rtl/rt_sequencer.sv`): ΔVBE cycles and VBE cycles
each step through a rotation of their own, so each kind of cycle sees all twelve states nearly equally whatever the
bitstream does. The temperature error with mismatch fell to 0.78 °C at 3σ.

| order, tt, 27 samples | temperature error, mean + 3σ | element-matching part, mean + 3σ |
|---|---|---|
| specified | 2.85 °C | 3.00 °C |
| permutation | 6.42 °C | 6.51 °C |
| bitstream-controlled | 0.78 °C | 0.29 °C |

The figures come from the model bench (`signoff sim signoff/ruddytherm.toml model --corner tt`) with the per-state
VBE and ΔVBE of the extracted front end in each sample, kT/C noise on, before the product's order was changed. Three
of the 30 samples failed in the packet transient of the characterisation and are not in the table.

With every sample converging in the characterisation, the clean-clone sign-off of commit e267c84 (all 30 samples
at each locked corner, the same model bench) gave:

| order, 30 samples | tt | slow_cold | fast_hot |
|---|---|---|---|
| specified, temperature error / element-matching part | 3.53 / 3.47 °C | 3.49 / 3.23 °C | 3.32 / 3.39 °C |
| permutation | 6.54 / 6.50 °C | 7.08 / 7.12 °C | 6.36 / 6.27 °C |
| bitstream-controlled (the product's) | 0.60 / 0.243 °C | 1.37 / 0.237 °C | 0.93 / 0.238 °C |

The bitstream-controlled order's element-matching part now holds the 0.25 °C budget line at every locked corner,
with little margin (the 0.29 °C above is the earlier 27-sample run). More npn13G2 units a side remain the layout's
lever for margin.
