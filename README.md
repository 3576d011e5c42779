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

First cut at the typical corner, in progress. Every analog block exists as transistors; the
whole-circuit conversion runs but has not yet finished a 240-cycle conversion inside its time
limit, so no ones-density has been measured. What is unmet or not built is listed, with its
reason, in `signoff/pending`.

## Results (schematic, tt, 3.3 V / 1.2 V, 27 C; each from `make sim BENCH=<bench> CORNER=tt`)

| figure | value | bench |
|---|---|---|
| bias start-up settle_us | 1.82 us | bias_startup |
| OTA bias currents | 1.015 uA each | bias_startup |
| clock non-overlap | 22.2 ns | clockgen |
| comparator delay, 0.1 mV input | 1.27 ns | comparator |
| level shifter rise | 1.66 ns (set variant 2.5 ns) | levelup |
| rt_sc1 packets, ΔVBE and VBE | +25.34 fC, -34.07 fC | sc1_packet |
| whole circuit, CPU for 150 us | 1290 CPU-s (conversion extrapolates to about 350 CPU-min) | the conversion deck with its transient cut to 150 us, run once with `signoff sim` at tt |

## Commands

Tools needed: ngspice, Verilator, Python 3 with numpy, scipy and pytest, the IHP SG13G2 kit
under PDK_ROOT, and `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS from
`signoff` is signed off.

    make conversion      # one conversion at the typical corner; prints density
    make check           # the tests and the whole sign-off; this is what .ci/run calls
