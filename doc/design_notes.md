# Design notes

These notes keep the sizing of jarmix, its operating point and each design failure met on the way, with its cause and fix. Every figure names the run that made it. "Schematic" means the hand-written leaves simulated with the kit's models and estimated wire loads through `signoff sim` or `signoff run`. Figures marked "design bias" come from runs made before the bias leaf existed, with the bias nodes held by bench sources.

## Operating point

The bias leaf is a constant-gm core (a 1:4 NMOS pair at L 0.18 um over a 6.6 um rppd, with a PMOS mirror) that feeds five branches through wide PMOS sources at low overdrive. Every level of the stack is set by a replica standing on an rppd, because I times an rppd follows Vdsat when the current comes from a constant-gm core.

- VG: an input-pair replica (diode) on node SR. SR carries the VG and VBLO branches through 0.45 kohm and an NMOS foot switch, so SP sits near the replica's source.
- VBLO: a switch replica (diode) on node DR, 0.67 kohm above SR. DR models DP, and VBLO is DR plus the switch's Vgs near the crossing density. This branch carries three mirror units (about 340 uA), so that its output resistance times the 7 pF that VBLO drives (its decoupling and the two LO coupling capacitors through 2 kohm) stays under 8 ns.
- VBN and VBB: NMOS diodes at the length of the sinks and of the injector tail (1:20 to each sink, 1:7 to the tail).
- VBA: an aux-pair replica on 2.3 kohm, so the injector tail sits near 0.27 V.
- PD is EN inverted, and a second inverter gives ENI for the PMOS switches.

In power-down every PMOS source is off (PG at VDD), the NMOS gate lines NG, VBN, VBB and VBA are grounded, and VG and VBLO are pulled to VDD. The foot switch of the replica stack takes its gate from NG, so the stack stays open until the core runs and VG and VBLO have no path to discharge before their sources are on. Once it closes, the replica diodes pull VG and VBLO down to their levels in a few nanoseconds, from above, where the sources alone would need 30 to 80 ns to charge them from VSS. The LO gates follow VBLO through their 2 kohm resistors. Start-up is a weak PMOS (0.3/8 um) that pulls node SU high while NG is low, so that an NMOS injects current from the PMOS gate line into NG. Once the core runs, a sense NMOS holds SU near VSS.

Operating point at typical with the LO at rest, so the quad is at the crossing (`signoff sim signoff/jarmix.toml op --corner typical`, schematic):

| Quantity | Value |
|---|---|
| Input pair current, each side | 2.14 mA |
| gm + gmb of the input device | 24.2 mS |
| Aux pair current, each device | 0.40 mA |
| Core branch current | 130 uA |
| Supply current | 6.26 mA |
| SP, DP, IF common mode | 0.224, 0.447, 0.768 V |
| VG, VBN, VBLO, VBA, VBB | 0.796, 0.444, 1.037, 0.848, 0.475 V |

The stack at the four corners, from the same bench at each corner (schematic, LO at rest). The bench was run again at the four corners after the quad became unit switches, and the switch current, vdss, DP, IF and VBLO came out the same to within 1 mV. Margins are Vds less the model's saturation voltage (vdss). The VBLO limit is VDD - 0.1 V.

| Corner | Input current (mA) | gm + gmb (mS) | Sink margin (mV) | Input pair margin (mV) | Switch margin (mV) | VBLO (V) |
|---|---|---|---|---|---|---|
| typical | 2.14 | 24.2 | 56 | 33 | 155 | 1.037 |
| slow_cold | 1.16 | 18.1 | 40 | 25 | 365 | 0.943 |
| slow_hot | 1.74 | 18.7 | 6 | -17 | 148 | 0.963 |
| fast_hot | 3.49 | 29.4 | 72 | 25 | -77 | 1.139 |

The corners are not closed yet. The input current spans 3 to 1 from slow_cold to fast_hot, because the constant-gm core's current goes as 1/(mobility x R squared) and its gm does not hold the input pair's gm across process (18 to 29 mS). At fast_hot the load drop grows with the current and the switches leave saturation, which is why gain falls to 4.3 dB there. At slow_hot the input pair sits below its vdss. The VBLO sources work near the edge of saturation, 0.16 V below VDD at typical: they give 336 uA where the VG branch's single unit gives 126 uA, and 255 against 107 uA at slow_hot, so VBLO is partly set by the supply.

## Device choices

The Vth(L) bench (`make vth`, the design bench `vth` at the four corners, schematic) gives a constant-current threshold of 0.379 V at L 0.13 um and 0.483 V at slow_cold, falling to 0.268 V and 0.376 V at L 0.25 um.

| Device | Size | Reason |
|---|---|---|
| Input pair | 120/0.18 um, 2.1 mA | gm + gmb of 24 mS (41 ohm), Vdsat near 0.19 V |
| Sinks | 240/0.3 um | Vdsat near 0.17 V, so SP sits at 0.22 V with 50 mV of margin |
| Switches | 4 units of 15/0.13 um each | about 0.2 pF of gate per LO pin, lowest Vgs at the crossing; four units average the kit's length deviation, which it draws once an instance |
| Loads | rppd 5 x 5.6 um | about 320 ohm with heads and header, 29 um2 for matching |
| Bias PMOS sources | 40/0.5 um | low overdrive, so the VBLO source keeps headroom near VDD |

## Typical figures

From `signoff run signoff/jarmix.toml` with the quad of unit switches (schematic): conversion gain 9.82 dB, S11 at most -11.95 dB, IIP3 -0.43 dBm, IIP2 +44.6 dBm worst of 8 with injection and +44.3 dBm without, wake-up 61 ns, power 7.53 mW, start-up current 6.26 mA, power-down current 0.025 uA. In the same run the start-up bench shows the core reaching half its final current 5.9 us into the 10 us supply ramp (about 0.71 V of supply) and 130 uA at its end, and 7.7 us at slow_cold. The wake-up bench times the gain and the bias nodes from the EN edge, each against a reference run started enabled. The node figures are the end of a trailing window of one IF period (20 ns), so they read up to 20 ns late:

| Corner | Gain within 0.5 dB (ns) | VBLO within 10 mV (ns) | LGP within 10 mV (ns) | DP within 10 mV (ns) |
|---|---|---|---|---|
| typical | 61 | 47 | 55 | 60 |
| slow_cold | 94 | 88 | 96 | 92 |
| slow_hot | 75 | 54 | 64 | 81 |
| fast_hot | 53 | 32 | 38 | 52 |

At slow_cold the core needs about 50 ns from the EN edge to reach its current, and the bias nodes settle within the next 40 ns.

The IM2 block bench at typical (`signoff sim signoff/jarmix.toml im2_block --corner typical`, schematic, no mismatch) prints the common-mode current into the quad with the quad held at the crossing. Without injection it is 1.04 uA at -137 degrees at 20 MHz and 3.70 uA at 6 degrees at 4.82 GHz. The first-cut injector adds 0.26 uA at 19 degrees and 0.65 uA at 163 degrees.

## IM2 injection target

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

## Failures and fixes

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

## Run time

Each bench prints the CPU time of its ngspice run as `cpu_s`. In the sign-off run a two-tone pair (both tone-2 phases) took about 52 s at typical, the wake-up pair 92 to 96 s, and s11, power, power-down and start-up 0.4, 5.1, 9.9 and 1.8 s at typical. The IM2 block bench took 60 s with its three runs (`signoff sim`, typical). The IM2 target diagnostic took 185 to 195 s a seed for its four pairs, and `make target` about 3.5 minutes on 8 cores. The whole `signoff run signoff/jarmix.toml` took 3.7 minutes on 8 cores (26 CPU-minutes). One whole `.ci/run` in a fresh clone, with the shared folder beside it as CI has it, took 3 min 10 s on 8 cores (20 CPU-minutes), venv and packages included. That run was made on the circuit just before the last wake-up change of the bias, which added no bench time. With the IM2 target work and the unit quad, the whole sign-off run took 3.6 minutes (24 CPU-minutes), and one whole `.ci/run` in a fresh clone at commit 0d0d803 took 3 min 57 s (25 CPU-minutes), with 94 pytest tests passed and SIGNOFF OPEN.

## Open design problems

- Gain at fast_hot and IIP3 at slow_cold and fast_hot miss their rows, from the bias's current spread above. The corners are the next design step after the injection.
- The IIP2 improvement from injection is out of reach of an injector into DP and DN on this quad (section "IM2 injection target"). The IIP2 row itself is met with 4.6 dB to spare on signoff's seeds. The first-cut injector still carries the bleed on its mirror outputs (the separate bleed sources of the plan are not built), because the injector is not resized while the gate is unmet.
