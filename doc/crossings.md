# Block benches at the crossings

The three sign-off corners move process, supplies, temperature and the passive and bipolar corners
together, slow with cold and low supplies, fast with hot and high ones. The specification's ranges
also allow them to move apart. Before we count the corners as closed, each block's shortest bench
runs once at four such crossings, and the current deck runs once with the logic supply absent.

| corner | process | VDDA | VDDD | temperature | res, cap, hbt | case |
|---|---|---|---|---|---|---|
| cross_slow_cold_hv | ss | 3.6 V | 1.08 V | −40 °C | wcs | the level shifters' hardest case |
| cross_fast_hot_lv | ff | 3.0 V | 1.32 V | 105 °C | bcs | headroom with the most leakage |
| cross_ss_bcs | ss | 3.0 V | 1.08 V | −40 °C | bcs | slow devices with fast passives |
| cross_ff_wcs | ff | 3.6 V | 1.32 V | 105 °C | wcs | fast devices with slow passives |
| vddd_off | ff | 3.6 V | 0 V | 105 °C | bcs | the logic supply absent |

## The run

Every figure below comes from one run of `make crossings` on commit 499aa22, with an uncommitted
work tree. The circuits rt_bias, rt_frontend, rt_sc1 and rt_sc2 and the benches bias_startup,
frontend_mismatch, ota_loop and sc1_packet held changes that were not yet committed. Each run is
one `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0`, three at once with one
thread each, and its log is in build/crossings.

Every circuit is simulated from its schematic, except rt_frontend, which is simulated from its
extracted layout in the benches that hold it (bias_startup, ota_loop and current). The 29 runs took
35.5 CPU-min and 14 minutes of wall time.

The loop bench changed while the set ran. The runs at cross_slow_cold_hv, cross_fast_hot_lv and
cross_ss_bcs used the deck that starts each operating point with gmin stepping, and the run at
cross_ff_wcs a later one that adds gmin = 1e-10.

## Blocks at the four crossings

A row named in a cell is a row of the specification that the bench prints. Benches without such a
row give their main figures only.

| bench (block) | cross_slow_cold_hv | cross_fast_hot_lv | cross_ss_bcs | cross_ff_wcs |
|---|---|---|---|---|
| bias_startup (rt_bias) | start-up 2.55 us, restart 3.81 us, rppd exponent −1.054. bias_startup, bias_restart and bias_rppd_exponent met | 2.20 us, 2.90 us, −1.056. All three met | 2.28 us, 3.06 us, −1.073. All three met | 2.49 us, 3.65 us, −1.040. All three met |
| frontend_mismatch (rt_frontend) | did not run | did not run | did not run | did not run |
| ota_loop (rt_ota, rt_sc2) | did not run to its end, no operating point in phase 2 with bs = 0. ota_phase_margin and ota_cm_phase_margin not measured | did not run to its end, no operating point in phase 1 and in phase 2 with bs = 0. Both rows not measured | did not run to its end, no operating point in phase 2 with bs = 1. Both rows not measured | 81.2° differential, 80.0° common mode. Both rows met |
| sc1_packet (rt_sc1) | packet ratio error 0.18%, ΔVBE packet spread 0.31%, settling 0.0004%, OTA 8.04 uA | stopped at 45.05 us, no figures | stopped at 5.05 us, no figures | stopped at 65.05 us, no figures |
| comparator (rt_comparator) | delay 2.77 ns, resolves 0.1 mV, no wrong decision, 3.03 uA | 2.27 ns, 0.1 mV, none wrong, 3.02 uA | 2.80 ns, 0.1 mV, none wrong, 3.01 uA | 2.15 ns, 0.1 mV, none wrong, 3.03 uA |
| clockgen (rt_clockgen) | non-overlap 18.6 ns, bottom-plate delay 3.69 ns, 0.98 uA | 27.6 ns, 5.01 ns, 0.84 uA | 20.2 ns, 3.90 ns, 0.68 uA | 25.7 ns, 4.74 ns, 1.19 uA |
| levelup (rt_levelup, rt_levelup_set) | rise 3.35 ns, fall 1.67 ns, full swing, static 0.12 nA, flips 1.79 us after VDDD is lost | 4.01 ns, 0.96 ns, full swing, 0.94 nA, 0.53 us | 3.50 ns, 1.42 ns, full swing, 0.12 nA, 41.7 us | 3.57 ns, 1.04 ns, full swing, 4.14 nA, 0.24 us |

The comparator, the clock generator and the level shifters work at every crossing. The set-type
shifter starts in its set state at each crossing when VDDA ramps with VDDD absent. When VDDD is lost
with its output low, it flips to the set state in 0.24 us to 1.8 us at three crossings but takes
41.7 us at cross_ss_bcs, where the keeper has the least overdrive at 3.0 V and −40 °C. No row
bounds that time.

## Logic supply absent

The current deck ran at vddd_off. With VDDD at 0 V the set-type shifters hold pd and int_reset high,
so both of the deck's windows are in power-down and both are held to the power-down limit.

| figure | window | limit | vddd_off |
|---|---|---|---|
| active_ua | 45 us to 95 us | at most 0.5 uA | 328.1 uA, missed |
| powerdown_ua | 115 us to 155 us | at most 0.5 uA | 157.7 uA, missed |

The bench also prints the specification's rows active_current and powerdown_current, and both are
missed there.

We read the cause in the eleven plain shifters (rt_levelup) of ph, strobe, bs, swap, order and the
six selects, which in these runs had no keeper. With VDDD absent their input and its inverse both
sit at 0 V, so both pull-downs are off and only the cross-coupled loads and leakage set the latch.
Its nodes can then rest between the rails, and the buffers after them and the gates that they drive
conduct from VDDA to ground. The
current falls by half between the two windows, which fits nodes that drift by leakage rather than a
settled state. The deck saves only the supply current, so the share of each block is not measured.
The design review (item R12) expected these shifters to keep a random state, and this run shows that
the state is not at a rail.

## What did not run

- frontend_mismatch ran at no crossing. The sign-off refuses the nominal run with "the deck of
  bench frontend_mismatch asks for statistical models, which only a row's samples = N turns on",
  because the deck loads the kit's mismatch libraries itself. There is no figure of the front end at
  the crossings.
- ota_loop found no operating point in one or two of its three held states at cross_slow_cold_hv,
  cross_fast_hot_lv and cross_ss_bcs, so neither margin was printed. The states that did converge
  gave margins of 78.9° or more. The deck as it stood for `signoff run signoff/crossings.toml`
  starts from a plain Newton step with a 1 TOhm shunt on every node, and with it that run measured
  the margins at these three crossings, schematic with the extracted front end. All are met.
- sc1_packet stopped with "Timestep too small" in the bench's own diode npn13G2 (xqb2) at three
  crossings, each time at a phi2d rising edge 5.05 us into a cycle. The note 'Front-end mismatch
  samples stop with "Timestep too small"' traces the same stop to 5 ns phase ramps, and this bench
  still drives its phases with 5 ns ramps. The run shows no fault of rt_sc1 itself, but it gives
  no figure there either.

| row, run `signoff run signoff/crossings.toml` | cross_slow_cold_hv | cross_fast_hot_lv | cross_ss_bcs |
|---|---|---|---|
| ota_phase_margin_crossings, at least 60° | 80.0°, met | 80.3°, met | 78.9°, met |
| ota_cm_phase_margin_crossings, at least 45° | 79.5°, met | 80.6°, met | 79.9°, met |

## Sign-off of the crossings

The crossings configuration holds the VDDD-absent rows and the cases above that did not give their
figures. `signoff run signoff/crossings.toml` ran on the same commit and work tree as the crossings
run, except for the loop bench, and ended in SIGNOFF FAIL after 2 minutes of wall time and
5.5 CPU-min on three cores. The two VDDD-absent rows were missed with the same figures as above, the
loop margins were met, and the packet rows were not measured. Those are reported rows, since the
specification sets no limit on the packets, so they show as notes and not as failures.
