# ruddytherm temperature sensor

ruddytherm is a die-temperature sensor for IHP SG13G2. We built it to watch the laser-driver die of an optical
transceiver. A pair of diode-connected npn13G2 transistors is biased 1:5 from six matched 1 uA sources with dynamic
element matching, and a second-order switched-capacitor charge-balancing modulator balances 12·ΔVBE against VBE.
The sequencer counts the bitstream of each 240-cycle conversion with sinc2 weights, so the count gives the
ones-density

    ρ = 12·ΔVBE / (VBE + 12·ΔVBE)

from which the temperature follows through a fixed readout curve after a one-point offset trim at 27 °C.

- Inaccuracy after the trim within ±2.0 °C from −40 to 105 °C on the model at every locked corner, with mismatch
- 15-bit count every 2.41 ms at a 400 kHz clock, 0.05 °C a count
- 30 uA from the 3.3 V analog supply while converting, 0.06 uA in power-down at 105 °C
- ΔVBE settled within 21.25 us of the power-down pin's release at every corner
- Self-biased, with the clock as its only timing input

## Block diagram

```
 clk rst_n pd trim[8:0]                               count[14:0] valid bs
   |                                                        ^
 +-v--------------------- rt_sequencer (VDDD, SV) ----------+-------------+
 | wake-up | slot and cycle counters | DEM state mod 12 | sinc2 count+trim |
 +--------------------------------------------------------^---------------+
   | ph dir[5:0] swap order bs int_reset, both polarities | cmp (VDDD)
   | pd (buffered from the pin, not registered)           |
 rt_levelup x12 (VDDD -> VDDA)                            |
   |                                                      |
 rt_clockgen --> phi1 phi1d phi2 phi2d (non-overlapping)  |
   |                                                      |
 rt_bias --vbp vbpc--> rt_frontend --qa qb--> rt_sc1+rt_ota --> rt_sc2+rt_ota --> rt_comparator
   \--ib_ota1 ib_ota2 ib_cmp vcm------------------------^------------^--------------^
```

Every block right of the level shifters runs from VDDA on sg13_hv devices. The sequencer runs from VDDD on
sg13g2_stdcell. Both domains share one ground.

| block | contents |
|---|---|
| rt_frontend | six cascoded 1 uA PMOS sources, steered to the unit or the 5-unit transistor, two npn13G2 a transistor in common centroid with dummies (drawn) |
| rt_sc1, rt_sc2 | fully differential integrators, 12 ΔVBE units and one VBE unit a half in the first (Cu = 50 fF), chopped OTA offset |
| rt_ota | folded-cascode OTA with switched-capacitor common-mode feedback, one for each integrator |
| rt_comparator | preamplifier, dynamic latch and SR latch, with its output shifted down to VDDD |
| rt_bias | beta multiplier on rppd with start-up, currents for the sources, OTAs and comparator, and vcm |
| rt_clockgen, rt_levelup | non-overlapping phases from the level-shifted phase bit, and the VDDD to VDDA shifters |
| rt_sequencer | power-down synchroniser, wake-up, slot and cycle counters, element-matching state, sinc2 count with trim |

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | | analog supply, 3.0 to 3.6 V |
| vddd | supply | | logic supply, 1.08 to 1.32 V |
| vss | supply | | common ground |
| clk | input | VDDD | clock, 400 kHz nominal, four clocks a modulator cycle |
| rst_n | input | VDDD | asynchronous reset, active low, clears count |
| pd | input | VDDD | power-down, active high, acts on the analog at once and on the logic asynchronously |
| trim[8:0] | input | VDDD | signed offset code (−256 to 255), added to the count, one count an LSB |
| count[14:0] | output | VDDD | sinc2-weighted count of the last conversion, trim included, clamped at 0 |
| valid | output | VDDD | one clock high when count has been updated |
| bs | output | VDDD | modulator bitstream, for test |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDD | 1.08 | 1.2 | 1.32 | V |
| die temperature | −40 | | 105 | °C |
| clk frequency | | 400 | | kHz |

The sensor was simulated at three locked corners, which the tables below name:

| corner | process | VDDA | VDDD | temperature | resistors, capacitors, npn13G2 |
|---|---|---|---|---|---|
| tt | typical | 3.3 V | 1.2 V | 27 °C | typical |
| slow_cold | ss | 3.0 V | 1.08 V | −40 °C | worst case |
| fast_hot | ff | 3.6 V | 1.32 V | 105 °C | best case |

## Operation

While rst_n is low or pd is high, both stages of the power-down synchroniser are preset asynchronously. The integrators
are held in reset, the slot counter stops, and every output to the analog is static, so the switches draw no dynamic
current. The analog pd is buffered straight from the pin, so the bias and front end power down even while clk is
stopped or rst_n is low.

Once pd and rst_n are both released, the synchroniser releases the sequencer on the second rising clock edge. The
phases start on the third edge, and one modulator cycle runs with both integrators held in reset, to let the bias,
the common-mode voltage and the diode nodes settle. One held cycle is enough at every corner on the transistors,
and a second would put the first ΔVBE cycle past 40 us when the first decision is a VBE cycle. The reset is
released on the 7th rising edge after the release, and the conversion runs 240 cycles from element-matching state
0. Valid rises on the 965th rising edge after the release and stays high for one clock. Conversions then follow back to back, each from reset, and valid comes every 964 clocks (2.41 ms at
400 kHz). count holds its value through a power-down, and only rst_n clears it. A power-down that no clock edge
samples (clk stopped, or a short pd pulse between edges) still ends the conversion under way, which then never
reports, and a wake-up and a whole new conversion follow.

A modulator cycle is four clock slots. φ1 spans slots 0 and 1, and φ2 spans slots 2 and 3. The comparator is strobed
by the phase bit as φ1 begins, and the bit, the element-matching state and the sampling order change together on the
rising edge into slot 1, 2.5 us before each half of integrator 1 takes its first sample.

The count is

    count = Σ w(k)·bs(k) + trim,   w(k) = min(k + 1, 240 − k),   k = 0 … 239

with W = Σ w(k) = 14,520, so a bitstream of all ones counts 14,520 and the untrimmed density is
ρ = (count − trim) / W. A count below zero is clamped at zero. The largest count, 14,775, fits in 15 bits.

The element-matching state k (0 to 11) puts source k mod 6 on the unit side and swaps the transistors from k = 6 on.
The sequencer uses the bitstream-controlled order: ΔVBE cycles and VBE cycles each step through a rotation of their
own, so the state error does not correlate with the bitstream. The specified order (one state a cycle) and a
permutation order mirrored about cycle 120 remain available as the RTL parameter ORDER, but they leave 3.5 °C and
7.1 °C of the npn13G2 area mismatch in the reading (mean + 3σ, tables below).

## Trim and readout

The readout curve is a cubic in the density, fitted once on the typical model without noise
(`model/readout_curve.json`, `make readout-curve`), with a largest residual of 0.096 °C:

    T = −105.772·ρ³ + 268.932·ρ² + 597.034·ρ − 268.192   (°C, ρ = count / W)

Each part is trimmed once at 27 °C:

1. Hold the die at 27 °C, set trim to 0, and read eight conversions.
2. The trim code is the curve's count at 27 °C less the mean of the eight counts, rounded to a whole count. The curve
   reads 27 °C at ρ = 0.42630, a count of 6,189.8. A code outside −256 to 255 marks a part outside the trim range.
3. Write the code to trim[8:0] and keep it there. Every later reading is T(count / W).

One count is about 0.05 °C, and the trim range of ±256 counts covers about ±13 °C of offset.

## Electrical characteristics

Figures come from three sources, named in each row: the model (the real-number SystemVerilog model of the
modulator around the sequencer RTL in Icarus, with its parameters from simulations of the schematic blocks and the
extracted front end at the same corner and mismatch sample), the schematic (ngspice on the schematic blocks with the
extracted front end, `rt_frontend` being the only drawn block), and the extracted layout alone. Runs:

- CI: one run of `.ci/run` on a clean clone of commit 7d6432a (the analog and model figures are the same as those
  of the runs of f0edda6, 40a9fb5 and e267c84).
- Datasheet: the `signoff sim` line of `make datasheet` on commit 2cce107, which ran the `model` and `wakeup` benches
  at the three corners (the model with its 30 mismatch samples at each), then
  `python3 -m ruddytherm.datasheet` on that run's folder. Its figures equal those of the CI run.
- Conversion: `signoff sim benches/long.toml conversion` at each corner, on the circuits of commit 4e1a19a, outside
  CI.

| parameter | condition | tt | slow_cold | fast_hot | limit | source | run |
|---|---|---|---|---|---|---|---|
| temperature error after the trim, largest from −40 to 105 °C | with the model's noise | 0.19 °C | 0.88 °C | 0.36 °C | ±2.0 °C | model | CI |
| the same, mean + 3σ of 30 mismatch samples | | 0.60 °C | 1.37 °C | 0.93 °C | ±2.0 °C | model | CI |
| element-matching part of that error, mean + 3σ | | 0.24 °C | 0.24 °C | 0.24 °C | 0.25 °C budget | model | CI |
| the same error with the specified order, mean + 3σ | ORDER = 0 | 3.53 °C | 3.49 °C | 3.32 °C | not used | model | CI |
| the same error with the permutation order, mean + 3σ | ORDER = 1 | 6.54 °C | 7.08 °C | 6.36 °C | not used | model | CI |
| ones-density of one conversion | trim 0 | 0.4260 | 0.3363 | 0.5277 | 0.38 to 0.47 at tt, 0.25 to 0.60 | schematic | conversion |
| model against transistors, \|ρ difference\| | one conversion from reset | 0.000207 | 0.000207 | 0.000138 | 0.002 | schematic and model | conversion |
| ΔVBE error over a rotation, before trim | mean ± 3σ, 30 samples | −0.039% to +0.045% | | | ±0.1% | extracted | CI |
| ΔVBE error of a single state | mean ± 3σ, 30 samples, includes self-heating | −20.2% to +20.6% | | | reported | extracted | CI |
| wake-up, pd release to the first cycle whose ΔVBE is within 0.1% of its final value | | 11.25 us | 21.25 us | 11.25 us | 40 us | schematic | CI |
| analog supply current, converting | VDDA 3.3 V | 29.86 uA | | | 100 uA | schematic | CI |
| analog supply current, power-down | clock running, 105 °C | | | 0.061 uA | 0.5 uA | schematic | CI |
| bias start-up, supply at 90% to every bias current within 1% | | 2.37 us | 2.58 us | 2.20 us | 20 us | schematic | CI |
| bias restart after a power-down pulse | | 3.34 us | 3.76 us | 2.94 us | 20 us | schematic | CI |
| bias current against rppd, d ln I / d ln R | | −1.053 | −1.059 | −1.050 | −1.15 to −0.85 | schematic | CI |
| integrator loop phase margin, worst | differential | 80.3° | 80.2° | 80.1° | 60° | schematic | CI |
| common-mode loop phase margin, worst | | 80.0° | 79.7° | 80.4° | 45° | schematic | CI |

The single-state ΔVBE error comes from the kit's 10% npn13G2 area spread, which element matching removes over a
rotation. It includes the self-heating of the transistors after each swap.

VBE falls below 0.65 V, the lower end of the range that the kit's npn13G2 model states, from about 60 °C up at every
corner, so the hot end of VBE(T) and of the readings is the model's extrapolation.

At the crossed passive corners (resistors best case with npn13G2 worst case, and the reverse) the model gives 1.69 °C
and 1.20 °C, and with mismatch 2.23 °C and 1.87 °C (mean + 3σ, 30 samples, CI). The first of these misses the ±2.0 °C
limit, because the trim at one point cannot remove the PTAT part of that corner's VBE shift.

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate. `.noise` on the φ1 sampling network gives its
kT/C noise, and the model carries it as a seeded random term a cycle, counted for two halves and two sampling
instants. Over 40 conversions at 27 °C in the model with that term, the count spreads as below. The spread holds
the quantisation of the count as well. The trim takes the mean of eight conversions, so its own noise is about a
third of that of a reading.

| figure | tt | slow_cold | fast_hot | source | run |
|---|---|---|---|---|---|
| sampling noise from `.noise`, rms | 97.9 uV | 79.6 uV | 119.9 uV | schematic | datasheet |
| noise a cycle in the model, rms | 318 uV | 259 uV | 390 uV | schematic | datasheet |
| spread of the count at 27 °C, rms | 1.03 | 1.23 | 1.22 | model | datasheet |
| the same in temperature, rms | 0.055 °C | 0.065 °C | 0.064 °C | model | datasheet |

## Logic

| figure | result | limit | run |
|---|---|---|---|
| self-checking bench failures, three element-matching orders | 0 | 0 | CI |
| outputs unknown after reset, RTL and gate level | 0 | 0 | CI |
| worst setup slack, slow and fast corners, 5% derate | 248.4 ns | at least 0 | CI |
| worst hold slack, slow and fast corners, 5% derate | 0.12 ns | at least 0 | CI |
| routing DRC violations | 0 | 0 | CI |
| standard cells without fill, die | 724, 168 by 168 um | | flow of commit 1558a80 |

The self-checking bench runs the sequencer RTL around the model in Icarus. For each conversion it rebuilds the
count from the bitstream and the trim on the pins, and it checks the sinc2 weights (an all-ones bitstream counts
14,520), the trim and its clamp, one valid a conversion, the wake-up count, and the order of the element-matching
states. It also runs a power-down with the clock running, with the clock stopped, a pd pulse between two edges and
1.5 clocks before valid, and rst_n low in mid-conversion and for several clocks. Each of these must end in a wake-up and a
whole new conversion with no stale valid. The reset test checks every output bit from the first clock after the
release, at RTL for each order and on the netlist that Yosys maps onto sg13g2_stdcell. The flow is the kit's stock
OpenROAD flow (`flow/run.py`), timed one Liberty corner at a time (slow 1.08 V 125 °C and fast 1.32 V −40 °C) on
the final extraction.

## Curves

The plots are drawn by `python3 -m ruddytherm.datasheet` from the datasheet run named above.

![Ones-density against temperature](density_vs_temperature.png)

![Temperature error after the trim](temperature_error.png)

![Wake-up of ΔVBE after the power-down release](wakeup_dvbe.png)

![Front-end layout](rt_frontend_layout.png)

The front end is about 51 by 41 um (2,084 um²) and passes DRC and LVS.
