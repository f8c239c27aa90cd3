# Design notes

These notes keep the sizing decisions of jarmix and each design failure met on the way, with its cause and fix. Figures name the run that made them. "Schematic" means the hand-written leaves simulated with the kit's models and estimated wire loads, and "design bias" means runs made before the bias block existed, with the bias nodes held by bench sources at the values the bias block was later designed to give.

## Device choices

The Vth(L) sweep (`make vth`, which runs `bench/vth_sweep.sp` at the four corners) gave a constant-current threshold of 0.38 V at 0.13 um and 0.48 V at slow_cold, lower than the plan assumed, so minimum-length switches fit under VBLO <= VDD - 0.1 V.

| Device | Size | Reason |
|---|---|---|
| Input pair | 80/0.18 um, 2 mA | gm + gmb = 20.0 mS at typical (operating point, design bias) |
| Sinks | 160/0.3 um | Vdsat near 0.12 V with SP at 0.19 V |
| Switches | 60/0.13 um | crossing at 10 uA/um, VBLO about 1.0 V |
| Loads | rppd 5 x 5.6 um | about 320 ohm with heads and header |

## Failures and fixes

- Gain of 4.5 dB in the first two-tone run. Cause: the design bench had lost its VBA, VBB and VBLO sources, so the quad gates floated to 0.48 V through the LO bias resistors. Fix: the sources were restored; gain is 8.8 dB at typical (twotone, design bias, schematic).
- First block-bench run of the injector: the injected common-mode current at 4.82 GHz lagged the input pair's own by 55 degrees past antiphase, and was 2.5 times too small. Cause: the aux tail cap of 1 pF bypassed the tail fully, so nothing offset the mirror's lag. Fix, partial: the tail cap was cut to 0.15 pF, whose partial degeneration leads the injection by about 30 degrees more (see the IIP2 attempts below).
