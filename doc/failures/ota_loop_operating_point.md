# Loop bench lost its operating point with the weak-inversion bias

The loop bench holds the phases static and finds an operating point for each of its three
states before every AC sweep. It started with gmin stepping, because a plain Newton start had
left a NaN in the solution. After the bias pair moved to weak inversion, with Cu at 50 fF and the
extracted front end, phase 2 found no operating point through gmin or source stepping, in
state 2 or state 3 depending on the corner and on changes that should not matter (schematic, make
sim BENCH=ota_loop). Static switches leave capacitor nodes with no DC path, and the stepping
ends on a matrix that is close to singular there.

Scratch runs of the failing decks, one operating point for each state at tt, slow_cold and
fast_hot, compared settings:

| start | shunt | final gmin | states that converged, of nine |
|---|---|---|---|
| gmin stepping | 1 TOhm | 1e-10 S | 8 |
| gmin stepping | 1 TOhm | 1e-11 S | 7 |
| gmin stepping | 100 GOhm | default | at most 8 (one fast_hot run did not finish in 300 s) |
| gmin stepping | none | 1e-10 S | none finished in 300 s |
| Newton | 1 TOhm | 1e-10 S | 8 |
| Newton | 1 TOhm | default | 9 |

A 10 GOhm shunt converged in state 3 at tt but cost 15 dB of low-frequency gain.

Fix: `.option rshunt=1e12` and the default Newton start. The low-frequency gain reads about
0.2 dB lower and the margins are unchanged to 0.01 deg.

## Phase 2 at ff, slow passives, 105 °C, 3.6 V

At the crossing cross_ff_wcs the bench still found no operating point in phase 2. Phase 1
converged with the same margins as before, and then dynamic gmin stepping, true gmin stepping,
source stepping and the transient operating point all failed in state 2 (singular matrix at the
internal emitter node of the grounded dummy npn13G2 x93, and NaN from the npn13G2 temperature
limiting). The run took 11 min before it was voided.

### What the operating point depends on

The "Newton" rows above do not mean that Newton converges. In every analysis of every run we
looked at, today's and the new bench alike, the plain Newton start fails and dynamic gmin stepping
(or true gmin stepping after it) supplies the operating point. Scratch operating points of the full
bench in state 2 showed how little the start matters:

- At tt, a nodeset at the exact DC solution, written from a converged run, still failed the plain
  Newton start.
- With the bias generator alone, a single nodeset on almost any node (even `dir1`, tied to ground
  through 1 kOhm) made the plain Newton start fail where it converged without one.
- Dynamic gmin stepping zeroes the node voltages and applies nodesets only in its first step, at
  1 mS on every node. True gmin stepping starts from where the failed Newton iterations ended.
  A nodeset therefore steers the stepping path and does not start a converging Newton iteration.
- At tt, nodesets from two clocked transients that differed by at most 30 µV converged with one
  and failed with the other.
- Without nodesets, state 2 at cross_ff_wcs failed as in the bench. With the clocked state as
  nodeset it converged, through true gmin stepping, in 10,493 iterations.

The transient operating point that ngspice tries last is not safe here. A scratch `optran 0 0 0
100n 10u 0` at cross_ff_wcs reported success at a state with the OTA outputs near 40 mV, which is
not a DC solution. The 1 GH holds do not move within microseconds.

### Fix

The bench now starts each operating point from the clocked state. The deck first runs as the
closed modulator: the break inductors are bridged by 1 Ohm, the injection capacitors, replica gates
and hold inductors are left out, and a 1 us supply ramp is followed by a reset cycle and three
clocked cycles (10 us period, 1 ns edges, bs rising in the fourth cycle). At mid phi1 (22.5 us), mid
phi2 with bs = 0 (27.5 us) and mid phi2 with bs = 1 (37.5 us) it writes the node voltages with
`wrnodev` and turns the `.ic` lines into `.nodeset`. It then writes and sources a second circuit
that includes the run folder's `run.sp` and picks the state's file with `.if` on `ph1` and `bsv`,
which `alterparam` sets before each `reset`. The AC analyses run there, with the hold inductors and
the operating point of today's bench.

Every hold inductor is a short at DC, while the clocked state leaves about 150 mV between a summing
node and its OTA output. The nodesets are made to agree across each hold: each OTA output takes its
summing node's value and each CMFB node the value of its hold source. We tried holding the nodes at
the clocked values instead (each OTA input equal to its output less the clocked difference). That
converged at tt but moved the worst differential margin from 80.27 to 79.17 deg, so it was dropped.

### Results

`signoff sim signoff/ruddytherm.toml ota_loop --corner C` for the locked corners and `signoff sim
signoff/crossings.toml ota_loop --corner C` for the crossings. The crossings before the fix were
run as today's deck with the same headers, straight in ngspice.

| corner | dm margin before | dm margin after | cm margin before | cm margin after |
|---|---|---|---|---|
| tt | 80.274 | 80.274 | 79.9515 | 79.9515 |
| slow_cold | 80.2258 | 80.2258 | 79.6659 | 79.6659 |
| fast_hot | 80.0623 | 80.0623 | 80.3529 | 80.3529 |
| cross_slow_cold_hv | 80.0066 | 80.0066 | 79.5262 | 79.5262 |
| cross_fast_hot_lv | 80.3044 | 80.3044 | 80.5503 | 80.5503 |
| cross_ss_bcs | 78.9279 | 78.9279 | 79.93 | 79.93 |
| cross_ff_wcs | no operating point | 81.233 | no operating point | 80.0254 |

Every state's crossing frequency and margin agree with the old bench wherever it converged, and
the low-frequency gains agree to 0.0001 dB. At cross_ff_wcs and cross_fast_hot_lv, state 3 comes
from true gmin stepping after dynamic gmin stepping fails.

### Cost

The clocked transient takes 2,146 to 2,369 accepted and 403 to 516 rejected points, 8,498 to
10,098 iterations and 19 to 31 s. The nodesets make each operating-point iteration about 2.5 times
as costly: at tt the twelve AC analyses took 120 s with them and 48 s without (558 and 1,511
iterations in phases 1 and 2 with them, 315 and 1,627 without). A whole run takes 44 s
(cross_slow_cold_hv) to 166 s (fast_hot), against 38 to 51 s for the old bench where it converged.
