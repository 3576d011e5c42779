# Temperature error with mismatch at hbt wcs with res bcs

Row: `crossings:spec:temperature_error_mismatch_crossed`, mean + 3σ of the temperature error over 30 mismatch
samples with noise, on the model, held to 2.0 °C at the two crossed passive corners of signoff/crossings.toml.
At hbt bcs with res wcs it is met; at hbt wcs with res bcs it is not.

## Figures

Clean-clone run of commit b88cb47 (signoff/crossings.toml, bitstream-controlled order, model with the extracted front
end): nominal 1.69 °C; with mismatch 2.24 °C at mean + 3σ (28 of 30 samples; two stopped in the characterisation,
which no longer happens, see `characterisation_convergence.md`). At hbt bcs with res wcs: 1.25 °C and 1.89 °C.

## Cause

The error of each sample follows its VBE at 27 °C (correlation 0.88 over the 28 samples, 0.118 °C per mV of VBE):

- At this crossing VBE is 10.9 mV above the typical corner's at 27 °C: the npn13G2 saturation current is low (hbt
  wcs) and the rppd resistor is low, so the beta multiplier's current is high (res bcs). Both shifts are
  proportional to absolute temperature. The one-point trim adds a constant to the count, which cancels the shift at
  27 °C only. With ρ ≈ 12ΔVBE/VBG the error left in ρ grows as T² − T0², so at 105 °C it is about 0.6 of the
  trimmed amount: 1.69 °C. This part is the same in every variant below (1.63 to 1.73 °C).
- Mismatch adds 1.6 mV of VBE at 1σ. It comes from (runs of char_frontend.sp alone at 27 °C on the 30 samples, with
  the headers and netlists saved from that clean-clone run, schematic bias and extracted front end, and one group of
  devices drawn without mismatch at a time; the parts add in quadrature):
  - the npn13G2 area, which the kit draws with a 10% spread for each instance whatever its size: 1.2 mV;
  - the front-end current, 4.1% at 1σ, which is 1.1 mV: 3.5% from the beta-multiplier core pair in weak inversion
    and 2.7% from the reference sink XN4 mirrored in weak inversion from XN1. The resistor, the PMOS mirror of the
    core and the six front-end sources add less than 0.5% each.

So the row leaves about 0.3 °C for 3σ of mismatch: VBE within about 0.8 mV at 1σ.

## Attempts

Each attempt is a copy of the crossed corner's netlist, saved from the same clean-clone run, with the change made by
hand (schematic for rt_bias, extra npn13G2 instances in parallel in the extracted front end), run through the model
bench's command (`python3 -m ruddytherm.temperature`) at each of the 30 samples, with the readout curve fitted again
on the same variant at the typical corner. The figures are the model's. Mean + 3σ uses the sample standard deviation.

| attempt | change | nominal, this crossing | nominal, tt | VBE σ at 27 °C | mean + 3σ |
|---|---|---|---|---|---|
| 1 | XN4 fed from a PMOS copy of the core (8/20 um) into a strong-inversion NMOS pair (4/40 um) | 1.67 °C | 0.16 °C | 1.64 mV (current 1.5% instead of 4.1%) | 2.31 °C (30) |
| 2 | 1, and four npn13G2 a side | 1.73 °C | 0.12 °C | 1.21 mV | 2.13 °C (29) |
| 3 | 1, and eight npn13G2 a side | 1.67 °C | 0.18 °C | 0.94 mV | 2.05 °C (30) |

In attempt 1 the current spread fell as intended, but the VBE spread did not: with different mismatch draws the
area part came out larger (the standard deviation of 30 samples is itself uncertain by about 13%). In attempt 2
one sample stopped in the front-end sweep of that time, before the retry with Sparse existed.

## Where this leaves the row

None of the three meets 2.0 °C. The nominal part cannot move under the specified one-point offset trim, and the
area spread of the kit's npn13G2 falls only with the number of instances: meeting the row needs VBE within about
0.8 mV, which takes sixteen or more npn13G2 a side together with the current fix of attempt 1 and a larger core
pair. At the same current those devices lower VBE by about 54 mV, further below the range that the npn13G2 model
states, so the front-end currents would have to grow with them. That is a redesign of the front end, its layout and
the bias, and is not taken here. The product keeps the circuit of the clean-clone figure; the row stays in
`signoff/pending` with 2.24 °C as the best figure of the product, and 2.05 °C (attempt 3) as the best figure
measured on a variant.
