# Bias current went as R^-1.32

The temperature-error budget (architecture, "Budgets") assumes that the bias current goes as 1/R,
as a beta multiplier in weak inversion does. A process move of the rppd then shifts VBE by
(kT/q)·0.105 for a 10% resistor error, and the crossed passive corner stays near −1.5 °C after the
trim. With a current that goes as 1/R², the same corner reaches about −1.9 °C.

We measured the exponent d ln I / d ln R of the front-end current by moving the rppd length by
±5% in one deck (bias_startup, schematic). The first-cut core, with unit NMOS of 8/4 um (W/L 2) at
1 uA, read −1.32 at tt and −1.35 at slow_cold. The pair sat in moderate inversion, with 87 mV
across the resistor at tt against the 70 mV of nVt·ln 8.

Fix: the units of the pair and every NMOS sink became 32/2 um (W/L 16), the half sink of the
cascode bias 16/2 um, and the rppd 140 um long so that each source still gives 1 uA at tt. Scratch
runs of rt_bias and rt_frontend with the bench's loads and supply ramp, schematic, gave:

| unit W/L (um) | tt | slow_cold | fast_hot | source current at tt |
|---|---|---|---|---|
| 8u/4u (first cut) | −1.32 | −1.35 | −1.32 | 1.03 uA |
| 16u/2u | −1.10 | −1.12 | −1.10 | 0.98 uA |
| 32u/2u (kept) | −1.05 | −1.06 | −1.05 | 0.99 uA |
| 40u/1u | −0.96 | −0.96 | −0.96 | 1.18 uA |

The 40/1 um unit was not kept, because its short channel raised the mirrored currents by 18%. The
bias start-up bench now prints the exponent as `rppd_exponent`, and the project's row
bias_rppd_exponent holds it between −1.15 and −0.85 at every corner.
