# ruddytherm

ruddytherm is a die-temperature sensor IP for IHP SG13G2, made to watch the laser-driver die of an optical
transceiver. An npn13G2 pair biased 1:5 from six matched 1 uA sources, with dynamic element matching, feeds a
second-order switched-capacitor charge-balancing modulator, a comparator and a SystemVerilog sequencer whose sinc2
count of each 240-cycle conversion gives the ones-density ρ = 12·ΔVBE / (VBE + 12·ΔVBE). The temperature follows
from ρ through a fixed readout curve after a one-point offset trim at 27 °C. The analog part runs from 3.0 to 3.6 V
on sg13_hv devices, makes its own bias, and the logic runs from 1.08 to 1.32 V on sg13g2_stdcell. The datasheet is
`doc/datasheet.md`.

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

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| vdda | supply | | analog supply, 3.0 to 3.6 V |
| vddd | supply | | logic supply, 1.08 to 1.32 V |
| vss | supply | | common ground |
| clk | input | VDDD | clock, 400 kHz nominal, four clocks a modulator cycle |
| rst_n | input | VDDD | asynchronous reset, active low, clears count |
| pd | input | VDDD | power-down, active high |
| trim[8:0] | input | VDDD | signed offset code, added to the count |
| count[14:0] | output | VDDD | sinc2-weighted count of the last conversion, trim included |
| valid | output | VDDD | one clock high when count is updated, every 964 clocks |
| bs | output | VDDD | bitstream, for test |

## Results

Corners: tt (3.3 V, 1.2 V, 27 °C), slow_cold (ss, 3.0 V, 1.08 V, −40 °C, passives and npn13G2 worst case) and
fast_hot (ff, 3.6 V, 1.32 V, 105 °C, best case). "Model" figures come from the real-number model with its parameters
from the schematic blocks and the extracted front end at the corner, "schematic" figures from ngspice on the
schematic blocks with the extracted front end (the only drawn block), and "extracted" from the front end's extracted
layout. The worst corner is named beside each figure.

| row of the specification | limit | result | source | run |
|---|---|---|---|---|
| temperature error after the trim, −40 to 105 °C | ±2.0 °C (stretch ±1.0) | 0.88 °C, slow_cold | model | CI 7d6432a |
| the same with mismatch, mean + 3σ of 30 samples | ±2.0 °C | 1.37 °C, slow_cold | model | CI 7d6432a |
| ΔVBE error over a rotation, mean ± 3σ of 30 samples | ±0.1% | −0.039% to +0.045%, tt | extracted | CI 7d6432a |
| ΔVBE error of a single state, mean ± 3σ | reported | −20.2% to +20.6%, tt | extracted | CI 7d6432a |
| model against transistors, \|ρ difference\| of a conversion | 0.002 | 0.000207, tt and slow_cold | schematic and model | conversion, outside CI |
| ones-density of one conversion | 0.38 to 0.47 at tt, 0.25 to 0.60 | 0.4260 tt, 0.3363 to 0.5277 | schematic | conversion, outside CI |
| wake-up, pd release to ΔVBE within 0.1% | 40 us (stretch 20) | 21.25 us, slow_cold | schematic | CI 7d6432a |
| analog current, converting | 100 uA at tt | 29.86 uA | schematic | CI 7d6432a |
| analog current, power-down | 0.5 uA at fast_hot | 0.061 uA | schematic | CI 7d6432a |
| bias start-up and restart | 20 us | 2.58 us and 3.76 us, slow_cold | schematic | CI 7d6432a |
| integrator and common-mode loop phase margins | 60° and 45° | 80.1° fast_hot, 79.7° slow_cold | schematic | CI 7d6432a |
| self-checking sequencer bench, failures | 0 | 0 | RTL, Icarus | CI 7d6432a |
| outputs unknown after reset | 0 | 0 | RTL and gate level, Icarus | CI 7d6432a |
| setup and hold slack, slow and fast corners, 5% derate | at least 0 | 248.4 ns and 0.12 ns | routed sequencer | CI 7d6432a |
| routing violations | 0 | 0 | routed sequencer | CI 7d6432a |

Runs: "CI 7d6432a" is one run of `.ci/run` on a clean clone of that commit (34 min 41 s on 8 cores), whose analog and
model figures equal those of the runs of f0edda6, 40a9fb5 and e267c84. "conversion" is `signoff sim benches/long.toml
conversion` at each corner on the circuits of commit 4e1a19a, outside CI, with the agreement script rerun by hand on
its saved run folders. The sequencer's rows come from its `logic` and `flow` benches (`doc/datasheet.md`, Logic).

One row of the specification is not met: the temperature error with mismatch at the crossed passive corner hbt wcs
with res bcs gives 2.23 °C against 2.0 (signoff/crossings.toml). It stands in `signoff/pending` with its best figure
and three recorded attempts (`doc/failures/crossed_passive_mismatch.md`). The density and agreement rows are met only
outside CI, because the whole conversion takes about 100 CPU-min a corner. The other pending items are the CPU time
of the conversion and of the model's mismatch run, the rotation bench's element-matching order, and the loop bench at
one crossing.

## Sign-off

`signoff`, the project's sign-off, is a tool that the project needs. Only a last line of SIGNOFF PASS from it is
signed off. Three configurations run in CI: signoff/ruddytherm.toml (every locked row, the model, logic and flow
benches among them), signoff/frontend.toml (the drawn front end, its DRC, LVS, extraction and rotation error) and
signoff/crossings.toml (the crossings of the specification's ranges and the crossed passive corners,
`doc/crossings.md`). Planted faults in tests/faults/ cover the bias start-up, the VBE unit capacitor, the front-end
layout and the sequencer's power-down synchroniser. What is unmet or not built is listed, with its reason, in
`signoff/pending`, which CI prints.

## Design notes

The sequencer uses the bitstream-controlled element-matching order (`ORDER = 2`): ΔVBE cycles and VBE cycles each
step through a rotation of their own. The specified order, and a permutation order mirrored about cycle 120, leave
too much of the npn13G2 area mismatch after modulation (`doc/failures/element_matching_order.md`). The model and its
characterisation are described in `doc/model.md`. The rotation-error bench still drives the specified order, because
with the bitstream-controlled order's longer drive one or two of its 30 samples stop after the kit's npn13G2
self-heating node receives NaN (`signoff/pending`). Design failures, each with its cause and fix, are in
`doc/failures/`, and the review of the plan is `doc/design_review.rst`.

## Details

### Temperature error on the model

Runs: one run of `.ci/run` on a clean clone of commit 7d6432a (the figures equal those of f0edda6, 40a9fb5 and
e267c84), signoff/ruddytherm.toml and signoff/crossings.toml, bench `model`. The readout curve T(count / W) is fitted
once on the typical model without noise (`model/readout_curve.json`, `make readout-curve`, largest residual 0.096
°C). The trim code is the curve's count at 27 °C less the mean of eight conversions there, applied through the trim
pins. Every figure is the model's, with its parameters from the schematic blocks and the extracted front end at the
corner.

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| largest error from −40 to 105 °C after the trim, with noise | ±2.0 °C (stretch ±1.0) | 0.19 °C | 0.88 °C | 0.36 °C |
| the same, mean + 3σ of 30 mismatch samples, bitstream-controlled order | ±2.0 °C | 0.60 °C | 1.37 °C | 0.93 °C |
| its element-matching part, mean + 3σ | 0.25 °C (error budget, stretch row) | 0.243 °C | 0.237 °C | 0.238 °C |
| mean + 3σ with the specified order / its element-matching part | stretch rows | 3.53 / 3.47 °C | 3.49 / 3.23 °C | 3.32 / 3.39 °C |
| mean + 3σ with the permutation order / its element-matching part | stretch rows | 6.54 / 6.50 °C | 7.08 / 7.12 °C | 6.36 / 6.27 °C |

The datasheet run (`doc/datasheet.md`, the `signoff sim` line of `make datasheet` on commit 2cce107) printed, with
every figure above unchanged:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trim code (pins −256 to 255) | 1 | 25 | −14 |
| VBE and ΔVBE at the corner temperature, state mean | 0.6893 V, 42.655 mV | 0.7748 V, 32.773 mV | 0.5856 V, 54.432 mV |
| integrator-1 packet gains, ΔVBE and VBE | 0.99925, 0.99912 | 0.99899, 0.99972 | 0.99969, 0.99827 |
| spread of one reading at 27 °C from the kT/C term, rms | 0.055 °C | 0.065 °C | 0.064 °C |

At the crossed passive corners (signoff/crossings.toml, the same clean-clone run) the nominal error is 1.69 °C at
hbt wcs with res bcs and 1.20 °C at hbt bcs with res wcs. With mismatch, 30 samples each, mean + 3σ is 2.23 °C and
1.87 °C: the first crossed corner misses the limit. There the trim leaves 1.69 °C of the corner's VBE shift on its
own, and three recorded attempts on the bias copy and the number of npn13G2 a side reached 2.05 °C at best
(`doc/failures/crossed_passive_mismatch.md`); the row stays in `signoff/pending`.

The planted fault of the VBE unit capacitor (1.5 times its area in both halves of integrator 1) moves the tt error
to 64.5 °C, with the trim code clipped at 255 (`signoff sim signoff/ruddytherm.toml model --corner tt` on a patched
copy). The clean-clone run of 7d6432a caught it at 66.6 °C (slow_cold), with the bias fault and the sequencer's
synchroniser fault (36 failures of the logic bench): faults 3 of 3, and the layout fault in signoff/frontend.toml.

VBE falls below 0.65 V, the lower end of the range that the kit's npn13G2 model states, from about 60 °C up at every
corner, so the hot end of VBE(T) is the model's extrapolation.

### Model against the transistors

On a 24-cycle cut of the conversion at tt (specified order, schematic with the extracted front end), the model's
bitstream equals the transistors' bit for bit. Integrator 1 agrees within 0.19% of its swing and integrator 2 within
1.5% (0.59% with the cut's own VBE and vcm in the model). The remaining difference is a 0.5 mV step of integrator 1
when its reset is released and a small charge trapped at the end of φ2, which the model does not carry.

On the whole 240-cycle conversions below (bitstream-controlled order), the conversion's agreement script
(`ruddytherm/agreement.py`, the bench's post step) characterises the blocks of the same run folder, runs the model
on one conversion from reset at the corner's temperature and prints |ρ transistors − ρ model|. In that run the
script stopped, because a deck bench's post step gets no header file; it now takes the header from the conversion's
own deck, and was run again by hand on the three saved run folders:

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| count, transistors / model | | 6,185 / 6,188 | 4,883 / 4,886 | 7,662 / 7,660 |
| model_error, \|ρ transistors − ρ model\| | at most 0.002 | 0.000207 | 0.000207 | 0.000138 |

### Blocks and whole circuit

Runs: one run of `.ci/run` on a clean clone of commit 7d6432a (signoff/ruddytherm.toml and signoff/frontend.toml),
whose figures equal those of the runs of f0edda6, 40a9fb5 and e267c84. Schematic blocks with the extracted front end.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| bias start-up, supply at 90% to every bias current within 1% | at most 20 us | 2.37 us | 2.58 us | 2.20 us | bias_startup |
| bias restart after a power-down pulse | at most 20 us | 3.34 us | 3.76 us | 2.94 us | bias_startup |
| bias current exponent d ln I / d ln R | −1.15 to −0.85 | −1.053 | −1.059 | −1.050 | bias_startup |
| wake-up, pd release to the first cycle with ΔVBE within 0.1%, read at both integrating instants | at most 40 us (stretch 20) | 11.25 us | 21.25 us | 11.25 us | wakeup |
| analog supply current while converting | at most 100 uA, at tt | 29.86 uA | | | current |
| analog supply current in power-down, clock running | at most 0.5 uA, at fast_hot | | | 0.061 uA | current |
| differential loop margin, worst integrator, phase and bitstream | at least 60° | 80.3° | 80.2° | 80.1° | ota_loop |
| common-mode loop margin, worst OTA | at least 45° | 80.0° | 79.7° | 80.4° | ota_loop |
| ΔVBE error over a rotation, mean ± 3σ of 30 samples, extracted front end, read at both integrating instants | within ±0.1% | −0.039% to +0.045% | | | frontend_mismatch |
| ΔVBE error of a single state, mean ± 3σ of 30 samples, extracted front end | reported | −20.2% to +20.6% | | | frontend_mismatch |
| rt_frontend area, extracted wiring | | 2,084 um², 196 fF | | | signoff/frontend.toml |

The single-state figure is dominated by the kit's npn13G2 area mismatch and includes self-heating.

The whole conversion, schematic with the extracted front end, `signoff sim benches/long.toml conversion`, the three
corners side by side, 144 minutes of wall time with a clean-clone CI run beside them, with the bitstream-controlled
order of commit 4e1a19a (the specified order had given the same counts):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| count of one 240-cycle conversion from reset (W = 14,520, trim 0) | | 6,185 | 4,883 | 7,662 |
| sinc2 ones-density | 0.38 to 0.47 at tt, 0.25 to 0.60 | 0.4260 | 0.3363 | 0.5277 |
| least lead of bs over phi2d | at least 200 ns | 1,280 ns | 1,282 ns | 1,279 ns |

## Commands

Tools needed: ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under FLOW_HOME,
KLayout with the kit's PCells, Python 3 with numpy, scipy, matplotlib and pytest, the IHP SG13G2 kit under PDK_ROOT,
and `signoff`.

    make check           # the tests and every configuration in signoff/; this is what .ci/run calls
    make sim BENCH=wakeup CORNER=slow_cold    # one bench at one corner
    make logic           # the sequencer's self-checking bench and reset test in Icarus
    make flow            # the sequencer through the stock OpenROAD flow, with its slacks and violations
    make datasheet       # the datasheet's runs at the three corners and its plots in doc/
    make conversion CORNER=tt   # one whole conversion at one corner, outside CI; prints density and model_error
    make readout-curve   # refits model/readout_curve.json on the typical corner's characterisation
    make layout          # the front end's GDS into build/gds
    make crossings       # each block's shortest bench at the crossings, outside CI
