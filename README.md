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
missed at slow_cold). No 240-cycle conversion has run to its end yet. At tt it stopped after 131
cycles, 10 ns after a strobe edge, with the "Timestep too small" that the start-up note traces to
the simulator (`doc/failures/whole_circuit_start_up.md`), and at about 27 CPU-s a cycle it would cost about
110 CPU-min against a ceiling of 35 (`doc/failures/conversion_cpu_time.md`). So no ones-density
has been measured. What is unmet or not built is listed, with its reason, in `signoff/pending`.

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
| analog supply current while converting | at most 100 uA, at tt | 30.89 uA | | 42.41 uA (3.6 V) | current |
| analog supply current in power-down, clock running | at most 0.5 uA, at fast_hot | 0.005 uA | | 0.023 uA | current |
| differential loop margin, worst integrator, phase and bitstream | at least 60° | 81.0° | 80.8° | 80.9° | ota_loop |
| common-mode loop margin, worst OTA, phase and bitstream | at least 45° | 79.7° | 79.4° | 80.0° | ota_loop |
| ΔVBE error over a rotation, mean ± 3σ of 30 samples | within ±0.1% | −0.047% to +0.047% | | | frontend_mismatch |
| ΔVBE error of a single state, mean ± 3σ of 30 samples | reported | −16.6% to +19.1% | | | frontend_mismatch |
| sinc2 ones-density of a 240-cycle conversion | 0.38 to 0.47 at tt, 0.25 to 0.60 | not measured | not measured | not measured | conversion |

The conversion ran into its 40 minutes at tt and slow_cold, and stopped with "Timestep too
small" at 273.8 us at fast_hot. The sign-off run took 40 minutes of wall time on 8 cores, and
ended in SIGNOFF OPEN with 7 of its 16 rows met and the rest on the pending list.

Block figures measured outside the sign-off, schematic, each with `make sim BENCH=<bench>`:

| figure | value | corner | bench |
|---|---|---|---|
| comparator delay, 0.1 mV input, level shifter included | 2.14 ns (2.76 ns at slow_cold, 1.85 ns at fast_hot) | tt | comparator |
| clock non-overlap | 22.2 ns | tt, earlier landing | clockgen |
| level shifter rise | 1.66 ns (set variant 2.5 ns) | tt, earlier landing | levelup |
| rt_sc1 packets, ΔVBE and VBE | +25.34 fC, −34.07 fC | tt, earlier landing | sc1_packet |
| whole circuit, 24 converting cycles, fast settings against accurate ones | equal bitstreams, integrators within 0.063% of swing | tt | conversion deck cut to 275 us (`doc/conversion_settings.md`) |
| whole circuit, CPU time of a converting cycle | about 27 CPU-s, so about 110 CPU-min a conversion | tt | conversion, stopped at 1.344 ms (`doc/failures/conversion_cpu_time.md`) |

## Commands

Tools needed: ngspice, Verilator, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from
`signoff` is signed off.

    make conversion      # one conversion at the typical corner; prints density
    make sim BENCH=wakeup CORNER=slow_cold    # one bench at one corner
    make check           # the tests and the whole sign-off; this is what .ci/run calls
