# jarmix datasheet

jarmix is a double-balanced active downconversion mixer for a duty-cycled wideband zero-IF receiver on IHP SG13G2. It converts 0.8 to 3 GHz to a baseband IF from a 1.2 V supply, and an enable pin powers it down between bursts. It must reach full gain within 300 ns of the enable edge. Every device is sg13_lv MOS, rppd or cap_cmim, and the circuit is hand-written SPICE under `ip/`.

The RF input is an inductorless common-gate NMOS pair, matched to the 100 ohm differential source by its own transconductance. A pseudo-differential auxiliary pair senses the input voltage, and a PMOS mirror injects its even-order current into the input pair's drains to cancel the common-mode IM2 that the quad would leak to the IF. The technique follows the IM2 injection of "A Wideband Low-Noise Inductorless CMOS Active Mixer With Improved Linearity" (H. Abbasi, M. Yavari), Section II.B. PMOS bleed sources take the part of the input current that the quad's headroom cannot carry. A loop in the bias around a one-24th replica of a core side sets their gate, so that the IF common mode stays about 0.3 V above the input pair's drain at every corner.

| Block | Leaf | Function |
|---|---|---|
| RF coupling | `rf_dcblock` | 12 pF cap_cmim a side |
| Input pair | `cg_pair` | common-gate NMOS pair (120/0.18 um) over NMOS sinks |
| IM2 injector | `im2_injector` | auxiliary pair, 1:8 injection mirror into DP and DN, bleed sources |
| Quad | `quad` | NMOS switching quad, four 15/0.13 um units a switch |
| LO bias | `lo_bias` | 3 pF LO coupling, 2 kohm rppd from VBLO to each gate |
| IF load | `if_load` | 274 ohm rppd loads, 0.5 pF across the IF, PMOS power-down header |
| Bias | `bias` | constant-gm core with start-up, replica levels, bleed loop, EN inverters |
| IIP2 trim | `if_trim` | two banks of six binary-weighted rppd conductances, one in parallel with each IF load, set by the TRIM pins (section Trim) |

## Pins

The top subcircuit is `jarmix VDD VSS EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS` in `ip/jarmix.sp`; the TRIM pins are in section Trim.

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V nominal, 1.08 to 1.32 V |
| VSS | supply | ground |
| EN | input | CMOS enable, high is on. Low turns off the bias, the input pair and the IF load header |
| RFP, RFN | input | RF, 100 ohm differential, DC-blocked on chip |
| LOP, LON | input | LO, AC-coupled on chip, gates biased from VBLO |
| IFP, IFN | output | IF, DC-coupled, common mode 0.74 V at typical (op bench, sign-off run, extracted core) |

## Operating conditions

The benches drive every port through a real source impedance and load the IF with the baseband filter input. The figures of this datasheet hold under these conditions.

| Parameter | Min | Typ | Max | Unit | Note |
|---|---|---|---|---|---|
| Supply voltage | 1.08 | 1.2 | 1.32 | V | |
| Temperature | -40 | 27 | 85 | C | |
| RF frequency | 0.8 | 2.41 | 3 | GHz | gain and linearity at 2.41 GHz, S11 over the band |
| RF source | | 100 | | ohm | differential, 50 ohm a side |
| Two-tone test level | | -25 | | dBm | each tone, available power, tones at LO+10 and LO+30 MHz |
| LO frequency | | 2.4 | | GHz | sine |
| LO level | | 0.8 | | V | peak-to-peak differential EMF, 50 ohm a side |
| IF load resistance | | 5 | | kohm | per side, returned to 0.6 V in the testbenches |
| IF load capacitance | | 2 | | pF | per side |
| EN levels | 0 | | VDD | V | driven through 50 ohm, 0.1 ns edge in the wake-up bench |

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss with wcs passives, 1.08 V, -40 and 85 C) and fast_hot (ff with bcs passives, 1.32 V, 85 C). The crossings add every other combination of ss or ff transistors, wcs or bcs passives, 1.08 or 1.32 V and -40 or 85 C.

## Results

The figures come from two runs of the final circuit:

| Run | Command | Commit | Netlist |
|---|---|---|---|
| sign-off run | `signoff run signoff/jarmix.toml` | e0ad401 | `cg_pair`, `im2_injector` and `quad` from their merged extraction (capacitance only, fingers merged into the schematic's devices), the other leaves and the top from their schematics with estimated wire loads and plate estimates |
| crossing run | `make crossings JOBS=3` | 69f708f | the same netlist without the trim banks, no mismatch |

The circuit differs between the two commits only by the trim banks (leaf `if_trim`, code 0), which the crossing run does not carry; in the sign-off run they moved every row but the nominal IIP2 by under 0.03 dB against the run at ba20fd2 without them. The sign-off run's table labels every row "on the schematic", because the top is not drawn, although the three core leaves are simulated from their extraction. Its verdict was SIGNOFF FAIL only because the pending list of that moment still named the corner trimmed row, which had moved out of the configuration; with the pending list as committed the same failures are all pending (the improvement goal and the trimmed row, section Rows not met).

<!-- generated corners: values=build/signoff/jarmix/spec/values.csv config=signoff/jarmix.toml run="the sign-off run, `signoff run signoff/jarmix.toml` at commit 20baeaa" netlist="merged extraction of every leaf, wiring between the leaves estimated" -->

Generated by `doc/datasheet_tables.py` from `build/signoff/jarmix/spec/values.csv`, `build/signoff/jarmix/spec/table.md` and `build/signoff/jarmix/report.json`, written by the sign-off run, `signoff run signoff/jarmix.toml` at commit e0ad401 (merged extraction of the core, other leaves schematic). Row limits, worst values, goal values and every status below are taken from signoff's output. Edits here are lost when the script runs again.

| Row | Figure | Limit | typical | slow_cold | slow_hot | fast_hot | Status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| `cg_typical` | Conversion gain at typical (dB) | at least 6 | 9.54 |  |  |  | met on the schematic |
| `cg` | Conversion gain (dB) | at least 6 | 9.54 | 8.68 | 8.59 | 9.84 | met on the schematic |
| `s11` | Worst differential S11 over 0.8 to 3 GHz (dB) | at most -6 | -10.55 | -11.80 | -11.42 | -8.29 | met on the schematic |
| `iip2` | IIP2 (dBm) | at least 40 | 47.94, worst of 8 |  |  |  | met on the schematic |
| `iip2_no_injection` | IIP2 of the same 8 samples with the injected AC current removed and its DC kept (dBm) | at least 40 | 47.93, worst of 8 |  |  |  | met on the schematic (stretch) |
| `iip3` | IIP3 (dBm) | at least -3 | -0.31 | -1.72 | -0.93 | -0.85 | met on the schematic |
| `wakeup` | Enable edge to gain within 0.5 dB of its final value (ns) | at most 300 | 81 | 111 | 105 | 53 | met on the schematic |
| `power` | Supply power (mW) | at most 11 | 8.31 |  |  |  | met on the schematic |
| `startup` | Supply current after a 10 us supply ramp with EN high (mA) | at least 1 | 6.91 | 3.87 | 5.59 | 11.12 | met on the schematic |
| `model_cg` | Model conversion gain minus transistor conversion gain (dB) | at least -1, at most 1 | -0.21 | -0.44 | -0.26 | -0.03 | met on the schematic |
| `pd_current` | Supply current with EN low (uA) | at most 2 | 0.166 | 0.107 | 0.156 | 1.89 | met on the schematic (stretch) |
| `nf_dsb` | DSB noise figure at 2.4 GHz (dB) | at most 14 | 9.13 | 8.44 | 9.16 | 9.41 | met on the schematic (stretch) |
| `margin_sink` | Sink Vds less vdss (mV) | at least 50 | 39 | 24 | -10 | 60 | missed on the schematic (stretch) |
| `margin_input` | Input pair Vds less vdss (mV) | at least 50 | 26 | -9 | -13 | 92 | missed on the schematic (stretch) |
| `margin_switch` | Switch Vds less vdss at the LO crossing (mV) | at least 50 | 134 | 254 | 135 | 111 | met on the schematic (stretch) |
| `margin_vblo` | VDD - 0.1 V less VBLO (mV) | at least 50 | 67 | 40 | 19 | 86 | missed on the schematic (stretch) |
| `startup_quad` | Quad current a side after the 10 us supply ramp (mA) | at least 0.5 | 1.60 | 1.25 | 1.29 | 1.55 | met on the schematic |
| `bleed_pm` | Phase margin of the bleed loop (deg) | at least 45 | 92 |  | 105 | 71 | met on the schematic |
| `iip2_nominal` | IIP2 with no mismatch (dBm) | at least 75 | 84.32 | 82.18 | 84.02 | 85.52 | met on the schematic |
| `cg_5g` | Conversion gain with the LO at 5 GHz (dB) | at least 6 | 8.57 | 7.54 | 7.38 | 8.98 | met on the schematic |
| `iip3_5g` | IIP3 with the LO at 5 GHz (dBm) | at least -3 | -0.69 | -2.01 | -1.31 | -0.68 | met on the schematic |
| `s11_5g` | Worst differential S11 over 0.8 to 5 GHz (dB) | at most -6 | -8.76 | -8.74 | -8.67 | -7.87 | met on the schematic |
| `iip2_trimmed` | IIP2 worst of 8 mismatch samples at typical (dBm) | at least 60 | 54.87, worst of 8 |  |  |  | missed on the schematic |

| Goal | Figure | Limit | Value | Status |
| --- | --- | --- | --- | --- |
| `iip2_improvement_db` | worst `iip2` less worst `iip2_no_injection` (dB) | at least 6 | 0.01 | fail (pending) |

- `cg_typical` is not run at slow_cold, slow_hot, fast_hot: the whole mixer downconverting at the typical corner alone, ahead of the corner rows.
- `iip2` is judged on 8 fixed-seed mismatch samples, and the table shows signoff's worst of them.
- `iip2_no_injection` is judged on 8 fixed-seed mismatch samples, and the table shows signoff's worst of them.
- `power` is not run at slow_cold, slow_hot, fast_hot: the specification bounds power at the typical corner only.
- `bleed_pm` is not run at slow_cold: at slow_cold the input current is below what the quad's headroom takes, so the steering pair sends its whole tail to VDD, the bleed is off and the loop has no gain to cross 0 dB.
- `iip2_trimmed` is judged on 8 fixed-seed mismatch samples, and the table shows signoff's worst of them.

<!-- end of generated corners -->

Conversion gain is the differential voltage gain from the RF pins to the IF at RF 2.41 GHz and IF 10 MHz. S11 is an estimate with the LO at rest, so the quad is held at the LO crossing. The DSB noise figure is the model's estimate from input-stage .noise plus a switching-noise term, because ngspice has no periodic noise analysis. The supply current at typical is 6.93 mA with the LO at rest (start-up bench, sign-off run, extracted core).

## Band sweeps

The model runs its block extraction at 22 LO points from 0.8 to 5 GHz, with RF 10 MHz above the LO, at every sign-off corner, and the two-tone bench runs with its LO moved to 0.8, 2.4, 3 and 5 GHz at typical (`make band`, runs at 0848571 in `build/sim/band`, merged extraction of the core). The record with every point is `doc/records/band.md`. The specification's band ends at 3 GHz, and the figures at 5 GHz are the project's own.

| LO (GHz), typical | Gain, model / transistors (dB) | IIP3, model / transistors (dBm) | S11, model / transistors (dB) | DSB NF, model estimate (dB) |
|---|---|---|---|---|
| 0.8 | 8.49 / 8.86 | -0.62 / 0.08 | -11.02 / -10.96 | 9.25 |
| 2.4 | 8.99 / 9.19 | -0.56 / -0.14 | -11.44 / -11.38 | 9.28 |
| 3.0 | 8.91 / 9.03 | -0.51 / -0.28 | -10.78 / -10.73 | 9.40 |
| 5.0 | 8.39 / 8.25 | -0.16 / -0.48 | -8.54 / -8.52 at 5 GHz | 10.00 |

The model meets the transistor points within 0.37 dB of gain, 0.69 dB of IIP3 and 0.06 dB of S11. Over 0.8 to 5 GHz at typical the model's gain stays between 8.39 and 9.02 dB, IIP3 between -0.64 and -0.16 dBm and the DSB noise figure between 9.17 and 10.00 dB. At 2.4 GHz at the other corners the model's IIP3 reads -1.00, -0.59 and -0.69 dBm at slow_cold, slow_hot and fast_hot against -1.60, -0.56 and -0.57 dBm from the transistors. The noise figure is an estimate from .noise of the input stage and quad plus a quasi-static switching term, because ngspice has no periodic noise analysis.

The S11 bench, with the quad at the LO crossing, reads at worst -8.52, -8.32, -8.19 and -7.96 dB over 0.8 to 5 GHz at typical, slow_cold, slow_hot and fast_hot (`signoff sim signoff/jarmix.toml s11 --corner C` at 0d24ed6, merged extraction), each at 5 GHz.

With the LO at 5 GHz, `make band5` (runs at 0a48c08, merged extraction, record `doc/records/band5.md`) gives IIP2 of +45.30 dBm worst of signoff's 8 seeds at typical, and over the 17 crossings gain of at least 6.17 dB (ss_bcs_low_hot) and IIP3 of at least -2.15 dBm (ff_wcs_low_hot), without mismatch.

![Model gain against RF frequency, with the transistor points](band_gain.png)

![Model IIP3, noise figure and S11 against RF frequency](band_figures.png)

## IIP2 and the IM2 injection

IIP2 is judged on 8 fixed-seed mismatch samples at typical. The row `iip2_no_injection` runs the same seeds with the injector's aux pair sensing VSS, so the mirror's DC into DP and DN stays and its AC is gone. The improvement goal is the worst of 8 with injection less the worst of 8 without.

<!-- generated samples: values=build/signoff/jarmix/spec/values.csv config=signoff/jarmix.toml run="the sign-off run, `signoff run signoff/jarmix.toml` at commit 20baeaa" netlist="merged extraction of every leaf, wiring between the leaves estimated" -->

Generated by `doc/datasheet_tables.py` from `build/signoff/jarmix/spec/values.csv`, `build/signoff/jarmix/spec/table.md` and `build/signoff/jarmix/report.json`, written by the sign-off run, `signoff run signoff/jarmix.toml` at commit e0ad401 (merged extraction of the core, other leaves schematic). Row limits, worst values, goal values and every status below are taken from signoff's output. Edits here are lost when the script runs again.

| Sample | `iip2` (dBm) | `iip2_no_injection` (dBm) | `iip2_trimmed` (dBm) | `iip2` less `iip2_no_injection` (dB) |
| --- | --- | --- | --- | --- |
| 1 | 47.94 | 47.93 | 67.48 | 0.01 |
| 2 | 48.30 | 48.28 | 54.87 | 0.02 |
| 3 | 62.70 | 62.56 | 62.83 | 0.14 |
| 4 | 63.11 | 63.16 | 65.54 | -0.05 |
| 5 | 48.55 | 48.52 | 65.97 | 0.04 |
| 6 | 50.07 | 50.04 | 65.05 | 0.03 |
| 7 | 55.36 | 55.37 | 61.52 | -0.01 |
| 8 | 52.10 | 52.05 | 62.11 | 0.04 |
| worst of 8 | 47.94 | 47.93 | 54.87 | 0.01 |
| worst at | typical sample 1 | typical sample 1 | typical sample 2 |  |

<!-- end of generated samples -->

![IIP2 per seed with and without the injected AC](datasheet_iip2_seeds.png)

The plot is generated by `doc/datasheet_plots.py` (`make datasheet`) from the same values of the sign-off run (merged extraction).

The injection moves IIP2 by -0.05 to +0.14 dB on the 8 seeds, and the worst of 8 reads +47.94 dBm with it and +47.93 dBm without (sign-off run at e0ad401, symmetric quad). The IIP2 row holds with 7.9 dB to spare, and the improvement goal of 6 dB is missed by 5.99 dB. With the first quad drawing, at 7e447a8, the worst of 8 read +47.00 and +46.95 dBm. On Magic's finger netlist at c2dd4bc the worst of 8 was +45.08 and +45.07 dBm, and on the schematic at c1295a8 +47.43 dBm both ways.

The kit draws a MOS's length and width deviation once an instance, whatever its size, while its threshold and mobility terms shrink with the area. The count of devices that a netlist gives each switch therefore sets part of the IIP2 spread. The signed netlist has the schematic's four units a switch, each the merge of its three drawn fingers. The same 8 seeds with each switch netlisted as one 60 um device of 12 fingers, everything else equal, give a worst of 8 of +46.64 dBm (sample 7; 8 values from +46.64 to +59.51 dBm, design run of `signoff sim signoff/jarmix.toml twotone --samples 8` at 8041a8c on the merged extraction with the quad's schematic edited). With 12 devices a switch, as Magic's finger netlist had them, 16 seeds on the schematic reached down to +40.97 dBm (design review, R35); that netlist is no longer simulated.

We found the goal out of reach of any injection into DP and DN on this quad, for these reasons (design notes, section IM2 injection target, and design review, finding R30):

- A diagnostic bench replaces the injector by ideal paths that square the SP and SN voltages and inject at a set complex gain at 20 MHz and at 4.82 GHz. A fit of the 20 MHz IM2 bin over signoff's 8 seeds, which the check runs predict within 0.1 dB, gives the best gain and phase of both paths. That ideal injection improved the worst of 8 by +2.52 dB with single-instance switches (run `build/sim/target_1`) and by +0.62 dB with the four-unit switches that the design uses (run `build/sim/im2_target`), both on the schematic. These runs were made with the first-cut 1:1 mirror carrying the bleed, before the corner work gave the bleed its own sources, and were not repeated on the final circuit.
- The IF IM2 comes from switch threshold, switch length and load mismatch, and each needs its own injection gain to null it (+0.04, +0.10 and -0.06 A/V^2 at 20 MHz, from one-at-a-time perturbations on the schematic). Each seed mixes them at random, so one fixed gain leaves the rest. The kit's length deviation of the 0.13 um switches dominates.
- The four-unit quad lowers the quad's own IM2, which lifts the row itself, and leaves less for the injection to cancel.
- The injection mirror runs at 1:8, because at 1:1 its DC starved the quad at slow_cold, so the injector carries an eighth of its first-cut current.

Three attempts are recorded on the schematic (design notes, section Failures and fixes): the first-cut injector gave -0.17 dB, the ideal injection +2.52 dB on the single-instance quad, and on the unit quad the ideal injection +0.62 dB and the first-cut injector +0.26 dB. The goal stays on the pending list with this analysis.

## IIP2 distribution on the model

The model's IIP2 against mismatch takes the input stage's Norton currents into the quad, with and without the injected AC, and the quad's response to one slip of each switch's threshold, width and length and of the loads, from block runs at typical on the extracted core. The quad's and loads' draws of each seed are read from the whole mixer as the sign-off's two-tone bench draws them. The record is `doc/records/iip2.md` (`make iip2-records` at 021228b, merged extraction of the core with the symmetric quad, against the fresh-clone CI run at 479d7dc). The estimate adds the model's terms with their phases, and the bound adds them in phase.

| Figure (model, typical, merged extraction) | Estimate | Bound | Transistors |
|---|---|---|---|
| IIP2 without mismatch (dBm) | +91.5 | | +91.46 without the trim banks, +84.32 at code 0 |
| Worst of the sign-off's 8 seeds (dBm) | +47.97 | +41.44 | +47.94 |
| Seeds of those 8 on which the model reads better than the transistors | 1, 2, 6 | none | |
| Median over 1,000 seeds (dBm) | +51.98 | +44.27 | |
| 1 % point over 1,000 seeds (dBm) | +40.81 | +37.92 | |
| Seeds below +40 dBm | 0.6 % | 6.6 % | |
| Worst of 8 below +40 dBm, 125 groups of 8 | 4.8 % | 38.4 % | |
| Improvement from the injected AC, 10 to 90 % (dB) | -0.05 to +0.15 | | |

![IIP2 over 1,000 seeds on the model, with the 8 transistor samples](iip2_distribution.png)

The bound is the model that may not read better than the transistors, and it does not on any of the 8 seeds. The estimate reads -8.95 to +1.33 dB against them. Its misses come from the block and not from the linear sum, since the Norton drive leaves out the input pair's answer to the swing at DP (design notes, section Model). The model's quad block carries no trim banks, so its nominal figure stands against the transistors without them. The injected AC moves IIP2 by at most +0.41 dB on any of the 1,000 seeds, so the improvement goal is out of reach on this quad's mismatch as well as on the sign-off's seeds. The trimmed distribution is in section Trim.

## Crossings

Every row of the crossing configuration was run at the 16 crossings and at typical, on the sign-off's netlist (the core from its merged extraction) without mismatch, with the limits of the sign-off configuration. Crossing names give transistors, passives, supply (low 1.08 V, high 1.32 V) and temperature. Its `signoff run` ended SIGNOFF PASS.

<!-- generated crossings: values=build/signoff/jarmix_crossings/spec/values.csv config=crossings/jarmix_crossings.toml run="the crossing run, `make crossings JOBS=3` at commit 69f708f" netlist="merged extraction of the core, other leaves schematic, no mismatch" -->

Generated by `doc/datasheet_tables.py` from `build/signoff/jarmix_crossings/spec/values.csv` and `build/signoff/jarmix_crossings/spec/table.md`, written by the crossing run, `make crossings JOBS=3` at commit 69f708f (merged extraction of the core, other leaves schematic, no mismatch). Row limits, worst values, goal values and every status below are taken from signoff's output. Edits here are lost when the script runs again.

| Crossing | `cg` (dB) | `iip3` (dBm) | `s11` (dB) | `wakeup` (ns) | `startup` (mA) | `startup_quad` (mA) |
| --- | --- | --- | --- | --- | --- | --- |
| limit | at least 6 | at least -3 | at most -6 | at most 300 | at least 1 | at least 0.5 |
| typical | 9.54 | -0.33 | -10.55 | 81 | 6.91 | 1.60 |
| ss_wcs_low_cold | 8.69 | -1.73 | -11.80 | 111 | 3.87 | 1.25 |
| ss_wcs_low_hot | 8.59 | -0.94 | -11.42 | 105 | 5.59 | 1.29 |
| ss_wcs_high_cold | 10.08 | 0.76 | -11.66 | 73 | 5.16 | 1.66 |
| ss_wcs_high_hot | 9.77 | -0.55 | -10.99 | 83 | 7.32 | 1.53 |
| ss_bcs_low_cold | 8.33 | 0.68 | -11.23 | 93 | 5.03 | 1.64 |
| ss_bcs_low_hot | 7.89 | 0.05 | -10.25 | 92 | 7.06 | 1.59 |
| ss_bcs_high_cold | 9.50 | 1.68 | -9.80 | 62 | 6.71 | 2.16 |
| ss_bcs_high_hot | 9.06 | -0.14 | -9.10 | 71 | 9.35 | 1.85 |
| ff_wcs_low_cold | 9.65 | -1.05 | -11.62 | 72 | 5.07 | 1.41 |
| ff_wcs_low_hot | 9.51 | -2.48 | -10.91 | 73 | 7.16 | 1.07 |
| ff_wcs_high_cold | 10.68 | -0.17 | -10.87 | 62 | 6.35 | 1.80 |
| ff_wcs_high_hot | 10.52 | -1.54 | -10.21 | 63 | 8.83 | 1.30 |
| ff_bcs_low_cold | 9.16 | -0.40 | -9.97 | 80 | 6.48 | 1.70 |
| ff_bcs_low_hot | 8.86 | -1.14 | -9.24 | 63 | 8.95 | 1.32 |
| ff_bcs_high_cold | 10.11 | -0.12 | -8.76 | 63 | 8.13 | 2.12 |
| ff_bcs_high_hot | 9.84 | -0.86 | -8.29 | 53 | 11.12 | 1.55 |
| worst | 7.89 | -2.48 | -8.29 | 111 | 3.87 | 1.07 |
| worst at | ss_bcs_low_hot | ff_wcs_low_hot | ff_bcs_high_hot | ss_wcs_low_cold | ss_wcs_low_cold | ff_wcs_low_hot |
| status | met on the schematic | met on the schematic | met on the schematic | met on the schematic | met on the schematic | met on the schematic |

| Crossing | `pd_current` (uA) | `margin_sink` (mV) | `margin_input` (mV) | `margin_switch` (mV) | `margin_vblo` (mV) | `bleed_pm` (deg) |
| --- | --- | --- | --- | --- | --- | --- |
| limit | at most 2 | at least 50 | at least 50 | at least 50 | at least 50 | at least 45 |
| typical | 0.166 | 39 | 26 | 134 | 67 | 92 |
| ss_wcs_low_cold | 0.107 | 24 | -9 | 254 | 40 |  |
| ss_wcs_low_hot | 0.156 | -10 | -13 | 135 | 19 | 105 |
| ss_wcs_high_cold | 0.149 | 62 | 27 | 262 | 160 |  |
| ss_wcs_high_hot | 0.193 | 46 | 58 | 143 | 88 | 90 |
| ss_bcs_low_cold | 0.105 | 16 | -24 | 211 | 20 |  |
| ss_bcs_low_hot | 0.154 | -25 | -31 | 127 | 12 | 104 |
| ss_bcs_high_cold | 0.146 | 61 | 19 | 195 | 120 |  |
| ss_bcs_high_hot | 0.190 | 35 | 45 | 132 | 67 | 87 |
| ff_wcs_low_cold | 0.142 | 41 | 5 | 135 | 63 | 108 |
| ff_wcs_low_hot | 1.60 | 16 | 33 | 99 | 33 | 82 |
| ff_wcs_high_cold | 0.170 | 78 | 41 | 156 | 191 | 101 |
| ff_wcs_high_hot | 1.87 | 70 | 101 | 118 | 110 | 73 |
| ff_bcs_low_cold | 0.139 | 35 | -3 | 121 | 40 | 98 |
| ff_bcs_low_hot | 1.59 | 1 | 15 | 94 | 25 | 82 |
| ff_bcs_high_cold | 0.167 | 77 | 41 | 138 | 152 | 87 |
| ff_bcs_high_hot | 1.87 | 60 | 92 | 111 | 86 | 71 |
| worst | 1.87 | -25 | -31 | 94 | 12 | 71 |
| worst at | ff_wcs_high_hot | ss_bcs_low_hot | ss_bcs_low_hot | ff_bcs_low_hot | ss_bcs_low_hot | ff_bcs_high_hot |
| status | met on the schematic (stretch) | missed on the schematic (stretch) | missed on the schematic (stretch) | met on the schematic (stretch) | missed on the schematic (stretch) | met on the schematic |

- `bleed_pm` is not run at ss_wcs_low_cold, ss_wcs_high_cold, ss_bcs_low_cold, ss_bcs_high_cold: at the four slow and cold crossings the input current is below what the quad's headroom takes, the bleed is off and the loop has no gain to cross 0 dB.

<!-- end of generated crossings -->

![Gain and IIP3 at the crossings](datasheet_crossings.png)

The plot is generated by `doc/datasheet_plots.py` (`make datasheet`) from the values of the crossing run (merged extraction), with the limits in red.

Every row other than the stretch stack margins holds at every crossing. IIP3 has the least room, 0.81 dB at ff_wcs_low_hot, where the quad also carries its least current of the grid after start-up (1.07 mA a side). The lowest gain is 7.10 dB at ss_bcs_low_hot and the worst S11 -8.81 dB at ff_bcs_high_cold. The stretch stack margins miss at most points of the grid for the input pair, the sink and VBLO (section Rows not met).

IIP3 moves with mismatch. On signoff's 8 seeds it reads -2.86 to -0.41 dBm at slow_cold and -2.85 to -2.05 dBm at ff_wcs_low_hot, so the worst seed keeps 0.14 and 0.15 dB above the row there, and with the LO at 3 GHz IIP3 at slow_cold is -2.10 dBm without mismatch (design runs at 8041a8c, merged extraction; the circuit differs from the crossing run's only in power-down). The row itself is judged without mismatch, as the locked limits set it. Three attempts to win margin at these points (more bias current, larger LO coupling, less switch headroom) each lost it elsewhere, and the aim of 1 dB is listed (design notes, section Crossings on the extracted core).

The IM2 block bench, which no row judges, prints the common-mode current into the quad at 20 MHz and 4.82 GHz with the quad held at the crossing, without the injection (plain) and the injector's own share (injected). The injector adds 0.008 to 0.044 uA at 20 MHz against 0.37 to 1.25 uA without it, and 0.04 to 0.16 uA at 4.82 GHz against 2.2 to 4.2 uA. At ss_bcs_low_hot its 20 MHz current also turns, to 162 degrees against 7 to 55 degrees at the other crossings (the bench's logs).

<!-- generated bench: logs=build/sim/crossings_im2/{corner}/spec/im2_block/{corner}/post.log config=crossings/jarmix_crossings.toml figures=plain_20m_ua,injected_20m_ua,plain_4g82_ua,injected_4g82_ua run="the IM2 block bench of the crossing run, `signoff sim crossings/jarmix_crossings.toml im2_block --corner C` at commit 69f708f" netlist="merged extraction of the core, other leaves schematic, no mismatch" -->

Generated by `doc/datasheet_tables.py` from `build/sim/crossings_im2/{corner}/spec/im2_block/{corner}/post.log`, written by the IM2 block bench of the crossing run, `signoff sim crossings/jarmix_crossings.toml im2_block --corner C` at commit 69f708f (merged extraction of the core, other leaves schematic, no mismatch). Edits here are lost when the script runs again.

| Corner | `plain_20m_ua` (uA) | `injected_20m_ua` (uA) | `plain_4g82_ua` (uA) | `injected_4g82_ua` (uA) |
| --- | --- | --- | --- | --- |
| typical | 0.739 | 0.0204 | 3.27 | 0.0934 |
| ss_wcs_low_cold | 1.30 | 0.0437 | 4.33 | 0.136 |
| ss_wcs_low_hot | 0.753 | 0.0119 | 3.29 | 0.0361 |
| ss_wcs_high_cold | 1.17 | 0.0385 | 3.71 | 0.161 |
| ss_wcs_high_hot | 0.759 | 0.0193 | 3.18 | 0.0843 |
| ss_bcs_low_cold | 0.727 | 0.0244 | 3.31 | 0.0794 |
| ss_bcs_low_hot | 0.691 | 0.0061 | 2.42 | 0.0364 |
| ss_bcs_high_cold | 0.761 | 0.0266 | 2.88 | 0.124 |
| ss_bcs_high_hot | 0.440 | 0.0108 | 2.50 | 0.0383 |
| ff_wcs_low_cold | 1.13 | 0.0321 | 3.93 | 0.140 |
| ff_wcs_low_hot | 1.01 | 0.0187 | 4.10 | 0.0764 |
| ff_wcs_high_cold | 1.00 | 0.0274 | 3.40 | 0.148 |
| ff_wcs_high_hot | 1.04 | 0.0206 | 3.74 | 0.0999 |
| ff_bcs_low_cold | 0.658 | 0.0202 | 3.21 | 0.0999 |
| ff_bcs_low_hot | 0.600 | 0.0084 | 3.19 | 0.0469 |
| ff_bcs_high_cold | 0.661 | 0.0199 | 2.81 | 0.112 |
| ff_bcs_high_hot | 0.875 | 0.0165 | 3.09 | 0.0695 |

<!-- end of generated bench -->

## Wake-up characterisation

EN rises at 20 ns, falls at 320 ns and rises again at 420 ns in one run of the bench `wakeup_toggle`, at the four sign-off corners on the extracted core (`make wakeup-records` at 688a619) and at typical and the 16 crossings on the schematic (`make wakeup-crossings` at c220a6d). Wake-up ends when the gain stays within 0.5 dB of the final gain of an enabled reference run, and a node has settled when it stays within 2 mV of its final level. The full tables are in `doc/records/wakeup.md` and `doc/records/wakeup_crossings.md`. These records were made before VG was grounded in power-down and were not rerun; the grounded VG slows the wake-up by 1 to 11 ns, to 81, 104, 104 and 53 ns at typical, slow_cold, slow_hot and fast_hot (wake-up bench of the sign-off run at 7e447a8, merged extraction).

| Corner (extracted core) | First wake-up (ns) | Second wake-up (ns) | Slowest node to 2 mV (ns) |
|---|---|---|---|
| typical | 70.9 | 71.0 | VBA, 86.0 |
| slow_cold | 94.9 | 95.0 | VBA, 132.2 (VBP not held, bleed off) |
| slow_hot | 92.9 | 93.0 | VBA, 109.9 |
| fast_hot | 51.9 | 52.0 | VBA, 65.4 |

Over the crossings (schematic) the first wake-up is 51.9 to 93.9 ns and the second lies within -0.9 to +1.1 ns of it. The aux-pair gate VBA settles last, up to 37 ns after the gain, and the gain at the end of each awake part is within 0.027 dB of its final value at every crossing. At slow_cold and the four ss cold crossings the bleed is off and VBP stays near VDD, which does not reach the gain.

![Gain less its final value after each EN edge, sign-off corners, extracted core](wakeup_envelope.png)

## Start-up

The bias is a constant-gm core whose zero-current state draws microamps, so a start-up branch injects current into the core while its NMOS gate line is low and is held off once the core runs. The start-up bench ramps the supply from zero in 10 us with EN tied to it and every node starting at zero, and reads the supply current and the quad's current a side over the last microsecond of a record that runs 10 us past the ramp. The second figure catches a bleed loop latched with the bleed taking the whole input current, which the supply current does not show.

| Figure | typical | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| Core at half its current, into the 10 us ramp (us) | 5.92 | 7.73 | 6.46 | 5.24 |
| Core branch current at the end (uA) | 130 | 81 | 110 | 192 |

These come from the start-up bench's logs of the sign-off run at c2dd4bc (Magic's extraction of the core); the supply currents of the run at 7e447a8 are the same to 0.01 mA. Over the crossings the core reaches half its current between 5.08 us (ff_wcs_high_hot) and 7.73 us (ss_wcs_low_cold and ss_bcs_low_cold) into the ramp (the same bench's logs in the crossing run at 9bc69ac, schematic). The rows `startup` and `startup_quad` hold at every corner and crossing (tables above). The planted slip of the steering pair's gates swapped latches the loop and leaves the quad 2.4e-7 mA at slow_cold, which `startup_quad` catches (fault check of the sign-off run).

Supply ramps of 1 us and 100 us run at each corner with `make ramps`, whose record is `doc/records/ramps.md`. On the final circuit (at 7459e5c, merged extraction) every run ends at its operating current, and the quad carries the same current a side after either ramp as after the 10 us one (table in the record).

## Power-down

With EN low every PMOS source of the bias is off, the NMOS gate lines and VG are grounded, VBLO and VBP are pulled to VDD, and the IF load header is open. The grounded VG turns the input pair off, so the baseband's common mode cannot reach the sinks through the IF pins and the switches. The figure is the current drawn from every source of the bench (supply, baseband common mode, EN and LO), each averaged over the last 40 ns of a 100 ns transient with EN low and the LO running, because an operating point alone can hide a state that is not held. A source that takes current in adds nothing, since that current was drawn from another source. It reads 0.04, 0.12, 0.18 and 1.76 uA at typical, slow_cold, slow_hot and fast_hot (sign-off run, merged extraction), and the other crossings are in the table above. Most of it at fast_hot is the IF header's leakage (0.84 uA). With VG pulled to VDD, as before, fast_hot drew 5.84 uA, 3.97 uA of it from the baseband common mode (design notes, section Start-up and power-down).

## Stability of the bleed loop

The `bleed_loop` bench breaks the loop at VBP by holding it with 1 F in a second run, drives an AC current into the replica's load node FR, and takes the loop gain from the open-loop over the closed-loop impedance at FR (Blackman's formula). 2 pF from VBP to VDD sets the dominant pole. Where the input current is below what the quad's headroom takes (slow_cold and the four ss crossings at -40 C), the steering pair sends its whole tail to VDD, the bleed is off and the loop has no gain, so the row is not run there.

| Corner | Loop gain (dB) | Unity-gain frequency (MHz) | Phase margin (deg) |
|---|---|---|---|
| typical | 9.9 | 27 | 92 |
| slow_hot | 7.3 | 15 | 105 |
| fast_hot | 13.7 | 73 | 71 |
| ff_bcs_high_hot, least phase margin | 13.7 | 73 | 71 |
| ff_wcs_high_hot, highest loop gain | 14.3 | 56 | 73 |
| ff_wcs_low_cold, lowest loop gain | 6.8 | 11 | 107 |

The corner figures come from the bench's logs of the sign-off run at c2dd4bc (Magic's extraction of the core), and the crossing figures from its logs in the crossing run at 9bc69ac (schematic). The phase margins of the runs at 7e447a8 and 7459e5c on the merged extraction are the same to 0.1 degree (92, 105 and 71 degrees at typical, slow_hot and fast_hot, 71 to 107 degrees over the crossings). The phase margin at every crossing is in the crossing table (`bleed_pm`). The wake-up bench also covers the loop's start from power-down, where VBP rests at VDD. Where the bleed is on, the loop brings VBP to its level within 40 to 94 ns of the EN edge; at slow_cold and the four ss cold crossings the bleed is off and VBP stays near VDD (section Wake-up characterisation). The constant-gm core's own loop has no small-signal bench, and its settling is seen only in the start-up and wake-up transients.

## Layout

Every leaf is drawn from IHP's PCells by `layout/*.py` (`make layout`) and passes DRC, LVS and capacitance extraction in its own analog configuration. The sign-off rows simulate Magic's extraction of each leaf with the fingers of each device merged back into the schematic's device (`make merged`), every wiring capacitor kept, so that mismatch is drawn once a device as in the schematic (design notes, section Layout). Sizes and wiring come from `signoff run signoff/LEAF.toml` at 167d3ee, each SIGNOFF PASS.

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Drawing |
|---|---|---|---|---|
| `rf_dcblock` | 189.4 x 97.4 | 18465 | 186 | two 89 x 44.5 um MIM units a side, the sides mirrored, ptap ring |
| `cg_pair` | 39.06 x 26.55 | 1037 | 233 | input pair in eight islands ABBABAAB, sinks ABBA and BAAB beside a VSS tap strip, dummies |
| `im2_injector` | 46.20 x 36.73 | 1697 | 113 | aux pair ABBA, bleed sources in two mirrored rows, dummies |
| `quad` | 26.55 x 29.82 | 795 | 138 | 4 x 4 units in a common centroid, mirror images about both axes, dummies, ptap ring |
| `lo_bias` | 106.4 x 52.2 | 5564 | 71 | LO coupling caps mirrored with the bias resistors between them |
| `if_load` | 44.46 x 28.87 | 1284 | 133 | 80-finger header, the two 10 x 10.26 um loads mirrored about the IF capacitor |
| `if_trim` | 75.65 x 76.90 | 5817 | 415 | the IFN half the mirror image of the IFP half |
| `bias` | 120.86 x 104.35 | 12612 | 1065 | five device rows, one kind a row, decoupling caps over them |

![cg_pair](layout_cg_pair.png) ![im2_injector](layout_im2_injector.png) ![quad](layout_quad.png)
![rf_dcblock](layout_rf_dcblock.png) ![lo_bias](layout_lo_bias.png) ![if_load](layout_if_load.png) ![if_trim](layout_if_trim.png) ![bias](layout_bias.png)

The leaves sum to 47,270 um2. The top level is not drawn yet, so the wiring between the leaves is the estimate of `ip/jarmix.sp` (30 fF on DP and DN, 20 fF on SP, SN, IFP and IFN, 10 fF on four bias lines), and the macro's size, picture and pin positions are not given here.

## Trim

The IIP2 trim sets the balance of the two IF loads per part. A static code on the TRIM pins connects binary-weighted rppd conductances in parallel with one load or the other, so that the quad's IM2 of that part passes through a null. The pins are CMOS inputs, held at VDD or VSS, and they draw no current in either state with EN low, because the banks hang from their own header cut by PD.

| Pin | Level | Function |
|---|---|---|
| TRIM0 to TRIM5 | CMOS, static | code magnitude, TRIM0 the least step |
| TRIMS | CMOS, static | sign: low lowers the IFP load, high the IFN load |

| Quantity | Value |
|---|---|
| Code range | -63 to +63, sign and magnitude |
| Step | 0.05 % of one load's conductance (548 kohm against 274 ohm), about 0.18 mV of IF offset at typical |
| Full range | 3.15 % of one load's conductance, 11.2 mV of IF offset at typical |
| Code 0 | every pin at VSS, the untrimmed circuit |

Step and range come from `signoff sim signoff/jarmix.toml op --corner typical --at code=...` (merged extraction of the core, other leaves schematic, no mismatch).

The code of each part is found by a search over the two-tone bench: codes 0, +16 and -16, a straight-line fit of both complex parts of the 20 MHz bin in the code, then the fitted code and its neighbours, at most seven two-tone pairs a part. On signoff's 8 seeds at typical the search gave (`make trim` at b8c873d, every leaf from its merged extraction, record `doc/records/trim.md`):

| Seed | IIP2 at code 0 (dBm) | Fitted code | Fitted IIP2 (dBm) | Code | Trimmed IIP2 (dBm) | Pairs |
|---|---|---|---|---|---|---|
| 1 | +53.78 | 7 | +55.76 | 7 | +55.84 | 6 |
| 2 | +73.78 | 1 | +80.85 | 1 | +78.55 | 5 |
| 3 | +52.74 | 3 | +54.02 | 4 | +53.91 | 6 |
| 4 | +56.78 | 5 | +59.56 | 6 | +59.65 | 6 |
| 5 | +56.68 | -4 | +71.40 | -4 | +73.52 | 6 |
| 6 | +49.28 | -10 | +62.35 | -10 | +61.61 | 6 |
| 7 | +43.78 | -16 | +57.19 | -16 | +57.19 | 5 |
| 8 | +53.22 | -9 | +62.54 | -8 | +62.10 | 6 |

The worst of 8 rises from +43.78 to +53.91 dBm, and four seeds stay under +60 dBm, because one real code cannot null both parts of the 20 MHz bin (f2 - f1 and 2f1 - 2LO) where they null at different codes. With the typical codes the worst of 8 reads +38.90 dBm at slow_cold and +49.47 dBm at fast_hot (same target), so a code found at typical does not hold over the corners. Seed 3 reads +38.86 dBm at slow_cold with no trim at all. On the core-only netlist, with other draws and loads of a quarter of the area, the same search gave +54.87 dBm at typical, +48.17 dBm at slow_cold and +51.39 dBm at fast_hot (`make trim` at b1c618e).

The model trims each of its 1,000 seeds with the best code of the load balance, and, as a study, with an offset of s1's gate (0.25 mV a code, +-63 codes) alone and with both together (`doc/records/iip2.md`, `make iip2-records` at 021228b, merged extraction of the core, model estimate with injection at typical). Each lever's step comes from the model's own slopes.

| Case (model, 1,000 seeds, IIP2 in dBm) | Median | 1 % | Below +60 dBm | Worst of 8, median | Worst of 8 below +60 dBm, of 125 groups |
|---|---|---|---|---|---|
| Untrimmed | +51.98 | +40.81 | 88.2 % | +44.75 | 100 % |
| Load balance (the circuit) | +61.89 | +53.32 | 33.4 % | +56.22 | 94.4 % |
| Gate offset of s1 (not in the circuit) | +53.40 | +41.76 | 77.6 % | +46.13 | 100 % |
| Both (not in the circuit) | +68.14 | +57.50 | 6.5 % | +60.56 | 41.6 % |

On signoff's 8 seeds of the core-only netlist (the codes of `make trim` at b1c618e) the model picks load codes of the transistors' sign on every seed and within -6 to +4 codes of theirs (-10, +10, +5, -2, +11, -7, -8 and +10), and at those codes reads 0.44 dB below to 2.85 dB above the trimmed transistors, worst of 8 +56.29 dBm against +54.87 dBm, both on seed 2. The load balance alone therefore misses the +60 dBm aim on the model too, and both levers together reach it on the median group of 8 but not on 42 % of them.

A gate offset between the two switch pairs was also measured on transistors with ideal sources (design notes, section IIP2 trim). Set with continuous values at typical, the load and the gate offset together reached +59.7 dBm worst of 8 at typical, and with the same settings +53.5 dBm at slow_cold and +52.8 dBm at fast_hot on 6 seeds each. That is short of the aims even before the quad is redrawn with four gate nets, so the circuit keeps the load balance alone. A trim found at typical should be expected to hold only partly over temperature and supply.

Code 0 sets no IF offset (within 0.05 mV at every corner, row `if_offset_code0`), and the largest codes leave power-down within its stretch limit (1.92 uA at fast_hot, rows `powerdown_code63` and `powerdown_code_minus63`). `make trim-rows` runs every bench with a row at codes 0, +63 and -63 at the four CI corners and at ss_bcs_low_hot, and its record `doc/records/trim_rows.md` gives how far each row moves.

## Rows not met

- The improvement goal `iip2_improvement_db` reads +0.01 dB against 6 dB (sign-off run, merged extraction). It is out of reach of the injection on this quad (section IIP2 and the IM2 injection) and stays pending with that analysis.
- The stretch rows `margin_sink`, `margin_input` and `margin_vblo` miss 50 mV at slow_cold and slow_hot, and the sink and input pair margins miss it at typical too (sign-off run, merged extraction). Over the crossings the worst are -22, -47 and 12 mV, all at ss_bcs_low_hot (crossing run). At 1.08 V the sink's and the input pair's vdss and the switch's Vgs at the crossing add up to the VBLO limit of VDD - 0.1 V, so the margin was given to the switches, whose `margin_switch` holds everywhere, and the binding rows hold at every corner and crossing with the input pair inside its vdss.
- IIP3 keeps 0.52 dB above its row at the crossing ff_wcs_low_hot at 2.4 and at 5 GHz, and the gain 0.93 dB at ss_bcs_low_hot with the LO at 5 GHz (`make band5` at 69f708f). On signoff's 8 mismatch seeds at slow_cold the worst IIP3 reads -2.95 dBm (design run at 0eb1b56). Three recorded attempts are in the design notes, section Margin at 1.08 V, and the aim of 1 dB stays on the pending list.
- The trimmed IIP2 at typical reads +53.91 dBm worst of 8 against the project's own row of +60 dBm (section Trim). With the codes found at typical it reads +38.90 dBm at slow_cold and +49.47 dBm at fast_hot against +55 dBm (`make trim` at b8c873d, outside CI). Three recorded attempts (the load balance that is built, the gate offset by pair with and without it, and the DP and DN capacitance balance, the last two with ideal sources) are in the design notes, section IIP2 trim, and the rows stay pending.
- The model's phase-true IIP2 estimate reads better than the transistors on 3 of the sign-off's 8 seeds, by +0.19 to +1.33 dB, and its worst of 8 is 0.03 dB above theirs (`make iip2-records` at 021228b). Its in-phase bound is below the transistors on every seed and is the model that the IIP2 distribution above rests on (section IIP2 distribution on the model).
