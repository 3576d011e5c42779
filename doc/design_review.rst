Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. The table keeps each
finding, its fix, and the test or run that now covers it. A second reading of the plan added the cases S1 to S3.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Both halves of integrator 1 sampled the 5 uA node, so the ΔVBE packet had no differential part and the VBE
       packet had the sign of the ΔVBE packet.
     - blocks the main function
     - The halves take opposite roles. bs = 0 integrates +24 Cu ΔVBE and bs = 1 integrates −2 Cu VBE.
     - ``sc1_packet`` prints both packets with their signs; ``density_typical``.
   * - R2
     - Selects changed on the edge that ends φ2, when the packet is frozen, so a swap skew of a nanosecond moved
       ΔVBE by 13%.
     - blocks accuracy rows
     - Every select is registered on the falling clock edge in the middle of slot 1.
     - ``conversion`` prints ``select_margin_us``, held to at least 1 us by a goal at every corner.
   * - R3
     - bs could not reach the switches before φ2 without adding a cycle of loop delay or racing φ2.
     - blocks the conversion rows
     - cmp is registered on the falling edge in the middle of slot 1, 1.25 us ahead of φ2.
     - ``conversion`` prints ``bs_lead_ns``, held to at least 200 ns by a goal at every corner.
   * - R4
     - ρ at 27 °C is about 0.42, not 0.39, because the kit's npn13G2 has NF = 1.018 and an emitter resistance.
     - costs margin
     - Plan figures corrected. The 41.6 mV check of the measurement uses an ideal n = 1 diode pair.
     - ``tests/test_dvbe.py`` on ``tests/cases/ideal_pair.sp``; ``density_typical``.
   * - R5
     - The sinc2 weights sum to 14,520, not 14,400, so ρ read 0.83% high.
     - costs margin
     - W = 14,520 in the RTL, the benches and the model.
     - An all-ones bitstream counts W exactly in the logic bench (not built yet, listed in ``signoff/pending``).
   * - R6
     - The conversion run was estimated at 25 to 60 CPU-min a corner against a budget of 10.
     - risks the CI limit
     - Budget from a measured 10-cycle run. Corners run in parallel, faults aim at short benches.
     - README records the measured CPU time of the conversion at each corner and of the whole CI run.
   * - R7
     - The bitstream correlates with the 12-cycle swap, so transistor mismatch leaves about 1.2 °C at 1σ after
       modulation.
     - blocks ±2.0 °C in silicon
     - A bitstream-controlled order beside the specified one. The model decides with the mismatch samples.
     - Model run over temperature with 30 mismatch samples (not built yet, listed in ``signoff/pending``).
   * - R8
     - No budget line for VBE spread after an offset trim.
     - costs margin
     - Budget line of ±1.0 °C.
     - ``temperature_error`` at every corner, on the model (not built yet). See also S2.
   * - R9
     - The rotation error against (kT/q) ln 5 reads +1.9% from the device law alone.
     - blocks ``dvbe_rotation_error``
     - The reference is n (kT/q) ln 5 measured in the same run on a separate transistor stepped between 1 and 5 uA.
     - ``dvbe_rotation_error``, 30 samples.
   * - R10
     - A fixed 40 us wait put the first sample at 57.5 us.
     - blocks ``wakeup``
     - Phases run from pd release with the integrators in reset. The wake-up count is a parameter (4).
     - ``wakeup`` at every corner, from pd release.
   * - R11
     - Power-down stopped the bias but not the clocked path, and a registered analog pd would not act with clk stopped.
     - blocks ``powerdown_current``
     - pd is buffered to the analog from the pin. The slot counter stops and the outputs are static while pd is high.
     - ``powerdown_current`` with the clock running.
   * - R12
     - With VDDD absent every level shifter keeps a random state.
     - costs margin
     - The pd and int_reset shifters (``rt_levelup_set``) settle in power-down and reset.
     - ``levelup`` prints ``set_out_v`` with vddd held at 0 V. The bias start-up run with VDDD at 0 V is listed in
       ``signoff/pending``.
   * - R13
     - Each ΔVBE packet pushes charge from the 5 uA node into the 1 uA node, about 0.2% of ΔVBE with Cu = 50 fF.
     - blocks ``dvbe_rotation_error``
     - Cu is 25 fF and the two halves exchange roles every cycle.
     - ``dvbe_rotation_error``, whose bench is loaded by the real ``rt_sc1``.
   * - S1
     - A power-down that no clock edge samples (clk stopped, or a short pulse) left the sequencer mid-conversion while
       the analog had powered down, and a false count was flagged valid.
     - corrupts a result
     - pd high or rst_n low presets both synchroniser stages asynchronously, and the synchroniser output resets the
       sequencing state. Every power-down ends in a wake-up and a new conversion.
     - The logic bench with clk stopped during pd (not built yet, listed in ``signoff/pending``).
   * - S2
     - IS −26% with rppd −10% adds 1.5 °C after trim at 105 °C, and the locked corners pair only wcs with wcs.
     - may exceed ±2.0 °C
     - The model's temperature sweep must run at hbt wcs with res bcs and the reverse, held to 2.0 °C.
     - Project rows with the model (not built yet, listed in ``signoff/pending``).
   * - S3
     - ρ = (count − trim) / W adds the trim back, so the trim pins would not correct the temperature.
     - wrong result for the user
     - Temperature is T(count / W), with the trim taking effect through the pins. (count − trim) / W stays the
       untrimmed density of the benches.
     - The model's temperature-error run applies the trim through the pins (not built yet).
