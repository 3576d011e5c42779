# Front-end mismatch samples stop with "Timestep too small"

frontend_mismatch at tt, 30 samples: 14 samples stop at 13.75 us, where the element-matching
selects, swap, order and bs all switch together, with "Timestep too small" in a front-end
npn13G2 (VBIC with self-heating). Fix: open; candidates are staggering the bench's control
edges as the sequencer does, or node capacitance on the diode nodes.
