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
