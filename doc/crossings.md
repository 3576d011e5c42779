# Block benches at the crossings

The sign-off corners move process, supplies, temperature and the passive and bipolar corners
together. The specification's ranges also let them move apart, so each block's shortest bench runs
once at four crossings, and the current deck runs once with the logic supply absent
(`make crossings`, configuration benches/crossings.toml).

| corner | process | VDDA | VDDD | temperature | res, cap, hbt | case |
|---|---|---|---|---|---|---|
| cross_slow_cold_hv | ss | 3.6 V | 1.08 V | −40 °C | wcs | the level shifters' hardest case |
| cross_fast_hot_lv | ff | 3.0 V | 1.32 V | 105 °C | bcs | headroom with the most leakage |
| cross_ss_bcs | ss | 3.0 V | 1.08 V | −40 °C | bcs | slow devices with fast passives |
| cross_ff_wcs | ff | 3.6 V | 1.32 V | 105 °C | wcs | fast devices with slow passives |
| vddd_off | ff | 3.6 V | 0 V | 105 °C | bcs | the logic supply absent |

## Results

Every figure comes from the second run of `make crossings` on commit 8b35f4e (29 runs, one thread
each, three at once). Circuits are simulated from their schematics, except rt_frontend, which is
simulated from its extracted layout. frontend_mismatch runs its nominal sample only.

| bench (block) | cross_slow_cold_hv | cross_fast_hot_lv | cross_ss_bcs | cross_ff_wcs |
|---|---|---|---|---|
| bias_startup (rt_bias) | start-up 2.55 us, restart 3.81 us, exponent −1.054, rows met | 2.20 us, 2.90 us, −1.056, met | 2.28 us, 3.06 us, −1.073, met | 2.49 us, 3.65 us, −1.040, met |
| frontend_mismatch (rt_frontend) | rotation error −0.054%, ΔVBE 32.78 mV | +0.024%, 54.43 mV | −0.015%, 32.75 mV | +0.011%, 54.46 mV |
| ota_loop (rt_ota, rt_sc2) | 80.0° differential, 79.5° common mode, met | 80.3°, 80.6°, met | 78.9°, 79.9°, met | no operating point in phase 2, not measured |
| sc1_packet (rt_sc1) | ratio error −0.09%, settling 0.0006% | +0.33%, 0.0002% | −0.20%, 0.0006% | +0.31%, 0.0001% |
| comparator | delay 2.78 ns, 0.1 mV resolved, none wrong | 2.28 ns | 2.81 ns | 2.15 ns |
| clockgen | non-overlap 18.6 ns | 27.6 ns | 20.2 ns | 25.7 ns |
| levelup | rise 3.35 ns, fall 1.67 ns, 0.12 nA | 4.01 ns, 0.96 ns, 0.94 nA | 3.50 ns, 1.42 ns, 0.12 nA | 3.57 ns, 1.04 ns, 4.1 nA |

With VDDD absent the current deck read 0.021 uA in its converting window and 0.020 uA in its
power-down window, against the power-down limit of 0.5 uA.

## What the crossings changed

- The first run read 328 uA and 158 uA with VDDD absent. Every plain level shifter now has the
  keeper of the set-type one (`doc/failures/vddd_absent_current.md`).
- The loop bench found no operating point at three crossings and now starts from Newton with a
  1 TOhm shunt (`doc/failures/ota_loop_operating_point.md`). It still finds none in phase 2 at
  cross_ff_wcs. gmin stepping first converges there but loses fast_hot, and a retry inside the deck
  is voided by the error of the failed first attempt. The case is listed in signoff/pending.
- The packet bench stopped on phi2d edges at three crossings with 5 ns phase edges. It now uses
  1 ns edges.
- frontend_mismatch loaded the mismatch libraries itself, so it could not run a nominal sample. The
  sign-off supplies them for the mismatch rows, and the deck no longer names them.

These cases are rows of signoff/crossings.toml, which CI runs: the VDDD-absent currents, the loop
margins at the three crossings where the bench failed first, and integrator settling (0.01% in a
5 us phase) where the packet bench stopped.

The set-type shifter flips to its set state 41.7 us after VDDD is lost at cross_ss_bcs, against
0.24 us to 1.8 us at the others. No row bounds that time.
