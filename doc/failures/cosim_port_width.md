# Count read wrong through a sequencer port wider than 32 bits

## Symptom

In the clean-clone sign-off of commit a18fd49 every conversion read a count of 1,024 (density 0.0705) at
every corner, and valid fell at 93.75 us, long before the first conversion could end. The wake-up, current
and select-timing rows of the same run were met, so the lines to the level shifters were right.

## Cause

The lean drive chain gave the d_cosim wrapper one output vector of 38 bits: valid, the count and the 22
lines to the level shifters in both polarities. ngspice's Verilator shim reads each output bit as
`value & (1 << i)` with a 32-bit shift, so bits 32 to 37 (valid and count bits 10 to 14) read other bits of
the same port.

## Fix

The wrapper has two output vectors, `result` (valid and count, 16 bits) and `lines` (22 bits). vlnggen
lists them in that order, as the benches expect, and `make cosim` fails if it lists them otherwise.
`tests/test_cosim.py` runs the sequencer alone through d_cosim with the comparator held high and low and
checks the count (14,520 and 0) and the time of valid.
