Design review
=============

Before any design work the mixer's plan (jarmix architecture) was read by reviewers who had no part in it and were given only the specification and the plan. Each finding is a fault they could show with a worked case. Three independent reads came first, each hunting one kind of failure (ordinary operation, limits and mode changes, and the budgets), and found R1 to R10. A second reading of the plan found R11 to R15. R16 and R17 are measurements on the first cut of the leaves at typical on eight mismatch seeds, simulated as schematic with an ideal replica bias in place of the bias leaf, so they are design data and not sign-off figures. R18 to R22 come from a review of the revised injection plan by hand estimates at typical, with nothing simulated. R23 to R27 come from the corner work: runs of the schematic at the four locked corners and at the crossings of the specification's ranges. R28 comes from a review of the bleed replica by a reader who was given only the specification, the plan and the change, and who worked the cases by hand and on edited copies of the leaves. R29 to R32 come from a read of the landed circuit at commit e4bb750 with runs outside CI at the crossings and on other seeds. R33 and R34 come from a review of the bleed loop at commit c1295a8 by a reader given only the specification, the plan and the change, who ran the schematic at the 20 corners of the grid and the locked corners: the operating point with the replica against the core (within 11 mV, and 27 mV on 8 mismatch seeds), the loop's phase margin (at least 71 degrees, 68 degrees on 8 seeds), the headroom of every loop device (at least 97 mV over vdss), start-up after 1, 10 and 100 us ramps, wake-up, a toggled EN, power-down, two-tone, S11 and the LO running against the LO at rest, and found no row of the specification failing. That reader did not run the whole sign-off, the IM2 benches, wake-up under mismatch, the noise or any extracted layout. It also found the README, the design notes and the pending list describing the previous bias, which were then brought up to date. That reading also worked start-up, power-down, wake-up, mismatch, noise and loops of the new branch by hand and found no failing case there. It did not rerun the wake-up, start-up or mismatch benches. R35 to R39 come from a read of the landed design at commit 5a615d3 (netlists, benches, records and the datasheet), ``.ci/run`` in a fresh clone with an empty HOME, an independent reader of the netlists and benches, and runs outside CI on the extracted core: the crossings, the band edges, 16 mismatch seeds under three ways of netlisting the quad, and 8 other seeds. R40 to R45 come from a read of the landed design at commit 1a0671a with ``.ci/run`` in a fresh clone, a reader of the plan beyond the specification (the trim, the band to 5 GHz, the whole macro), and runs outside CI on the merged extraction: the 16 crossings, the band edges, a weak LO, larger tones, the LO at 5 GHz, and the quad's capacitances made symmetric on an edited copy. The fixes are in jarmix architecture, sections "Budgets", "Corners and signoff" and "Planted faults", and no limit of the specification was relaxed. In the last column, pending means that the bench, row or test is not built yet or its figure is not met yet.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 18

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Injection sized for the wrong current
     - At 20 MHz the sinks and the DC block leave only about 0.056 (58 degrees) of the input pair's IM2 at DP. Injecting the full square-law IM2 was 18 times too much, giving iip2 near +36 dBm and an improvement near -20 dB.
     - high
     - Ratio, polarity and bandwidth of the injection are set from a block bench that prints the common-mode current into DP with phase. The bleed gets its own reference (VBB), and the model carries the SP admittance.
     - ``im2_block`` bench. Rows ``iip2`` and ``iip2_no_injection`` on 8 seeds. Goal ``iip2_improvement_db`` pending, separate bleed pending (R19). The model carries the SP admittance (bench ``model``) and the injector's measured currents (bench ``model_iip2``).
   * - R2
     - 2f1 - 2LO shares the IM2 bin
     - A switch offset gives the switching function a 2LO term, so the second harmonic of tone 1 lands at 20 MHz about 14 dB above the true IM2. With a 300 MHz mirror pole the injection improved that bin by only 1.6 to 4 dB.
     - high
     - Mirror pole aimed at 5 GHz (later reworked by R18 and R19). Every two-tone run is made with tone 2 at 0 and 180 degrees in one ngspice run, and the intercept uses both parts as in R13.
     - ``test_parts_in_both_orders``. The ``twotone`` bench runs both phases and prints ``im2_part_dbv`` and ``lo2_part_dbv``.
   * - R3
     - No switch headroom at the crossing
     - VBLO - DP was 0.45 V against a switch Vth of 0.50 V plus body effect, and a minimum-length switch needs about 0.72 V at slow_cold, which puts VBLO above VDD. At slow_hot the bias carries 1.2 to 1.4 times the current and leaves 20 mV across the switches.
     - high
     - Stack table over four corners with SP at 0.20 V and DP at 0.35 V. VBLO from a switch replica, at most VDD - 0.1 V. Lengths chosen from a Vth(L) sweep under 0.7 pF of gate load per LO pin. The bleed lowers the load drop.
     - ``vth`` bench (``make vth``, four corners). The ``op`` bench prints the four margins, held to 50 mV by the stretch rows ``margin_sink``, ``margin_input``, ``margin_switch`` and ``margin_vblo`` at every corner. The switches now keep 100 mV at fast_hot, and the 1.08 V corners miss on sink, input pair and VBLO (R25, pending).
   * - R4
     - Model misses the passive losses
     - The ideal formula gives 8.9 dB, but the DC block against the SP capacitance, the DP node and soft switching cost 0.8 to 1.05 dB, which gm, gm' and gm'' cannot show. The agreement row allows 1 dB.
     - high
     - The model reads the SP and DP admittances from an .ac run and the switching factor from a sweep of a switch pair, both at its own corner. The DC block grows to 12 pF.
     - Row ``model_cg`` at every corner and ``test_divider_of_a_dc_block_into_a_matched_node`` (8 pF, 300 fF and 20 mS at 2.41 GHz).
   * - R5
     - DC path through the IF loads in power-down
     - With EN low, VDD still feeds the loads and the 5 kohm baseband input returned to 0.6 V. That draws 229 uA at typical and 277 uA at fast_hot against 2 uA.
     - medium
     - PMOS header in ``if_load``, cut by PD, dropping at most 20 mV at the slow_hot current.
     - ``powerdown`` bench, row ``pd_current`` at every corner (1.7 uA at fast_hot, schematic).
   * - R6
     - Injection fault would pass
     - A mirror ratio twice too large leaves a residual of 1, so iip2 only falls back to its value without injection (+38 to +41 dBm) and can still pass. A fault cannot be aimed at a goal.
     - medium
     - The planted injection slip leaves at least three times the uncancelled IM2 and is shown to fail ``iip2`` before its entry is written.
     - Fault ``aux_sources_grounded`` (the aux sources wired to VSS) fails ``iip2`` in the fault check of ``signoff run``: +37.03 against +41.62 dBm. With the mirror at 1:8 it leaves 1.7 times the uncancelled IM2 on the worst seed, not three times, because every injector slip reaches DP divided by 8.
   * - R7
     - Bias couplings too slow for wake-up
     - The 20 ns LO-bias RC becomes 24 ns at slow_cold, needs 70 ns to come within 50 mV and starts only when VBLO settles at 180 ns. Wake-up is then 270 to 287 ns.
     - medium
     - Every bias-path RC at most 8 ns at slow_cold, budgeted as four time constants after its source. Power-down levels near the operating values.
     - ``wakeup`` bench and row ``wakeup`` at every corner, with the settling of LGP, VBLO and DP printed (``test_node_settles_from_either_side``). VBLO settles within 10 mV at 88 ns at slow_cold (design notes).
   * - R8
     - Load mismatch sets the IIP2 budget
     - A 230 ohm rppd 2 um wide (2 x 1.5 um) has a pair sigma of 1.27 % and 2.2 % worst of 8, 6.4 dB above the switch-offset term.
     - medium
     - Loads at least 4 um wide and 20 um2, placed as a pair, with a load term in the model.
     - Row ``iip2`` on 8 seeds. The model's load term draws rsh, w and l as the kit's R3 model does, tested by ``test_drawn_spread_follows_the_area``; each seed's load resistance is read from the whole mixer by the bench ``model_draws``.
   * - R9
     - 2f1 + f2 - 3LO shares the IM3 bin
     - 2(LO + 10 MHz) + (LO + 30 MHz) - 3LO falls at 50 MHz, and the quad's third LO harmonic needs no mismatch. Depending on phase the IM3 bin reads +2.3 or -3.1 dB off.
     - medium
     - The same 180 degree flip of tone 2, with both 50 MHz parts added in magnitude.
     - ``test_parts_in_both_orders``, ``test_quadrature_parts_add_in_magnitude``. ``twotone`` prints ``im3_part_dbv`` and ``lo3_part_dbv`` at typical.
   * - R10
     - CPU estimate left runs out
     - The first estimate of one CPU-hour omitted the model bench, the fault reruns, and DRC, LVS and extraction. Counted in full, the first per-step guess came to 2.5 to 3 hours.
     - medium
     - Estimate redone from a speed probe (0.4 ms a timestep for 24 PSP devices and 16 rppd), about 10 minutes on 8 cores. Benches print their CPU time. A run that grows is cut by settling time and saved nodes, not by corners or seeds.
     - Every bench prints ``cpu_s``, its ngspice CPU time. The times and one timed CI run are recorded in the design notes.
   * - R11
     - One ratio cannot cancel both IM2 parts
     - With the square-law current at 1 (f2 - f1) and 0.5 (2f1), degeneration leaves 0.056 at DP at 20 MHz while 2f1 keeps 0.5. An aux pair with grounded sources makes 1 and 0.5, so the best ratio still leaves 0.47 of 0.56 (1.4 dB).
     - high
     - Aux sources on a tail sink bypassed by a cap_cmim, which degenerates the 20 MHz part with the phase of the DC block and passes 4.82 GHz.
     - ``im2_block`` bench. Rows ``iip2`` and ``iip2_no_injection`` on 8 seeds. Goal ``iip2_improvement_db`` pending.
   * - R12
     - Mirror lag limits the 4.82 GHz cancellation
     - A 5 GHz mirror pole lags 44 degrees at 4.82 GHz, so the best real ratio leaves sin 44 degrees, or 0.69 (3.2 dB).
     - high
     - At most 18 degrees of net phase error at both frequencies against the diagnostic's target phasor, from a fast mirror and a gate lead where needed (R18).
     - ``im2_block`` bench prints the phase of the injected and uncancelled currents. Target phasor pending with the diagnostic.
   * - R13
     - Larger of two runs overstates IIP2
     - The 20 MHz bin holds A (f2 - f1) and B (2f1 - 2LO). If they are equal and in quadrature, both runs read 1.41 times A while tone 2 turned by 90 degrees reads twice A, 3 dB worse.
     - high
     - ``A = (X0 - X180)/2`` and ``B = (X0 + X180)/2``, the reverse at 50 MHz, and the intercept from the sum of their magnitudes.
     - ``test_quadrature_parts_add_in_magnitude``, ``test_parts_in_both_orders``.
   * - R14
     - Final gain from the same record hides a slow tail
     - A gain error of 1.2 dB times exp(-t/1 us) is 0.98 dB at 200 ns and still 0.77 dB at the end of a 450 ns record. Judged against its own end, the record gives 200 ns against a true 875 ns.
     - high
     - The final gain is taken from a reference run of the same deck that starts enabled from its operating point. A record that ends more than 0.5 dB away from it fails as undecided.
     - ``wakeup`` bench. ``test_slow_tail_raises``, ``test_reference_gain_is_used``.
   * - R15
     - Model blind to the injector
     - A model built from DC derivatives sees an in-phase injection and predicts nearly full cancellation, and its only agreement row is on conversion gain.
     - high
     - At each corner the model is fed the injector's response measured at 20 MHz and 4.82 GHz, and a recorded run compares its IIP2 with the 8 transistor samples.
     - Bench ``model_iip2``, which takes the input stage's Norton currents with and without the injected AC; ``make iip2-records`` and its record in ``doc/records/iip2.md`` (typical, extracted core). The in-phase bound is not better than the transistors on any of the 8 seeds; the phase-true estimate is better on 4 of them and stays listed in ``signoff/pending``.
   * - R16
     - The quad's own IM2 defeats exact cancellation
     - With the quad's mismatch off IIP2 was about +70 dBm with or without injection, so the IF IM2 comes through the switch offset. An ideal source removing k times the DP common-mode current gave +2.4 to +3.2 dB on four seeds at k = 1 and +5.6 and +6.5 dB on the worst seed at k = 2 and 3.
     - high
     - The injection target is set on 8 seeds by a diagnostic that behaves like an injector (R21) before the injector is sized.
     - ``im2_target`` bench and its table in the design notes. Goal ``iip2_improvement_db`` pending: the measured mechanisms need different injections (design notes, "IM2 injection target").
   * - R17
     - First-cut injector 32 dB short
     - The first cut put 0.11 uA at 20 MHz and 0.12 uA at 4.82 GHz into DP, against targets of 5.0 uA and 4.2 uA that it met in phase within 16 and 1 degrees. IIP2 worst of 8 was +42.5 dBm with injection and +41.1 dBm without, an improvement of 1.3 dB against 6 dB.
     - high
     - The injector's even-order gain is raised by about 32 dB at both frequencies with its phase kept (R18, R19, R22). The fit is refined around its checked point until the ideal null passes the R20 gate.
     - ``im2_block`` bench against the diagnostic's phasors (its ideal run), rows ``iip2`` and ``iip2_no_injection``. The injector is still the first cut, because the R20 gate is not met.
   * - R18
     - Tail lead too small at 4.82 GHz
     - A tail capacitor from the first formula gives 12 pF / 20 mS = 0.6 ns whatever the aux size, a lead of only 3 degrees at 4.82 GHz. Because the input's 2f1 current reaches DP 12 degrees ahead, a 5 GHz mirror pole leaves 53 degrees of error and a residual of 0.80 (1.9 dB).
     - high
     - The lead is taken at the aux gates, a cap_cmim into an rppd with its corner near 1 GHz (2f1 gains 40 to 60 degrees, f2 - f1 under 1 degree). The block bench also measures the phase of the target.
     - ``im2_block`` bench, pending with the retargeted injector.
   * - R19
     - Mirror cannot carry the bleed
     - With the bleed on the mirror outputs, k_hf of 2 to 3 needs an AC to DC ratio of 0.011 to 0.017, which forces a wide pair in weak or moderate inversion. The diode node pole then falls to 3 to 5 GHz (45 to 58 degrees of lag), and the quad keeps 0.62 mA a side at slow_cold against a 0.5 mA two-tone peak.
     - high
     - Only the aux current passes the mirror, at a ratio no higher than 1. Separate PMOS sources supply the bleed, so the aux size and bias alone set the gains.
     - The bleed now has its own PMOS sources, set by a replica of the load drop (R23), and the mirror carries the aux current at 1:8. The ``op`` bench prints the bleed, the injector DC and the quad current. The injector itself was not resized, because the R20 gate is unmet.
   * - R20
     - 18 degree allowance too loose for a 6.5 dB null
     - The ideal null at k = 3 left 0.47 of the worst seed's bin (+6.5 dB). Since the injection moved the bin by at least 0.53, an 18 degree error adds up to 0.17, leaving 6.0 dB in quadrature and 3.9 dB if adverse.
     - high
     - No device is sized before the diagnostic reaches 11 dB of ideal improvement on the worst seed (14 dB is the aim). Failing that, the quad's own IM2 is reduced first. The injector's allowances follow from the null.
     - Diagnostic table in the design notes. Not met: the ideal improvement was 2.5 dB, and 0.6 dB once the quad's own IM2 was lowered, so the injector was not sized.
   * - R21
     - Diagnostic sensing DP current cancels the 2LO ripple
     - The common source of each switch pair ripples by about 50 mV at 2LO, which drives about 50 uA at 4.80 GHz through the input pair's drain, 11 times the 4.5 uA target. A high-pass path on DP current cannot tell it from 4.82 GHz.
     - medium
     - An ideal squarer of the SP and SN voltages drives the diagnostic, each path with a set gain and phase. A run with both gains at zero is compared with ``twotone_noinj`` on DP ripple and IF offset.
     - ``im2_target`` run at zero gains against ``twotone_noinj``: IIP2 within 0.0002 dB and IF offset equal on each of the 8 seeds, DP ripple unchanged at the fitted point.
   * - R22
     - First tail-capacitor formula off in ratio and phase
     - The input delivers 0.079 at 64 degrees at 20 MHz and 0.55 at 4.82 GHz, while the formula's tail gives 0.075 and 0.998. So k_lf/k_hf is 0.53 and an ideal tail sink sits 22 degrees off. Equal ratios need about 10.8 pF (7,200 um2) as drawn.
     - medium
     - The tail capacitor is sized from the measured ratio, with a sink conductance near 0.4 wC_t at 20 MHz, and its area is budgeted in the injector layout.
     - ``im2_block`` bench, pending with the retargeted injector.

   * - R23
     - A bleed in proportion to the input current cannot serve both ends
     - Measured on the first cut (twotone, schematic). IIP3 at slow_cold needs at least 1.0 mA a side in the quad (-3.1 dBm at 0.94 mA), and gain at fast_hot needs at most about 1.8 mA (4.2 dB at 2.18 mA). The constant-gm input current spans 1.16 to 3.49 mA, 3 to 1, so any fixed fraction misses one end.
     - high
     - PMOS bleed sources whose gate is set by a replica of the load drop: a twenty-first of the sink current shared by an rppd, which takes what the quad may carry, and a wide PMOS diode, whose current is copied to the bleed. The injection mirror runs at 1:8 and the sinks are 10 % wider.
     - Rows ``cg`` and ``iip3`` at every corner (met, 2.9 dB and 1.2 dB to spare). The ``op`` bench prints bleed and quad current. Steps and data in the design notes, section Corners.
   * - R24
     - Core current follows the supply
     - The constant-gm core gives 117 uA at 1.08 V and 141 uA at 1.32 V (``op`` at typical with ``--at vdd``), 21 %, because the degenerated core device's drain follows the supply and its output conductance is large in moderate inversion.
     - medium
     - None built. Longer core devices and a cascode on that drain left 10 to 16 %. The bleed replica keeps the spread from the quad.
     - Design notes, section Corners (runs on edited copies).
   * - R25
     - No 50 mV stack margin at 1.08 V
     - At slow_hot the sink and input pair vdss and the switch Vgs at the crossing (0.60 V) add up to 0.98 V, the VBLO limit, so sink, input pair and VBLO margins cannot all reach 50 mV (-5, -20 and 17 mV).
     - medium
     - The margin is given to the switches, whose loss cost gain at fast_hot. The rows at the 1.08 V corners hold. A switch with a lower Vgs would free the room.
     - Stretch rows ``margin_*`` in ``signoff run``, pending row ``stack_margins``.
   * - R26
     - Bleed sources leak in power-down
     - With EN low the bleed gate rested one threshold below VDD through its diode, and the wide bleed sources drew 3.8 uA at fast_hot (``powerdown``, schematic).
     - medium
     - VBP is pulled to VDD from ENI in power-down.
     - Row ``pd_current`` at every corner (1.78 uA at fast_hot).
   * - R27
     - The bleed replica follows the PMOS threshold, not the switch headroom
     - At the crossings with fast transistors at 1.08 V, IIP3 misses: -4.08 dBm at 85 C with bcs passives, where the switch margin is 20 mV, and -3.13 dBm at -40 C with wcs passives, where the quad carries 1.02 mA (``make crossings``, schematic).
     - medium
     - None built. A replica referred to the switch's headroom, VDD less DP and the switch's vdss, would hold both. Listed as pending.
     - Crossing table in the design notes, pending row ``crossing_iip3``.

   * - R28
     - The bleed's x4 NMOS copy leaves saturation at fast corners
     - VBP sits one dense PMOS Vsg below VDD. At fast_hot it was 0.289 V against a vdss of 0.273 V for the 16/0.3 um copy, which gave 489 uA where 549 uA was meant. At fast_hot with 1.08 V it was in triode, the bleed came out 17 % short and the quad carried 1.50 mA (``op`` and ``twotone``, fast_hot at 1.08 V, schematic).
     - medium
     - The NMOS copy now scales by 2 and the bleed sources by 10 (an 8/0.3 um copy, and 80/0.3 um sources over an 8/0.3 um diode), so the PMOS density halves and VBP sits higher. A copy twice as wide at the old split was tried first and leaked 2.07 uA in power-down at fast_hot (``powerdown``, schematic).
     - Rows ``cg``, ``iip3`` and ``pd_current`` at every corner, ``make crossings``.

   * - R29
     - The quad's current follows the passives and the PMOS threshold, not its headroom
     - IIP3 at ff transistors, wcs passives, 1.32 V and -40 C was -6.97 dBm, with 0.73 mA in the quad and 399 mV of switch margin left (``twotone`` and ``op`` at e4bb750, schematic). On the whole grid of 16 crossings IIP3 missed at all four ff and wcs crossings (-3.46 to -6.97 dBm).
     - high
     - A replica loop in the bias holds the headroom above DP at a weak-inversion switch Vgs below VBLO, and the bleed takes what the quad's headroom leaves; IF loads 274 ohm. Worst IIP3 over the grid and the corners is now -1.97 dBm (ff_wcs_low_hot), -1.13 dBm at the corners (slow_cold).
     - Row ``iip3`` at every corner, ``make crossings`` on the whole grid, the ``op`` bench's replica and core headroom, row ``bleed_pm``.
   * - R30
     - The improvement goal is out of reach of injection into DP and DN on this quad
     - An ideal squarer injection, fitted and checked on signoff's 8 seeds, gained +2.52 dB with single-instance switches and +0.62 dB with unit switches; the 1:8 mirror gains +0.02 dB, and -0.01 dB with the quad at its headroom (signoff run at c1295a8, +47.43 dBm both). Switch threshold, switch length and load mismatch each need their own injection gain.
     - high
     - None within the specification. The goal stays pending with its best figure and analysis, and the model is to draw the improvement's distribution over 1,000 samples.
     - Goal ``iip2_improvement_db`` in ``signoff run`` (pending); the model's record over 1,000 seeds (``make iip2-records``), where the injected AC moves IIP2 by -0.05 to +0.17 dB (10 to 90 %) and at most +0.82 dB.
   * - R31
     - Capacitance at DP and DN costs IIP3
     - 100 fF more at DP and DN took IIP3 from -1.80 to -2.72 dBm at slow_cold and cost 0.3 dB of gain (edited copies, ``twotone``, schematic); the quad's common-centroid wiring adds there.
     - medium
     - IIP3 margin before drawing: 1.87 dB at the worst corner (slow_cold) and 1.03 dB at the worst crossing. The bleed sources shrank from 80/0.3 to 32/0.15 um, which took about 0.7 dB of IIP3 back at fast_hot. The drawn quad puts 37 fF of wiring on DP (3 fF to VSS) and the drawn input pair 28 fF.
     - The extracted rows of ``signoff run`` once the core is drawn; the layouts' capacitance reports in the design notes.
   * - R32
     - The bleed sources are the largest noise source at DP
     - A ``.noise`` probe of the input stage at typical gave a noise factor of 4.6, of which the two bleed sources brought 1.6, at low overdrive with 0.75 V across them.
     - medium
     - The bleed sources are now 32/0.15 um, and their gm at typical fell from 6.3 to 4.7 mS, mostly because they carry 0.69 mA where they carried 1.07 mA (``op`` with a probe of the bleed's gm, edited copy, typical); their gm per current rose from 5.9 to 6.8 per volt, so the overdrive did not rise. The aux gate bias was not changed.
     - The model's noise budget and ``nf_dsb``, pending with the model.

   * - R33
     - The start-up row cannot see a latched bleed loop
     - With the steering pair's gates swapped (a polarity slip), the loop turns positive: the bleed takes 2.38 mA, the quad 4e-7 mA a switch (``op``, typical, edited copy), yet ``startup`` still reports 7.36 mA, because the sinks draw the same current whichever way it splits. Twotone and wake-up start from an operating point, so a latch that only appears at power-up would pass.
     - medium
     - The start-up bench prints the quad's current a side at the end of the ramp, and the row ``startup_quad`` holds it to 0.5 mA at every corner. The slip is planted as the fault ``steering_pair_swapped`` (0.0000009 mA at typical).
     - Row ``startup_quad`` in ``signoff run`` and in ``make crossings``; fault ``steering_pair_swapped``.
   * - R34
     - The input pair's stack margin halved at typical
     - With 1.60 mA in the quad at typical (1.23 mA before), the switch Vgs rises and DP falls: margin_input 20.8 mV against 44 mV, slow_hot -25.9 mV against -20 mV (``op``, schematic).
     - low
     - None: gain and IIP3 hold at every corner and crossing with the input pair at that margin. The stretch rows stay listed.
     - Stretch rows ``margin_input`` and ``margin_sink``, pending row ``stack_margins``.

   * - R35
     - The count of netlisted devices sets part of the IIP2 spread
     - The kit draws a MOS's length and width deviation once an instance whatever its size. On 16 seeds at the four CI corners (schematic) the worst IIP2 was +45.93 dBm with four units a switch, +43.14 dBm with one device a switch and +40.97 dBm with Magic's 12 fingers a switch.
     - medium
     - The sign-off simulates the project's own extraction with each device's fingers merged back into the schematic's device (``make merged``, ``jarmix/fingers.py``), 33 devices in the three leaves against Magic's 309, so it draws mismatch once a device as the schematic does. Worst of 8 on signoff's seeds: +47.00 dBm signed, and +46.64 dBm with one device a switch. The trim of the quad's IM2 that would give the row margin however mismatch is counted is not built.
     - ``test_three_fingers_become_one``, ``test_two_parallel_instances_stay_two`` and the other tests of ``jarmix.fingers``; row ``iip2`` on the merged extraction; the design run with one device a switch (design notes, section Layout). The trim: pending row ``iip2_trim``.
   * - R36
     - CI no longer fits a smaller machine
     - ``.ci/run`` took 368 CPU-minutes at 5a615d3; an extracted two-tone pair cost 300 to 900 s of CPU against about 60 s on the schematic, and the injection fault reran 8 extracted two-tone pairs that its patch could not change.
     - medium
     - The merged extraction brings a two-tone pair back to 73 to 78 s of CPU. The injection fault patches the drawn injector's schematic and layout script together and is aimed at ``inj20`` of the injector's own configuration, where it is caught in 89 s. No row, corner or seed was dropped. The whole ``signoff run signoff/jarmix.toml`` took 39 CPU-minutes at 7e447a8.
     - ``time bash .ci/run`` in a fresh clone, recorded in the design notes, section Run time; fault ``aux_sources_grounded`` of ``signoff/im2_injector.toml``.
   * - R37
     - Power-down counted only VDD
     - With VG and VBLO at VDD in power-down the baseband's 0.6 V common mode drove current through the IF pins, the switches and the input pair into the sinks: 5.84 uA at fast_hot with every source counted, against 2 uA.
     - medium
     - The power-down bench counts every source, each under its own name, and adds what each delivers. VG is grounded in power-down, which turns the input pair off: 1.76 uA at fast_hot. Wake-up grew to 81, 104, 104 and 53 ns. The pin table now says what EN low turns off.
     - Row ``pd_current`` at every corner in ``signoff run`` and ``make crossings``; row ``wakeup``.
   * - R38
     - Crossings and IIP3 with mismatch were closed on the schematic only
     - On the finger extraction, gain at ss_bcs_low_hot was 6.89 dB and IIP3 at ff_wcs_low_hot -2.46 dBm; IIP3 had never been judged with mismatch.
     - medium
     - ``make crossings`` runs on the merged extraction: gain 7.10 dB at ss_bcs_low_hot and IIP3 -2.19 dBm at ff_wcs_low_hot, every row met. On signoff's 8 seeds IIP3 reads -2.86 to -0.41 dBm at slow_cold and -2.85 to -2.05 dBm at ff_wcs_low_hot. Three recorded attempts to win IIP3 margin (more bias current, larger LO coupling, less switch headroom) each lost margin elsewhere, so the miss of the 1 dB aim is listed.
     - ``make crossings``; the seed runs and attempts in the design notes, section Crossings on the extracted core; pending row ``crossing_margins``.
   * - R39
     - The undrawn leaves carry no plate parasitics
     - The 12 pF DC blocks and the 3 pF LO coupling capacitors had their bottom plates on SP, SN, LGP and LGN with no estimate of their substrate load, and the undrawn leaves' wire estimates returned to node 0.
     - low
     - Each DC block and LO coupling capacitor has its bottom plate on its pin, with the kit's cap_rfcmim estimate of oxide, substrate capacitance and substrate resistance (66 fF, 100 fF and 446 ohm at 89 um square); the IF capacitor's bottom plate has its estimate too, and every wire estimate returns to VSS. S11 at fast_hot reads -8.88 dB and gain at slow_hot 7.92 dB on the merged extraction.
     - Rows ``s11`` and ``cg`` in ``signoff run``. Every leaf is now drawn and simulated from its merged extraction, so the plates' parasitics come from Magic's extraction (68.6 fF on each RF pin's bottom plate, 21.2 fF on each LO pin's); each leaf's own configuration passes DRC, LVS and its row. The top level and its wiring are not drawn yet (pending ``top_drawn``).

   * - R40
     - The two-tone level came from the conditions file
     - A design run with the tones at -15 dBm printed IIP3 -10.87 dBm and IIP2 +48.94 dBm, both referred to -25 dBm; at the run's own level they are -0.87 and +58.94 dBm.
     - medium
     - The two-tone decks write their tone amplitude beside the samples as ``arf``, and the post script refers both intercepts to it. At -15 dBm IIP3 reads -0.87 dBm against -0.14 dBm at -25 dBm (typical, design runs at d10e19e).
     - ``test_level_comes_from_the_record``, ``test_records_of_two_levels_or_none_raise``, ``test_twotone_post_reads_the_level_of_its_records`` and ``test_twotone_post_without_the_level_fails``; the design run in the design notes, section Failures and fixes.
   * - R41
     - The drawn quad set an IIP2 floor 30 dB under the schematic's
     - With no mismatch IIP2 at typical was +61.7 dBm on the quad's merged extraction against +91.2 dBm on its schematic. DN coupled 3.32 fF to LGN against 2.34 to 2.45 fF for the other three drain-to-gate pairs.
     - high
     - The quad is redrawn as mirror images about both axes, with shared gate channels and the IF and gate trunks crossing at mid-height, so every symmetric pair of couplings matches within 0.02 fF except each gate's coupling to IFP against IFN (0.2 fF). ``jarmix.couplings`` prints the table at every ``make merged``. Nominal IIP2 is +85.6 to +92.3 dBm at the four corners.
     - Row ``iip2_nominal`` (at least +75 dBm, every corner) in ``signoff run``; ``tests/test_couplings.py``.
   * - R42
     - A trim DAC into the gate nets has no headroom at 1.08 V
     - At slow_hot the gate nets swing 66 mV above VDD about VBLO, so a PMOS source into a gate's bias resistor leaves saturation; an rppd-fed DAC leaves about 30 % of a threshold error at the corners.
     - medium
     - The trim avoids the gate nets. It trims the balance of the IF loads with binary-weighted rppd banks (leaf ``if_trim``), ratiometric with the loads, behind a header cut by PD, so it has no headroom limit at 1.08 V and draws nothing with EN low. The gate bias by pair was measured with ideal sources as the second attempt: with the load balance it reached +59.7 dBm at typical and +53.5 and +52.8 dBm at slow_cold and fast_hot, and no scaling with the corner (an rppd-fed DAC scales by 0.72 and 1.32) met both aims, so no gate DAC was built (design notes, section IIP2 trim).
     - Rows ``powerdown_code63`` and ``powerdown_code_minus63`` (1.92 uA at fast_hot); ``make trim-rows`` with its record, no row in dB moving by more than 0.23 dB at codes of +-63 at the CI corners and ss_bcs_low_hot; rows ``iip2_trimmed`` and the corner rows pending after three attempts.
   * - R43
     - Trimmed rows at other corners need the same mismatch draw
     - The codes found at typical are reused at slow_cold and fast_hot. The reading showed a seed draws the same switch and load mismatch at every corner.
     - low
     - Codes are a generated file keyed by seed (``bench/trim_codes.txt``, written by ``make trim``), read by the bench ``trimmed``; a missing seed, a garbled line or a code out of range fails it.
     - ``tests/test_trim.py``; the trimmed rows at slow_cold and fast_hot in ``make trim``.
   * - R44
     - Trimmed rows and rows at 5 GHz push CI toward its limit
     - A two-tone pair took 76 to 110 s of CPU under a whole run; trimmed rows at three corners and 5 GHz rows would add about 43 CPU-minutes to 66.
     - medium
     - The 5 GHz rows add four two-tone pairs at the CI corners; the 5 GHz seeds and crossings run outside CI (``make band5``). The trim search and the trimmed rows at slow_cold and fast_hot run outside CI (``make trim``), and the typical trimmed row stays in CI. The trim's offset and power-down rows add only op and power-down runs, and the largest-code check runs outside CI (``make trim-rows``).
     - ``time bash .ci/run`` in a fresh clone, in the design notes, section Run time.
   * - R45
     - At 5 GHz the gain margin was gone at ss_bcs_low_hot
     - With the LO at 5 GHz gain was 6.18 dB at ss_bcs_low_hot on the merged extraction, 0.18 dB above the row.
     - high
     - The budget showed the DP node as the main loss and the only one that raises gain and IIP3 together. The input pair runs at L 0.13 um (attempt 1 of three, design notes, section Margin at 1.08 V): gain at least 7.01 dB at every crossing at 2.4 and 5 GHz. IIP3 at ff_wcs_low_hot fell to -2.48 dBm, so the 1 dB aim on IIP3 is missed there and listed.
     - Rows ``cg_5g``, ``iip3_5g`` and ``s11_5g`` at the CI corners; ``make band5`` at the crossings; pending ``crossing_margins``.

Findings R11 to R15 stand in the project as follows:

- R11 is still open and listed: the tail sink and its bypass capacitor are in ``im2_injector``, but the IM2 target diagnostic shows that even an ideal injection at both frequencies gains only 0.6 to 2.5 dB on signoff's seeds (``im2_target`` runs, schematic, listed in the design notes, section "IM2 injection target"), so the goal ``iip2_improvement_db`` is on the pending list.
- R12 is still open and listed: the block bench now prints the injector's gain and phase error against the diagnostic's phasor (152 and 90 degrees off for the first cut, ``im2_block`` at typical, schematic), and the allowance was not set because the ideal null is too shallow to derive one.
- R13 is handled in ``jarmix.twotone`` and tested by ``test_quadrature_parts_add_in_magnitude`` and ``test_parts_in_both_orders``.
- R14 is handled in ``jarmix.wakeup`` and tested by ``test_slow_tail_raises`` and ``test_reference_gain_is_used``. The bias nodes are timed against the same reference run (``test_node_with_slow_tail_raises``).
- R15 is handled by the bench ``model_iip2`` and its record (``doc/records/iip2.md``): the model's IIP2 takes the injector's measured currents at 20 MHz and 4.82 GHz, and the record sets it against the sign-off's 8 transistor samples seed by seed.
