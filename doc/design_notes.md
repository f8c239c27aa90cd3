# Design notes

These notes keep the sizing of jarmix, its operating point and each design failure met on the way, with its cause and fix. Every figure names the run that made it. "Schematic" means the hand-written leaves simulated with the kit's models and estimated wire loads through `signoff sim` or `signoff run`. Figures marked "design bias" come from runs made before the bias leaf existed, with the bias nodes held by bench sources.

## Operating point

The bias leaf is a constant-gm core (a 1:4 NMOS pair at L 0.18 um over a 6.6 um rppd, with a PMOS mirror) that feeds five branches through wide PMOS sources at low overdrive. Every level of the stack is set by a replica standing on an rppd, because I times an rppd follows Vdsat when the current comes from a constant-gm core.

- VG: an input-pair replica (diode) on node SR. SR carries the VG and VBLO branches through 0.45 kohm and an NMOS foot switch, so SP sits near the replica's source.
- VBLO: a switch replica (diode) on node DR, 0.67 kohm above SR. DR models DP, and VBLO is DR plus the switch's Vgs near the crossing density. This branch carries three mirror units (about 340 uA), so that its output resistance times the 7 pF that VBLO drives (its decoupling and the two LO coupling capacitors through 2 kohm) stays under 8 ns.
- VBN and VBB: NMOS diodes at the length of the sinks and of the injector tail (1:22 to each sink, 1:7 to the tail).
- VBP: the gate of the bleed sources, set by a loop around a 1/24 replica of one core side, which holds the quad's headroom above DP (section Quad current by headroom).
- VBA: an aux-pair replica on 2.3 kohm, so the injector tail sits near 0.27 V.
- PD is EN inverted, and a second inverter gives ENI for the PMOS switches.

In power-down every PMOS source is off (PG at VDD), the NMOS gate lines NG, VBN, VBB, VBA and the bleed mirror's BQ are grounded, VG is grounded, and VBLO and VBP are pulled to VDD. VG is grounded so that the input pair is off: with VG at VDD the baseband's 0.6 V common mode reached the sinks through the IF pins, the switches and the input pair (section Start-up and power-down). The bleed loop's tail, its replica sink and its REF sink hang on VBN, so the loop draws nothing either. The foot switch of the replica stack takes its gate from NG, so the stack stays open until the core runs and VBLO has no path to discharge before its sources are on. Once it closes, the replica diode pulls VBLO down to its level in a few nanoseconds, from above, where the sources alone would need 30 to 80 ns to charge it from VSS. VG charges from VSS through its source. The LO gates follow VBLO through their 2 kohm resistors. Start-up is a weak PMOS (0.3/8 um) that pulls node SU high while NG is low, so that an NMOS injects current from the PMOS gate line into NG. Once the core runs, a sense NMOS holds SU near VSS.

Operating point at typical with the LO at rest, so the quad is at the crossing (op bench in the sign-off run at commit c1295a8, schematic):

| Quantity | Value |
|---|---|
| Input pair current, each side | 2.39 mA |
| gm + gmb of the input device | 25.8 mS |
| Bleed, each side | 0.69 mA |
| Injector DC into DP, each side | 0.10 mA |
| Quad current, each side | 1.60 mA |
| Aux pair current, each device | 0.40 mA |
| Core branch current | 130 uA |
| Bleed loop tail, steered share | 56.5 uA, 6.5 uA |
| Supply current | 6.93 mA |
| SP, DP, IF common mode | 0.212, 0.430, 0.739 V |
| Headroom IF - DP, replica and core | 310, 309 mV |
| VG, VBN, VBLO, VBA, VBB, VBP | 0.795, 0.444, 1.033, 0.848, 0.476, 0.523 V |

The stack at the four corners, from the same run. Margins are Vds less the model's saturation voltage (vdss), and the VBLO margin is VDD - 0.1 V less VBLO. The op bench prints them, and the stretch rows margin_sink, margin_input, margin_switch and margin_vblo hold each to 50 mV.

| Corner | Input current (mA) | Quad current (mA) | gm + gmb (mS) | Sink margin (mV) | Input pair margin (mV) | Switch margin (mV) | VBLO margin (mV) | Headroom IF - DP (mV) |
|---|---|---|---|---|---|---|---|---|
| typical | 2.39 | 1.60 | 25.8 | 43 | 21 | 136 | 67 | 309 |
| slow_cold | 1.31 | 1.25 | 19.0 | 27 | -10 | 254 | 39 | 394 |
| slow_hot | 1.93 | 1.29 | 19.8 | -7 | -26 | 136 | 19 | 310 |
| fast_hot | 3.88 | 1.55 | 32.0 | 63 | 79 | 114 | 86 | 304 |

The input current still spans 3 to 1 from slow_cold to fast_hot, as the constant-gm core's current goes as 1/(mobility x R squared) and rises with the supply (section Corners). The quad current does not follow it: the bleed takes what the quad's headroom leaves, so the headroom above DP stays near 0.31 V wherever the bleed is on. At slow_cold the input current is below what the headroom allows, the bleed is off and the quad carries the whole input current.

The margins miss 50 mV at the 1.08 V corners and, by 4 and 6 mV, at typical. At 1.08 V the sink's vdss, the input pair's vdss and the switch's Vgs at the crossing (0.60 V at slow_hot) add up to 0.98 V, which is already the VBLO limit, so no setting of SP and DP leaves 50 mV on all three. We moved the margin to the switches, where the specification's rows proved to depend on it: at fast_hot a switch margin of -77 mV had left 4.2 dB of gain against 10.6 dB now, while the rows at slow_hot (gain 8.9 dB, IIP3 -1.5 dBm) hold with the input pair 20 mV inside its vdss. Lowering the switch Vgs by 0.1 V would need longer or much wider switches, which the IM2 work ruled out (section IM2 injection target). The VBLO sources work near the edge of saturation: at slow_hot VBLO is 17 mV below the limit.

## Device choices

The Vth(L) bench (`make vth`, the design bench `vth` at the four corners, schematic) gives a constant-current threshold of 0.379 V at L 0.13 um and 0.483 V at slow_cold, falling to 0.268 V and 0.376 V at L 0.25 um.

| Device | Size | Reason |
|---|---|---|
| Input pair | 120/0.13 um, 2.4 mA | gm near 30 mS at typical (model bench), Vdsat near 0.2 V; minimum L for the 1.08 V stack and the 5 GHz gain (section Margin at 1.08 V) |
| Sinks | 264/0.3 um | Vdsat near 0.17 V, so SP sits at 0.22 V; the extra 10 % over 240 um lifts the quad current at slow_cold |
| Switches | 4 units of 15/0.13 um each | about 0.2 pF of gate per LO pin, lowest Vgs at the crossing; four units average the kit's length deviation, which it draws once an instance |
| Loads | rppd 5 x 5.0 um | 274 ohm, 25 um2 for matching; the bias replica copies it at 24 times the resistance |
| Bias PMOS sources | 40/0.5 um | low overdrive, so the VBLO source keeps headroom near VDD |

## Typical figures

From `signoff run signoff/jarmix.toml` at commit c1295a8 (schematic): conversion gain 9.34 dB, S11 at most -11.22 dB, IIP3 -0.15 dBm, IIP2 +47.43 dBm worst of 8 with injection and +47.43 dBm without, wake-up 70 ns, power 8.33 mW, start-up current 6.93 mA, power-down current 0.026 uA. The figures of the previous bias, at commit 6b7b38d, were 10.46 dB, -11.27 dB, -1.03 dBm, +41.62 dBm, 56 ns, 8.55 mW, 7.11 mA and 0.026 uA. In that run the start-up bench showed the core reaching half its final current 5.9 us into the 10 us supply ramp (about 0.71 V of supply) and 130 uA at its end, and 7.7 us at slow_cold. The wake-up bench times the gain and the bias nodes from the EN edge, each against a reference run started enabled. The node figures are the end of a trailing window of one IF period (20 ns), so they read up to 20 ns late. The table is from the run at 6b7b38d:

| Corner | Gain within 0.5 dB (ns) | VBLO within 10 mV (ns) | LGP within 10 mV (ns) | DP within 10 mV (ns) |
|---|---|---|---|---|
| typical | 56 | 47 | 55 | 55 |
| slow_cold | 94 | 88 | 94 | 95 |
| slow_hot | 73 | 54 | 64 | 70 |
| fast_hot | 44 | 32 | 39 | 42 |

At slow_cold the core needs about 50 ns from the EN edge to reach its current, and the bias nodes settle within the next 40 ns.

The IM2 block bench at typical (`signoff sim signoff/jarmix.toml im2_block --corner typical`, schematic, no mismatch) prints the common-mode current into the quad with the quad held at the crossing. With the first-cut 1:1 mirror, before the corner work, it was 1.04 uA at -137 degrees at 20 MHz and 3.70 uA at 6 degrees at 4.82 GHz without injection, and the injector added 0.26 uA at 19 degrees and 0.65 uA at 163 degrees. The mirror now runs at 1:8 (section Corners).

## IM2 injection target

The runs of this section were made with the first-cut 1:1 injection mirror carrying the bleed, before the corner work moved the bleed to its own sources and the mirror to 1:8 (section Corners).

**Method.** `bench/im2_target.sp` is a diagnostic design bench with no row. It runs the test copy `bench/jarmix_target.sp`: the aux pair senses VSS, as in `twotone_noinj`, and the bench-only ideal paths of `bench/im2_ideal.sp` inject into DP and DN. Those paths square the SP and SN voltages. A low-pass path sets a complex gain at 20 MHz and a high-pass path sets one at 4.82 GHz, with each path's own filter divided out. The test `test_ideal_paths_inject_the_set_gains` checks both gains against ngspice. Each seed runs four two-tone pairs: gains at zero, the point of `bench/im2_target_point.sp`, and the point plus one real step on each path. `bench/im2_target_fit.py` builds a linear model of both complex parts of the 20 MHz bin for each seed and finds the complex gains that maximise the worst seed's IIP2, a convex problem. It reads the point from the deck of the run, and with `--write` it writes the fitted point. `make target` runs the bench on signoff's 8 seeds at typical, then the fit.

**Zero gains against twotone_noinj.** Run `build/sim/target_1` (`signoff sim ... im2_target --corner typical --samples 8`, schematic) was set against the `twotone_noinj` runs of the sign-off run before it, seed by seed. Every IIP2 agreed within 0.0002 dB and every IF offset to 0.1 uV. The 2LO ripple at DP was 43.9 to 45.6 mV at zero gains and 43.9 to 45.6 mV at the fitted point, so the diagnostic leaves the ripple alone.

**Fit and check on signoff's 8 seeds (typical, schematic).** The figures are worst-of-8 IIP2. "Fitted" is the linear model's prediction at the fitted point, and "checked" is the next run made at that point.

| Step | Quad | Run | g_lf (A/V^2) | g_hf (A/V^2) | Zero | Fitted | Checked | Ideal improvement |
|---|---|---|---|---|---|---|---|---|
| 1 | 60/0.13 um, one instance a switch | fit from the run at zero (`im2_target`), check `build/sim/target_1` | 0.0069 at 118 deg | 0.0839 at 144 deg | +42.95 dBm | +45.57 dBm | +45.47 dBm | +2.52 dB |
| 2 | same | refit around the check (`build/sim/target_1`) | 0.0068 at 124 deg | 0.0827 at 144 deg | +42.95 dBm | +45.56 dBm | not run | +2.61 dB fitted |
| 3 | four 15/0.13 um units a switch | `build/sim/target_units0` at step 2's point, refit, check `build/sim/im2_target` | 0.0054 at 172 deg | 0.0676 at 91 deg | +44.35 dBm | +45.00 dBm | +44.97 dBm | +0.62 dB |

The fit predicts each check within 0.1 dB, so the bin is linear in the injection and the model holds. The best injection of the square of SP and SN into DP and DN, at any gain and phase of both paths, therefore gives at most 2.5 dB on these seeds with the single-instance quad, and 0.6 dB with the unit quad. The gate before sizing asks for 11 dB, and the goal for 6 dB.

On the block bench, the target at step 3's point is 0.62 uA at 170 degrees at 20 MHz and 3.05 uA at -107 degrees at 4.82 GHz. The first-cut injector is 7.5 dB short at 152 degrees off, and 13.5 dB short at 90 degrees off. At step 1's point the target was 0.77 uA at 122 degrees and 3.73 uA at -55 degrees. Between the two quads the target turned by 48 and 52 degrees, and a fixed injector cannot follow that.

The block bench at the four corners (`signoff sim signoff/jarmix.toml im2_block --corner C`, schematic, no mismatch, ideal paths at step 3's point) gives these currents into the quad, in uA and degrees:

| Corner | 20 MHz: plain | target | first cut | 4.82 GHz: plain | target | first cut |
|---|---|---|---|---|---|---|
| typical | 1.04 at -137 | 0.62 at 170 | 0.26 at 19 | 3.70 at 6 | 3.05 at -107 | 0.65 at 163 |
| slow_cold | 1.91 at -132 | 0.85 at 170 | 0.42 at 18 | 6.16 at -6 | 3.82 at -115 | 0.88 at 142 |
| slow_hot | 0.92 at -113 | 0.77 at 170 | 0.19 at 19 | 3.54 at 0 | 3.61 at -112 | 0.22 at 154 |
| fast_hot | 0.50 at -136 | 0.46 at 170 | 0.15 at 18 | 1.96 at 14 | 2.54 at -99 | 0.43 at -179 |

The ideal paths' gains are fixed, so the target moves with the SP swing alone. The first cut is 6 to 24 dB short and 79 to 152 degrees off at every corner.

**Why no common injection nulls the seeds.** Deterministic perturbations were applied to the nominal circuit, one at a time, on edited copies of the leaves that were not committed. Each was run through the three cases zero, low-pass step and high-pass step (`signoff sim ... im2_target --corner typical`, schematic, no mismatch). The perturbations were 2 mV on one switch's gate, 2 % on one switch's width, 2 % on one load's width, and 2 mV or 2 % on the input pair and the sinks. The input pair and sinks moved the bin by under 0.02 uV. Each quad perturbation needs a different injection to null it. The table gives the 20 MHz part at the size of one standard deviation of the kit's mismatch, and the low-pass gain that nulls it (A/V^2, complex):

| Perturbation, per standard deviation | 20 MHz part | Null gain |
|---|---|---|
| one switch Vth, 1.40 mV | 2.1 uV | +0.040 + 0.010j |
| one switch beta with length, 1.55 % | 9.0 uV | +0.103 + 0.010j |
| one load, about 0.3 % (estimated from the kit's 1.5 % over the square root of the area in um2) | 3.7 uV | -0.063 + 0.006j |

A switch threshold offset needs +0.04. The current-dependent offset of a beta or length mismatch needs +0.10. A load mismatch needs -0.06: its IF offset changes the switches' Vds, and the small common-mode current (about 1 uA at 20 MHz) is a minor part. Each seed mixes these at random, so one gain leaves the rest. The length mismatch dominates, because the kit draws one deviation of 2 nm an instance, 1.5 % of 0.13 um. The same holds for the 4.82 GHz part with other ratios.

**Levers on the quad's own IM2.** Each lever was run as above on an edited copy, with the three perturbations, and then put through a Monte Carlo of the linear model. The script was not kept, and the figures are design estimates, not sign-off results. The Monte Carlo took 100 sets of 8 seeds, drew the mismatch at the kit's sigmas, and fitted each set as the fit script does. Length mismatch was modelled as beta alone.

| Lever | No injection, median worst of 8 | Ideal improvement, median (10 to 90 %) |
|---|---|---|
| Single-instance quad, 60/0.13 um | +39.9 dBm | 5.3 dB (1.8 to 9.3) |
| Narrower switches, 40/0.13 um (overdrive up) | +36.8 dBm | 6.7 dB (2.5 to 10.8) |
| Longer switches, 60/0.2 um | +39.4 dBm | 1.7 dB (0.7 to 4.0) |
| 100 mV more switch Vds (loads fed 0.1 V above VDD, an experiment only) | +39.0 dBm | 8.2 dB (4.3 to 12.7) |
| The same, plus 200 fF more at DP and DN | +36.8 dBm | 8.4 dB (4.5 to 12.9) |
| The same, LO of 0.6 V a side at the source (outside the specification) | +44.3 dBm | 7.4 dB (4.4 to 10.9) |
| Four units a switch (lever taken) | +44.4 dBm | 3.1 dB (1.6 to 5.6) |

No lever reaches a median of 11 dB. The ones that raise the improvement do it by making the reference worse or by leaving the specification: more DP capacitance, or a supply or LO that the specification does not give. More switch Vds within 1.2 V would need a smaller load drop. That costs gain at fast_hot, which already misses, or more bleed, which costs IIP3 (see the failures below). The unit quad is the lever that lowers the quad's own IM2. It lifts the row itself, from a median of +39.9 dBm, where half of all 8-seed sets would miss +40 dBm, to +44.4 dBm, though it leaves less for the injection to cancel. On signoff's seeds it raised the worst of 8 without injection from +42.95 to +44.35 dBm. The gate of 11 dB is not met, so the injector is not resized, as the plan requires. The improvement goal stays pending with this analysis.

## Corners

**What failed.** With the first-cut bias and a bleed carried by the 1:1 injection mirror, the sign-off run at d582f05 (schematic) missed gain at fast_hot (4.20 dB) and IIP3 at slow_cold (-5.97 dBm) and fast_hot (-4.53 dBm). Both came from the quad current. A bleed in proportion to the input current leaves the quad a fixed fraction of it, and the constant-gm bias spreads the input current 3 to 1 from slow_cold (1.16 mA) to fast_hot (3.49 mA).

We measured what each end needs on edited copies of the leaves that were not committed (`signoff sim signoff/jarmix.toml twotone --corner C --samples 0`, schematic, no mismatch). At slow_cold the bleed was changed through the aux tail, or removed:

| Quad current at slow_cold, each side (mA) | IIP3 (dBm) |
|---|---|
| 0.50 | -8.8 |
| 0.72 (first cut) | -6.0 |
| 0.83 | -4.4 |
| 0.94 | -3.1 |
| 1.16 (no bleed) | -1.7 |
| 1.31 (input stage 1.4 times wider, no change to the bleed) | -1.4 |

At fast_hot the gain was 9.4 dB with 1.54 mA in the quad, 4.2 dB with 2.18 mA and -1.5 dB with 2.5 mA, as the switches left saturation. So slow_cold asks for at least 1.0 mA and fast_hot for at most about 1.8 mA, a ratio of 1.8 against the 3 of the input current. No fixed fraction serves both. Switch width moved IIP3 at slow_cold by under 1 dB (-5.6, -6.0 and -6.7 dBm for 40, 60 and 100 um a switch), and a narrower input pair (84 um) by 0.5 dB. In the tied-drain injector the injection itself was not the cause: without its AC (twotone_noinj) IIP3 at slow_cold was -5.8 dBm.

**Fix.** The bleed now has its own PMOS sources (two 80/0.3 um devices into DP and DN, in `im2_injector`), as the plan's injector table has them, and their gate VBP is set by a replica in the bias that holds the load drop instead of a fraction of the current:

- An NMOS copy of a twenty-first of the sink current, by width, pulls from node BR. Its drain sits 0.4 to 0.7 V above the sinks', so it carries about 40 % more than its width ratio at typical (161 against 114 uA in the review's op run), an offset that the rppd's length absorbs. An rppd from VDD (1 x 15 um) and a wide PMOS diode (48/0.3 um) share that current.
- The rppd's current, scaled up 20 times, is what the quad may carry. It is the diode's Vsg over the rppd, and the rppd tracks the load, so the load drop is a fixed fraction of one PMOS Vsg. The diode is wide enough to stay near weak inversion, so its Vsg follows the PMOS threshold: highest at slow_cold, lowest at fast_hot.
- The diode's current, copied by 2 in NMOS and then by 10 at the bleed sources' density, is the bleed. The split keeps the NMOS copy in saturation under VBP at fast corners and small enough to leak little in power-down (R28 of the design review). When the input current cannot fill the rppd (slow_cold), the diode starves and the bleed falls to 0.06 mA.
- The injection mirror runs at 1:8. At 1:1 its DC, 0.8 mA a side at typical, was most of the bleed, and at slow_cold it alone left the quad 0.72 mA.
- The sinks are 264 um, 10 % wider, for more quad current at slow_cold. This costs 0.6 dB of S11 at fast_hot and 10 mV of sink margin.
- In power-down VBP is pulled to VDD. Without it the bleed sources leaked 3.8 uA at fast_hot (see the failures below).

The steps, each with its run (twotone at the four corners, `signoff sim ... --samples 0`, schematic):

| Step | Change | IIP3 typical, slow_cold, slow_hot, fast_hot (dBm) | Gain at fast_hot (dB) |
|---|---|---|---|
| 0 | first cut (sign-off run at d582f05) | -0.43, -5.97, -1.20, -4.53 | 4.20 |
| 1 | single replica with an 8 um diode, mirror 1:4 | -0.50, -3.77, -1.39, -5.15 | 7.75 |
| 2 | two-stage replica with a 16 um diode, mirror 1:8, rppd 18 um (commit ba11eef) | -0.48, -2.60, -1.41, -2.33 | 9.58 |
| 3 | 48 um diode, sinks 264 um, rppd 15.5 um (commit 857dbeb, sign-off run) | -0.61, -1.65, -1.52, -1.75 | 10.08 |
| 4 | NMOS copy by 2 and bleed sources by 10 (80/0.3 um), rppd 15 um (commit 6b7b38d, sign-off run) | -1.03, -1.80, -1.51, -1.61 | 10.57 |

In step 2 the diode ran in moderate inversion, so its Vsg rose with the fast_hot bleed and let the quad take 1.50 mA there, and IIP3 at fast_hot fell with the quad current above about 1.4 mA. The wide diode of step 3 flattened the quad current to 1.18 to 1.41 mA over the corners. Step 4 mends R28 of the design review: the NMOS copy of step 3 (by 4, 16/0.3 um) had 16 mV over its vdss at fast_hot and fell into triode at fast_hot with 1.08 V, where it left the bleed 17 % short. Steps 3 and 4 were also run at the crossings (below), where steps between them trade one crossing against the other.

**Supply.** The core current rises 21 % from 1.08 to 1.32 V (117 to 141 uA, `signoff sim ... op --corner typical --at vdd=1.08,1.32`, schematic), because the drain of the degenerated core device follows the supply and the kit's NMOS in moderate inversion has a large output conductance there. On edited copies, longer core devices (L 0.5 and 1 um) left 16 % and 12 %, and a cascode on that drain with its gate on NG or VG left 10 to 16 % and moved the current. None was built, since the bleed replica absorbs the spread that reaches the quad.

**Results at the corners** (the sign-off run at 6b7b38d, schematic). Margins are against the specification's limits.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Worst margin |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | at least 6 | 10.46 | 9.55 | 8.88 | 10.57 | 2.9 dB |
| S11 (dB) | at most -6 | -11.27 | -12.75 | -12.41 | -9.18 | 3.2 dB |
| IIP3 (dBm) | at least -3 | -1.03 | -1.80 | -1.51 | -1.61 | 1.2 dB |
| Wake-up (ns) | at most 300 | 56 | 94 | 73 | 44 | 206 ns |
| Start-up current (mA) | at least 1 | 7.11 | 3.90 | 5.69 | 11.51 | 2.9 mA |
| Power-down current (uA) | at most 2 | 0.026 | 0.005 | 0.052 | 1.78 | 0.22 uA |
| Power (mW) | at most 11 | 8.55 | | | | 2.4 mW |
| IIP2, worst of 8 (dBm) | at least +40 | +41.62 | | | | 1.6 dB |

The aims of 2 dB of gain and 100 ns of wake-up are met. S11 misses its aim of 4 dB of margin by 0.8 dB at fast_hot, where the input's gm is 32 mS, and IIP3 misses its aim of 3 dB at every corner, by 1.8 dB at worst. The worst-of-8 IIP2 was +42.50 dBm at 857dbeb and is +41.62 dBm here, on the same seeds, with the quad and the loads unchanged between the two and the bleed sources and their copy resized. IIP3 is also sensitive to mismatch. On the 8 seeds of one slow_cold design run (a variant with a 1.4 times wider input stage) it spread over 4.7 dB, from -6.1 to -1.4 dBm, and the part that the quad's third LO harmonic brings to 50 MHz varied over 13 dB against 6 dB for the IM3 part. The row is judged without mismatch, as the limits file sets it.

**Start-up and power-down.** The start-up row holds at every corner (3.90 mA at slow_cold, after a 10 us ramp). `make ramps` runs the start-up bench with ramps of 1 us and 100 us at each corner and writes `doc/records/ramps.md`, which gives the quad's current after start-up with the bleed loop, so a loop latched on either ramp would show. On the final circuit (`make ramps` at 7459e5c, merged extraction) every run ends at its operating current, and after either ramp the quad carries what it carries after the 10 us one (1.60, 1.25, 1.29 and 1.55 mA a side at typical, slow_cold, slow_hot and fast_hot). The table below is the first such run, at commit 6b7b38d on the schematic, before the bleed loop. Every run ends at its operating current. On the 100 us ramps the core reaches half its current at 0.69 to 0.73 V of supply. On the 1 us ramps it lags the ramp and gets there at 53 to 91 % of it, latest at slow_cold:

| Corner | Core at half current, 1 us ramp (us) | Same, 100 us ramp (us) | Supply current at the end (mA) |
|---|---|---|---|
| typical | 0.65 | 59.2 | 7.11 |
| slow_cold | 0.91 | 67.9 | 3.90 |
| slow_hot | 0.72 | 64.6 | 5.69 |
| fast_hot | 0.53 | 52.4 | 11.51 |

The power-down current is the mean over 40 ns of a 100 ns transient with EN low and the LO running, at every corner, since an operating point alone can hide a state that is not held. The bench counts every source of the deck: VDD, the baseband common mode, EN and the two LO sources, each printed under its own name. The total adds what each source delivers, and a source that takes current in adds nothing, because that current was already drawn from another source (the IF header's leakage runs from VDD through the loads into the baseband common mode). Counted so, the circuit with VG pulled to VDD in power-down drew 0.13, 0.005, 0.27 and 5.84 uA at typical, slow_cold, slow_hot and fast_hot, 3.97 uA of it from the baseband common mode at fast_hot through the switches and the input pair into the sinks; grounded VG gives 0.045, 0.003, 0.059 and 1.77 uA (powerdown bench at the four corners, design runs at 794f64b and 3530e6b, Magic's extraction of the core). A sum of magnitudes would read 2.12 uA at fast_hot. The figures before this bench, VDD alone, were 0.026, 0.005, 0.052 and 1.78 uA (sign-off run at 6b7b38d). The fast_hot figure is 0.22 uA inside the stretch limit, and it was 1.81 uA before the bleed sources were added. At fast_hot most of it is the IF header (0.84 uA) and the off NMOS copy of the bleed replica, whose drain sits at VDD (0.42 uA for a 32 um copy tried on the way; the 8 um copy of the design was not probed), from a probe of the device currents at the end of the powerdown transient on an edited copy of the bench.

EN was toggled twice in one run at each corner (`make toggle` at commit 6b7b38d, bench `wakeup_toggle`, schematic, a circuit before the bleed loop; the bench's edges have since moved, and the record on the final circuit is in section Wake-up characterisation): EN rises at 20 ns, falls at 220 ns and rises again at 320 ns, and each wake-up is timed on its own part of the record against the reference run. The second wake-up matches the first within 0.05 ns, inside the 1 ns step of the window:

| Corner | First wake-up (ns) | Second wake-up (ns) |
|---|---|---|
| typical | 55.95 | 56.00 |
| slow_cold | 93.95 | 94.00 |
| slow_hot | 72.95 | 73.00 |
| fast_hot | 43.95 | 44.00 |

**Crossings.** The shortest bench of each block and the two-tone bench were run once at the crossings that the locked corners leave out (`make crossings`, configuration `crossings/jarmix_crossings.toml`, schematic, at commit 6b7b38d). The rows there are the specification's limits. Each block's bench: s11 for the DC block and input pair, op for the stack of the input pair, quad, LO bias and bias, im2_block for the injector, powerdown for the IF load's header, startup and wakeup for the bias, and twotone for the whole mixer.

| Row | typical | slow_cold_high (ss, 1.32 V, -40 C, wcs) | fast_hot_low (ff, 1.08 V, 85 C, bcs) | slow_fast_passives (ss, 1.08 V, 85 C, bcs) | fast_slow_passives (ff, 1.08 V, -40 C, wcs) |
|---|---|---|---|---|---|
| Conversion gain (dB), at least 6 | 10.46 | 11.10 | 8.96 | 7.80 | 10.90 |
| IIP3 (dBm), at least -3 | -1.03 | -1.86 | -2.51 | -1.38 | **-3.46** |
| S11 (dB), at most -6 | -11.27 | -12.55 | -10.11 | -11.21 | -12.31 |
| Wake-up (ns), at most 300 | 56 | 63 | 51 | 70 | 63 |
| Start-up current (mA), at least 1 | 7.11 | 5.30 | 9.17 | 7.16 | 5.23 |
| Power-down current (uA), at most 2 | 0.026 | 0.001 | 1.52 | 0.050 | 0.009 |
| Sink / input pair / switch / VBLO margin (mV) | 46 / 44 / 182 / 63 | 68 / 55 / 348 / 156 | 5 / 3 / 64 / 22 | -22 / -47 / 92 / 10 | 49 / 35 / 206 / 58 |
| Input current / quad current, each side (mA) | 2.40 / 1.23 | 1.75 / 1.18 | 3.14 / 1.30 | 2.45 / 1.56 | 1.77 / 1.00 |
| Injected current at 20 MHz and 4.82 GHz (uA) | 0.025, 0.099 | 0.034, 0.139 | 0.009, 0.063 | 0.005, 0.045 | 0.034, 0.135 |

Every block works at every crossing: the core starts, the mixer converts with at least 7.8 dB of gain and matches better than -10 dB, and the injector injects. One IIP3 figure misses its row. At fast_slow_passives (fast transistors, 1.08 V, -40 C, wcs passives) IIP3 is -3.46 dBm, and the quad carries 1.00 mA while the bleed takes 0.69 mA of the 1.77 mA input current. The replica holds the load drop, and the high rppd of the wcs passives turns it into a small quad current. The switches keep 206 mV of margin there, so the quad could carry more.

The two crossings with fast transistors at 1.08 V pull the replica in opposite directions. Runs of `twotone` at both (`signoff sim crossings/jarmix_crossings.toml twotone --corner C --samples 0`, schematic, on edited copies where not committed):

| Bleed replica | IIP3 at fast_hot_low (dBm) | IIP3 at fast_slow_passives (dBm) |
|---|---|---|
| step 3, NMOS copy by 4 in triode at fast_hot_low (commit 857dbeb) | -4.08 | -3.13 |
| step 4 with rppd 15.5 um | -2.25 | -3.86 |
| step 4, rppd 15 um (commit 6b7b38d) | -2.51 | -3.46 |
| step 4 with rppd 14 um | -3.17 | not run |

A longer rppd moves current from the quad to the bleed everywhere, which fast_hot_low needs and fast_slow_passives does not. Both come from one cause: the replica refers the load drop to a PMOS threshold and the rppd, while what the quad needs is set by the switches' headroom above DP. A replica referred to VDD less DP and the switch's vdss would hold both, and it is not built. The miss is listed in `signoff/pending` (crossing_iip3). At slow_fast_passives the stack margins are the worst seen (input pair -47 mV), and gain (7.8 dB) and IIP3 (-1.4 dBm) still hold there. There the injector's 20 MHz current also falls to 0.005 uA and turns by about 130 degrees against the other crossings. The IIP2 rows are judged at typical only, and this was not looked into further.

## Quad current by headroom

**What failed.** The bleed replica of the section above set the quad's current from one PMOS Vsg over an rppd. On the whole grid of crossings (ss and ff transistors, wcs and bcs passives, 1.08 and 1.32 V, -40 and 85 C) at commit e4bb750, IIP3 missed -3 dBm at all four crossings of ff transistors with wcs passives: -3.46 and -3.59 dBm at 1.08 V, -6.97 and -5.92 dBm at 1.32 V (`twotone`, schematic, no mismatch). At ff_wcs_high_cold the `op` bench gave 2.21 mA in the input pair, 1.39 mA in the bleed and 0.73 mA in the quad, with 399 mV of switch margin left unused. The quad's current followed the sheet resistance and the PMOS threshold, not the room that its switches had.

**Fix.** The bias now holds the headroom above DP directly (`ip/bias.sp`, section BLEED GATE):

- A replica of one core side at 1/24 stands on the bias lines: a sink (11/0.3 um on VBN), an input device (5 um on VG, at the input pair's length), one switch for the side's two (5/0.13 um on VBLO), a load rppd of 24 times the IF load (1 x 25.3 um) and a bleed source (1.333/0.15 um on VBP). Its node DX stands for DP and FR for the IF common mode.
- REF is VBLO less the Vgs of a switch-length device (40/0.13 um) at 0.1 uA/um. A weak-inversion pair (20/0.5 um, tail a 48th of a sink) compares FR with REF and steers its tail into a PMOS and an NMOS mirror that feed the bleed's diode at VBP. FR low, which is too much quad current, pulls VBP down and opens the bleed.
- The bleed sources are 32/0.15 um (24 fingers of 1.333 um, as the replica's one). They are narrow, so they add little capacitance at DP, and their gm at typical is 4.7 mS against 6.3 mS for the previous 80/0.3 um sources, mostly because they carry 0.69 mA where those carried 1.07 mA. VBP is decoupled to VDD by 2 pF, which sets the loop's dominant pole.
- The IF loads are 5 x 5.0 um (274 ohm), 10 % below the previous 300 ohm, so the same headroom carries 10 % more current.

The replica and the core agree within 6 mV of headroom at the four corners (`op`, sign-off run at c1295a8: 310 and 309 mV at typical, 301 and 304 mV at fast_hot). Where the input current is below what the headroom takes (every ss crossing at -40 C), the pair sends its whole tail to VDD, the bleed is off and the quad carries the whole input current, which is what IIP3 wants there.

**Loop.** The `bleed_loop` bench breaks the loop at VBP by holding it to VDD with 1 F in a second run, drives an AC current into FR, and takes the loop gain as the open-loop over the closed-loop impedance at FR, less 1 (Blackman's formula, since FR shorted leaves no loop gain). At the 13 corners where the loop is active (signoff run of the crossing configuration, and the sign-off run at c1295a8):

| Corner | Loop gain (dB) | Unity-gain frequency (MHz) | Phase margin (deg) |
|---|---|---|---|
| typical | 9.9 | 27 | 92 |
| slow_hot | 7.3 | 15 | 105 |
| fast_hot, ff_bcs_high_hot (worst) | 13.7 | 73 | 71 |
| ff_wcs_high_hot | 14.3 | 56 | 73 |
| ff_wcs_low_hot | 12.1 | 42 | 82 |
| ff_wcs_low_cold (lowest gain) | 6.8 | 11 | 107 |

The row `bleed_pm` holds 45 degrees at typical, slow_hot and fast_hot in CI, and at every active crossing in the crossing configuration. The wake-up bench covers the loop's start from power-down: VBP rests at VDD, so the quad first takes the whole input current, and where the bleed is on the loop brings VBP within 2 mV of its level 40 to 94 ns after the EN edge (typical, slow_hot and fast_hot, `make wakeup-records`, extracted core). At slow_cold and the four ss cold crossings the bleed is off, and VBP stays 0.24 to 0.43 V above its operating point for the whole 300 ns, which is where the loop leaves it anyway (section Wake-up characterisation).

**Steps.** Each on edited copies through `signoff sim ... twotone --samples 0` (schematic, no mismatch), IIP3 in dBm:

| Step | Change | typical | slow_hot | fast_hot | ff_wcs_low_hot | ff_wcs_high_hot |
|---|---|---|---|---|---|---|
| 0 | previous replica (commit e4bb750) | -1.03 | -1.51 | -1.61 | -3.59 | -5.92 |
| 1 | replica loop, REF = DX + a core copy through 10 kohm, bleed 96/0.5 um | -1.01 | -1.73 | -2.20 | -4.28 | -4.30 |
| 2 | REF a weak-inversion Vgs below VBLO at 0.9 uA/um, bleed 48/0.2 um | -3.86 | -3.35 | -4.92 | -5.49 | -5.59 |
| 3 | REF as in 1, bleed 48/0.2 um | -0.93 | -1.65 | -1.47 | -3.62 | -3.55 |
| 4 | as 3 with bleed 32/0.15 um and a 9 kohm REF resistor | -1.88 | | -0.86 | -2.96 | -2.20 |
| 5 | as 4 with 274 ohm loads and 9.4 kohm | -0.30 | -0.86 | | -2.09 | -1.55 |
| 6 | loop compensated (2 pF at VBP, diode L 0.3 um) | +0.35 | -0.41 | -2.72 | -4.32 | -4.48 |
| 7 | REF a Vgs below VBLO at 0.1 uA/um (commit c1295a8) | -0.15 | -0.41 | -0.65 | -1.97 | -1.23 |

Step 1's direct drive failed first: the pair's output at VBP sat below its common source at fast corners, so it could not open the bleed (switch margin -4 mV at fast_hot); the two mirrors mend that. A sweep of the REF resistor in step 3 (12, 15, 19 and 25 um) showed typical at its best near 19 um and both ff_wcs hot crossings near 15 um, at -3.39 dBm at best for ff_wcs_low_hot. A core copy through an rppd grows as 1/(mobility x R), so it held 0.08 V more headroom at the fast and hot corners than at typical, where those corners needed less. Steps 1 to 5 ran with an uncompensated loop, which the `bleed_loop` bench later showed ringing near 500 MHz with 13 mV at VBP, so their figures carry that ripple. Compensating it (step 6) gave the I times R reference its full gain and exposed its temperature drift. A Vgs at low density tracks the switches' threshold, which is what sets their saturation, and held the headroom at 0.28 to 0.32 V over the corners (step 7).

**Bleed overdrive.** Over the grid the bleed sources keep at least 0.24 V between their vdss and VDD - DP (ff_bcs_low_hot, `op` with a probe of the bleed's vdss and gm, edited copy). At L 0.25 um (replica likewise, diode 0.5 um) that spare fell to 0.15 V and their gm at typical to 3.6 mS, 23 % less noise current, but IIP3 fell by 0.1 to 0.4 dB at the hot corners (fast_hot -1.08, ff_wcs_low_hot -2.11, ff_wcs_high_hot -1.51 dBm, `twotone --samples 0`, edited copy), and the loop's phase margin stayed above 84 degrees. We kept L 0.15 um, because the IIP3 margin is what the drawn core will spend (R31 of the design review), while the noise figure is a stretch row.

**Crossing grid.** `make crossings` ran at commit c1295a8 and again at c12dc77, which adds the start-up row of the quad's current and drops the injector's wire estimates (configuration `crossings/jarmix_crossings.toml`, schematic leaves, no mismatch, the specification's limits as rows). Both ended SIGNOFF PASS: every row holds at every crossing, and gain and IIP3 agree between the two runs to the printed digits. The run at c12dc77 took 35.9 minutes (109 CPU-minutes) on cores shared with a whole sign-off run, and 20.8 minutes at c1295a8; the IM2 block bench takes about a third of it. The table is from c12dc77. Names are transistors, passives, supply (low 1.08 V, high 1.32 V) and temperature; "off" marks the crossings where the bleed is off and the loop has no gain.

| Crossing | Gain (dB) | IIP3 (dBm) | S11 (dB) | Wake-up (ns) | Start-up (mA) | Quad after start-up (mA) | Power-down (uA) | Loop phase margin (deg) | Sink / input / switch / VBLO margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 9.34 | -0.15 | -11.22 | 70 | 6.93 | 1.60 | 0.03 | 92 | 43 / 21 / 133 / 67 |
| ss_wcs_low_cold | 8.83 | -1.13 | -12.79 | 94 | 3.88 | 1.25 | 0.01 | off | 27 / -10 / 252 / 39 |
| ss_wcs_low_hot | 8.12 | -0.41 | -12.48 | 92 | 5.61 | 1.29 | 0.05 | 105 | -7 / -26 / 134 / 19 |
| ss_wcs_high_cold | 10.12 | 1.28 | -12.61 | 63 | 5.17 | 1.67 | 0.00 | off | 65 / 27 / 260 / 159 |
| ss_wcs_high_hot | 9.28 | -0.23 | -12.28 | 71 | 7.33 | 1.53 | 0.06 | 90 | 49 / 44 / 142 / 88 |
| ss_bcs_low_cold | 8.34 | 1.18 | -11.68 | 87 | 5.04 | 1.64 | 0.00 | off | 19 / -25 / 209 / 20 |
| ss_bcs_low_hot | 7.26 | 0.35 | -11.20 | 82 | 7.08 | 1.59 | 0.05 | 104 | -22 / -47 / 126 / 12 |
| ss_bcs_high_cold | 9.43 | 1.79 | -10.20 | 56 | 6.72 | 2.17 | 0.00 | off | 64 / 18 / 194 / 120 |
| ss_bcs_high_hot | 8.46 | 0.11 | -10.04 | 63 | 9.36 | 1.85 | 0.05 | 87 | 37 / 29 / 132 / 67 |
| ff_wcs_low_cold | 9.86 | -0.91 | -12.40 | 75 | 5.09 | 1.41 | 0.01 | 107 | 45 / 7 / 134 / 62 |
| ff_wcs_low_hot | 9.18 | -1.97 | -11.99 | 64 | 7.18 | 1.07 | 1.56 | 82 | 19 / 23 / 98 / 33 |
| ff_wcs_high_cold | 10.82 | -0.17 | -11.13 | 62 | 6.37 | 1.80 | 0.01 | 100 | 81 / 43 / 155 / 190 |
| ff_wcs_high_hot | 10.16 | -1.23 | -11.09 | 54 | 8.85 | 1.30 | 1.84 | 73 | 72 / 91 / 118 / 110 |
| ff_bcs_low_cold | 9.27 | -0.42 | -10.24 | 70 | 6.51 | 1.70 | 0.01 | 97 | 40 / -1 / 120 / 40 |
| ff_bcs_low_hot | 8.37 | -0.86 | -10.10 | 61 | 8.98 | 1.32 | 1.56 | 82 | 5 / 3 / 93 / 25 |
| ff_bcs_high_cold | 10.16 | -0.15 | -8.99 | 53 | 8.15 | 2.12 | 0.01 | 86 | 81 / 43 / 137 / 151 |
| ff_bcs_high_hot | 9.36 | -0.65 | -9.07 | 52 | 11.14 | 1.55 | 1.84 | 71 | 63 / 79 / 110 / 86 |

The worst IIP3 is -1.97 dBm at ff_wcs_low_hot, 1.03 dB above the row, where the 1.08 V stack leaves the quad 1.07 mA a side (`op` on an edited copy of the same circuit) at 0.28 V of headroom. The lowest gain is 7.26 dB at ss_bcs_low_hot, the worst S11 -8.99 dB at ff_bcs_high_cold. The IM2 block bench ran at every crossing (`build/sim/crossings_im2`): the injector puts 0.007 to 0.044 uA into DP at 20 MHz and 0.031 to 0.149 uA at 4.82 GHz, lowest at the slow crossings with bcs passives at 85 C.

**Results at the four corners** (sign-off run at c1295a8, schematic): IIP3 -0.15, -1.13, -0.41 and -0.65 dBm at typical, slow_cold, slow_hot and fast_hot, 1.87 dB above the row at worst, against an aim of 2 dB. Slow_cold is limited by the input current (1.31 mA, all of it in the quad), which the constant-gm core sets; a 1.4 times wider input stage moved it by 0.3 dB in the earlier corner work. Gain 9.34, 8.83, 8.12 and 9.36 dB, S11 -11.22, -12.79, -12.48 and -9.07 dB, wake-up 70, 94, 92 and 52 ns, power 8.33 mW, start-up current 6.93, 3.88, 5.61 and 11.14 mA, power-down current 0.026, 0.005, 0.050 and 1.84 uA. IIP2 worst of 8 is +47.43 dBm, and +47.43 dBm without the injected AC.

## Crossings on the extracted core

`make crossings` now runs on the sign-off's netlist, the three drawn leaves from their merged extraction. At commit 8041a8c (before VG was grounded in power-down, which moves only the power-down and wake-up figures) every row of the crossing configuration held at every one of its 17 corners, and the configuration ended SIGNOFF PASS. The run was repeated at 7459e5c, with VG grounded: gain, IIP3 and S11 read the same to the last digit, wake-up is 104 ns at worst (ss_wcs_low_cold), power-down 1.76 uA at worst (ff_wcs_high_hot), and it ended SIGNOFF PASS again. The datasheet's crossing tables are generated from that run. Its worst figures, with the finger netlist's figures at 5a615d3 for the same crossings:

| Row | Worst, merged extraction | Where | Finger netlist, same crossing |
|---|---|---|---|
| Gain (dB), at least 6 | 7.10 | ss_bcs_low_hot | 6.89 |
| IIP3 (dBm), at least -3 | -2.19 | ff_wcs_low_hot | -2.46 |
| S11 (dB), at most -6 | -8.81 | ff_bcs_high_cold | |
| Wake-up (ns), at most 300 | 94 | ss_wcs_low_cold | |

IIP3 with mismatch, over signoff's 8 seeds (design runs of `signoff sim ... twotone --samples 8` at 8041a8c):

| Corner | Nominal (dBm) | 8 seeds (dBm) | Gain over 8 seeds (dB) |
|---|---|---|---|
| slow_cold (ss_wcs_low_cold) | -1.60 | -2.86 to -0.41 | 7.97 to 9.42 |
| ff_wcs_low_hot | -2.19 | -2.85 to -2.05 | 8.73 to 9.38 |

With the LO at 3 GHz, IIP3 at slow_cold is -2.10 dBm and gain 8.41 dB (same run, `--at flo=3e9`).

Gain keeps 1.10 dB at its worst crossing. IIP3 keeps 0.81 dB at ff_wcs_low_hot, 0.90 dB with the LO at 3 GHz at slow_cold, and with mismatch the worst seed keeps 0.14 dB at slow_cold and 0.15 dB at ff_wcs_low_hot. ff_wcs_low_hot carries the least quad current of any crossing, 1.07 mA a side (op bench), because the loop holds the switch headroom while the high-resistance loads at 1.08 V leave 0.34 V of drop. Three attempts to win the margin back were made on edited copies, each run at ss_wcs_low_cold, ff_wcs_low_hot, ss_bcs_low_hot and at ss_wcs_low_cold with the LO at 3 GHz (`signoff sim crossings/jarmix_crossings.toml twotone --samples 0`, merged extraction, on 8041a8c):

| Attempt | IIP3 ss_wcs_low_cold | IIP3 ff_wcs_low_hot | Gain ss_bcs_low_hot | IIP3 slow_cold, LO 3 GHz |
|---|---|---|---|---|
| circuit as it stands | -1.60 | -2.19 | 7.10 | -2.10 |
| 1. core rppd 6.6 to 6.0 um, about 20 % more bias current | -0.57 | -2.48 | 7.38 | -1.12 |
| 2. LO coupling capacitors 45 to 55 um square | -1.65 | -2.22 | 7.18 | -2.15 |
| 3. REF device 40 to 16 um, headroom about 25 mV lower | -1.60 | -2.26 | 6.88 | -2.10 |

More bias current helps the slow corners, where the quad takes the whole input current, but squeezes the stack at 1.08 V and takes quad current away at ff_wcs_low_hot. Less headroom gives the quad more current and costs more through the switches than it gains, and the LO swing is not what limits. At 1.08 V the load drop and the switch headroom trade gain against IIP3 directly, so none of the three reaches 1 dB at ff_wcs_low_hot without giving up margin elsewhere. The circuit stays as it was, and the miss is listed in `signoff/pending` as `crossing_margins` with these figures.

## Margin at 1.08 V

The aim is 1 dB above the gain and IIP3 rows (gain at least 7 dB, IIP3 at least -2 dBm) at every crossing, with the LO at 2.4 and at 5 GHz, and IIP3 at -2.5 dBm or better on signoff's 8 seeds at slow_cold. At commit 1a0671a the two crossings that set it are ss_bcs_low_hot with the LO at 5 GHz (gain 6.18 dB, 0.18 dB of margin) and ff_wcs_low_hot at 2.4 GHz (IIP3 -2.19 dBm, 0.81 dB). Every run of this section is `signoff sim crossings/jarmix_crossings.toml twotone --corner C --samples 0 [--at flo=5e9]` on the merged extraction of the core, the other leaves on their schematic, no mismatch, unless it says otherwise. Edited copies of the worktree under `build/try/` carry the changes, and none of them was committed. A copy that deleted wiring capacitors from the merged netlists was refused by signoff, which holds a merged leaf to at least half of Magic's wiring, so the budget copies leave the leaves alone and cancel their wiring with negative capacitors in the top.

**Stack at 1.08 V** (`op` on the crossing configuration at 1a0671a, merged extraction). Margins are Vds less the model's vdss.

| Part of the stack (mV) | ss_bcs_low_hot | ff_wcs_low_hot |
|---|---|---|
| Header and load drop | 423 | 343 |
| Switch Vds (IF - DP), vdss, margin | 309, 184, 126 | 280, 182, 98 |
| Input pair Vds, vdss, margin | 174, 220, -47 | 243, 220, 23 |
| Sink Vds, vdss, margin | 174, 196, -22 | 214, 195, 19 |
| VBLO below VDD - 0.1 V | 12 | 33 |
| Quad / bleed / input current a side (mA) | 1.59 / 0.76 / 2.45 | 1.07 / 1.32 / 2.50 |

At ss_bcs_low_hot VBLO sits at its ceiling, so DP (VBLO less the switch's Vgs at the crossing) cannot rise, and the input pair and the sink are both in triode while the switches keep 126 mV. At ff_wcs_low_hot every margin is small, and the high-resistance loads turn the 343 mV of drop into the least quad current of any crossing. A supply 60 mV higher (`--at vdd=1.14`) is worth 0.40 dB of gain at ss_bcs_low_hot with the LO at 5 GHz, and 0.30 dB of gain and 0.22 dB of IIP3 at ff_wcs_low_hot, so each 10 mV of the whole stack is worth about 0.07 dB of gain at the first, and 0.05 dB of gain and 0.04 dB of IIP3 at the second. The switch headroom alone is worth much more at ff_wcs_low_hot: 17 mV more costs 0.42 dB of IIP3 (attempt 3 below) and 25 mV less cost 0.07 dB (the third attempt of section Crossings on the extracted core), so the loop already holds it near the best point for IIP3.

**Budget.** Each copy removes one loss.

| Loss removed | Gain, ss_bcs_low_hot, LO 5 GHz (dB) | IIP3 there (dBm) | Gain, ff_wcs_low_hot, 2.4 GHz (dB) | IIP3 there (dBm) |
|---|---|---|---|---|
| none (1a0671a) | 6.18 | +0.42 | 8.97 | -2.19 |
| DP wiring: the three leaves' 83 fF a side, their 12.8 fF from DP to DN and the 30 fF estimate of the top, cancelled by negative capacitors in the top | 7.03 | +0.62 | 9.39 | -1.40 |
| DC block 10 times larger (280 um square) | 6.56 | +0.20 | | |
| the same, plus the SP wiring (95 fF a side, 25 fF from SP to SN, 35 fF of estimates) | 6.57 | -0.04 | 9.35 | -2.30 |
| IF capacitor and IF wiring | 6.18 | +0.39 | | |
| LO 1.5 times larger at the source (`--at alo=0.3`, outside the specification) | 7.00 | -0.71 | 9.45 | -3.35 |

Where the gain goes at ss_bcs_low_hot with the LO at 5 GHz:
- The DP pole takes most of it. The wiring alone is 0.86 dB, about 0.6 dB a 100 fF, and at ff_wcs_low_hot it also costs 0.79 dB of IIP3. The devices add about 220 fF a side at the LO crossing (a `show` of the devices at ss_bcs_low_hot on the schematic): the input pair's drain 87 fF (50 fF of it gate overlap to VG), the switch sources 114 fF, the bleed's drain 18 fF and the mirror's 2 fF. By the same slope they would be worth about 1.3 dB, an estimate, since no copy removed them. The gain falls by 0.92 dB from 2.4 to 5 GHz at this crossing.
- The SP divider takes 0.39 dB, the DC block's reactance against the SP capacitance (about 560 fF a side: the sink's drain 198 fF, the input pair's source 134 fF, the aux coupling about 50 fF, the wiring). Its loss goes as the ratio of the two capacitances, so it is nearly the same at 2.4 GHz. The SP capacitance itself costs no gain, because the gain is taken from the RF pins and the input pair's current follows the SP voltage.
- The LO reaches the gates at 0.355 V of the 0.4 V differential amplitude, and 1.5 times more LO gives 0.82 dB of gain at 5 GHz. At ff_wcs_low_hot it takes 1.16 dB of IIP3, probably because DP rises with the gate peaks and the on switch nears triode, which was not probed. The switches' overlap was not separated from the LO amplitude.
- The IF costs nothing measurable at 10 MHz. The load (247 ohm at bcs) against the 5 kohm input takes 0.42 dB by calculation.

Whatever raises the RF current into the quad costs IIP3 at ff_wcs_low_hot nearly as much as it gives gain (the DC block: +0.39 dB of gain, -0.22 dB of IIP3), because the quad is where the third-order products are made. Only the DP capacitance, the quad's current and the stack lift both.

**Attempts.** Each is built on the one before it, except where the table says otherwise.

| Attempt | Gain ss_bcs_low_hot, 2.4 / 5 GHz (dB) | IIP3 ff_wcs_low_hot, 2.4 / 5 GHz (dBm) | IIP3 ss_wcs_low_cold, 2.4 GHz (dBm) | Gain ff_wcs_low_hot, 2.4 / 5 GHz (dB) |
|---|---|---|---|---|
| circuit at 1a0671a | 7.10 / 6.18 | -2.19 / -2.15 | -1.60 | 8.97 / 7.76 |
| 1. input pair at L 0.13 um (120 um, 24 fingers), its replicas in the bias likewise | 7.92 / 7.01 | -2.49 / -2.49 | -1.74 | 9.54 / 8.36 |
| 2. as 1, DC block 24 pF (126 um square) | 8.20 / 7.22 | -2.55 / -2.57 | -1.76 | 9.75 / 8.53 |
| 3. as 2, REF device 100 um, headroom 17 mV higher | 8.34 / 7.35 | -2.97 / -2.68 | -1.76 | 9.83 / 8.61 |

- Attempt 1 lowers the input pair's vdss at 1.08 V (220 to 208 mV at ss_bcs_low_hot, input margin -47 to -31 mV) and raises its gm at the same current, which also moves the match. The replica of VG (xrvg) and the bleed loop's input device (xqin) follow the pair's length, so SP and the replica's headroom stay where they were (SP 171 against 174 mV, headroom 310 mV). Gain rises by 0.83 dB at the worst crossing, and IIP3 falls by 0.30 to 0.34 dB at ff_wcs_low_hot, because more RF current reaches the same quad.
- Attempt 2 takes back 0.21 dB of the SP divider for 0.06 dB of IIP3 and 16,000 um2 more MIM.
- Attempt 3 moves quad current to the bleed (about 5 % at ff_wcs_low_hot, 17 mV over its 320 ohm of load drop) for more switch headroom, and IIP3 falls there by 0.42 dB.

We keep attempt 1. Its smallest margin to the aim is 0.51 dB (IIP3 at ff_wcs_low_hot), against 0.18 dB before it (gain at ss_bcs_low_hot, 5 GHz) and 0.43 dB for attempt 2 (IIP3 at ff_wcs_low_hot, 5 GHz), whose larger DC block adds half the area of the macro. IIP3 at ff_wcs_low_hot stays under its 1 dB aim at both LO frequencies. The input pair is a drawn leaf, so the change reaches the rows only once `layout/cg_pair.py` draws it (IN_L 0.13 instead of 0.18, the finger pitch following); the runs above used an edited copy of `build/merged/cg_pair.spice` with the same change.

**Attempt 1 at the crossings** (the same runs, 16 crossings, edited copy at 1a0671a):

| Crossing | Gain 2.4 / 5 GHz (dB) | IIP3 2.4 / 5 GHz (dBm) |
|---|---|---|
| ss_wcs_low_cold (slow_cold) | 8.71 / 7.62 | -1.74 / -2.03 |
| ss_wcs_low_hot (slow_hot) | 8.63 / 7.47 | -0.94 / -1.34 |
| ss_wcs_high_cold | 10.11 / 9.21 | +0.75 / -0.47 |
| ss_wcs_high_hot | 9.79 / 8.76 | -0.53 / -0.72 |
| ss_bcs_low_cold | 8.36 / 7.52 | +0.68 / -0.54 |
| ss_bcs_low_hot | 7.92 / 7.01 | +0.06 / -0.05 |
| ss_bcs_high_cold | 9.53 / 8.85 | +1.72 / +1.06 |
| ss_bcs_high_hot | 9.09 / 8.27 | -0.12 / +0.15 |
| ff_wcs_low_cold | 9.67 / 8.63 | -1.05 / -1.91 |
| ff_wcs_low_hot | 9.54 / 8.36 | -2.49 / -2.49 |
| ff_wcs_high_cold | 10.70 / 9.85 | -0.15 / -0.61 |
| ff_wcs_high_hot | 10.55 / 9.50 | -1.54 / -1.74 |
| ff_bcs_low_cold | 9.19 / 8.36 | -0.38 / -0.83 |
| ff_bcs_low_hot | 8.89 / 7.97 | -1.13 / -1.23 |
| ff_bcs_high_cold | 10.14 / 9.47 | -0.10 / -0.09 |
| ff_bcs_high_hot (fast_hot) | 9.87 / 9.06 | -0.85 / -0.70 |

Gain keeps at least 1.01 dB above its row at every crossing at both LO frequencies. IIP3 keeps at least 1 dB everywhere except at ff_wcs_low_hot (0.51 dB at both frequencies) and at ss_wcs_low_cold with the LO at 5 GHz (0.97 dB, against 1.10 dB before). On signoff's 8 seeds at slow_cold (`signoff sim signoff/jarmix.toml twotone --corner slow_cold --samples 8`, edited copy) IIP3 spans -2.96 to -0.52 dBm and gain 8.01 to 9.55 dB, against -2.86 to -0.41 dBm before, so the worst seed stays short of -2.5 dBm.

**Attempt 1 at the CI corners** (`signoff sim signoff/jarmix.toml BENCH --corner C`, edited copy at 1a0671a, merged extraction with the input pair at L 0.13 um). The s11 deck of the copy swept 0.8 to 5 GHz and printed the maximum over both bands.

| Row | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Gain, LO 2.4 GHz (dB) | 9.57 | 8.71 | 8.63 | 9.87 |
| Gain, LO 5 GHz (dB) | 8.65 | 7.62 | 7.47 | 9.06 |
| IIP3, LO 2.4 GHz (dBm) | -0.31 | -1.74 | -0.94 | -0.85 |
| IIP3, LO 5 GHz (dBm) | -0.72 | -2.03 | -1.34 | -0.70 |
| S11, 0.8 to 3 GHz (dB) | -10.55 | -11.80 | -11.41 | -8.28 |
| S11, 0.8 to 5 GHz (dB) | -8.75 | -8.75 | -8.66 | -7.85 |
| IIP2, worst of signoff's 8 seeds (dBm) | +46.90 | | | |
| Wake-up (ns) | | 111 | | |
| Power (mW) | 8.31 | | | |
| Power-down, every source (uA) | | | | 1.73 |
| Start-up supply current (mA) | 6.91 | 3.87 | 5.59 | 11.12 |
| Quad current after start-up (mA) | 1.60 | 1.25 | 1.29 | 1.55 |
| Bleed loop phase margin (deg) | 92 | loop off | 105 | 71 |
| Model gain minus transistor gain (dB) | -0.17 | -0.41 | | |
| Sink / input pair / switch / VBLO margin (mV) | 39 / 26 / 134 / 67 | 24 / -9 / 254 / 40 | -10 / -13 / 135 / 19 | 60 / 92 / 111 / 86 |

Every binding row holds. Against the sign-off run at 7e447a8 IIP2 moves from +47.00 to +46.90 dBm, the gain rises by 0.38 to 1.07 dB, IIP3 falls by 0.14 to 0.38 dB, S11 at fast_hot moves from -8.88 to -8.28 dB, and wake-up at slow_cold from 104 to 111 ns. The input pair's margin gains 5 to 13 mV at every 1.08 V corner, and the sink loses 3 to 4 mV. The model's input gm at typical is 30.1 mS against 25.8 mS before.

**Drawing it.** In `layout/cg_pair.py` IN_L goes from 0.18 to 0.13 um for the 48 fingers of the input pair and its dummies, so IN_PITCH falls from 0.56 to 0.51 um and the input row shortens by 2.6 um. The sink rows are then the longer ones. Narrowing the cell with the input row put the sinks on the ring's poly and contacts (DRC of `signoff run signoff/cg_pair.toml` failed on Gat.f, Cnt.f and the ContBar rules at both ends), so the cell keeps its outline and the input row is centred over the sinks. The leaf then passed DRC, LVS and its row (`signoff run signoff/cg_pair.toml` at 8e64967, SIGNOFF PASS, 1037 um2). On its merged extraction (`signoff sim signoff/jarmix.toml twotone --samples 0` and `signoff sim crossings/jarmix_crossings.toml twotone --corner ss_bcs_low_hot,ff_wcs_low_hot --samples 0`, at 8e64967 with the symmetric quad) gain is 9.54, 8.69, 8.59 and 9.84 dB at typical, slow_cold, slow_hot and fast_hot (8.57, 7.54, 7.38 and 8.98 dB with the LO at 5 GHz), and at the two worst crossings 7.89 dB (ss_bcs_low_hot) and IIP3 -2.48 dBm (ff_wcs_low_hot), as on the edited copy.

## Band to 5 GHz

The band is extended to 5 GHz with the circuit unchanged, and every figure below comes from the merged extraction of the core with the other leaves schematic.

**S11.** The S11 bench sweeps 0.8 to 5 GHz on the same 10 MHz grid (421 points) and prints three figures: `s11_max_db`, the worst over 0.8 to 3 GHz that the sign-off row reads, `s11_5g_max_db`, the worst over 0.8 to 5 GHz, and `s11_at_5g_db`. The old deck and the new one give the same `s11_max_db` at typical to the printed digits (-10.74108 dB, `signoff sim signoff/jarmix.toml s11 --corner typical`, with the deck of 0d24ed6 and with an edited copy of the deck before it). At every corner the worst up to 5 GHz is the value at 5 GHz (`signoff sim signoff/jarmix.toml s11 --corner C` at 0d24ed6):

| Corner | Worst 0.8 to 3 GHz (dB) | Worst 0.8 to 5 GHz (dB) | At 5 GHz (dB) |
|---|---|---|---|
| typical | -10.74 | -8.52 | -8.52 |
| slow_cold | -11.38 | -8.32 | -8.32 |
| slow_hot | -11.16 | -8.19 | -8.19 |
| fast_hot | -8.88 | -7.96 | -7.96 |

**The model at 5 GHz.** Each model point puts the RF 10 MHz above its LO, its .ac grid at 1 to 5 times the RF (25.05 GHz at 5 GHz), the third-order network at 2f2 - f1, 2f1 + f2, 2f1, 2f2 and f1 + f2, and the quad's two-tone run over the same 50 ns settle and 100 ns window as the two-tone bench. `model.decks.check_plan` refuses a point whose window does not hold whole periods of the LO and of both tones, or whose 5 ps step bound leaves fewer than 40 steps in an LO period. The band's 22 points pass, and 5 GHz sits exactly at 40 steps. The step bound was checked at 5 GHz and typical with half the step on edited copies under `build/` (2.5 ps): the two-tone bench moved by +0.001 dB of gain, -0.02 dB of IIP3 and -0.07 dB of IIP2 (8.25 dB, -0.50 dBm and +56.61 dBm), and the model's 5 GHz point by under 0.001 dB of gain and -0.01 dB of IIP3. At 5 GHz the model reads 8.39 dB, -0.16 dBm and -8.54 dB against 8.25 dB, -0.48 dBm and -8.52 dB from the transistors.

**Crossings and seeds.** `make band5` runs outside CI and writes `doc/records/band5.md`: IIP2 over signoff's 8 seeds at typical with the LO at 5 GHz, and gain and IIP3 at the 17 corners of the crossing configuration at LO 5 GHz and 2.4 GHz, two simulations at a time. The 2.4 GHz figures are run by the same target rather than read from a `make crossings` run, so that one record holds both LOs from one commit and one netlist. The first run, at 0a48c08 with the old quad and the input pair at L 0.18 um, took 33 minutes of wall time (43 two-tone pairs of 64 to 80 s of CPU each). The run at 69f708f, with the symmetric quad and the input pair at L 0.13 um (section Margin at 1.08 V), three simulations at a time, gave:

| Figure | 0a48c08 | 69f708f | Where | Margin at 69f708f (dB) | Against the 1 dB aim (dB) |
|---|---|---|---|---|---|
| Gain at LO 5 GHz (dB), at least 6 | 6.17 | 6.93 | ss_bcs_low_hot | +0.93 | -0.07 |
| IIP3 at LO 5 GHz (dBm), at least -3 | -2.15 | -2.48 | ff_wcs_low_hot | +0.52 | -0.48 |
| Gain at LO 2.4 GHz (dB), at least 6 | 7.10 | 7.89 | ss_bcs_low_hot | +1.89 | +0.89 |
| IIP3 at LO 2.4 GHz (dBm), at least -3 | -2.19 | -2.48 | ff_wcs_low_hot | +0.52 | -0.48 |
| IIP2 at LO 5 GHz (dBm), worst of 8, at least +40 | +45.30 | +46.16 | seed 2, then seed 5 | +6.16 | |

Every row holds at 5 GHz. The gain at ss_bcs_low_hot with the LO at 5 GHz keeps 0.93 dB, 0.08 dB less than on the edited copy of the margin work, which still had the old quad (the symmetric quad costs 0.06 dB of gain at 5 GHz at typical, section Layout), and IIP3 at ff_wcs_low_hot keeps 0.52 dB at both LOs. Both are listed in `signoff/pending` as `crossing_margins` after the three recorded attempts of section Margin at 1.08 V.

## Wake-up characterisation

Wake-up was characterised with EN toggled, rising at 20 ns, falling at 320 ns and rising again at 420 ns, at the four sign-off corners on the extracted core (`make wakeup-records` at 688a619) and at typical and the 16 crossings on the schematic (`make wakeup-crossings` at c220a6d). The generated tables are `doc/records/wakeup.md` and `doc/records/wakeup_crossings.md`, and the envelope plot is `doc/wakeup_envelope.png`.

- The gain comes within 0.5 dB 51.9 to 94.9 ns after the EN edge at the sign-off corners, and a second edge after 100 ns of power-down wakes within one 1 ns window step of the first. Over the crossings the first wake-up is 51.9 to 93.9 ns and the second within -0.9 to +1.1 ns of it.
- The slowest bias node to come within 2 mV of its level is VBA, the aux-pair gate, at 65 to 132 ns, so the injection's bias settles up to 37 ns after the gain. The band of 2 mV moves the signal path's current by at most 3.4 %, since the replica's sink, input device and switch run at gm/Id of at most 16.9 per V.
- At slow_cold and the four ss cold crossings the bleed is off and VBP stays near VDD, 0.24 to 0.43 V above its operating point, for the whole 300 ns. The gain there is within 0.027 dB of its final value, so the wake-up does not wait for the bleed loop at those corners.
- An extracted run takes about 15.5 CPU-minutes and a schematic run about 3.3.

## Layout

Every leaf of the mixer is drawn: the three core leaves below, and rf_dcblock, lo_bias, if_load, if_trim and bias in the subsections after them. Each has its own configuration of kind analog with DRC, LVS, extraction and one row on the leaf alone, and `signoff/jarmix.toml` simulates every leaf from its merged extraction. The leaves sum to 47,270 um2 (`signoff run signoff/LEAF.toml` on each at 167d3ee, all SIGNOFF PASS). The top level is not drawn, so the inter-leaf wire estimates of `ip/jarmix.sp` stay, and the macro has no GDS or LEF yet (listed in `signoff/pending`).

The three core leaves are drawn from IHP's PCells by one script a leaf, `layout/cg_pair.py`, `layout/im2_injector.py` and `layout/quad.py`, which `layout/core.py` runs in turn (`make layout`, with KLayout's Python). GDS is built under `build/gds` and never committed. Each leaf has its own configuration of kind analog (`signoff/cg_pair.toml`, `signoff/im2_injector.toml`, `signoff/quad.toml`) with DRC, LVS, capacitance extraction and one row on the leaf alone, and in `signoff/jarmix.toml` each carries its layout key, so every row simulates the extracted core. The three analog runs below were made at commit 1b61ed8 plus the removal of the injector's wire estimates, and each ended SIGNOFF PASS. The quad has since been redrawn, and its row and wiring come from `signoff run signoff/quad.toml` at commit d685a39, which ended SIGNOFF PASS.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Matching | Row (worst corner, extracted) |
|---|---|---|---|---|---|
| cg_pair | 39.06 x 26.55 | 1037 | 229 | input pair in eight six-finger islands ABBABAAB, sinks in two-finger groups ABBA and BAAB on either side of a VSS tap strip, dummies at the row ends | input conductance at 2.4 GHz with fixed bias, 6.7 to 60 mS: 13.1 mS at slow_cold |
| im2_injector | 46.20 x 36.73 | 1697 | 113 | aux pair's 16 fingers ABBA, bleed sources in two mirrored rows of 24 fingers ABBAABBAABBA, mirror outputs side by side, dummies at the ends, tail capacitor beside the tail | 20 MHz even-order current into DP, 0.04 to 0.18 uA: 0.052 uA at slow_hot |
| quad | 26.55 x 29.82 | 792 | 138 | 4 x 4 units in a common centroid (rows 1243, 3421, 4312, 2134), drawn as mirror images about both axes (section Symmetric quad), a one-finger dummy at each row end, ptap ring | on-resistance of a switch at the LO peak, at most 28 ohm: 22.4 ohm at slow_hot |

Wiring capacitance of the RF nodes, from each leaf's extraction (total, couplings included):

| Net | cg_pair (fF) | im2_injector (fF) | quad (fF) | Sum (fF) |
|---|---|---|---|---|
| DP | 28.2 | 17.8 | 36.4 | 82.4 |
| DN | 28.3 | 17.4 | 36.4 | 82.1 |
| SP | 91.0 | 3.9 | | 94.9 |
| SN | 89.8 | 3.8 | | 93.6 |

The 82 fF on DP is inside the 100 fF that R31 of the design review prices at about 1 dB of IIP3, and most of it is coupling to the IF nets and VDD rather than to VSS (DP to VSS 0.9, 17.8 and 2.6 fF in the three leaves). The inter-leaf wire estimates of `ip/jarmix.sp` (30 fF on DP and DN, 20 fF on SP and SN) stay until the top level is drawn. The injector's own estimates (10 fF on MD, 5 fF on TAIL) are gone with its layout; its extraction puts 23 fF on MD and 30 fF on TAIL, and the 20 MHz row moved by 4 % (0.1138 against 0.1184 uA at typical).

**Merged extraction.** Magic's extraction gives one device a finger: 304 MOS in the three leaves (26 of them dummies with every terminal on VSS or VDD) and 5 passives, against 33 devices in their schematics. The kit draws a device's length and width deviation once an instance whatever its size, so the finger netlist simulated another mismatch than the schematic's, and a two-tone pair on it took 300 to 360 s of CPU. The sign-off therefore simulates the project's own extraction, `build/merged/CELL.spice`, which `make merged` writes from Magic's netlist of each leaf (`signoff extract` on the leaf's own configuration) with `jarmix/fingers.py`:

- The fingers are grouped by model, gate, bulk, length and their pair of channel nets, and each group is dealt to the schematic's devices on those nets, ng fingers each, in the schematic's order and under its names. Width, drain and source areas and perimeters are summed, each junction to the net it sits on.
- Which finger of a group of parallel devices (the four units of a switch) goes to which device is not traced from the geometry. They share every net, so the simulation is the same whichever way.
- Resistors and capacitors keep their extracted values and take the schematic's names. Every wiring capacitor is kept, and dummies with every terminal on one net are left out.
- A finger of another width than the schematic's share, a device with too few fingers or an extracted device that belongs to no schematic device stops the build. signoff compares the merged netlist with the schematic and with Magic's capacitance before it simulates it.

The three leaves merge to 33 devices (28 MOS), one a schematic device, so the sign-off draws mismatch once a device as the schematic does. A seed does not draw the same numbers as the schematic, though: the kit's MOS wrapper takes another branch where the junction areas are given, and a probe of the quad alone at one seed gave other delvto values with and without the areas (design bench, typical), while the draws of the IF loads, which come after the quad, were equal, so the count of draws is the same.

One two-tone pair at typical, with its 8 mismatch samples, on the same circuit (design runs of `signoff sim signoff/jarmix.toml twotone --corner typical`, 8 simulations at once on 8 cores beside other work, at 5a615d3 and at 8d74fc1):

| Netlist of the core | Devices in the three leaves | CPU of one pair (s) | Gain (dB) | IIP3 (dBm) | IIP2, worst of 8 (dBm) |
|---|---|---|---|---|---|
| Magic's, one device a finger | 309 | 303 to 361 | 9.00 | -0.29 | +45.08 |
| merged | 33 | 74 to 78 | 9.20 | -0.19 | +47.05 |

The merged netlist reads 0.2 dB more gain. A probe of one switch's drain admittance at 2.4 GHz with the LO gate at 1.0 V (design bench, typical, no mismatch) gave 40.3 fF for the merged 12-finger device and 51.4 fF for its 12 fingers with the same summed areas and perimeters, while the DC current, gm and gate capacitance of one 24-finger device and 24 one-finger devices agreed to the last digit. The kit's model reads the junction perimeters of a device of ng fingers otherwise than those of ng one-finger devices, so the two netlists differ by about 11 fF at each switch drain. The merged form is the one the kit's own schematic convention uses. Dropping the extracted areas so that the kit computes them from ng moved the gain by under 0.01 dB (9.193 against 9.190 dB).

**Extracted core.** The sign-off run at commit c2dd4bc simulated every row with the three drawn leaves from their extraction (signoff's note lists only rf_dcblock, lo_bias, if_load and bias as not extracted; its table still labels the rows "on the schematic", since the top is not drawn). Every binding row holds. Against the schematic run at c1295a8:

| Row | Schematic, worst corner | Extracted, worst corner | Extracted, typical / slow_cold / slow_hot / fast_hot |
|---|---|---|---|
| Gain (dB) | 8.12 at slow_hot | 7.71 at slow_hot | 9.00 / 8.43 / 7.71 / 9.01 |
| IIP3 (dBm) | -1.13 at slow_cold | -2.00 at slow_cold | -0.29 / -2.00 / -0.83 / -0.63 |
| S11 (dB) | -9.07 at fast_hot | -8.93 at fast_hot | -10.47 / -10.85 / -10.67 / -8.93 |
| IIP2, worst of 8 (dBm) | +47.43 | +45.08 | |
| Wake-up (ns) | 94 at slow_cold | 95 at slow_cold | 71 / 95 / 93 / 52 |
| Model gain error (dB) | | -0.44 at slow_cold | -0.22 / -0.44 / -0.30 / -0.05 |

The extraction cost 0.9 dB of IIP3 at slow_cold, as R31 of the design review priced the 83 fF of DP wiring, and 0.4 dB of gain. IIP3 keeps 1.0 dB above its row at the worst corner, short of the 2 dB aim before drawing, which the slow_cold input current limits (section Quad current by headroom). The IIP2 samples moved because the extraction draws one mismatch a finger.

The planted layout slip, one switch 1 unit of the quad drained to IFN instead of IFP (`tests/faults/quad_drain_swapped.patch`, applied by the `[[fault]]` of `signoff/quad.toml`), is caught by LVS: 5 devices against 4 on one net, and port IFN with an extra source or drain.

### Symmetric quad

The quad has two symmetries that leave the circuit unchanged: DP with DN and IFP with IFN (drain-source swap), and LGP with LGN and IFP with IFN (gate swap). With the rest of the mixer balanced, a nominal part whose quad wiring keeps either one exactly has no differential IM2, because the swapped circuit is the same circuit with the RF or the LO inverted, which leaves the IM2 as it is while the swap inverts the IF. The first drawing kept neither, and it set an IIP2 floor 30 dB under the schematic's (failure below). The quad is now drawn as mirror images about both axes of the array:

- The unit pattern (rows from the bottom 1243, 3421, 4312, 2134) maps onto itself with the drain-source swap when mirrored left to right, and with the gate swap when mirrored top to bottom, so every switch keeps its centroid at the array centre. The units of the right half have their source and drain strips exchanged, which makes them true mirror images of the left half.
- Rows 1 and 3 are flipped. Rows 0 and 1 share one gate channel and rows 2 and 3 another, and one Metal1 riser a column joins the gate contacts of both rows and drops onto its Metal2 gate track.
- Each row has four Metal2 tracks over the active area. DP and DN sit inside and the IF nets outside, so no source track lies beside a gate channel, and both rows of a channel put the same IF net beside it (IFN in the lower channel, IFP in the upper).
- DP and DN run on Metal3 trunks of 2 um, mirrored about the centre over the full height. The IF trunks (1.2 um, one at each side) and the gate trunks (0.8 um) sit at both edges.
- An IF or gate net cannot cross an axis of its own swap on one layer, so each edge pair changes trunks at the middle height, one net stepping over on Metal2 and the other on Metal4. The right IF crossing is the mirror of the left one, and the right gate crossing is the left one turned by 180 degrees, so each net of a pair takes the Metal2 step on one side and the Metal4 step on the other.
- Every port reaches the bottom and the top edge on Metal3.

Wiring capacitance of the quad from its merged extraction (`make merged`, `python3 -m jarmix.couplings build/merged/quad.spice`), before at commit d10e19e and after at d685a39:

| Pair | Image under the swap | Before (fF) | After (fF) |
|---|---|---|---|
| DP-LGP | DN-LGP, DP-LGN | 2.45 against 2.35, 2.35 | 1.04 against 1.04, 1.04 |
| DN-LGN | DP-LGN, DN-LGP | 3.32 against 2.35, 2.35 | 1.04 against 1.04, 1.04 |
| LGP-VSS | LGN-VSS | 7.94 against 7.30 | 8.06 against 8.06 |
| DP-VSS | DN-VSS | 2.72 against 2.35 | 2.58 against 2.57 |
| DP-IFP | DN-IFN | 16.93 against 17.08 | 11.63 against 11.63 |
| DP-IFP | DP-IFN (gate swap) | 16.93 against 9.57 | 11.63 against 11.63 |
| LGP-IFP | LGP-IFN (drain-source swap) | 1.33 against 1.30 | 3.74 against 3.54 |
| LGP-IFP | LGN-IFN (gate swap) | 1.33 against 1.32 | 3.74 against 3.75 |
| IFP-VSS | IFN-VSS | 1.85 against 1.84 | 6.64 against 6.63 |
| DP-DN | | 2.99 | 8.49 |
| DP total | DN total | 37.0 against 37.8 | 36.4 against 36.4 |
| LGP total | LGN total | 28.2 against 28.4 | 34.3 against 34.3 |

Every pair now matches within 0.02 fF except each gate net's coupling to IFP against IFN, which differs by 0.2 fF (5 %), mostly at the edge crossings. The gate nets carry 6 fF more than before (the shared channels and the edge trunks), and DP and DN carry 0.6 and 1.4 fF less in total but 5.5 fF more between them. The cell grew from 564 to 792 um2.

Nominal figures on the merged extraction (`signoff sim signoff/jarmix.toml twotone --corner C --samples 0 -j 1 --out build/sim/...`, and the `s11` bench the same way; no mismatch; before at d10e19e, after at d685a39):

| Corner | IIP2 before (dBm) | IIP2 after (dBm) | Gain before / after (dB) | IIP3 before / after (dBm) | S11 before / after (dB) |
|---|---|---|---|---|---|
| typical | +61.66 | +91.51 | 9.190 / 9.166 | -0.141 / -0.156 | -10.741 / -10.736 |
| slow_cold | +58.17 | +85.56 | 8.636 / 8.617 | -1.603 / -1.572 | -11.385 / -11.380 |
| slow_hot | +59.73 | +87.95 | 7.925 / 7.899 | -0.564 / -0.557 | -11.158 / -11.151 |
| fast_hot | +60.57 | +92.28 | 9.218 / 9.191 | -0.568 / -0.582 | -8.885 / -8.884 |
| typical, LO at 5 GHz | +56.68 | +89.65 | 8.251 / 8.195 | -0.480 / -0.458 | |

The nominal IIP2 now reaches the schematic's +91.2 dBm at typical and at least +85.5 dBm at every CI corner. Gain fell by at most 0.03 dB at 2.4 GHz and 0.06 dB at 5 GHz, as the gate nets' extra load lowers the LO at the gates by 0.4 % (0.366 against 0.368 V), and IIP3 and S11 moved by at most 0.03 and 0.01 dB. Over signoff's 8 mismatch seeds at typical the worst IIP2 is +47.99 dBm (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 8 -j 2` at ed2f2d3), against +47.00 dBm in the sign-off run at 7e447a8 with the first drawing.

**Input pair and injector.** The same table for the other two leaves (`python3 -m jarmix.couplings build/merged/cg_pair.spice`, likewise for the injector, at d685a39) shows their P and N sides apart by up to 1.8 fF:

| Leaf | Pair | Image | fF |
|---|---|---|---|
| cg_pair | SP-VSS | SN-VSS | 34.62 against 32.80 |
| cg_pair | DP-SN | DN-SP | 2.21 against 0.48 |
| cg_pair | DN-VSS | DP-VSS | 2.32 against 0.96 |
| cg_pair | DN-VG | DP-VG | 3.51 against 2.62 |
| cg_pair | SP-VBN | SN-VBN | 11.77 against 11.00 |
| im2_injector | DP-VBP | DN-VBP | 2.22 against 1.62 |
| im2_injector | DN-VSS | DP-VSS | 0.67 against 0.41 |
| im2_injector | SN-VSS | SP-VSS | 1.99 against 1.84 |

On edited copies of the merged netlists under `build/`, each pair averaged with its image under the swap of SP with SN, DP with DN (and GAP with GAN in the injector), the nominal IIP2 at typical with the new quad was +91.53 dBm with the averaged input pair and +91.51 dBm with the averaged injector, against +91.51 dBm with both as drawn (twotone, typical, no mismatch, d685a39). These asymmetries cost no nominal IIP2 that the simulation can resolve, so the input pair is left as drawn.

**Failure and fix.** The first quad drawing gave a nominal IIP2 of +61.7 dBm at typical on the merged extraction against +91.2 dBm on the schematic, and +56.7 dBm with the LO at 5 GHz. Cause: its wiring kept neither symmetry of the quad. DN coupled 0.97 fF more to LGN than DP did, LGP carried 0.64 fF more to VSS than LGN, and the tracks of DP and DN lay beside the gate channel in alternate rows; averaging the extracted capacitances under either swap restored about +91 dBm. Fix: the drawing above, whose mirror images fix every pair by construction except at the edge crossings.

### if_load

The IF load is drawn by `layout/if_load.py` in 42.46 x 28.87 um (1226 um2). The header is one 80-finger PMOS row (5 um fingers, 41.1 um long) under its ntap strip, with its sources rising on Metal1 to the strip and its drains dropping through Via1 to a Metal2 plate that is VL. The two 274 ohm rppd loads are mirror images about the cell's vertical axis, one on either side of the 18 x 18 um MIM, and each takes VL on a Metal2 strap from the plate. The MIM's top plate (IFP, the first terminal) is reached on TopMetal1 and its Metal5 bottom plate (IFN) on Metal5, each from its load's lower contact through a via stack. A ptap strip along the bottom ties the substrate to VSS.

We kept cap_cmim. The kit's LVS matches it as drawn, and Magic's extraction carries the bottom plate's capacitance to the substrate, as it does for the injector's coupling capacitors, so cap_rfcmim and its substrate network are not needed. The schematic's bottom-plate estimate (5.9 fF into 60 fF and 571 ohm) and its wire loads are gone. The extraction (`signoff run signoff/if_load.toml` at abbfd75) gives 115 fF of wiring, most of it VL to VDD (67 fF) and PD to VDD and VL. IFN carries 5.97 fF to VSS against 3.85 fF on IFP, the difference being the bottom plate, and 1.5 fF of wiring lies between IFP and IFN. `make merged` folds the 80 extracted fingers back into the schematic's header, so the merged netlist holds the schematic's four devices.

| Row (extracted, `signoff run signoff/if_load.toml`) | typical | slow_cold | slow_hot | fast_hot | Window |
|---|---|---|---|---|---|
| IFP to VDD at 1.2 mA a side, header on (ohm) | 283.53 | 310.22 | 316.24 | 257.06 | 244 to 332 |
| Header drop (mV, printed beside it) | 12.2 | 15.3 | 17.4 | 9.3 | |

The figures equal the schematic's to the printed digits, as a capacitance-only extraction of the same devices should, and the run ended SIGNOFF PASS.

**Loads at four times the area.** With the DC block drawn, the seeds draw a new set of mismatch (section rf_dcblock), and on it seed 7 read +39.70 dBm worst of 8, under the IIP2 row. The model of the symmetric quad puts the loads' mismatch first among the terms of the bin (section Model), so we made each load four times larger at the same resistance. The model's 1,000 seeds, with the load deviations scaled as the kit scales them with the square root of the area, move as follows (`make iip2-records` runs at 021228b, the load term scaled in a design script, not kept):

| Load rppd | Area (um2) | Median (dBm) | 1 % (dBm) | Least (dBm) | Worst of 8 below +40 dBm |
|---|---|---|---|---|---|
| 5 x 5 um (before) | 25 | +51.98 | +40.81 | +38.60 | 4.8 % |
| 7.07 x 7.07 um | 50 | +54.18 | +43.36 | +41.09 | 0.0 % |
| 10 x 10.26 um (now) | 103 | +55.75 | +45.82 | +43.41 | 0.0 % |

Each load is now rppd 10 x 10.26 um, whose length keeps 274 ohm with the contact resistance of the wider body (283.59 ohm through the header at typical against 283.53 ohm before, 317.48 against 316.24 ohm at slow_hot, `signoff sim signoff/if_load.toml r --schematic`). The drawing keeps its plan, with the loads 5.26 um lower and the strip 1 um wider, 44.46 x 28.87 um (1284 um2), and `signoff run signoff/if_load.toml` ended SIGNOFF PASS with 283.59, 310.47, 317.48 and 256.87 ohm at typical, slow_cold, slow_hot and fast_hot. On the mixer with every leaf drawn, the worst of signoff's 8 seeds is +43.78 dBm (seed 7), and the others read +49.28 to +73.78 dBm (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 8`, merged extraction of every leaf, at the commit of the larger loads). The rerun of the model on the drawn mixer confirms the table: the least of 1,000 seeds is +43.1 dBm (section Model). The trim's step is a share of the load's conductance, so it is unchanged, and the bias replica's copy of the load drop moves by 0.4 % at slow_hot with the other contact share.

The planted layout slip `tests/faults/if_load_wrong_plate.patch` straps the IFN load's lower contact to the IF capacitor's top plate on TopMetal1 instead of its Metal5 bottom plate. The `[[fault]]` of `signoff/if_load.toml` rebuilds the leaf with it, and LVS fails with IFP and IFN shorted (`signoff run signoff/if_load.toml`, SIGNOFF PASS with the fault caught, at the commit of this paragraph).

DRC traps met on the way:
- The gate bar ran from the first gate's edge to the last one's, so the end contacts, centred on the gates, hung 15 nm past the poly (Cnt.g, Cnt.h, M1.c). Fix: the bar runs 0.15 um past the outer gate centres.
- An NWell rectangle drawn narrower than the PCell's own well left a 90 nm step at the end of the row, which the deck reports as an nBuLay notch (NBL.b). Fix: the well covers the PCell's well and the ntap's.
- The Via1 row on each load's upper contact was wider than the Metal2 strap over it (M2.c1). Fix: the vias follow the strap.

### if_trim

The trim is drawn by `layout/if_trim.py` in 75.65 x 76.90 um (5817 um2), most of it the two resistor banks. The IFP half (its bank, bus, bit lines, bit switches and sign switch) lies above the cell's horizontal axis and the IFN half is its mirror image below, so the two banks are drawn alike by construction:

- Each bank holds its six rppd side by side in the order bit 5 to bit 0, bent by the PCell as the schematic's b asks, with 1 um between bodies. Each first contact drops on Metal1 to the IF bus (Metal2) beneath the bank, and the other end reaches its bit line through a Metal3 riser, from the lower contact or, for the even bend counts of bits 2 and 3, from the upper one over the body.
- The six bit lines run on Metal2 between the IF bus and the switch rows, each from its switch's drain riser to its resistor.
- The bit switches of the two halves face each other across a channel of eight Metal3 tracks (the six code lines, TRIMS and its complement). Each bit's two switches share one poly gate across the channel, contacted onto its own track, so both banks see one gate line.
- The seven code inverters sit at the left, PMOS above the channel and NMOS below it on their own ptap strip, and the header sits in the IFP half beside its sign switch. These are the only parts that are not mirrored, and no IF net passes near them.

Mirror pairs of the extraction (`python3 -m jarmix.couplings build/merged/if_trim.spice` at 1da94f7) match within 0.03 fF for the IF nets: IFP to VSS 5.52 fF against IFN's 5.54 fF, IFP to VDD 0.041 fF against 0.016 fF, and each IF net's coupling to its bit lines equal to the digit. The wiring totals 415 fF, 11.0 fF of it on each IF net, against about 50 fF of body capacitance that the rppd model itself puts on each IF node. Magic reports each bent rppd with the schematic's w, l, b and ps, so the extraction simulates the schematic's resistance, and `make merged` maps the 50 extracted devices onto the schematic's 41 with `jarmix/fingers.py` unchanged.

| Row (extracted, `signoff run signoff/if_trim.toml` at 1da94f7) | typical | slow_cold | slow_hot | fast_hot | Window |
|---|---|---|---|---|---|
| Mean step of the IFP bank over code +63 (ppm of 274 ohm) | 482.71 | 440.07 | 428.76 | 534.18 | 407 to 561 |

The IFN bank reads the same step at code -63, bit 0 alone reads 499.0 ppm at typical, and the figures equal the schematic's. The run ended SIGNOFF PASS.

DRC traps met on the way:
- The SalBlock of neighbouring rppd bodies lay 0.2 um apart, under the 0.42 um of Sal.b. Fix: 1 um between bodies.
- The pSD of the narrow bit switches left gaps of 0.27 um between them (pSD.b). Fix: one pSD over the row.
- The PCell puts the far lower contact of the 51-bend resistor 0.15 um lower than on the others, so a via placed for the others left it (V1.c1). Fix: the contact heights are tabulated by bit.

**In the mixer.** Both leaves are simulated from their merged extraction once their `[[cell]]` entries name them. Against the values of the fresh-clone CI run at 479d7dc, which had them from their schematics (design runs of `signoff sim signoff/jarmix.toml twotone --corner typical -j 1`, merged extraction of the core and of these leaves):

| Figure (typical) | 479d7dc | if_load drawn (abbfd75) | if_load and if_trim drawn (1da94f7) |
|---|---|---|---|
| Gain (dB) | 9.5373 | 9.5374 | 9.5371 |
| IIP3 (dBm) | -0.3105 | -0.3113 | -0.3095 |
| IIP2, worst of 8 (dBm) | +47.94 | +47.92 | +47.93 |
| IIP2, no mismatch (dBm) | +84.32 | +85.42 | +86.23 |
| Gain, LO at 5 GHz (dB) | 8.5701 | 8.5701 | 8.5699 |
| IIP3, LO at 5 GHz (dBm) | -0.6904 | -0.6909 | -0.6899 |

The eight mismatch samples moved by -0.11 to +0.15 dB each. The `op` bench (`signoff sim signoff/jarmix.toml op`, all four corners at 1da94f7) printed the stack margins, currents and node voltages of 479d7dc to the printed digits, and the IF offset at code 0 read 0.00001, 0.00000, 0.00002 and 0.0012 mV at typical, slow_cold, slow_hot and fast_hot.

At the other corners, with both leaves drawn and no mismatch (`signoff sim signoff/jarmix.toml twotone --corner C --samples 0 -j 1` at 904d38b, merged extraction), gain and IIP3 moved by at most 0.001 dB from 479d7dc at 2.4 and 5 GHz, and the nominal IIP2 read +83.93, +85.34 and +88.31 dBm at slow_cold, slow_hot and fast_hot against +82.18, +84.02 and +85.52 dBm. The model bench at typical gave a gain error of -0.211 dB and a noise figure of 9.135 dB, each within 0.001 dB of 479d7dc, and power-down at fast_hot read 1.886 uA at code 0 and 1.921 uA at the largest codes, as before (`signoff sim` of `model` and of `powerdown --at code=0,63,-63`, at 904d38b).

The nominal IIP2 is the one figure that moved by more than 0.2 dB. With no mismatch it is set by the small differences between the IFP and IFN sides, and at +84 dBm the IM2 part of the bin lies near -151 dBV, so femtofarads move it. The drawn load replaces the schematic's estimate of the bottom plate on IFN by the extracted plate (about 2 fF more on IFN than on IFP), and the drawn trim adds only mirror-symmetric wiring. At typical the floor rose by 1.1 and then 0.8 dB, 1.3 to 2.8 dB at the other corners, and it still lies 5 dB under the +91.46 dBm read before the trim banks (section IIP2 trim).

### rf_dcblock

The DC block is drawn by `layout/rf_dcblock.py` in 189.4 x 97.4 um (18,465 um2 by signoff's count). Each side is two cap_cmim units of 89 x 44.5 um stacked on one Metal5 bottom plate, with their TopMetal1 top plates joined across the 1.2 um gap. The N side is the mirror image of the P side. RFP and RFN leave on Metal5 tabs at the bottom edge, SP and SN on TopMetal1 tabs at the top edge, and a ptap ring on VSS closes the cell.

- The kit's DRC allows at most 5625 um2 of MIM a device (MIM.g), so a single 89 x 89 um device fails, as a probe cell showed (`signoff run ... --only drc` on one 89 x 89 um cmim). The schematic therefore lists two 89 x 44.5 um units a side. The MIM area is unchanged, and the perimeter term of the model adds 7 fF to the 11.9 pF of a side. This is the only change to the circuit.
- We use cap_cmim, not cap_rfcmim. The rfcmim model is valid for sides of 7 to 75 um only, and the cap_cmim model leaves the plate parasitics to the extraction. Magic's extraction gives each bottom plate 68.6 fF to VSS, each top plate 10.9 fF to VSS, 11.0 fF of extra coupling from RFP to SP, 2.7 fF from SP to SN and 1.6 fF from RFP to RFN. It replaces the estimate of 66 fF of oxide into a substrate node of 100 fF and 446 ohm, and 15 fF of wiring on SP. Magic extracts no resistance, so the bottom plate's load is now a lossless capacitor to VSS.
- The cell passes DRC and LVS at the first try, and `jarmix/fingers.py` merges it unchanged (four devices, named as in the schematic).

The cell's own row is the series reactance of one side at 2.41 GHz, from RFP to SP with the other pins held (`bench/rf_dcblock_series.sp`, `signoff run signoff/rf_dcblock.toml` at 44fab07, extraction, SIGNOFF PASS):

| Corner | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Series reactance at 2.41 GHz (ohm) | 5.54 | 5.04 | 5.04 | 6.16 |

At typical the bench also gives 11.91 pF in series, 70.3 fF of load on RFP, 13.7 fF on SP and 16.7 ohm of reactance at 0.8 GHz. The same bench on the previous schematic with its estimates gave 5.55 ohm and 51.4 fF on RFP, because the estimate's substrate resistance hid part of the oxide capacitance. The bound of 7 ohm is the fast_hot figure with about 15 % margin, and a lost unit would double the reactance.

### lo_bias

The LO coupling is drawn by `layout/lo_bias.py` in 106.4 x 52.2 um (5,564 um2). The two 45 x 45 um cap_cmim are mirror images about the cell's axis, with the two 1 x 7.5 um rppd between them, also mirrored. The resistor heads share a Metal1 bar, which carries VBLO down the axis on Metal2 to the bottom edge. Each foot rises through a Metal1 to TopMetal1 stack and a TopMetal1 strap onto its top plate. LOP and LON leave on Metal5 tabs at the bottom edge and LGP and LGN on TopMetal1 tabs at the top edge, inside a ptap ring on VSS.

- Every capacitance of the extraction is the same on the P and N sides to the printed digit. LOP has 21.2 fF to VSS from its bottom plate, LGP 7.5 fF to VSS and 3.2 fF of extra coupling to LOP, LGP to LGN 0.2 fF, and VBLO 3.0 fF to VSS. This replaces the estimate of 21.5 fF of oxide into 75 fF and 518 ohm, and 20 fF of wiring on LGP.
- Magic gives each resistor body a floating net of its own (1.3 fF to VSS), as in the injector's extraction. These nets are kept in the merged netlist.
- No trap was met. DRC and LVS passed at the first try, and `jarmix/fingers.py` merges the cell unchanged.

The cell's own row is the loss of the differential LO swing from the pins to the quad's gates at 2.41 GHz, with the quad's schematic as the load and its nets held at their typical levels (`bench/lo_bias_loss.sp`, `signoff run signoff/lo_bias.toml` at 17895d9, extraction, SIGNOFF PASS):

| Corner | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| LO loss to the gates (dB) | 0.47 | 0.40 | 0.40 | 0.55 |

The previous schematic with its estimates gave 0.50 dB at typical and 0.59 dB at fast_hot on the same bench. The bound is 1 dB, which the plan allows the LO on its way to the gates.

**The mixer with both leaves drawn.** Design runs of `signoff sim signoff/jarmix.toml twotone --corner typical -j 1` and the `op` bench the same way, at 6fd869f with the previous schematics (the same figures as the fresh-clone CI run at 479d7dc, whose values table gives S11 before), at 44fab07 with rf_dcblock from its merged extraction, and at 17895d9 with lo_bias too. The other drawn leaves are merged extractions and the rest schematic.

| Figure at typical | Before | rf_dcblock drawn | Both drawn |
|---|---|---|---|
| Gain (dB) | 9.537 | 9.542 | 9.564 |
| IIP3 (dBm) | -0.311 | -0.339 | -0.318 |
| IIP2, no mismatch (dBm) | +84.32 | +84.44 | +84.55 |
| Gain, LO at 5 GHz (dB) | 8.570 | 8.577 | 8.608 |
| IIP3, LO at 5 GHz (dBm) | -0.690 | -0.696 | -0.715 |
| LO amplitude at the gates (V) | 0.366 | 0.366 | 0.369 |
| S11, 0.8 to 3 GHz / to 5 GHz (dB) | -10.55 / -8.76 | -10.50 / -8.41 | -10.50 / -8.41 |
| IIP2, worst of 8 (dBm) | +47.94 | +39.70 | +39.80 |

Gain and IIP3 move by under 0.04 dB at both LO frequencies. S11 at 5 GHz loses 0.35 dB at typical and 0.22 dB at fast_hot (-7.65 against -7.87 dB), all of it from the DC block (the same with lo_bias from its schematic). Its bench puts 70.3 fF on each RF pin against the estimate's 51.4 fF, because the extraction carries the bottom plate's 68.6 fF to VSS with no substrate resistance in series. The drawn LO coupling loads its gate net with 7.5 fF instead of the 20 fF estimate, so the LO at the gates rises by 0.6 % and the gain by 0.02 dB. The nominal IIP2, which the quad's residual asymmetry sets, rises by 0.12 dB with the DC block and 0.11 dB more with the LO coupling; we did not trace this further. The `op` bench gives the same operating point to nine digits (stack margins 39, 26, 134 and 67 mV). The model bench at typical (`signoff sim signoff/jarmix.toml model --corner typical`, both drawn) gives a gain error of -0.22 dB against -0.21 dB before and a DSB noise figure of 9.10 dB against 9.13 dB.

IIP2 worst of 8 misses the specification's +40 dBm, and the cause is the mismatch draw, not the drawing. The kit's cap_cmim draws its own mismatch, and the DC block is the first instance of the top, so its four units instead of two move every later draw: each of signoff's 8 seeds now draws other device deviations. On the same seeds the previous schematic with four units in place of two and its old estimates gives the same samples (design run on an edited copy under `build/`):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Before (dBm) | 47.94 | 48.30 | 62.70 | 63.11 | 48.55 | 50.07 | 55.36 | 52.10 |
| Four units, estimates (dBm) | 54.84 | 56.21 | 40.75 | 56.47 | 51.49 | 47.07 | 39.73 | 47.33 |
| rf_dcblock drawn (dBm) | 54.82 | 56.19 | 40.73 | 56.45 | 51.47 | 47.05 | 39.70 | 47.31 |
| Both drawn (dBm) | 54.92 | 56.18 | 40.57 | 56.50 | 51.49 | 46.93 | 39.80 | 47.18 |

The drawn leaves move each sample by at most 0.17 dB on the same draws. With the DC block moved behind the trim leaf in an edited copy of the top (design run under `build/`, both leaves drawn), no draw sits ahead of the MOS devices, so the seeds draw a third set: +66.58, +52.30, +52.43, +48.76, +56.61, +49.12, +50.86 and +60.22 dBm, worst +48.76 dBm. No order of the top gives back the previous draws, since those had exactly two capacitor draws ahead of the MOS devices.

Of these 24 samples one lies under +40 dBm and one 0.7 dB above it, which is the tail of the IIP2 distribution that the design review found (1 to 6 dB above the row on 16 seeds). Which 8 of them the sign-off sees follows from the netlist's order of kit devices, not from the design. The codes of `bench/trim_codes.txt` are keyed by seed, so they are stale for any new set of draws and the trim search must run again.

### bias

The bias is drawn by `layout/bias.py` from the kit's PCells as five device rows, one kind a row, with the six decoupling caps over them. Every device is one PCell instance with the schematic's W, L and ng, so Magic's 169 fingers merge back into the schematic's 62 devices. The script holds its own table of devices and nets, and the wiring is regular, with no router:

- In every MOS the sources are joined by a Metal1 bar under the device, the drains by a Metal2 strip across the middle of the active, and the gates by a GatPoly bar contacted at every finger.
- From each terminal a Metal3 strap rises to its net's Metal4 track in the channel over its row, one track a net of that row.
- Nets in more than one channel, and every port, run on Metal3 risers at the left edge, where the ports are labelled.
- A ptap1 or ntap1 starts each row and recurs every 30 um.
- The caps lie in two rows under and over the channel above the resistors, which also carries their nets. A bottom plate reaches its VSS or VDD track on Metal5 and lands on Via4. A top plate reaches its track on TopMetal1 and lands through a TopVia1 and a Metal5 pad beside the bottom plate.

| Rows from the bottom | Devices |
|---|---|
| NMOS | EN inverters, power-down switches of NG, SU, VG and VBA, start-up (with its PMOS in an NWell of its own), the core xcn1 beside its four xcn2 copies, the SR foot, the VG, VBLO and VBA replicas |
| NMOS | the VBB and VBN diodes with the replica sink, steering tail and REF sink beside them at L 0.3 um, the bleed replica's input device and switch, the REF device, the steering pair side by side, the BQ mirror |
| rppd | the five resistors laid along x |
| PMOS | the nine sources on PG (the core's pair, VBN, VBB, VG, the three VBLO units and VBA) side by side in one orientation |
| PMOS | EN inverters, power-down pull-ups, the BQ1 mirror side by side, the bleed replica beside its VBP diode |

`signoff run signoff/bias.toml` at commit bce1da3 ended SIGNOFF PASS (DRC, LVS, extraction and the row). The row is the bias's own supply current with EN high, 10 us after a supply ramp from zero (`bench/bias_supply.sp`), so it also shows that the core starts.

| Size (um) | Area (um2) | MIM (um2) | Wiring (fF) | Supply current, typical / slow_cold / slow_hot / fast_hot (mA, extracted) |
|---|---|---|---|---|
| 120.86 x 104.35 | 12612 | 7324 | 1065 | 1.288 / 0.784 / 1.061 / 1.954 |

The schematic gives the same currents to four digits. The bound, 0.59 to 2.44 mA, is the schematic's range over the corners with 25 % margin.

The caps stay cap_cmim. The kit's LVS matches the cmim PCell as cap_cmim with the top plate first, ngspice simulates it, and the extraction carries each plate's capacitance to the substrate and to the tracks beneath, so cap_rfcmim is not needed. The Metal4 tracks under the VSS plates add a little to nets that the caps decouple anyway. The schematic's three wire estimates are gone. The extraction puts 154 fF on PG against the 20 fF estimate, 63 fF on NG against 10 fF and 110 fF on PD against 30 fF.

Mixer figures at typical with the bias from its merged extraction (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 0 -j 1`, likewise `op` and `wakeup`, at bce1da3) against the same circuit with the bias from its schematic. The schematic's gain and IIP figures are those of the fresh-clone CI run at 479d7dc. Its `op` and `wakeup` figures were rerun at bce1da3 on a copy of the configuration without the bias's layout, and equal that CI run's:

| Figure | Bias schematic | Bias extracted |
|---|---|---|
| Gain (dB) | 9.5373 | 9.5357 |
| IIP3 (dBm) | -0.3105 | -0.3154 |
| IIP2 with no mismatch (dBm) | +84.32 | +84.25 |
| Gain, LO at 5 GHz (dB) | 8.5701 | 8.5685 |
| IIP3, LO at 5 GHz (dBm) | -0.6904 | -0.6908 |
| Stack margins, sink / input pair / switch / VBLO (mV) | 39.31 / 26.08 / 134.20 / 67.12 | 39.31 / 26.02 / 134.00 / 67.12 |
| Wake-up (ns) | 80.95 | 91.95 |

Every bias voltage of the `op` bench agrees to five digits. VBP sits 0.21 mV higher, which moves the IF common mode by 0.26 mV and the margins by at most 0.2 mV. Wake-up grows by 11 ns, all of it from the start-up node SU (below).

**Traps met on the way.**

- M2.d: the drain strip of a one-finger device, 0.30 by 0.44 um, was under the 0.144 um2 minimum of Metal2. It is now 0.5 um tall.
- M1.d: the drain column of the 0.3 um finger of xsup, widened for its Via1, held 0.078 um2 of Metal1. It is extended 50 nm downward for narrow fingers.
- LU.a and LU.b: one tie at each row start left devices more than 20 um from a tie. Ties now recur every 30 um.
- V4.c1 and an open bottom plate in LVS: once the caps were moved over the risers, the landing of the leftmost cap lay beyond the end of its VSS track. Every track now reaches every landing on it.
- Wake-up of 121.95 ns against 80.95 ns at typical with the first drawing (`wakeup`, typical). Cause: SU carried 51 fF of wiring, because the start-up PMOS sat in a PMOS row and SU ran through two channels and a riser, and SU is charged only by that PMOS's leakage of a few uA. On edited copies of the schematic, 51 fF on SU alone gave 112.95 ns, while the extracted PG and NG loads gave 81.95 ns, and the merged netlist without its junction areas gave 121.95 ns again. Fix: xsup stands in the NMOS row beside xoffsu, xsun and xsu in an NWell of its own with an ntap1, and the SU track lies between the VSS and VDD tracks, away from PD. SU now carries 13.5 fF and the wake-up is 91.95 ns. The rest cannot be drawn away while SU is charged by a leakage current.

**Planted faults.** `steering_pair_swapped` and `core_resistor_halved` patched only `ip/bias.sp`, which no row simulates once the bias is drawn. Each patch now changes the schematic and the table of `layout/bias.py` alike, and its `[[fault]]` in `signoff/jarmix.toml` has a `build` that redraws the bias, extracts it and merges the extraction, so the rows `startup_quad` and `power` simulate the faulty drawing. In `signoff run signoff/jarmix.toml --only faults -j 2` at bce1da3 both builds passed LVS and merged, and the faulty runs failed their rows: the quad current after start-up read 2.4e-7 to 2.2e-4 mA at the four corners against at least 0.5 mA, and the power 19.42 mW at typical against at most 11 mW. The check itself ended in an error, because its clean run of the whole specification did not finish within its 60 minutes on 2 cores beside other work, so the verdict "caught" was not printed.

## IIP2 trim

With the symmetric quad the nominal IIP2 sits above +85 dBm at every CI corner, so the mismatch seeds set the row (worst of signoff's 8 at typical +47.99 dBm). The trim mode sets the balance of the two IF loads per part from a static code, so that the quad's IM2 of that part passes through a null.

**Lever.** A design probe on the merged extraction of the old quad (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 2 --at dlt=...`, one IF load's length scaled by 1 + dlt on an edited copy) gave these IIP2 figures:

| dlt | -1 % | -0.4 % | 0 | +0.4 % | +1 % |
|---|---|---|---|---|---|
| seed 1 (dBm) | +39.4 | +43.8 | +48.9 | +61.0 | +48.0 |
| seed 2 (dBm) | +52.8 | +50.1 | +47.0 | +43.8 | +40.2 |

A load imbalance of about 1 % moves the worst seeds through a null, and the null is sharp, so the step must be near 0.05 %. The load acts mostly through the IF offset that it sets on the switches' Vds (section IM2 injection target), which a current into one IF node would also set. We chose the load balance over such a current DAC for these reasons:

- A conductance in parallel with one load is ratiometric with it. A DAC current from the constant-gm core follows the core's current, which spans 1.31 to 3.88 mA in the input pair from slow_cold to fast_hot (section Operating point), so a code found at typical would be off by up to a factor of 3 at the corners.
- The switches' gate bias by pair needs four gate nets in the quad and its layout, which is too large a change for a first cut.

**Circuit.** The leaf `if_trim` (`ip/if_trim.sp`) holds two banks of six binary-weighted rppd resistors, one bank from a trim header to IFP and one to IFN. TRIMS selects the bank and TRIM0 to TRIM5 the bits, so a code runs from -63 to +63. A positive code lowers the IFP load, a negative one the IFN load, and code 0 connects nothing. The leaf is instanced last in the top (and in both test copies), so every kit device ahead of it draws what it drew before.

| Device | Size | Reason |
|---|---|---|
| Trim header | PMOS 20/0.13 um, cut by PD | the banks draw nothing with EN low; 38 uA at the largest code drop about 2 mV |
| Code inverters | 0.3/0.13 um NMOS and PMOS, seven | static, so only leakage with EN low |
| Sign switches | PMOS 20/0.13 um | about 90 ohm, 1 % of the whole bank at the largest code |
| Bit switches | PMOS 0.15 to 4.8 um at 0.13 um, doubling with the bit | each adds the same 2 to 3 % to its resistor, at every corner |
| Bit resistors | rppd 0.5 um wide, 548 kohm for bit 0, halved for each bit up to 17.1 kohm | bit 0 is 0.05 % of the 274 ohm load's conductance; rppd like the load, folded in segments under 20 um |

The resistor bodies take 1,050 um2 a bank, 2,100 um2 in all, about 7 % of the macro's 0.03 mm2, before spacing. Each bank puts about 50 fF of body capacitance on its IF node, against the 2 pF of the baseband input.

Checks on the schematic leaf, merged extraction of the core, at the commit of this section:

- Code 0 keeps each seed's draw. The `op` bench at signoff's seeds 1 and 2 (`signoff sim signoff/jarmix.toml op --corner typical --samples 2`) printed the same 37 figures as the commit before the trim to 7 significant digits or better. The largest difference was 46 nV of IF common mode and 0.8 nA of supply current, which is the trim circuit itself.
- Step size. `signoff sim signoff/jarmix.toml op --corner typical --at code=-63,-1,0,1,32,63` moved IFP by +0.19, +5.80 and +11.17 mV at codes 1, 32 and 63 (about 0.18 mV a step, 3.6 % of the 310 mV load drop at code 63). Code -63 moved IFP by 2.1 mV through the common-mode loop, while its own bank lowers IFN.

**Search.** The command bench `trim_search` (`python3 -m jarmix.trim search`) runs, for each seed, the two-tone pair of the `twotone` bench at codes 0, +16 and -16 in one ngspice run, so the seed keeps one draw through `alterparam` and `reset`. It fits a straight line in the code to both complex parts of the 20 MHz bin, f2 - f1 and 2f1 - 2LO, and picks the code whose fitted |A| + |B| is least. It then runs that code and its two neighbours, refits on the three codes nearest the fitted one, runs that refit's code if it is new, and keeps the best measured code. A seed therefore costs at most seven pairs. `make trim` runs it on signoff's 8 seeds at typical, writes `bench/trim_codes.txt` and `doc/records/trim.md` (both generated by `python3 -m jarmix.trim codes`), and then runs the `trimmed` bench with those codes at typical, slow_cold and fast_hot.

The bench `trimmed` (`python3 -m jarmix.trim rows`) reads the seed, takes its code from `bench/trim_codes.txt`, and runs the two-tone pair at that code. A seed missing from the file, a garbled line or a code outside +-63 fails the bench. A code file that no longer fits the circuit shows as a trimmed IIP2 below its row. The rows `iip2_trimmed` (typical, at least +60 dBm) and `iip2_trimmed_corners` (slow_cold and fast_hot, at least +55 dBm) are judged on it.

**First search.** `signoff sim signoff/jarmix.toml trim_search --corner typical --samples 8 -j 2` at commit a8159c5 (merged extraction of the core, other leaves schematic) gave these codes (its record has since been regenerated by the search below):

| Seed | IIP2 at code 0 (dBm) | Fitted code | Fitted IIP2 (dBm) | Code | Trimmed IIP2 (dBm) | Pairs |
|---|---|---|---|---|---|---|
| 1 | +47.96 | -10 | +66.26 | -10 | +67.35 | 6 |
| 2 | +48.35 | 15 | +55.35 | 16 | +55.24 | 5 |
| 3 | +62.94 | 1 | +63.61 | 1 | +63.21 | 5 |
| 4 | +63.18 | -3 | +65.93 | -4 | +65.57 | 6 |
| 5 | +48.62 | 10 | +67.44 | 10 | +65.93 | 6 |
| 6 | +50.15 | -6 | +63.71 | -7 | +64.91 | 6 |
| 7 | +55.44 | -6 | +62.44 | -6 | +61.50 | 6 |
| 8 | +52.22 | 7 | +63.14 | 8 | +62.34 | 6 |

The worst of 8 rises from +47.96 to +55.24 dBm, and seven of the eight seeds reach +61.50 dBm or more. Seed 2 misses the row of +60 dBm. The search took 5 or 6 pairs a seed and 528 to 636 s of CPU a seed on a shared machine (about 105 s a pair). Code 0 reads +47.96 dBm on seed 1 against +47.99 dBm worst of 8 from the `twotone` bench at ed2f2d3, which is the load of the trim banks on the IF nodes. Over codes -16 to +16 the gain moves by at most 0.022 dB and IIP3 by at most 0.075 dB on seeds 1 to 3 (the same records), and the IF offset by 0.19 mV a step.

The fit is linear within 1.9 % of the largest part over codes -16 to +16 on every seed. Seed 1 has its f2 - f1 null at code -9.3 - 0.3j and its 2f1 - 2LO null at -12.2 + 0.6j, so one code nulls both and the trim gains 19.4 dB. Seed 2 has them at +16.9 + 3.3j and +5.6 - 4.3j. No real code comes near both, so the trim gains only 6.9 dB there, and the row misses on that seed. This is the limit of a single real lever, for the same reason that no common injection nulls the seeds (section IM2 injection target): each kind of quad mismatch gives its own ratio of the two parts, and the load balance moves them along one direction only.

**Search on the final core.** `make trim TRIM_JOBS=7` at b1c618e, after the input pair moved to L 0.13 um, found the same codes on every seed: worst of 8 +47.94 dBm at code 0 and +54.87 dBm trimmed (seed 2 at code 16), the other seven +61.52 dBm or more (`doc/records/trim.md`, `bench/trim_codes.txt`). The trimmed row at typical reads the same figures in `signoff run`.

**Search on the drawn mixer.** With every leaf drawn the seeds draw a new set of mismatch (section rf_dcblock), and the IF loads are four times larger (section if_load), so the codes were found again. `make trim TRIM_JOBS=6` at b8c873d (merged extraction of every leaf) gave:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Code | 7 | 1 | 4 | 6 | -4 | -10 | -16 | -8 |
| typical, code 0 (dBm) | +53.78 | +73.78 | +52.74 | +56.78 | +56.68 | +49.28 | +43.78 | +53.22 |
| typical, trimmed (dBm) | +55.84 | +78.55 | +53.91 | +59.65 | +73.52 | +61.61 | +57.19 | +62.10 |
| slow_cold, trimmed (dBm) | +59.10 | +73.65 | +38.90 | +62.08 | +73.40 | +54.56 | +47.67 | +54.47 |
| fast_hot, trimmed (dBm) | +49.47 | +77.96 | +53.46 | +55.46 | +67.39 | +53.53 | +54.54 | +54.90 |

The worst of 8 is +53.91 dBm at typical, +38.90 dBm at slow_cold and +49.47 dBm at fast_hot. With the loads' mismatch halved, the load balance has less of the bin to cancel, and four seeds stay under +60 dBm at typical against one before. Seed 3 reads +38.86 dBm at slow_cold untrimmed (`signoff sim signoff/jarmix.toml twotone --corner slow_cold --samples 8` at 20baeaa), so one part of these 8 is under +40 dBm at slow_cold whatever its code. The IIP2 row of the specification is judged at typical only, where that part reads +52.74 dBm.

**Cost at code 0.** The trim banks lower the nominal IIP2 (no mismatch) from +91.46, +86.56, +88.75 and +92.21 dBm to +84.32, +82.18, +84.02 and +85.52 dBm at typical, slow_cold, slow_hot and fast_hot (sign-off runs at ba20fd2 and e0ad401, merged extraction), still above the row of +75 dBm. Every other row moved by under 0.03 dB, and power-down at fast_hot by 0.02 uA. Code 0 leaves the IFP bank's sign switch on and the IFN bank's off, so the two IF nodes see different junctions. This is not the cause: an edited copy of the leaf in which a NAND of bit and sign drives each bit switch, so that code 0 leaves every switch of both banks off, read the same +84.32 dBm at typical (`signoff sim signoff/jarmix.toml twotone --corner typical`, merged extraction, at 479d7dc with the edited leaf). The cost comes with the banks themselves, whose only asymmetry at code 0 is that sign switch, so we kept the leaf as it is. The cause is still open.

**The codes at the other corners.** The same target ran the bench `trimmed` with the typical codes at slow_cold and fast_hot (`signoff sim signoff/jarmix.toml trimmed --corner C --samples 8`, merged extraction):

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Code | -10 | 16 | 1 | -4 | 10 | -7 | -6 | 8 |
| slow_cold, code 0 (dBm) | +56.64 | +47.63 | +49.65 | +68.14 | +53.65 | +53.66 | +55.71 | +49.01 |
| slow_cold, trimmed (dBm) | +56.70 | +48.17 | +49.62 | +67.23 | +53.74 | +59.39 | +54.43 | +48.97 |
| fast_hot, trimmed (dBm) | +57.68 | +51.39 | +67.37 | +58.36 | +62.18 | +59.20 | +56.56 | +58.50 |

The code 0 figures at slow_cold come from `signoff sim signoff/jarmix.toml twotone --corner slow_cold --samples 8` at 0eb1b56, the same circuit without the trim banks. The worst of 8 is +48.17 dBm at slow_cold and +51.39 dBm at fast_hot against the aim of +55 dBm. At slow_cold the typical codes move no seed by more than 5.7 dB, so a load balance that nulls a seed's IM2 at typical does not null it at slow_cold: the parts of the 20 MHz bin that the mismatch kinds make change their ratio with the corner, while the trim moves one of them. These rows run in `make trim` outside CI, as the CPU budget of CI asks (section Run time).

**Second attempt: the switches' gate bias by pair.** An offset between the gates of the pair on DP and the pair on DN acts on the quad's own switching error, not on the IF offset. We measured it with ideal sources before drawing anything. An edited copy split the gate of switch 1 (LGP, DP to IFP) and of switch 3 (LGP, DN to IFN) from LGP through two DC sources, and ran the quad from its schematic (`signoff sim` of a probe bench, 8 seeds at typical and 6 seeds each at slow_cold and fast_hot, at 479d7dc, not committed). Each seed ran four pairs in one ngspice run: nothing, 1 mV on switch 1, 1 mV on switch 3, and load code 16. The seed numbers of this schematic quad draw other parts than the merged extraction's.

- The two gate slopes are equal and opposite to within 4 % in both parts of the bin on every seed, so only the difference between the pairs counts, and the trim needs one gate code.
- The gate slope varies by 5 to 1 between seeds at typical (0.29 to 1.56 uV/mV in the f2 - f1 part), and by corner (up to 2.5 uV/mV at slow_cold), against 0.50 to 1.07 uV a code for the load.
- Fitted on the four pairs and set with continuous values, the worst of 8 at typical is +48.9 dBm with the gate alone, +56.0 dBm with the load alone and +59.7 dBm with both (seed 8).
- With both settings found at typical, the worst of the 6 seeds is +53.5 dBm at slow_cold and +52.8 dBm at fast_hot, against +42.4 and +46.5 dBm with the load setting alone. A seed whose error is threshold-like holds over the corners (seed 4: +69.6 and +65.7 dBm), a seed dominated by its switches' length draws does not.
- Scaling the gate offset with the corner does not reach both aims. The best scale is about 1.3 at slow_cold (+58.2 dBm) and 1.0 at fast_hot (+52.8 dBm, held there by one seed at any scale), while an offset fed from the core's current would scale by 0.72 and 1.32.

Even ideal and continuous, the pair of levers misses the row at typical and both corner aims. The quad would also have to be redrawn with four gate nets. In the symmetric quad a riser joins the gates of two rows that belong to the same gate net but to different pairs, so four nets break both its pattern and one of its two mirror symmetries, on which the nominal IIP2 of +84 dBm depends. The lever is therefore not built. Its figures above are the best that the two levers can give on these seeds.

**Third attempt: the DP and DN capacitance balance.** A capacitor on DP alone moves the 2LO part of the bin, which the load moves in a fixed ratio with the f2 - f1 part. The same probe bench with an ideal 20 fF from DP to VSS (3 seeds at typical before it was stopped) moved the 2f1 - 2LO part by 0.005 to 0.011 uV a femtofarad and the f2 - f1 part by under 0.005 uV. The nulls lie 0.3 to 1.1 pF away, while the 5 GHz gain loses about 0.6 dB per 100 fF at DP (section Margin at 1.08 V), so this lever is out of reach.

**What the attempts leave.** Each seed's bin is a mix of threshold, length, width and load draws, and the share of each kind changes with the corner in its own way. On the old quad the length draws were the largest part (section IM2 injection target), while the model of the symmetric quad puts the loads first (section Model). A lever cancels the kind that it copies at every corner (the gate offset holds seed 4, whose error is threshold-like), and the rest at one corner only. No lever here copies a length or width draw, and the two levers together move the two parts of the bin along two fixed directions, so a code found at typical leaves a residue that grows at the other corners. The trimmed rows therefore stay pending with the first attempt's figures, which are measured on the circuit that is built: +54.87 dBm at typical and, with the typical codes, +48.17 dBm at slow_cold and +51.39 dBm at fast_hot (`make trim` at b1c618e). A lever that follows a length draw would trim each switch's own width, which puts switched devices on DP, DN and the IF nodes inside the quad. It was not tried.

**Code 0 and the largest codes.** Three rows of the project's own guard the trim. `if_offset_code0` holds the IF offset at code 0 with no mismatch within 0.05 mV at every corner, a third of the 0.15 mV a step that code 16 sets (`op` at code 16 read 2.378 mV). At code 0 it reads 0.00001, 0.00000, 0.00002 and 0.0012 mV at typical, slow_cold, slow_hot and fast_hot (`make trim-rows` at 87f37fc, merged extraction). `powerdown_code63` and `powerdown_code_minus63` hold the supply current with EN low at the largest codes under the 2 uA stretch limit. At fast_hot they read 1.920 and 1.921 uA against 1.887 uA at code 0 (`signoff sim signoff/jarmix.toml powerdown --at code=0,63,-63`, merged extraction, at 479d7dc). `make trim-rows` runs every bench with a row at codes 0, +63 and -63 at the four CI corners and the twotone bench at ss_bcs_low_hot, and writes `doc/records/trim_rows.md`; rows in dB must move by at most 0.3 dB. The largest code stands for every code here, because each row moves with the load balance that the code sets. In `make trim-rows` at 87f37fc (merged extraction of the core, no mismatch) no row in dB moved by more than 0.23 dB. IIP3 moved most, up by 0.23 dB at typical and 0.20 dB at ss_bcs_low_hot at either sign; why it rises was not probed. The gain lost 0.06 to 0.10 dB at 2.4 and 5 GHz, and S11 moved by 0.001 dB. Of the rows in other units, wake-up moved by one 1 ns step of its measure, power by 0.004 mW and the switch margin by up to +10.7 mV at code +63, where the lower IFP load raises the IF node that the margin reads.

**Fault.** `tests/faults/trim_bit_stuck.patch` draws the drain strip of bit 4's switch in the IFP bank down onto the bank's common bar, in the layout script and in the schematic alike, which shorts that switch. Every code that selects that bank then carries 16 steps more, code 0 among them, since TRIMS low selects the IFP bank. Because the trim is simulated from its merged extraction, the fault's `build` key redraws the leaf and rebuilds `build/merged/if_trim.spice` in the copy. The fault check catches it on `if_offset_code0`, the shortest bench that sees it. In `signoff run signoff/jarmix.toml --only faults -j 2` at 904d38b the patched copy was redrawn, extracted and merged by the `build` key, and its op runs read 2.44, 2.29, 2.18 and 2.19 mV of offset at typical, slow_cold, slow_hot and fast_hot, each outside the row. That check as a whole ended in an error, because its clean run of the whole specification, which it makes on one core when given two, passed signoff's 60-minute limit; it was not repeated with more cores. The earlier schematic form of the slip, the gate tied to VSS, read 2.12 to 2.38 mV over the corners (`signoff run signoff/jarmix.toml --only faults` at 7014ce4). The trimmed row would see it too, but it misses on its own, so a fault check could not show that.

## Model

The model (`model/`) predicts conversion gain, the DSB noise figure and IIP3 from block simulations that the `model` command bench makes at each corner on the netlist that sign-off simulates, the drawn leaves from their extraction, and IIP2 against mismatch from the benches `model_iip2` and `model_draws`. The bench also runs a one-tone transient of the whole mixer at LO+10 MHz, so the agreement row compares model and transistors at the same corner and on the same netlist.

- Input device: gm, gm' and gm'' from a DC sweep of its source with gate and drain held.
- Input network: the DC block against the SP admittance, and the current division at DP, both from .ac runs at 2.41 GHz.
- Drain feedback: the input pair sits near the edge of saturation, so the DP swing pulls current back through its output conductance (0.4 to 0.6 dB), from the driven .ac run.
- Switching: the switching factor from a DC sweep of the quad against the gate LO (0.36 to 0.37 V), and the RF loss inside the quad over the LO cycle from .ac at 16 points of a quarter cycle (0.5 to 0.6 dB).
- IF load: the load rppd, the 0.5 pF IF capacitor and the baseband input, loaded by the quad's output conductance averaged over the cycle (0.65 to 1.2 dB). Without this term the model read 2 dB high.
- Noise: .noise of the input stage and quad with each source named, plus a quasi-static switching term and harmonic folding to the 5th LO harmonic. It is an estimate, because ngspice has no periodic noise analysis. The 5 kohm baseband inputs are left out as the next stage's noise. The rppd loads were checked to make noise: their total is 1.013 to 1.021 of 4kT Re(Z).

On the schematic (runs of `signoff sim ... model` in the model's own work, before the layout keys), the model's gain minus the transistors' was -0.17, -0.42, -0.28 and +0.02 dB at typical, slow_cold, slow_hot and fast_hot, and the DSB noise figure 9.1, 8.3, 9.3 and 9.5 dB. On the extracted core at typical it is -0.22 dB (8.83 against 9.05 dB) and 9.34 dB (`signoff sim signoff/jarmix.toml model --corner typical`, at c2dd4bc). The noise budget at typical, in shares of the IF output noise: switches 33 %, IF load rppd 15 %, sinks 14 %, bleed sources 14 %, the source in the signal bands 12 %, input pair 9 %, injector 2 %, and the bias and LO port under 1 %, since their noise reaches the quad as common mode. The plan expected about 13 dB.

**IIP3 and the band.** The model's IIP3 adds the input stage and the quad, and reads the 5 IF bin as the two-tone bench does. The input stage is a Volterra series of the input device and sink, from a DC sweep over the SP-DP plane, in the .ac network of the whole mixer at rest. That network is common mode at f2 - f1 and at the sums, where the device degenerates itself to about 1/gm, and alone it reads +6.7 dBm at typical. The quad's own products come from a two-tone run of the quad block fed with the input stage's current (+2.1 dBm alone), because the quasi-static dependence of the switching function on the tail current accounts for almost none of them. The model reads -0.59, -1.29, -0.58 and -0.70 dBm at typical, slow_cold, slow_hot and fast_hot, against -0.29, -2.00, -0.83 and -0.63 dBm from the two-tone bench on the extracted core. The injector's IM2 current and the VG motion are left out, and the input network is taken at rest. `make band` (runs at 0848571, `doc/records/band.md`) runs the model at 22 LO points from 0.8 to 5 GHz at every corner and the two-tone bench at 0.8, 2.4, 3 and 5 GHz at typical, on the merged extraction: the model's gain is within 0.37 dB of the transistors at all four points, IIP3 within 0.69 dB and S11 within 0.06 dB (section Band to 5 GHz). The quad's two-tone run adds about 21 s of CPU to the `model` bench a corner, and is one more way for the `model_cg` row to fail.

**IIP2 against mismatch.** The command bench `model_iip2` (`model/iip2_bench.py`) builds a linear model of the two parts of the 20 MHz bin, f2 - f1 and 2f1 - 2LO, from block runs on the netlist that the sign-off simulates:

- The input stage (DC block, input pair, injector, bias and wire loads, as in the top) runs the two-tone with DP and DN held at their operating point, once with the injector and once with its aux pair on VSS. The hold currents are the stage's Norton currents into the quad: the two tones, and the common-mode f2 - f1 and 2f1 currents plain and injected (at typical 0.740 and 0.115 uA at 20 MHz, 2.390 and 0.101 uA at 4.82 GHz). This is where the injector's measured response enters the model.
- .ac on the held nodes gives the admittance of the rest of DP. A per-side network, a conductance and a capacitor with a series RC beside them, is fitted to it at 20 MHz, 2.41 GHz and 4.82 GHz (within 3.5 % at typical). One conductance and one capacitor fitted at 2.41 GHz left the low-frequency common-mode admittance three times too high, and the switch slopes moved by up to 1.5 times between the two networks.
- The quad with its gate network, IF load and baseband input is then driven by those currents with the LO running, nominal and with one slip of each deviation: 2 mV on a switch's threshold (a gate source), 2 % on a switch's width or length, and 2 % on the IFP load's length. Each run gives both parts with and without the injected AC, so each deviation has a complex slope.
- The bench `model_draws` reads each quad device's drawn delvto, factuo, width and length and each load's resistance in the whole mixer at a seed, with the kit devices in the two-tone bench's order, so that a seed draws exactly what it draws in the sign-off's two-tone run (checked at seed 6 on four values to ten digits). Each switch takes the mean of its devices; factuo and width both scale beta.
- The estimate adds the slopes times the deviations with their phases. The bound adds their magnitudes, every term in phase.

`make iip2-records` runs both benches at typical (1,000 seeds) and writes `doc/records/iip2.md` and `doc/iip2_distribution.png` against the 8 transistor samples of a sign-off run. The record now comes from `make iip2-records VALUES=build/ci_479d7dc/values.csv JOBS=2` at commit 021228b (runs `build/sim/iip2_model` and `build/sim/iip2_draws`, merged extraction of the core with the symmetric quad and the trim banks), against the sign-off values of the fresh-clone CI run at 479d7dc on the same netlist. No step of the target needed a change for the trim banks, which come last in the top, and the 1,000 seeds' draws were all read.

- Nominal: the model gives +91.5 dBm without mismatch. Its quad block carries no trim banks, so it compares with the +91.46 dBm of the transistors without them (sign-off run at ba20fd2) rather than with the +84.32 dBm at code 0 (section IIP2 trim).
- On the sign-off's 8 seeds the estimate reads -8.95 to +1.33 dB against the transistors, and it is better than them on seeds 1, 2 and 6. The bound reads 4.31 to 16.37 dB below them, so it is not better on any seed. Worst of 8: transistors +47.94 dBm, estimate +47.97 dBm, bound +41.44 dBm.
- Over 1,000 seeds the estimate has a median of +52.0 dBm, 1 % at +40.8 dBm and 0.6 % below +40 dBm. The worst of 8 falls below +40 dBm in 4.8 % of 125 groups. The bound has a median of +44.3 dBm and 6.6 % below +40 dBm.
- The injected AC moves the estimate by -0.05 to +0.15 dB (10 to 90 %), at most +0.41 dB, and no seed comes near the 6 dB goal.

**Record on the drawn mixer.** With every leaf drawn, the seeds redrawn and the IF loads at four times the area, `make iip2-records` at 10b7662 (against the sign-off run at 20baeaa, every leaf from its merged extraction) gives:

- On the sign-off's 8 seeds the estimate reads -10.25 to +1.12 dB against the transistors and is better than them on seeds 4, 5 and 7; the bound is better on none. Worst of 8: transistors +43.78 dBm, estimate +44.44 dBm, bound +41.35 dBm.
- Over 1,000 seeds the estimate has a median of +55.7 dBm, 1 % at +45.3 dBm and a least of +43.1 dBm, none below +40 dBm, against +52.0, +40.8 and +38.6 dBm with the smaller loads. The bound has a median of +46.1 dBm and 0.3 % below +40 dBm, against 6.6 %.
- Trimmed with the load lever the median is +62.0 dBm and 33.9 % of the seeds stay under +60 dBm; with both levers +69.1 dBm and 7.2 %, and the worst of 8 under +60 dBm in 46 % of the groups. On the sign-off's seeds the model's load codes lie -3 to +4 codes from the transistors' with their sign on all 8, and trimmed at its own codes the model reads -0.40 to +1.00 dB from the transistors.

The paragraphs below give the record at 021228b, on the core-only netlist with the smaller loads, which the trim work used.

The first record, at 4358c60 on Magic's finger netlist of the old quad against the sign-off run at c2dd4bc, gave +61.6 dBm nominal against +61.4 dBm, an estimate 2.9 dB below to 4.7 dB above the transistors (better on seeds 1 to 4), worst of 8 +45.08, +43.85 and +38.79 dBm for the transistors, the estimate and the bound, and a median of +52.0 dBm over 1,000 seeds.

On the old quad the estimate's miss on seeds 1 to 4 was the block's and not the linear sum's. The quad block run with a seed's full set of deviations at once gave +56.46, +58.84 and +44.96 dBm for seeds 2, 3 and 6, within 1.1 dB of the linear estimate and 5.0, 2.2 and -0.1 dB from the transistors (runs of the bench's functions in /tmp on the same inputs, not kept). The Norton drive leaves out the input pair's answer to the DP swing at the LO and its harmonics, and the input pair sits 21 mV above its vdss at typical, which is also why the slopes follow the DP network so closely. Three models were recorded: the single-RC network (estimate better than the transistors on 2 of 8 seeds, worst of 8 +42.99 dBm), the fitted network (4 of 8, +43.85 dBm) and its in-phase bound (0 of 8, +38.79 dBm). The bound is the model that the requirement accepts; the estimate's miss is listed in `signoff/pending`. Mismatch of the input pair, the injector, the bias and the LO coupling is not in the model; an earlier perturbation of the input pair and the sinks on the schematic moved the bin by under 0.02 uV (section IM2 injection target).

**Trimmed distribution.** The same record trims every seed of the estimate (`model/iip2_trim.py`). A lever moves both complex parts of the 20 MHz bin by a fixed phasor a code, taken from the model's own slopes:

- The load lever is the slope of the load deviation times minus half its step. A positive code adds 0.05 % to the IFP load's conductance, and the IFP load's deviation from the pair's mean falls by half of that. Per code it moves the f2 - f1 part by 0.87 uV at +167 degrees and the 2f1 - 2LO part by 0.46 uV at +151 degrees.
- The gate lever is the slope of s1's threshold times minus its step, because an offset +d on s1's gate (LGP, on DP) is its threshold lowered by d. At 0.25 mV a code it moves the two parts by 0.16 uV at -159 degrees and 0.10 uV at +38 degrees. Its step and range are a study (0.25 mV and +-63 codes by default, set through `IIP2_TRIM` of the make target).

Each seed takes the code with the least |f2 - f1| + |2f1 - 2LO| over every integer code, and for both levers together over the whole grid of both codes, in numpy. The bound is not trimmed, because a trim works by cancelling phasors. Over the 1,000 seeds (estimate with injection, same run, IIP2 in dBm):

| Case | Median | 1 % | Least | Below +60 dBm | Worst of 8, median | Worst of 8 below +60 dBm, of 125 groups |
|---|---|---|---|---|---|---|
| Untrimmed | +51.98 | +40.81 | +38.60 | 88.2 % | +44.75 | 100 % |
| Load lever (the circuit's, 0.05 %, +-63) | +61.89 | +53.32 | +51.06 | 33.4 % | +56.22 | 94.4 % |
| Gate lever (0.25 mV, +-63) | +53.40 | +41.76 | +39.52 | 77.6 % | +46.13 | 100 % |
| Both levers | +68.14 | +57.50 | +55.28 | 6.5 % | +60.56 | 41.6 % |

- The load lever alone lifts the median by 9.9 dB, but a third of the seeds stay below +60 dBm, and so does the worst of 8 in 94 % of the groups. The model thus agrees with the transistor search that one real code does not reach the trimmed row.
- The gate lever alone gains 1.4 dB at the median. The load term is the largest of the model on the symmetric quad (7.5 uV of f2 - f1 per standard deviation of the load draw, against 0.8 to 1.5 uV for each switch's threshold, width or length), so a seed's 2f1 - 2LO part over its f2 - f1 part sits near the load's ratio of 0.53 at -16 degrees (median over the seeds 0.52 at -12 degrees). The load lever moves the parts in that ratio, and the gate lever in the threshold's, 0.59 at -164 degrees.
- Both levers together leave 6.5 % of the seeds and 42 % of the groups of 8 below +60 dBm (least +55.3 dBm). Two real codes cannot null the four real numbers of two complex parts, so every seed keeps a residue. The gate step hardly matters: 0.5 and 1 mV a code, at +-63 or +-31 codes, moved every figure of the table by under 0.3 dB, and 0.125 mV over +-63 codes left the both-lever figures within 0.01 dB (the record's generator with `--gate-step` and `--gate-limit` on the same runs, not kept). At 0.25 mV 2.8 % of the seeds end at the edge of the range with the gate lever alone, and none with both.

Against the transistor search on the sign-off's seeds (`doc/records/trim.md`, and the `trimmed` bench in the fresh-clone CI run at 479d7dc), the model's load code has the transistors' sign on all 8 seeds and lies -6 to +4 codes from theirs:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| Transistor code | -10 | +16 | +1 | -4 | +10 | -7 | -6 | +8 |
| Model code | -10 | +10 | +5 | -2 | +11 | -7 | -8 | +10 |
| Transistors, trimmed (dBm) | +67.48 | +54.87 | +62.83 | +65.54 | +65.97 | +65.05 | +61.52 | +62.11 |
| Model at its own code (dBm) | +69.25 | +56.29 | +65.67 | +65.10 | +67.76 | +65.22 | +61.55 | +63.36 |
| Model at the transistor code (dBm) | +69.25 | +49.96 | +55.47 | +60.31 | +67.52 | +65.22 | +59.61 | +60.80 |
| Model, both levers: load, gate code | -10, +1 | +7, +22 | +6, -8 | -2, -4 | +11, -3 | -7, -2 | -9, +4 | +11, -10 |
| Model, both levers (dBm) | +69.46 | +67.82 | +75.56 | +67.54 | +70.55 | +65.78 | +61.60 | +67.78 |

Trimmed at its own codes the model reads 0.44 dB below to 2.85 dB above the transistors, and seed 2 is the worst of 8 in both (+56.29 against +54.87 dBm). So the model is optimistic by up to 2.9 dB after trim, while its untrimmed estimate is within 1.3 dB of the transistors on seeds 1, 2, 5 and 6. At the transistors' codes it reads 7.4 dB below to 1.8 dB above them, because a null is sharp and a few codes apart cost several dB. The model leaves out the trim banks' imbalance at code 0 (the circuit's nominal +84.3 dBm against the block's +91.5 dBm), the bit switches' share of each step (2 to 3 %), and any bend of the gate lever beyond the 2 mV slip that its slope comes from, whereas the gate codes picked on these seeds reach 10 mV alone and 5.5 mV with the load lever. With both levers the model puts the worst of these 8 seeds at +61.60 dBm (seed 7), which no transistor run has checked yet.

The planted slip that moves a model figure is the core's rppd at half its length (`tests/faults/core_resistor_halved.patch`): it raises the bias currents and the input pair's gm, and power at typical reads 19.5 mW against 11 mW (`power`, schematic leaves of the bias).

## Failures and fixes

- IIP3 of -3.46 to -6.97 dBm at the four crossings of ff transistors with wcs passives (`twotone` at commit e4bb750, schematic, no mismatch). Cause: the bleed replica referred the quad's current to one PMOS Vsg over an rppd, so with wcs passives and fast transistors the quad carried 0.73 to 1.00 mA while its switches kept up to 399 mV of unused margin. The crossing configuration had picked one supply and temperature per pairing of transistors and passives and missed three of the four. Fix: a replica loop that holds the headroom above DP (section Quad current by headroom), and the whole grid of 16 crossings in the crossing configuration.
- The steering pair could not open the bleed at fast corners when its output drove VBP directly (`op`, fast_hot, edited copy): VBP sat at 0.51 V, below the pair's common source, so the steered device was cut off and the headroom fell to 0.21 V against a reference of 0.41 V. Fix: the steered current reaches the VBP diode through a PMOS and an NMOS mirror.
- The first bleed loop oscillated near 500 MHz with 13 mV at VBP (a step into FR on an edited copy of the `bleed_loop` bench, typical). Cause: the VBP diode, the PMOS mirror node and FR each put a pole between 200 and 400 MHz, with no dominant one. Fix: 2 pF from VBP to VDD as the dominant pole, and the VBP diode at L 0.3 um for more loop gain; the phase margin is now 71 degrees at the worst corner. The IIP3 steps made before this fix carry the ripple, and they are marked so in section Quad current by headroom.
- A REF made as a core copy through an rppd held 0.08 V more headroom at the fast and hot corners than at typical, which left ff_wcs_low_hot at -3.39 dBm at best over the REF resistor (`twotone`, edited copies). Cause: I times R from a constant-gm core grows as 1/(mobility x R). Fix: REF a weak-inversion Vgs below VBLO, which follows the switches' threshold.
- The first step-response version of the loop bench showed no loop gain. Cause: the hold capacitor of 1 F sat behind 1e12 ohm, and at that ratio of conductances ngspice pinned VBP. Fix: the hold capacitor's own value is the parameter (1 fF or 1 F), and the bench became an .ac one.
- The planted injection slip is no longer caught (fault check of the signoff run at c1295a8). With the quad at its headroom, IIP2 rose from +41.62 to +47.43 dBm on the same 8 seeds, and the slip (aux sources to VSS) takes it to +42.29 dBm, above the row. Three other injection slips were tried on the 8 seeds (edited copies, `signoff sim ... twotone --samples 8`): four mirror outputs a side gave +45.68 dBm, both aux gates coupled from SP +47.54 dBm, and both mirror outputs into DP +47.60 dBm. Cause: the 1:8 mirror keeps every injector slip small against the quad's own IM2. Fix: none without weakening the design; the entry stays and is listed in `signoff/pending`. Since the injector is simulated from its extraction, the patch to its schematic no longer reaches the rows at all (+45.08 dBm with and without it, fault check of the signoff run at c2dd4bc). The fault now patches what is simulated, the injector's schematic and its layout script together (a via array drops the TAIL plate onto the ptap strip beneath it), and is aimed at the shortest bench whose row sees it, `inj20` of the injector's own configuration: the 20 MHz injection falls to 0.0002 to 0.037 uA against its window of 0.04 to 0.18 uA at the four corners, and `signoff run signoff/im2_injector.toml` catches it in 89 s (at 8d74fc1). The iip2 row still does not see this slip, for the reason above.
- Gain of 4.20 dB at fast_hot and IIP3 of -5.97 and -4.53 dBm at slow_cold and fast_hot (sign-off run at d582f05, schematic). Cause: the quad carried a fixed fraction of an input current that spans 3 to 1 over the corners. Fix: bleed sources whose gate is set by a replica of the load drop, a 1:8 injection mirror and sinks 10 % wider (section Corners). The rows now hold with 2.9 dB of gain and 1.2 dB of IIP3 to spare.
- The first replica (one stage, an 8 um diode) left IIP3 at fast_hot at -5.15 dBm (twotone, fast_hot, schematic, edited copy). Cause: the diode carried the whole fast_hot bleed over 5, so it ran in strong inversion, its Vsg reached 0.83 V and the load drop target rose with it, leaving the switches at the edge of saturation. Fix: a second mirror stage, so the diode can be wide and near weak inversion.
- Power-down current rose to 3.8 uA at fast_hot with the first bleed sources (powerdown, fast_hot, schematic). Cause: with EN low VBP rested one threshold below VDD through its diode, and the wide bleed sources leaked. Fix: a PMOS pulls VBP to VDD from ENI, and the current came back to 1.82 uA.
- The planted injection slip, the aux sources wired to VSS, leaves only 1.7 times the uncancelled IM2 on the worst seed (IIP2 +37.03 against +41.62 dBm in the fault check of the sign-off run at 6b7b38d, schematic; +38.75 against +43.09 dBm when it was first tried), not the three times that the review asked for. Cause: at 1:8 every injector slip reaches DP divided by 8. It failed iip2 then; no stronger single slip was found in the time (a 1:1 mirror or a larger tail capacitor scale the injection by less). Since the quad current follows its headroom it is no longer caught (first item of this list).
- IIP2 improvement goal missed after three recorded attempts (typical, schematic, worst of 8). Attempt 1: the first-cut injector gave -0.17 dB in the sign-off run before this step (+42.8 against +43.0 dBm). Attempt 2: the diagnostic's ideal injection at its fitted point gave +2.52 dB (+45.47 against +42.95 dBm, run `build/sim/target_1`). This bounds any injector that squares SP and SN into DP and DN on that quad. Attempt 3: with the quad's own IM2 lowered by unit switches, the ideal injection gave +0.62 dB (+44.97 against +44.35 dBm, run `build/sim/im2_target`), and the first-cut injector +0.26 dB in the sign-off run (+44.61 against +44.35 dBm). Cause: the IF IM2 comes from switch threshold, switch length and load mismatches, and each needs a different injection to null it (section "IM2 injection target"). Fix: none within the plan; the goal is pending with its best figure, +0.26 dB measured.
- A whole diagnostic run was lost once. Cause: a second `signoff sim` of the same bench without `--out` empties the folder of the first. Fix: `make target` writes to its own folder, and the fit reads the point from the deck of the run that it fits, not from the bench file.
- Gain of 4.5 dB in the first two-tone run (design bias). Cause: the bench had lost its VBA, VBB and VBLO sources, so the quad gates floated to 0.48 V through the LO bias resistors. Fix: the sources were restored, and gain came to 8.8 dB at typical.
- First block-bench run of the injector (design bias): the injected common-mode current at 4.82 GHz lagged the input pair's own by 55 degrees past antiphase and was 2.5 times too small. Cause: a 1 pF aux tail capacitor bypassed the tail fully, so nothing offset the mirror's lag. Fix, partial: the tail capacitor was cut to 0.15 pF, whose partial degeneration leads the injection by about 30 degrees more.
- First bias leaf: the input pair carried 1.26 mA against 2 mA (`op` bench, typical). Cause: SP sat at 0.14 V, below the sinks' vdss of 0.17 V, so the sinks were in triode. Fix: the SR resistor was raised and the stack retuned, so SP now sits 50 mV above the sinks' vdss.
- The VBLO replica branch carried 70 uA where its mirror gave 104 uA (`op` bench, typical). Cause: VBLO at 1.065 V left its 10/0.5 um PMOS source 0.135 V, less than its vdss. Fix: wider PMOS sources (40/0.5 um) at lower overdrive, and a lower stack through a wider input pair (120 um) and wider sinks (240 um). At typical that single-unit source then gave 113 uA against 126 uA in the VG branch.
- Switches of 90/0.2 um, tried to lower VBLO by 70 mV: worst-of-8 IIP2 fell to +35.7 dBm and IIP3 to -2.0 dBm, against +43.3 dBm and -0.1 dBm with 60/0.13 um switches on the same bias (`signoff sim signoff/jarmix.toml twotone --corner typical`, schematic). The longer switches also moved DP up by 50 mV at the same VBLO, so part of the loss may come from the smaller switch Vds. Fix: the quad stays at 60/0.13 um.
- IIP3 of -3.6 dBm at typical with the wider input pair at 1.63 mA (twotone, typical, schematic). Cause: with 0.77 mA a side bled by the first-cut mirror, the quad carried only 0.86 mA a side against a two-tone peak near 0.5 mA. Fix: the input current was raised to 2.1 mA, and IIP3 came to -0.6 dBm at the same seed set and -0.4 dBm in the last sign-off run.
- Wake-up: VBLO took 177 ns to come within 10 mV when power-down grounded it (wakeup, typical, schematic). Cause: 110 uA charging about 8 pF (the decoupling and the two LO coupling capacitors through 2 kohm). Fix: VBLO rests at VDD in power-down with the replica stack cut at its foot by ENI, which brought it to 95 ns.
- Wake-up, second step: with the wider PMOS sources VBLO took 123 ns at typical and 186 ns at slow_cold (the sign-off run). Two causes were seen in the waveforms of the wake-up run at slow_cold. VBLO fell to 0.74 V against 0.93 V while the replica diode discharged it into a stack whose sources were not yet on, and its recovery then followed a time constant near 30 ns, from 1/gm plus about 3 kohm of rppd in the replica branch driving about 8 pF. Fix: the foot switch takes its gate from NG, so the stack opens only once the core runs, and VG rests at VDD too. The VBLO branch carries three mirror units with its rppd scaled down by three, and its decoupling was cut from 1.9 to 1 pF. VBLO now settles at 47 ns at typical and 88 ns at slow_cold.
- The power bench printed no figure. Cause: `{vdd}` inside `.control` is not expanded. Fix: the power is the mean of -v(VDD) x i(vdd) over whole LO periods.
- The benches could not print their CPU time with ngspice's own `rusage`, which times the wall clock in this build. Fix: `bench/cpu_time.sh` reads the user and system time of the ngspice process from /proc, called with ngspice's pid (`$$` in a deck).
- The IM2 block bench selected the aux pair's input with `.if` between two runs. After `reset` the injector drew a different mismatch (aux currents 357.8 and 362.9 uA became 360.0 and 371.2 uA on one seed). Fix: the bench selects the input through two resistor switches set by a parameter, so both runs keep one circuit and one draw.

- An earlier operating point warned "singular matrix: check node xdut.xinj.gap" before gmin stepping. No run of the current circuit shows it: the run logs of the whole sign-off run and of the op bench at the four corners were searched for it. GAP and GAN reach DC only through their 10 kohm rppd from VBA, so a deck that leaves VBA undriven, as the bench of the first failure above did, has no DC path there. That deck no longer exists, so the cause was not reproduced. Runs that start in power-down (powerdown, the wake-up run) still pass through dynamic gmin stepping, because the replica nodes SR and DR float there, and it completes.

- Model IIP2, first network: the rest of the DP node as one conductance and one capacitor fitted at 2.41 GHz left the 20 MHz common-mode admittance three times too high, and the estimate read better than the transistors on 2 of 8 seeds (worst of 8 +42.99 against +45.08 dBm). Fix: a per-side network with a series RC, fitted at 20 MHz, 2.41 GHz and 4.82 GHz. The estimate then read better on 4 of 8 seeds, and a run of the quad block with each seed's whole set of deviations agreed with the linear sum within 1.1 dB, so the miss lies in the block's Norton drive. The in-phase bound became the model of record and the estimate's miss is listed (section Model).
- The held input-stage deck asked for two .ac points in one `ac lin 2` line and wrote one. Fix: one `ac lin 1` a frequency.
- The first full `model_iip2` run stopped at signoff's 30-minute limit while three other workers shared the machine. Fix: the bench's limit is 60 minutes; alone it takes about 25 CPU-minutes.
- A threshold slip renames the gates of its switch, and the next slip no longer found that switch's devices. Fix: a gate named GATE_SWITCH still belongs to its switch.

- Power-down current of 5.84 uA at fast_hot once every source of the bench was counted (powerdown, design run at 794f64b, Magic's extraction of the core). Cause: VG rested at VDD in power-down, so the input pair stayed on, and the baseband's 0.6 V common mode drove 3.97 uA through the IF pins, the switches and the input pair into the 528 um of sinks at a gate of 0 V. The bench had counted only VDD. Fix: an NMOS grounds VG from PD, and the total is 1.77 uA; wake-up grew by 2 to 11 ns (81, 104, 104 and 54 ns against 71, 95, 93 and 52 ns).
- The merged netlist was expected to draw the schematic's mismatch number for number, so that a seed could be compared between the two. It does not: a probe of the quad alone gave other delvto values at the same seed (design bench, typical). Cause: the kit's MOS wrapper takes another branch where the junction areas are given. Fix: none needed, since each device still draws once as in the schematic; the notes say that the numbers differ.
- Two `make merged` builds started together in separate copies failed in IHP's PCell library, which writes and removes fixed files such as `/tmp/via_stack_code_pre.py` while it loads. Fix: build the layouts of separate copies one after the other; a single `make` in one copy, as CI runs it, draws the leaves in turn.
- IIP3 margin at the crossings and under mismatch below 1 dB after three attempts (section Crossings on the extracted core). Listed.

- A two-tone design run with the tones at -15 dBm (`--at arf=0.0794`, typical) printed IIP3 -10.87 dBm and IIP2 +48.94 dBm. Cause: the measurement took the input level from the conditions file, while the deck had driven the level that `--at` set, so both intercepts were referred to -25 dBm. The gain was right, because it uses the recorded RF. Fix: the deck writes its tone amplitude beside its samples as `arf`, as it writes the LO, and the post script refers both intercepts to the level of the record, failing where the column is missing or differs between the two runs. The same run with the fix, at d10e19e (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 0 --at arf=0.0794`, merged extraction of the old quad) gave IIP3 -0.87 dBm and IIP2 +58.94 dBm against -0.14 and +61.66 dBm at -25 dBm, so IIP3 at -15 dBm lies 0.73 dB under the -25 dBm figure, inside the 1 dB allowed, while the gain compresses by 0.80 dB (8.39 against 9.19 dB).

- IIP2 worst of 8 fell to +39.70 dBm, under its row, once the DC block was drawn (`signoff sim signoff/jarmix.toml twotone --corner typical --samples 8`, merged extraction). Cause: the kit's DRC allows at most 5625 um2 of MIM in one device, so each side of the DC block became two units, and the two extra capacitors ahead of the transistors in the netlist shifted every later mismatch draw. The new set of 8 seeds reached the tail of the untrimmed distribution that the model shows (0.6 % of parts under +40 dBm). Fix: the IF loads, the largest term of that tail, at four times the area, which put the worst of the same 8 seeds at +43.78 dBm (section if_load).

- The first gate-offset probe put its DC sources into an edited copy of the quad's merged netlist, and signoff refused it as no extraction of the cell (ideal sources, nets not in the layout). Fix: the probe ran the quad from its schematic with the gate nets split at the top, which is why its seeds differ from the merged extraction's (section IIP2 trim). Two of its 8 seeds at slow_cold and fast_hot each ended killed (exit -9) on the loaded machine, so those corners have 6 seeds.
- The first `make trim-rows` ran the two-tone bench with its 8 mismatch samples at each code, because `--at` alone keeps the rows' samples. Fix: the target passes `--samples 0`. Its record then failed every run whose rows missed at a code, because `signoff sim` exits non-zero for a missed row as well as for a failed simulation. Fix: the record fails a run only where its log names failed runs or no row missed, with tests for both cases.
- The if_load of the drawn mixer keeps 2.1 fF more to VSS on IFN than on IFP (6.66 against 4.58 fF, merged extraction at 20baeaa), the IF capacitor's bottom plate. The nominal IIP2 row holds at +83.86 dBm at worst, so the single MIM stays; two MIMs crossed would balance it.

## Run time

Each bench prints the CPU time of its ngspice run as `cpu_s`. In the sign-off run a two-tone pair (both tone-2 phases) took about 52 s at typical, the wake-up pair 92 to 96 s, and s11, power, power-down and start-up 0.4, 5.1, 9.9 and 1.8 s at typical. The IM2 block bench took 60 s with its three runs (`signoff sim`, typical). The IM2 target diagnostic took 185 to 195 s a seed for its four pairs, and `make target` about 3.5 minutes on 8 cores. The whole `signoff run signoff/jarmix.toml` took 3.7 minutes on 8 cores (26 CPU-minutes). One whole `.ci/run` in a fresh clone, with the shared folder beside it as CI has it, took 3 min 10 s on 8 cores (20 CPU-minutes), venv and packages included. That run was made on the circuit just before the last wake-up change of the bias, which added no bench time. With the IM2 target work and the unit quad, the whole sign-off run took 3.6 minutes (24 CPU-minutes), and one whole `.ci/run` in a fresh clone at commit 0d0d803 took 3 min 57 s (25 CPU-minutes), with 94 pytest tests passed and SIGNOFF OPEN. With the corner work and the planted fault, the sign-off run spends about 256 s on the rows and 74 to 89 s on the fault check, which reruns iip2 on its 8 seeds with the fault applied. One whole `.ci/run` in a fresh clone at commit b5d325f took 6 min 8 s on 8 cores, with 98 pytest tests passed and SIGNOFF OPEN. The design bench `wakeup_toggle` takes 180 to 200 s of CPU a corner, and the crossing run about 3.3 minutes for its rows plus 90 to 100 s a corner for the IM2 block bench. With the bleed loop, the whole sign-off run at c1295a8 took 9.8 minutes on 6 cores (42 CPU-minutes) while other simulations shared the machine; its fault check took 180 s. The `bleed_loop` bench takes under 1 s a corner.

**Merged extraction and the CI budget.** At 5a615d3 one `.ci/run` in a fresh clone took 368 CPU-minutes (38 minutes on 8 cores), most of it in extracted two-tone pairs of 300 to 900 s and in the injection fault, which reran 8 of them. With the merged extraction a two-tone pair takes 73 to 78 s of CPU at typical, the wake-up pair 131 to 136 s and the model bench 53 to 57 s a corner (sign-off run at 7e447a8), and the injection fault runs the injector's own inj bench in 85 to 89 s of wall time. The whole `signoff run signoff/jarmix.toml` at 7e447a8 took 5 min 23 s on 8 cores and 39 CPU-minutes. One whole `.ci/run` in a fresh clone at 8359861, with a read-only copy of the shared folder beside it, an empty HOME and CI=true, exited 0 after 12 min 19 s on 8 cores while a crossing run shared the machine, and took 50.4 CPU-minutes (user 49 min 46 s, sys 40 s of `time bash .ci/run`), against the budget of 120 CPU-minutes. No row, corner or seed was dropped.

**Symmetric quad, band to 5 GHz and trim.** The rows at 5 GHz add four two-tone pairs at the CI corners, the nominal IIP2 row reuses the corner runs, and the typical trimmed row adds 8 pairs. The trim search and the trimmed rows at slow_cold and fast_hot run in `make trim` outside CI, and the 5 GHz seeds and crossings in `make band5`. One whole `.ci/run` in a fresh clone at 2bbf94e, with a read-only copy of the shared folder beside it, an empty HOME and CI=true, exited 0 after 13 min 42 s on 8 cores and took 82.9 CPU-minutes (user 81 min 52 s, sys 59 s of `time bash .ci/run`), against the budget of 120 CPU-minutes: 400 pytest tests passed, jarmix ended SIGNOFF OPEN (the improvement goal and the trimmed row, both pending) and cg_pair, im2_injector and quad SIGNOFF PASS. No row, corner or seed was dropped.

**Every leaf drawn.** With the five other leaves drawn and simulated from their merged extraction, their own analog configurations, the trim's offset and power-down rows and the if_load layout fault, one whole `.ci/run` in a fresh clone at 1f4e615, with a read-only copy of the shared folder beside it, an empty HOME and CI=true, exited 0 after 16 min 53 s on 8 cores and took 101.4 CPU-minutes (user 100 min 9 s, sys 1 min 13 s of `time bash .ci/run`), against the budget of 120 CPU-minutes and the review's aim of 110: 430 pytest tests passed, jarmix ended SIGNOFF OPEN (pending items only) and all eight leaf configurations SIGNOFF PASS. The whole `signoff run signoff/jarmix.toml` at 20baeaa took 84 CPU-minutes of it on 8 cores, against 70 before the leaves were drawn, mostly in the wake-up and two-tone runs of the larger netlist. No row, corner or seed was dropped. The same check at d100666 took 106.6 CPU-minutes (17 min 45 s), and at 0595ab8, whose bias faults rebuild through the Makefile, 112.7 CPU-minutes (18 min 12 s, user 111 min 16 s, sys 1 min 24 s), both exit 0 with the same verdicts on an otherwise idle machine. That is within 120 but over the review's aim of 110, so the next bench added to CI needs room made first. The same check then went over the budget on changes that touch no circuit, bench or test: 123.0 CPU-minutes at 0d798eb (20 min 12 s, user 121 min 31 s, sys 1 min 27 s) and 132.2 CPU-minutes at 11c8a12, a datasheet change (21 min 57 s, user 130 min 32 s, sys 1 min 43 s), both exit 0 with the same verdicts, and 126.4 CPU-minutes at 82934d5, a change to this section alone (20 min 54 s, user 124 min 42 s, sys 1 min 39 s, exit 0, the same verdicts). Runs of the same netlist thus spread from 101.4 to 132.2 CPU-minutes, and CI is over its budget until it is made cheaper (`ci_budget` in `signoff/pending`).

## Open design problems

- IIP3 holds its row at every corner with 1.27 dB to spare at worst on the merged extraction (slow_cold, sign-off run at ba20fd2), but only 0.52 dB at the crossing ff_wcs_low_hot at 2.4 and at 5 GHz, and the worst of signoff's 8 mismatch seeds at slow_cold reads -2.95 dBm, 0.05 dB from the row (section Margin at 1.08 V). The budget puts the rest on the DP capacitance of the drawn leaves, which only a redraw of the input pair, the injector and the quad can lower. S11 has 2.3 dB to spare at fast_hot over 0.8 to 3 GHz and 1.9 dB over 0.8 to 5 GHz.
- With the LO at 5 GHz the gain at ss_bcs_low_hot keeps 0.93 dB (make band5 at 69f708f).
- The stack margins miss 50 mV at the 1.08 V corners (section Operating point). A switch with a lower Vgs at the crossing would free the room.
- The constant-gm core's current rises 21 % over the supply range. The bleed loop keeps it from the quad, but the input pair still sees it.
- On the drawn mixer one of signoff's 8 seeds reads +38.86 dBm at slow_cold untrimmed, under +40 dBm, while the IIP2 row, judged at typical, holds with +43.78 dBm (section IIP2 trim). The untrimmed tail at the corners has no row of its own.
- The IIP2 trim reaches +53.91 dBm worst of 8 at typical on the drawn mixer against its aim of +60 dBm (+54.87 dBm on the core-only netlist), because one real code cannot null both parts of the 20 MHz bin on every seed, and the typical codes do not hold at slow_cold and fast_hot. A gate offset by pair with the load balance would reach about +59.7 dBm at typical and +53 dBm at the corners on ideal sources, and needs a quad with four gate nets (section IIP2 trim).
- The IIP2 improvement from injection is out of reach of an injector into DP and DN on this quad (section "IM2 injection target"). The IIP2 row itself is met with 8.0 dB to spare on signoff's seeds (sign-off run at ba20fd2, merged extraction), and the improvement measured +0.01 dB.
- Power-down keeps 0.13 uA to the 2 uA stretch limit at fast_hot with every source counted (sign-off run at ba20fd2), 0.11 uA less than before the input pair moved to L 0.13 um, whose off current is higher.
