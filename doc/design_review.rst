Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. The table keeps each
finding, its fix, and the test or run that now covers it. A second reading of the plan added the cases S1 to S3, and
the review of the first landing with the revised plan added L1 to L12. Repairs made while closing the corners and
drawing the front end are C1 to C4. The review of the corners, the drawn front end and the conversion's cost added
M1 to M7, and its reading of the revised plan P1 to P5. The review after the model and the logic landed added V1 to
V5 and its reading of the work drafted from them W1 to W5. The rows of V1, V4, W2 and W4 below are repaired, V2,
V3, V5, W1, W3 and W5 belong to later work on the trim and the element-matching order and are not in this table
yet.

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
     - Every select is registered on the rising clock edge that starts slot 1, 2.5 us before φ1d falls.
     - ``select_lead`` (at least 1 us) on ``conversion`` at every corner, from ``ruddytherm/timing.py``, which reads
       a change between the two sampling instants of a cycle as negative.
   * - R3
     - bs could not reach the switches before φ2 without adding a cycle of loop delay or racing φ2.
     - blocks the conversion rows
     - The comparator is strobed as φ1 begins and cmp is registered on the rising edge that starts slot 1, 2.5 us
       after the strobe and 2.5 us ahead of φ2.
     - ``bs_lead`` (at least 200 ns) on ``conversion`` at every corner; a change inside φ2d reads negative.
   * - R4
     - ρ at 27 °C is about 0.42, not 0.39, because the kit's npn13G2 has NF = 1.018 and an emitter resistance.
     - costs margin
     - Plan figures corrected. The 41.6 mV check of the measurement uses an ideal n = 1 diode pair.
     - ``tests/test_dvbe.py`` on ``tests/cases/ideal_pair.sp``; ``density_typical``.
   * - R5
     - The sinc2 weights sum to 14,520, not 14,400, so ρ read 0.83% high.
     - costs margin
     - W = 14,520 in the RTL, the benches and the model.
     - An all-ones bitstream counts W exactly in the ``logic`` bench, for each element-matching order.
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
     - ``temperature_error_mismatch`` and one stretch row for each order, 30 samples on the model (see M1).
   * - R8
     - No budget line for VBE spread after an offset trim.
     - costs margin
     - Budget line of ±1.0 °C.
     - ``temperature_error`` at every corner, on the model. See also S2.
   * - R9
     - The rotation error against (kT/q) ln 5 reads +1.9% from the device law alone.
     - blocks ``dvbe_rotation_error``
     - The reference is n (kT/q) ln 5 measured in the same run on a separate transistor stepped between 1 and 5 uA.
     - ``dvbe_rotation_error``, 30 samples.
   * - R10
     - A fixed 40 us wait put the first sample at 57.5 us.
     - blocks ``wakeup``
     - Phases run from pd release with the integrators in reset. The wake-up count is a parameter, 2 by default (L6).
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
     - The two halves exchange roles every cycle. The estimate is withdrawn by L9, and Cu is 50 fF again.
     - ``dvbe_rotation_error``, whose bench is loaded by the real ``rt_sc1``.
   * - S1
     - A power-down that no clock edge samples (clk stopped, or a short pulse) left the sequencer mid-conversion while
       the analog had powered down, and a false count was flagged valid.
     - corrupts a result
     - pd high or rst_n low presets both synchroniser stages asynchronously, and the synchroniser output resets the
       sequencing state. Every power-down ends in a wake-up and a new conversion.
     - The ``logic`` bench: clk stopped while pd is high, pd pulses between two edges and 1.5 clocks before valid, and rst_n
       low in mid-conversion, each followed by a wake-up and a whole conversion with no stale valid. The planted
       fault ``sequencer_sync_preset`` drops the preset and is caught there.
   * - S2
     - IS −26% with rppd −10% adds 1.5 °C after trim at 105 °C, and the locked corners pair only wcs with wcs.
     - may exceed ±2.0 °C
     - The model's temperature sweep must run at hbt wcs with res bcs and the reverse, held to 2.0 °C.
     - ``temperature_error_crossed`` and ``temperature_error_mismatch_crossed`` in ``signoff/crossings.toml``.
   * - S3
     - ρ = (count − trim) / W adds the trim back, so the trim pins would not correct the temperature.
     - wrong result for the user
     - Temperature is T(count / W), with the trim taking effect through the pins. (count − trim) / W stays the
       untrimmed density of the benches.
     - The model bench applies the trim code through the sequencer's trim pins; ``tests/test_temperature.py``.
   * - L1
     - A 240-cycle conversion cost about 350 CPU-min a corner, so conversion, wakeup and current timed out.
     - blocks every whole-circuit row
     - Breakpoints every 10 ns on the supply ramps, the step cap from the second argument of ``tran`` raised from
       10 ns to 100 ns, and ngspice's own truncation tolerance restored for the analog devices. Tolerances stay at
       gear and reltol 1e-4 (L2). A conversion still costs about three times its ceiling, because the kit's PSP103
       in 684 instances takes most of the time and no looser tolerance survives a clock edge. It runs outside CI
       (``make conversion``).
     - The conversion's CPU time at each corner in the README, the cut-by-cut table in
       ``doc/failures/conversion_cpu_time.md`` and the fast-against-accurate comparison in
       ``doc/conversion_settings.md``. Over its ceiling, listed in ``signoff/pending``.
   * - L2
     - Every loosened tolerance stopped in a front-end npn13G2, on the supply ramp and in the operating point.
     - blocks L1
     - The cause is numerical. ngspice restarts the OSDI devices from a diverged Newton iterate and PSP103 has no
       voltage limiting, so one divergent trial step at a fast event is never recovered. The ramps get breakpoints and
       the tolerances stay at gear and reltol 1e-4. Later stops at clock edges, in the comparator and at a level
       shifter, went once their internal nodes carried estimated wire loads.
     - ``doc/failures/whole_circuit_start_up.md`` and ``doc/failures/conversion_stops_at_edges.md``. No looser
       setting survived the cuts. Whole conversions at all three corners ran to their end,
       outside the sign-off (README).
   * - L3
     - After the trim-point terms were counted, the budget no longer closed at the crossed passive corner.
     - costs margin
     - Budget split into locked and crossed corners (±1.3 °C and ±2.0 °C).
     - ``temperature_error`` on the model and the crossed-passive rows of ``signoff/crossings.toml``.
   * - L4
     - A conversion ceiling of 60 CPU-min a corner put CI near 94 minutes before installs.
     - risks the CI limit
     - Ceiling of 35 CPU-min a corner. No fault is aimed at a conversion row. While the conversion is over its
       ceiling, it runs outside CI.
     - CI wall time in the README at each landing.
   * - L5
     - The element-matching line of ±0.25 °C sits far below the estimate for the specified order.
     - blocks ±2.0 °C in silicon
     - A third order, a new permutation of the twelve states in each rotation. The model with mismatch decides.
     - The model with 30 mismatch samples for each order (see M1).
   * - L6
     - With a wake-up count of 4 the first integrating cycle started 45 us after pd fell.
     - blocks ``wakeup`` under the stricter reading
     - Wake-up count 2 by default.
     - ``wakeup`` prints ``first_cycle_us``, the end of the first integrating cycle after the release.
   * - L7
     - The planted fault meant to move a model figure stayed inside both density windows, or reran three conversions.
     - fault not caught, or CI over its limit
     - Aim it at ``temperature_error`` with a slip that no rotation averages, such as a VBE unit 1.5 times too large.
     - The fault ``sc1_vbe_unit_large`` (the VBE unit 7.0 um square in both halves), caught by ``temperature_error``.
   * - L8
     - The VDDD-absent case was to run on a bench that has no VDDD.
     - check that cannot fail
     - Run the current deck with VDDD held at 0 V against the power-down limit.
     - The crossings record (listed as ``current_vddd_off``).
   * - L9
     - Cu had been halved against a sampling disturbance that settles 120 time constants before the sample, which
       raised the kT/C noise past its budget.
     - costs margin
     - Cu back to 50 fF, trim from the mean of eight conversions, noise line 0.15 °C at 3σ.
     - ``dvbe_rotation_error`` with the real ``rt_sc1`` load at 50 fF and the extracted front end, 30 samples at tt
       (``make sim BENCH=frontend_mismatch``).
   * - L10
     - Latches without a defined state while VDDA ramps were suspected of making the NaN of L2.
     - blocks L1
     - Tested and ruled out. Power-up bias on every level shifter, a pd input on the steering latches with clamps on
       qa and qb, and a power-up bias on the comparator's SR latch left the stop unchanged.
     - ``doc/failures/whole_circuit_start_up.md``.
   * - L11
     - The npn13G2 self-heating was sampled 1.25 us after each swap, so a single state read a thermal artefact.
     - misleads a reported figure
     - Each reference level is held 30 us. In ngspice 45 the npn13G2 thermal node moves VBE by under 1 uV on a step
       from 1 to 5 uA, so the longer hold reads the same as 10 us there.
     - ``dvbe_state_error``, with the twelve states of a sample without mismatch within 10 nV of each other.
   * - L12
     - The comparator's SR latch had no defined state with the strobe held low.
     - blocks the loop margins
     - The hold pull-down of q_b is eight times weaker than that of q, so a supply ramp from 0 V leaves q low. The
       loop bench's operating point failed for another reason, its 1 GOhm helpers on the summing and CMFB nodes, which
       are now 1 GH inductors, and the bench holds the latch's stored decision.
     - ``ota_loop`` at every corner (81.0°, 80.8° and 80.9° differential, 79.7°, 79.4° and 80.0° common-mode at tt,
       slow_cold and fast_hot, schematic, ``make sim BENCH=ota_loop``).
   * - C1
     - The bias pair ran in moderate inversion, so the bias current went as R^-1.32 and not as 1/R, which the crossed
       passive corner of the temperature-error budget needs.
     - costs margin
     - The pair and every NMOS sink use W/L 16 units (32/2 um) and the rppd is 140 um long. The exponent reads
       about −1.05 (``doc/failures/bias_current_exponent.md``).
     - The project's row ``bias_rppd_exponent`` and its goal, −1.15 to −0.85, at every corner and crossing.
   * - C2
     - The supply ramp alone started the bias loop, so the start-up bench passed with the injector cut off.
     - check that cannot fail
     - The bench also releases a power-down pulse, which leaves the core in its zero-current state
       (``doc/failures/bias_restart.md``).
     - The project's row ``bias_restart`` (20 us) and the planted fault ``bias_injector_open``.
   * - C3
     - With VDDD absent every plain level shifter floated the low node of its latch to mid-rail, and its first buffer
       drew about 44 uA, so the analog drew 484 uA in power-down at fast_hot with VDDA at 3.6 V. R12 had given a
       keeper to the pd and int_reset shifters only.
     - blocks ``powerdown_current`` when VDDD is absent
     - Every level shifter has the keeper (``doc/failures/vddd_absent_current.md``).
     - The VDDD-absent rows of ``signoff/crossings.toml``.
   * - C4
     - The loop bench lost its operating point in phase 2 once the bias ran in weak inversion.
     - blocks the loop margins
     - A 1 TOhm shunt on every node and a plain Newton start (``doc/failures/ota_loop_operating_point.md``).
     - ``ota_loop`` at every corner and crossing.
   * - M1
     - The single-state ΔVBE error of about ±20% at 3σ is the npn13G2 area mismatch. In the modulator it is a square
       wave at the swap period that the bitstream follows, so it leaves an error after the sinc2 count that the
       rotation row cannot see.
     - may exceed ±2.0 °C
     - The model runs with the per-state VBE and ΔVBE of each mismatch sample of the extracted front end for each of
       three orders. At tt the specified order gave 2.85 °C (mean + 3σ) and the permutation order 6.42 °C, so the
       product uses the bitstream-controlled order, 0.78 °C (27 samples). With all 30 samples at every locked corner
       (clean-clone run of e267c84) it gives 0.60, 1.37 and 0.93 °C, and its element-matching part 0.243, 0.237 and
       0.238 °C, inside the 0.25 °C line (``doc/failures/element_matching_order.md``).
     - ``temperature_error_mismatch`` at every locked corner; the stretch rows ``temperature_error_mismatch_*`` and
       ``element_matching_*`` for each order.
   * - M2
     - ``wakeup`` judged the sampling instant of the first settled cycle, not the end of the first integrating cycle,
       and tried one release phase only.
     - wake-up judged at the wrong instant
     - ``wakeup.time_us`` is the end of φ2 (φ2d falling) of the first integrating ΔVBE cycle from which every ΔVBE
       stays within 0.1% of its state's final value, with pd released 25 ns after a rising clock edge, the worst
       phase of the logic bench's sweep (see V1).
     - ``wakeup`` at every corner; ``tests/test_dvbe.py``.
   * - M3
     - The conversion costs 100 to 120 CPU-min a corner, so the density rows and the model's agreement cannot run in
       CI.
     - keeps three locked rows out of CI
     - A lean drive chain: three-stage level shifters driven in both polarities, the strobe on the phase bit, bs
       and the selects on one edge, a clock generator of three stages, single-gate switch decoders and a 1 us step
       cap. A converting cycle costs half the Newton iterations × MOS of the landed chain, the 95 us cut 0.53 of
       it (``doc/failures/conversion_cpu_time.md``).
     - ``conversion`` at every corner in the sign-off: ``density_typical``, ``density_corners``,
       ``model_agreement``; the CPU time and CI's wall time in README.
   * - M4
     - The ΔVBE measurement read both diode nodes before φ1 fell, while each half of integrator 1 samples one node at
       the end of φ1 and the other at the end of φ2.
     - misleads a reported figure
     - ``ruddytherm/dvbe.py`` reads v5 − v1 at both instants and averages them. The characterisation refers the packet
       gains to the same average.
     - ``tests/test_dvbe.py`` (a waveform whose two instants differ, which the old reading misses); ``frontend_mismatch``.
   * - M5
     - At fast_hot the diode nodes sit below the VBE range that the npn13G2 model states (0.65 to 0.96 V), so the hot
       end of VBE(T) is the model's extrapolation.
     - limits what a figure means
     - The characterisation prints a note naming the first temperature whose VBE leaves that range.
     - The ``model`` bench's output at every corner; the datasheet's electrical characteristics.
   * - M6
     - README put a power-down current in the tt column of a row that holds at fast_hot.
     - misleads a reader
     - Every figure in README stands in its corner's column with the run that made it.
     - README.
   * - M7
     - L10 was taken as the cause of L2, but the defined latch states left the stop unchanged.
     - correction
     - L10 is withdrawn as a cause; the defined states stay where they serve the VDDD-absent cases.
     - ``doc/failures/whole_circuit_start_up.md``; the VDDD-absent rows of ``signoff/crossings.toml``.
   * - P1
     - CI's time is the conversion's wall time plus about 25 minutes for the rest, and a conversion measured alone runs
       longer under CI's load.
     - risks the CI limit
     - The conversion's allowance is set in wall time under CI's load, with the design aim in iterations × MOS.
       ``make check`` runs the three configurations side by side, the main one on six cores.
     - CI's wall time on a clean clone in README.
   * - P2
     - Moving the selects onto the φ2 edge passes both timing guards but races φ1d's fall of the next sample.
     - a systematic ΔVBE error no guard sees
     - The strobe moved onto the φ1 edge, and bs with the selects onto the edge that carried the strobe. The select
       guard measures to φ1d's fall and the bs guard to φ2d's rise, both signed.
     - ``select_lead`` and ``bs_lead`` on ``conversion``; ``tests/test_timing.py`` (changes racing either sampling
       instant read negative).
   * - P3
     - A trim code of "mean less curve count" doubles the offset instead of removing it.
     - wrong result at every non-typical corner
     - The trim code is the curve's count at 27 °C less the mean of eight conversions there, rounded, and clipped to
       the pins' nine bits.
     - ``tests/test_temperature.py`` (a corner with VBE 15 mV high lands within one count of the curve at 27 °C);
       ``tests/test_readout.py``; ``temperature_error`` at every corner.
   * - P4
     - No row that judged the temperature error could fail on mismatch or noise.
     - the budget's random terms unchecked
     - The model carries kT/C noise sized from ``.noise`` as a seeded random term, and the product order's mean + 3σ
       over 30 samples is a row at every locked and crossed corner. The characterisation now converges in every
       sample (``doc/failures/characterisation_convergence.md``). At hbt wcs with res bcs the row misses (2.24 °C):
       the one-point offset trim leaves 1.69 °C of that corner's VBE shift, and three recorded attempts on the bias
       copy and the number of npn13G2 a side reached 2.05 °C (``doc/failures/crossed_passive_mismatch.md``).
     - ``temperature_error_mismatch`` and ``temperature_error_mismatch_crossed``.
   * - P5
     - The other orders could not be carried as written: the measurement demanded twelve distinct states in the last
       twelve cycles and the rotation bench's drive encoded the specified order.
     - benches fail or measure the wrong thing
     - A rotation is twelve ΔVBE cycles told apart by dir and swap. ``benches/frontend_drive.py`` writes the rotation
       bench's drive for any order; the bench still runs the specified order's drive, because with the product
       order's 220 us drive one or two of 30 samples stop after the npn13G2 self-heating node receives NaN
       (``signoff/pending``, rotation_bench_order). The permutation order keeps exactly 1,210 of W a state; the
       bitstream-controlled order stays within 120 of an equal share.
     - ``tests/test_dvbe.py`` for each order; the ``logic`` bench checks 1,210 a state in the specified and permutation
       orders, and in the bitstream-controlled order that ΔVBE and VBE cycles each step through their own rotation
       with state weights within 120 of each other.
   * - V1
     - ``wakeup`` read the end of φ1 of the first settled cycle and the deck wrote neither int_reset nor bs, so the
       held reset cycles counted. The first integrating cycle ended 35.0 to 37.5 us after the release.
     - wake-up judged at the wrong instant; margin thin
     - The measurement counts only integrating ΔVBE cycles and judges the end of φ2. The logic bench steps the
       release across a clock period in 50 ns steps and fails past the plan's figure. The transistors showed that
       the first decision after the reset can be a VBE cycle (47.5 us at tt and fast_hot with two held cycles), so
       the sequencer now holds one cycle, which the front end's settling allows at every corner
       (``doc/failures/wakeup_residual.md``).
     - ``wakeup`` at every corner; the ``logic`` bench's ``wakeup_worst_us``; ``tests/test_dvbe.py``.
   * - V4
     - The loop bench found no operating point at ff with slow passives, 105 °C and 3.6 V.
     - a stability row unmeasured at one crossing
     - A clocked transient writes the node voltages at mid φ1 and mid φ2 with ``wrnodev``, and a second circuit reads
       them as ``.nodeset`` for each held state (``doc/failures/ota_loop_operating_point.md``).
     - ``ota_phase_margin_crossings`` and ``ota_cm_phase_margin_crossings`` at every crossing.
   * - W2
     - With bs written, a 300 us wake-up run held too few ΔVBE cycles for the rule at fast_hot.
     - the wake-up row cannot run
     - The run is 570 us, so every state recurs after the latest cycle the rule may return.
     - ``wakeup`` at every corner; the measurement fails on a run too short.
   * - W4
     - ``.ac`` solves its own operating point and optran keeps pulse sources at their time-zero value, so the clocked
       state cannot be taken directly.
     - a repair that cannot work
     - The clocked state is written with ``wrnodev`` and read back as ``.nodeset`` (V4).
     - ``ota_loop`` at every corner and crossing.
