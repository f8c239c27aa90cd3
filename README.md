# jarmix-sg13

jarmix is a double-balanced active downconversion mixer for a duty-cycled wideband zero-IF receiver on IHP SG13G2. It covers 0.8 to 3 GHz from a 1.2 V supply, and its band reaches 5 GHz with rows of the project's own, with an enable pin for fast wake-up. The RF input is an inductorless common-gate NMOS pair matched by its own transconductance. A pseudo-differential auxiliary pair senses the input voltage, and a PMOS mirror injects its even-order current into the input pair's drains to cancel the common-mode IM2 that the switching quad would leak to the IF. PMOS bleed sources carry the part of the input current that the quad's headroom leaves: a loop in the bias around a one-24th replica of a core side holds the IF common mode about 0.3 V above DP, so the quad carries what its load can drop at every corner and crossing. The technique follows the IM2 injection of "A Wideband Low-Noise Inductorless CMOS Active Mixer With Improved Linearity" (H. Abbasi, M. Yavari), Section II.B.

Every device is sg13_lv MOS, rppd or cap_cmim. The circuits are hand-written SPICE subcircuits under `ip/`, one leaf a file.

## Block diagram

```
          +------------+  SP,SN  +---------+  DP,DN  +------+  IFP,IFN  +---------+
RFP,RFN ->| rf_dcblock |-------->| cg_pair |-------->| quad |---------->| if_load |--> IFP,IFN
          +------------+    |    +---------+    ^    +------+           +---------+
                            |  +--------------+ |       ^ LGP,LGN            ^ PD
                            +->| im2_injector |-+   +---------+              |
                               +--------------+     | lo_bias |<-- LOP,LON   |
                                   ^ VBA,VBB,VBP     +---------+              |
EN --> +------+ VG,VBN -> cg_pair  |                      ^ VBLO              |
       | bias |--------------------+----------------------+-------------------+
       +------+
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| EN | input | CMOS enable, high is on; low turns off the bias, the input pair and the IF load header |
| RFP, RFN | input | RF, 100 ohm differential, DC-blocked on chip |
| LOP, LON | input | LO, 2.4 GHz, 0.8 V peak-to-peak differential, AC-coupled |
| IFP, IFN | output | IF, drives 5 kohm and 2 pF per side |
| TRIM0 to TRIM5 | input | CMOS, static, IIP2 trim magnitude (TRIM0 the least step, 0.05 % of one IF load's conductance); no current with EN low |
| TRIMS | input | CMOS, static, trim sign: low trims the IFP load, high the IFN load |

The top subcircuit is `jarmix VDD VSS EN RFP RFN LOP LON IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMS` in `ip/jarmix.sp`. Every TRIM pin at VSS is code 0, the untrimmed circuit.

## Results

All figures below come from one `signoff run signoff/jarmix.toml` at commit 20baeaa, at the limits' corners typical (tt, 1.2 V, 27 C), slow_cold and slow_hot (ss, 1.08 V, -40 and 85 C) and fast_hot (ff, 1.32 V, 85 C). Every leaf is simulated from its merged extraction: Magic's extraction of each drawn leaf (capacitance only) with the fingers of each device merged back into the schematic's device, so that mismatch is drawn once a device as in the schematic. The wiring between the leaves is still the estimate of the undrawn top. IIP2 is the worst of 8 fixed-seed mismatch samples at typical, and power is bounded at typical only. Rows marked as the project's own are not in the specification.

| Row | Limit | typical | slow_cold | slow_hot | fast_hot | Status |
|---|---|---|---|---|---|---|
| Conversion gain (dB) | at least 6 | 9.56 | 8.70 | 8.63 | 9.87 | met |
| S11, 0.8 to 3 GHz (dB) | at most -6 | -10.50 | -11.40 | -11.10 | -8.26 | met |
| IIP3 (dBm) | at least -3 | -0.33 | -1.78 | -1.00 | -0.85 | met |
| IIP2, worst of 8 (dBm) | at least +40 | +43.78 | | | | met |
| IIP2 without injected AC, worst of 8 (dBm) | reference | +43.76 | | | | |
| IIP2 improvement (dB) | at least 6 | +0.02 | | | | missed; out of reach of the injection by the IM2 target diagnostic (design notes) |
| IIP2 with no mismatch (dBm) | at least +75 (project's own) | +86.45 | +83.86 | +85.25 | +88.61 | met |
| Conversion gain, LO at 5 GHz (dB) | at least 6 (project's own) | 8.61 | 7.57 | 7.43 | 9.02 | met |
| IIP3, LO at 5 GHz (dBm) | at least -3 (project's own) | -0.72 | -2.02 | -1.35 | -0.69 | met |
| S11, 0.8 to 5 GHz (dB) | at most -6 (project's own) | -8.41 | -8.25 | -8.24 | -7.65 | met |
| Wake-up (ns) | at most 300 | 92 | 130 | 130 | 63 | met |
| Power, enabled (mW) | at most 11 | 8.31 | | | | met |
| Start-up supply current (mA) | at least 1 | 6.91 | 3.87 | 5.59 | 11.12 | met |
| Quad current after start-up, a side (mA) | at least 0.5 (project's own) | 1.60 | 1.25 | 1.29 | 1.55 | met |
| Model gain minus transistor gain (dB) | within 1 | -0.22 | -0.45 | -0.27 | -0.04 | met |
| DSB noise figure, model estimate (dB) | at most 14 (stretch) | 9.09 | 8.39 | 9.12 | 9.38 | met |
| Power-down current, every source (uA) | at most 2 (stretch) | 0.16 | 0.10 | 0.15 | 1.88 | met |
| Power-down current at TRIM code +63 / -63 (uA) | at most 2 (project's own, stretch) | 0.16 / 0.16 | 0.10 / 0.10 | 0.15 / 0.15 | 1.91 / 1.91 | met |
| IF offset at TRIM code 0, no mismatch (mV) | within +-0.05 (project's own) | 0.0000 | 0.0000 | 0.0000 | 0.0012 | met |
| IIP2 trimmed, worst of 8 (dBm) | at least +60 (project's own) | +53.91 | | | | missed after three recorded attempts; codes from make trim at b8c873d; one real code cannot null both parts of the 20 MHz bin on every seed (design notes, section IIP2 trim) |
| IIP2 trimmed with the typical codes, worst of 8 (dBm) | at least +55 (project's own) | | +38.90 | | +49.47 | missed after three recorded attempts; make trim at b8c873d, outside CI; seed 3 reads +38.86 dBm at slow_cold untrimmed |
| Bleed loop phase margin (deg) | at least 45 (project's own) | 84 | loop off | 100 | 59 | met |
| Stack margins, sink / input pair / switch / VBLO (mV) | at least 50 (project's own, stretch) | 39 / 26 / 134 / 67 | 24 / -9 / 254 / 40 | -10 / -13 / 133 / 19 | 60 / 91 / 110 / 86 | missed at 1.08 V and typical (design notes) |

The datasheet (`doc/datasheet.md`) holds every row at every corner and crossing, the band sweeps, the model's IIP2 distribution over 1,000 seeds and the wake-up characterisation, each figure with its run.

The crossings of the specification's ranges, all 16 of them, are run outside CI on the merged extraction (`make crossings` at commits 8041a8c and 7459e5c): every row held at every crossing, gain at 7.10 dB and IIP3 at -2.19 dBm at worst. IIP3 keeps under 1 dB of margin at ff transistors, wcs passives, 1.08 V and 85 C, and on signoff's 8 mismatch seeds its worst seed reads -2.86 dBm at slow_cold and -2.85 dBm at that crossing; this is listed in `signoff/pending` (design notes, section Crossings on the extracted core). The crossings were not rerun with the other five leaves drawn; the crossing configuration still lists only the core's three leaves with their layout (pending `whole_extracted_rows`).

The planted injection fault (the aux sources tied to VSS in the drawn injector and its schematic) is caught by the injector's own 20 MHz injection row; the iip2 row does not see it (design notes, section Failures and fixes).

Every row that is missed or not built stands in `signoff/pending` with its reason, and CI prints that list. The design notes (`doc/design_notes.md`) keep the sizing, the operating point, the corner work and each failure met on the way, and `doc/design_review.rst` keeps the findings of the plan's review with the test that covers each.

## Layout

Every leaf is drawn from IHP's PCells by its own script, `layout/LEAF.py` (`make layout`), and each passes DRC, LVS and extraction in its own analog configuration, `signoff/LEAF.toml`, with one row on that leaf alone. The sign-off rows of the mixer simulate every leaf from its merged extraction (`make merged`): Magic's netlist with the fingers of each device merged back into the schematic's device. The top level is not drawn yet, so the wiring between the leaves is still an estimate in `ip/jarmix.sp`, and there is no macro GDS or LEF (listed in `signoff/pending`).

| Leaf | Size (um) | Area (um2) | Wiring (fF) | Own row, worst corner (extracted) |
|---|---|---|---|---|
| rf_dcblock | 189.4 x 97.4 | 18465 | 186 | series reactance 6.16 ohm at fast_hot (at most 7 ohm) |
| cg_pair | 39.06 x 26.55 | 1037 | 233 | input conductance 12.6 mS at slow_cold (6.7 to 60 mS) |
| im2_injector | 46.20 x 36.73 | 1697 | 113 | 20 MHz injection 0.052 uA at slow_hot (0.04 to 0.18 uA) |
| quad | 26.55 x 29.82 | 795 | 138 | switch on-resistance 22.4 ohm at slow_hot (at most 28 ohm) |
| lo_bias | 106.4 x 52.2 | 5564 | 71 | LO loss into the quad's gates 0.55 dB at fast_hot (at most 1 dB) |
| if_load | 44.46 x 28.87 | 1284 | 133 | load 256.9 ohm at fast_hot (244 to 332 ohm) |
| if_trim | 75.65 x 76.90 | 5817 | 415 | trim step 429 ppm at slow_hot (407 to 561 ppm) |
| bias | 120.86 x 104.35 | 12612 | 1065 | bias supply current 0.784 mA at slow_cold (0.59 to 2.44 mA) |

The figures come from `signoff run signoff/LEAF.toml` on each configuration, every one SIGNOFF PASS, at commit 167d3ee. The leaves sum to 47,270 um2 before the top's wiring.

![cg_pair](doc/layout_cg_pair.png) ![im2_injector](doc/layout_im2_injector.png) ![quad](doc/layout_quad.png)
![rf_dcblock](doc/layout_rf_dcblock.png) ![lo_bias](doc/layout_lo_bias.png) ![if_load](doc/layout_if_load.png) ![if_trim](doc/layout_if_trim.png) ![bias](doc/layout_bias.png)

The pictures are generated by `make pictures` from the same scripts.

## Use

The project needs ngspice 45 or newer, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, KLayout with a Python that imports `klayout.db` (`$PYTHON_EXE`, by default /opt/eda/bin/python3) for IHP's PCells, Magic and Netgen for LVS and extraction, Python 3.11 with numpy, scipy, matplotlib and pytest, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool and must be installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

```
make sim     # typical two-tone: conversion gain, IIP2 (worst of 8), IIP3
make layout  # GDS of the drawn leaves under build/gds
make merged  # their extraction with each device's fingers merged, which the sign-off simulates
make test    # layout, pytest, then signoff run on every configuration in signoff/
```

The two-tone conditions (LO, tone offsets, levels, settle time and window) are written once, in `bench/twotone_conditions.sp`, which the decks include and `jarmix.twotone` and the model read.

`.ci/run` installs what these need (apt packages and a venv with the Python packages) and then calls `make test`. `make vth`, `make im2` and `make target` run the design benches (the Vth(L) sweep, the IM2 block bench, and the IM2 target diagnostic on signoff's 8 seeds with its fit), which no row uses. `make target FIT=--write` also moves the diagnostic's point to the fitted one. `make wakeup-records` runs the wake-up with EN toggled twice at each corner and writes its record (`make wakeup-crossings` the same at the crossings), `make iip2-records` the model's IIP2 against mismatch over 1,000 seeds against the transistor samples of a sign-off run, `make band` the model's band sweep from 0.8 to 5 GHz with its transistor points, `make band5` IIP2 on signoff's 8 seeds with the LO at 5 GHz and gain and IIP3 at every crossing at 2.4 and 5 GHz, with its record `doc/records/band5.md`, `make datasheet` the datasheet's generated tables and plots, `make toggle` the older toggle runs into their own folders, `make ramps` the start-up with 1 us and 100 us supply ramps at each corner and its record, and `make trim` the IIP2 trim search on signoff's 8 seeds at typical, which writes `bench/trim_codes.txt` and `doc/records/trim.md` and then runs the trimmed rows at typical, slow_cold and fast_hot, `make trim-rows` every bench with a row at TRIM codes 0, +63 and -63 at the CI corners and at ss_bcs_low_hot, with its record `doc/records/trim_rows.md`, and `make crossings` every row of `crossings/jarmix_crossings.toml` on the merged extraction at the 16 crossings of the specification's ranges, outside CI.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | the top and its seven leaves |
| `bench/` | ngspice testbenches and the scripts that measure their records |
| `jarmix/` | measurement code (phasors, two-tone conditions and split, wake-up timing, Vth, IM2 block), the finger merge of the drawn leaves' extraction, the coupling table of a drawn leaf's signal nets, and the record writers' shared helpers |
| `model/` | the Python model of gain, noise, IIP3 and IIP2 against mismatch, with its command benches and record scripts |
| `tests/` | pytest tests, with the records that the project writes in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing runs, kept out of CI |
| `layout/` | the klayout.db scripts that draw the core's leaves |
| `doc/` | the datasheet, design notes, the design review, the generated records of the long runs under `doc/records/`, and the plots (each generated by its script) |
