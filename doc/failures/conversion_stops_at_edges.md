# Conversion stops at clock edges

## Symptom

The conversion stopped with "Timestep too small" long after start-up, always within a few tens of
nanoseconds of a clock edge. At tt it stopped at 1.344 ms in the 131st converting cycle, 10 ns after
the edge that raises the strobe. In the sign-off runs it stopped at fast_hot at 273.8 us, naming
the internal node `q` of the pd level shifter, again at a strobe edge, both before and after the
comparator's fix below.

## Cause

The comparator's latch, its SR latch and down-shift, the level shifters' pairs and buffers, and the
clock generator's logic nodes carried no wire load at all, only their devices' own capacitance.
Such a node switches in a few tens of picoseconds. A trial step across that edge can let Newton diverge,
and the start-up note explains why ngspice does not recover from a diverged iterate.

We traced the fast_hot stop with the logging shim of the start-up note. In the first iterate that
ran away, at the clock edge that raises the strobe, nodes of the comparator's dynamic latch (`p1`
at 21 V, `la` and `lb` beyond ±27 V) and of the strobe level shifter went wild together, so the
trace does not tell which block started it. The comparator alone on the schematic, with its strobe
level shifter and the bitstream register, in a deck run by hand, driven for 200 cycles by seeded inputs from 1 uV to 100 mV at the
conversion's settings, stopped as well:

| comparator latch nodes | tt | slow_cold | fast_hot |
|---|---|---|---|
| no wire load | stops at 112.5 us | stops at 1.09 ms | 200 cycles |
| 2 fF each | stops at 312.5 us | | |
| 5 fF each | 200 cycles | 200 cycles | 200 cycles |
| 10 fF each | 200 cycles | 200 cycles | 200 cycles |

## Fix

Each internal node of the comparator, of every level shifter and of the clock generator's logic
carries an estimated 5 fF, about 30 um of route on the first metals. The MIM delay capacitors of
the clock generator already load its slow nodes.

Figures of `make sim` on the schematic, those without loads from the earlier landing:

- Comparator decision delay at 0.1 mV, level shifter included: 1.35 ns without loads, 2.32 ns with
  them at tt (3.05 ns at slow_cold, 1.99 ns at fast_hot), with no wrong decision.
- Level shifter rise: 1.66 ns without loads, 2.56 ns with them (set variant 2.5 ns and 3.38 ns),
  at tt.
- Clock non-overlap: 22.2 ns without loads, 22.5 ns with them, at tt.

The comparator's loads alone left the fast_hot stop at the same 273.8 us, naming the same node.
With the level shifters' and clock generator's loads as well, the whole conversion ran to its end
at tt, slow_cold and fast_hot, on the schematic in runs by hand (counts and CPU time in the CPU
note).
