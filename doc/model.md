# Real-number model of the modulator

The model (`model/rt_modulator_model.sv`) stands in for the analog part of ruddytherm around the same sequencer RTL
that the transistors run (`model/rt_model_tb.sv`, Icarus). It takes the sequencer's outputs (ph, strobe, dir, swap,
order, bs, int_reset) and returns cmp. Every parameter comes from the characterisation that the same bench runs at
its corner and mismatch sample (`ruddytherm/characterise.py`), so benches share no results.

## Equations

y1 and y2 are the differential outputs of the two integrators. Cf = 8 units in both. Integrator 1 samples 12 ΔVBE
units and one VBE unit a half, and integrator 2 samples 4 units a half and has two half-unit feedback capacitors a
half. In each 10 us cycle:

- Integrator 2 takes y1 as it stands at the end of φ1, after any chopper step.
- strobe rises: cmp = (y2 + comparator offset ≥ 0). The tie goes to 1 because the transistors decided 1 at y2 = −50 uV
  on the first decision after reset.
- The sequencer registers bs and the element-matching state s on the falling clock edge in slot 1.
- φ2: y1 ← y1·(1 − (13/8)/A1) + (1/8)·[(1 − bs)·24·gd·ΔVBE(s) − bs·2·gv·VBE(s)] + chop·(13/8)·offset1 + noise
- φ2: y2 ← y2·(1 − (5/8)/A2) + (1 − (1 + 5/8)/A2)·[(4/8)·y1 ∓ (1/8)·vcm] + (5/8)·offset2, with −vcm/8 for bs = 1

gd and gv are the packet gains measured on rt_sc1 in a short transient with its real OTA, so they hold the capacitor
ratio, charge injection, the sampling disturbance and integrator 1's gain error. ΔVBE and VBE of each of the twelve
states come from DC sweeps of rt_bias and the extracted rt_frontend at 31 temperatures. The noise term is Gaussian
with the rms that `.noise` estimates for the φ1 sampling network, counted for two halves and two sampling instants,
from a seeded generator.

Three points differ from the first plan of these equations, each following the circuit:

- Both half-unit capacitors of a side reach integrator 2's summing node in φ2, so its load is 5/8, not 4.5/8.
- The reset switches close each OTA around its own offset, so reset holds y1 at chop·offset1 and y2 at offset2.
- When order flips in φ1 the charge on Cf1 holds, so y1 steps by the change of chop·offset1 before integrator 2
  samples it.

## Agreement with the transistors

On the conversion deck cut to 24 cycles at tt (`signoff sim` of that cut, specified order, schematic blocks with the
extracted front end, on the working tree before commit 4e1a19a), the model's bitstream is the transistors' bit for
bit, with y1 within 0.19% and y2 within 1.5% of their swings. Two effects of integrator 1 are not carried: a step of about 0.5 mV when
its reset is released, and a charge of about 0.24 mV a cycle trapped when the top plates open at the end of φ2, in
part proportional to y1. With both added in a trial copy of the model, the 240-cycle count at tt came out at 6,185,
the transistors' count in the whole conversion (the same with either order); without them the model gives 6,186 to
6,188, 0.0002 in ρ (the agreement script's 6,188 on that conversion's run folder, README).

The characterisation prints the offset that OTA 1 leaves per cycle in the circuit (`packet_chop_offset_uv`). Under
mismatch it is about a fifth of what the model's chop term makes of the OTA's own input offset, because the chopper
turning over in φ1 takes most of the offset charge back. The model therefore overstates OTA 1's offset.

## Icarus

- vvp 13 crashes when a task's output argument is an element of a two-dimensional real array, so the parameter file
  is read through a plain variable.
- `$fscanf` returns 0, not −1, when only the final newline is left, so the schedule reader also checks `$feof`.
- `$fscanf` with `%d` accepts `x`, so every integer field is checked with `$isunknown`.
