# jarmix-sg13

jarmix is a double-balanced active downconversion mixer for a duty-cycled wideband zero-IF receiver on IHP SG13G2. It covers 0.8 to 3 GHz from a 1.2 V supply, with an enable pin for fast wake-up. The RF input is an inductorless common-gate NMOS pair matched by its own transconductance. A pseudo-differential auxiliary pair senses the input voltage, and a PMOS mirror injects its even-order current into the input pair's drains to cancel the common-mode IM2 that the switching quad would leak to the IF. The technique follows the IM2 injection of "A Wideband Low-Noise Inductorless CMOS Active Mixer With Improved Linearity" (H. Abbasi, M. Yavari), Section II.B.

Every device is sg13_lv MOS, rppd or cap_cmim. The circuits are hand-written SPICE subcircuits under `ip/`, one leaf a file.

## Block diagram

```
          +------------+  SP,SN  +---------+  DP,DN  +------+  IFP,IFN  +---------+
RFP,RFN ->| rf_dcblock |-------->| cg_pair |-------->| quad |---------->| if_load |--> IFP,IFN
          +------------+    |    +---------+    ^    +------+           +---------+
                            |  +--------------+ |       ^ LGP,LGN            ^ PD
                            +->| im2_injector |-+   +---------+              |
                               +--------------+     | lo_bias |<-- LOP,LON   |
                                   ^ VBA, VBB        +---------+              |
EN --> +------+ VG,VBN -> cg_pair  |                      ^ VBLO              |
       | bias |--------------------+----------------------+-------------------+
       +------+
```

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| EN | input | CMOS enable, high is on; low cuts every DC path, the IF loads included |
| RFP, RFN | input | RF, 100 ohm differential, DC-blocked on chip |
| LOP, LON | input | LO, 2.4 GHz, 0.8 V peak-to-peak differential, AC-coupled |
| IFP, IFN | output | IF, drives 5 kohm and 2 pF per side |

The top subcircuit is `jarmix VDD VSS EN RFP RFN LOP LON IFP IFN` in `ip/jarmix.sp`.

## Results

All figures below come from one `signoff run signoff/jarmix.toml` on the schematic (the leaves as written, with estimated wire loads), at the limits' corners typical (tt, 1.2 V, 27 C), slow_cold, slow_hot (ss, 1.08 V, -40 and 85 C) and fast_hot (ff, 1.32 V, 85 C). IIP2 is the worst of 8 fixed-seed mismatch samples at typical. No figure comes from an extracted layout or from the model yet.

| Row | Limit | Typical | Worst corner | Status |
|---|---|---|---|---|
| Conversion gain (dB) | at least 6 | 9.82 | 4.20 (fast_hot) | met at typical, missed at fast_hot |
| S11, 0.8 to 3 GHz (dB) | at most -6 | -12.0 | -9.6 (fast_hot) | met |
| IIP2, worst of 8 (dBm) | at least +40 | +44.6 | | met |
| IIP2 without injected AC, worst of 8 (dBm) | reference | +44.3 | | |
| IIP2 improvement (dB) | at least 6 | +0.26 | | missed; out of reach of the injection by the IM2 target diagnostic (design notes) |
| IIP3 (dBm) | at least -3 | -0.4 | -6.0 (slow_cold) | met at typical, missed at slow_cold and fast_hot |
| Wake-up (ns) | at most 300 | 61 | 94 (slow_cold) | met |
| Power, enabled (mW) | at most 11 | 7.53 | | met |
| Start-up supply current (mA) | at least 1 | 6.26 | 3.55 (slow_cold) | met |
| Power-down current (uA) | at most 2 (stretch) | 0.02 | 1.81 (fast_hot) | met |
| Model gain error (dB) | within 1 | | | model not built |
| DSB noise figure (dB) | at most 14 (stretch) | | | model not built |

Every row that is missed or not built stands in `signoff/pending` with its reason, and CI prints that list. The design notes (`doc/design_notes.md`) keep the sizing, the operating point and each failure met on the way, and `doc/design_review.rst` keeps the findings of the plan's review with the test that covers each.

## Use

The project needs ngspice 45 or newer, the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`, Python 3.11 with numpy, scipy, matplotlib and pytest, GNU make, and the `signoff` command. `signoff` is the project's sign-off tool and must be installed on the machine. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that fails is on the pending list.

```
make sim     # typical two-tone: conversion gain, IIP2 (worst of 8), IIP3
make test    # pytest, then signoff run on every configuration in signoff/
```

`.ci/run` installs what these need (apt packages and a venv with the Python packages) and then calls `make test`. `make vth`, `make im2` and `make target` run the design benches (the Vth(L) sweep, the IM2 block bench, and the IM2 target diagnostic on signoff's 8 seeds with its fit), which no row uses. `make target FIT=--write` also moves the diagnostic's point to the fitted one.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | the top and its seven leaves |
| `bench/` | ngspice testbenches and the scripts that measure their records |
| `jarmix/` | measurement code (phasors, two-tone split, wake-up timing, Vth, IM2 block) |
| `tests/` | pytest tests, with the records that the project writes in `tests/cases/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |
