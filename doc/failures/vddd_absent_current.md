# Analog current with the logic supply absent

With VDDD at 0 V and VDDA up, the current deck at ff, 105 °C and VDDA 3.6 V drew 328 uA in its
converting window and 158 uA in its power-down window (`make crossings`, corner vddd_off,
schematic with the extracted front end), against the power-down limit of 0.5 uA. The pd and
int_reset shifters did settle, so the bias and the front end were off. A scratch copy of the
deck with a meter on each block's supply, stopped at 30 us, read 484 uA, 44 uA in each of the
eleven plain level shifters and under 11 nA in every other block.

Cause: with VDDD gone both pull-downs of a plain shifter are off. The latch keeps one node high
through its PMOS, and the other node has no device that holds it, so leakage leaves it near
mid-rail, where the first buffer stage conducts from VDDA to ground. R12 had been met for the pd
and int_reset shifters only, with the keeper of rt_levelup_set.

Fix: rt_levelup has the same keeper. A PMOS whose gate is VDDD pulls q high once VDDD is gone,
and a small NMOS then pulls qb low. The same scratch run read 23 nA in all, 0.56 nA for each
shifter. At tt the plain shifter's rise grew from 2.56 ns to 2.69 ns.
