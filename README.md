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

Every analog block exists as transistors, and the front end is drawn (layout/rt_frontend.py, about
51 x 41 um, `doc/rt_frontend_layout.png`): six cascoded sources in a common-centroid row with dummies,
the two transistors as QA QB QB QA with dummies, DRC clean, LVS matched, and simulated from its
extraction in every bench. Three configurations run in CI: signoff/ruddytherm.toml (every locked row
on the transistors), signoff/frontend.toml (the drawn front end and its rotation error) and
signoff/crossings.toml (cases found at the crossings of the specification's ranges,
`doc/crossings.md`).

The whole 240-cycle conversion meets both density rows at all three corners but takes about
100 minutes of one thread a corner, against a ceiling of 35 CPU-min (`doc/failures/conversion_cpu_time.md`),
so it runs outside the sign-off (`make conversion`). What is unmet or not built is listed, with
its reason, in `signoff/pending`.

## Results

Schematic unless marked extracted, with rt_frontend extracted in every whole-circuit bench. Corners:
tt (3.3 V, 1.2 V, 27 °C), slow_cold (ss, 3.0 V, 1.08 V, −40 °C, passives and hbt wcs) and fast_hot
(ff, 3.6 V, 1.32 V, 105 °C, bcs). The tt figures and the loop margins come from single-bench runs
(`make sim`) on the circuits of commit 8b35f4e. One run of `bash .ci/run` on a clean clone of commit
16eecd4 gave the same worst cases: bias start-up 2.58 us, restart 3.76 us and exponent −1.059 at
slow_cold, wake-up 21.25 us at tt and slow_cold (11.25 us at fast_hot), power-down current 0.061 uA
at fast_hot, and the rotation error below.

| figure | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| bias start-up, supply at 90% to every bias current within 1% | at most 20 us | 2.37 us | | | bias_startup |
| bias restart after a power-down pulse | at most 20 us | 3.33 us | | | bias_startup |
| bias current exponent d ln I / d ln R | −1.15 to −0.85 | −1.053 | −1.059 | −1.050 | bias_startup |
| wake-up, pd release to the first cycle with ΔVBE within 0.1% | at most 40 us (stretch 20) | 21.25 us | | | wakeup |
| analog supply current while converting | at most 100 uA, at tt | 29.88 uA | | | current |
| analog supply current in power-down, clock running | at most 0.5 uA, at fast_hot | 0.006 uA | | | current |
| differential loop margin, worst integrator, phase and bitstream | at least 60° | 80.3° | 80.2° | 80.1° | ota_loop |
| common-mode loop margin, worst OTA | at least 45° | 80.0° | 79.7° | 80.4° | ota_loop |
| ΔVBE error over a rotation, mean ± 3σ of 30 samples, extracted front end | within ±0.1% | −0.039% to +0.045% | | | frontend_mismatch |
| ΔVBE error of a single state, mean ± 3σ of 30 samples, extracted front end | reported | −20.2% to +20.6% | | | frontend_mismatch |
| rt_frontend area, extracted wiring | | 2,084 um², 196 fF | | | signoff/frontend.toml |

The single-state figure is dominated by the kit's npn13G2 area mismatch and includes self-heating.

The whole conversion, schematic with the extracted front end, `signoff sim benches/long.toml
conversion`, the three corners side by side, about 100 minutes of wall time each:

| figure | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| count of one 240-cycle conversion from reset (W = 14,520, trim 0) | | 6,185 | 4,883 | 7,662 |
| sinc2 ones-density | 0.38 to 0.47 at tt, 0.25 to 0.60 | 0.4260 | 0.3363 | 0.5277 |
| least lead of bs over phi2d | at least 200 ns | 1,280 ns | 1,282 ns | 1,279 ns |

## Commands

Tools needed: ngspice, Verilator, KLayout with the kit's PCells, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from
`signoff` is signed off.

    make conversion      # one whole conversion at the typical corner, outside CI; prints density
    make sim BENCH=wakeup CORNER=slow_cold    # one bench at one corner
    make layout          # the front end's GDS into build/gds
    make crossings       # each block's shortest bench at the crossings, outside CI
    make check           # the tests and every configuration in signoff/; this is what .ci/run calls
