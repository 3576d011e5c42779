# ruddytherm

Die-temperature sensor IP on IHP SG13G2: an npn13G2 pair biased 1:5 with dynamic element
matching, a second-order switched-capacitor charge-balancing modulator, a comparator, a
self-biased bias, level shifters, and a SystemVerilog sequencer whose sinc2 count gives the
ones-density.

```
 rt_bias --vbp vbpc--> rt_frontend --qa qb--> rt_sc1+rt_ota --> rt_sc2+rt_ota --> rt_comparator --cmp--> rt_sequencer
    \--ib_ota1 ib_ota2 ib_cmp vcm---------------^------------------^----------------^                        |
 rt_levelup <-- phases, DEM selects, bs, reset, strobe (VDDD) -------------------------------------------------/
```

## Status

Every analog block exists as transistors. The benches that carry rows run at all three corners
in the sign-off. The wake-up, the supply currents, the loop margins of both integrators, the bias
start-up and the front end's rotation error are measured on the whole circuit or with their real
loads, and meet their rows at every corner they name (the 20 us stretch row of the wake-up is
missed at slow_cold).

The whole 240-cycle conversion runs to its end at all three corners, and its ones-density meets
both rows there. One corner took 117 to 120 CPU-min with the three corners side by side, and
`make conversion` at tt, alone on the machine, had not finished after 108 CPU-min, against a
ceiling of 35 (`doc/failures/conversion_cpu_time.md`), which is more
than CI can hold. So the conversion runs outside the sign-off (`make conversion`), with the
figures below. What is unmet or not built is listed, with its reason, in `signoff/pending`, the
conversion's rows among them.

## Results

Schematic, with the sign-off's corners: tt (3.3 V, 1.2 V, 27 °C), slow_cold (ss, 3.0 V,
1.08 V, −40 °C, passives and hbt wcs) and fast_hot (ff, 3.6 V, 1.32 V, 105 °C, bcs). Every
figure of the first table comes from one run of `bash .ci/run` (`make check`) on a clean clone of
this version's circuits and benches, on the schematic (logs in build/signoff/ruddytherm/spec).

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| bias start-up, supply at 90% to every bias current within 1% | at most 20 us | 1.82 us | 1.99 us | 1.67 us | bias_startup |
| wake-up, pd release to the first cycle with ΔVBE within 0.1% | at most 40 us (stretch 20) | 11.25 us | 21.25 us | 11.25 us | wakeup |
| end of the first integrating cycle after pd release | | 36.26 us | 36.26 us | 36.26 us | wakeup |
| analog supply current while converting | at most 100 uA, at tt | 30.97 uA | | 42.50 uA (3.6 V) | current |
| analog supply current in power-down, clock running | at most 0.5 uA, at fast_hot | | | 0.023 uA | current |
| differential loop margin, worst integrator, phase and bitstream | at least 60° | 81.0° | 80.8° | 80.9° | ota_loop |
| common-mode loop margin, worst OTA, phase and bitstream | at least 45° | 79.7° | 79.4° | 80.0° | ota_loop |
| ΔVBE error over a rotation, mean ± 3σ of 30 samples | within ±0.1% | −0.047% to +0.047% | | | frontend_mismatch |
| ΔVBE error of a single state, mean ± 3σ of 30 samples | reported | −16.6% to +19.1% | | | frontend_mismatch |

That run took 13 minutes of wall time on 8 cores, beside the three conversions below, and ended
in SIGNOFF OPEN with 7 of its 16 rows met and the rest on the pending list.

The whole conversion, schematic, run by hand outside the sign-off with the deck of `make
conversion`, the corner's models and this version's cells, the three corners side by side on
8 cores with one to five other simulations (`doc/failures/conversion_cpu_time.md`):

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| count of one 240-cycle conversion from reset (W = 14,520, trim 0) | | 6,179 | 4,874 | 7,661 |
| sinc2 ones-density | 0.38 to 0.47 at tt, 0.25 to 0.60 | 0.4256 | 0.3357 | 0.5276 |
| CPU time of the conversion | at most 35 CPU-min | 120.4 min | 120.2 min | 117.3 min |

Block figures measured outside the sign-off, schematic, each with `make sim BENCH=<bench>`:

| figure | value | corner | bench |
|---|---|---|---|
| comparator delay, 0.1 mV input, level shifter included | 2.32 ns (3.05 ns at slow_cold, 1.99 ns at fast_hot) | tt | comparator |
| clock non-overlap | 22.5 ns | tt | clockgen |
| level shifter rise | 2.56 ns (set variant 3.38 ns) | tt | levelup |
| analog supply current in power-down, clock running | 0.005 uA | tt | current |
| rt_sc1 packets, ΔVBE and VBE | +25.34 fC, −34.07 fC | tt, earlier landing | sc1_packet |
| whole circuit, 24 converting cycles, fast settings against accurate ones | equal bitstreams, integrators within 0.0055% of swing | tt | conversion deck cut to 275 us, by hand (`doc/conversion_settings.md`) |

## Commands

Tools needed: ngspice, Verilator, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from
`signoff` is signed off.

    make conversion      # one whole conversion at the typical corner, outside CI; prints density
    make sim BENCH=wakeup CORNER=slow_cold    # one bench at one corner
    make check           # the tests and the whole sign-off; this is what .ci/run calls
