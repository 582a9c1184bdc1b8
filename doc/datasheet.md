# Mystank datasheet

Mystank is a differential LC VCO for the 2.4 GHz ISM band on IHP SG13G2 sg13_lv devices. A 3-bit band code selects one of eight overlapping tuning curves, and vtune moves the frequency within the curve. The frequency falls as the code or vtune rises. Every figure on this page is from the schematic with junction areas and estimated wire loads, simulated in ngspice under `signoff sim` or `signoff run` with `signoff/vco.toml`. No figure is from an extracted layout or from the model yet. The two plots are written by doc/plots.py from fresh runs (`make plots`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | supply | ground |
| vtune | analog input | tuning voltage, 0 to 1.2 V, drives only the varactor's n-well and diffusions |
| band0, band1, band2 | digital input | band code, band2 is the MSB, CMOS levels at vdd |
| outp, outn | analog output | source-follower outputs, common mode near 0.4 V, for the prescaler's PMOS input pair |

## Operating conditions

| Corner | Process | vdd | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C (start-up also at 85 C) | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

## Tuning range

Each code was run from its operating point with a differential kick and measured over the last 10 cycles of a 15 ns transient (`make sweep`). The table gives f at vtune 1.2 V and at 0 V in GHz.

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 2.575 to 2.797 | 2.639 to 2.904 | 2.529 to 2.709 |
| 1 | 2.508 to 2.712 | 2.559 to 2.799 | 2.473 to 2.640 |
| 2 | 2.446 to 2.634 | 2.485 to 2.703 | 2.421 to 2.577 |
| 3 | 2.388 to 2.563 | 2.418 to 2.618 | 2.371 to 2.518 |
| 4 | 2.334 to 2.496 | 2.355 to 2.539 | 2.325 to 2.462 |
| 5 | 2.283 to 2.435 | 2.297 to 2.467 | 2.281 to 2.410 |
| 6 | 2.236 to 2.378 | 2.243 to 2.401 | 2.239 to 2.362 |
| 7 | 2.191 to 2.325 | 2.192 to 2.340 | 2.199 to 2.316 |

![Tuning range per code at the three corners](bands.png)

The least overlap of adjacent codes is 65.6% of the narrower span (slow), against the 40% that the specification asks for and the 56% of the plan. Each code spans 5% to 8% of f and the code step is 2% to 3%, so the overlap leaves room to trim the varactor in a later step if phase noise needs it. At code 4 and vtune 0.6 V the frequency is 2.427, 2.463 and 2.404 GHz at tt, slow and fast (the main bench at each corner). The slow corner runs highest because its smaller swing adds less capacitance.

## Start-up

The start-up bench ramps vdd and the band pins in 100 ps at code 7 and vtune 1.2 V, from a 10 mV differential initial condition. At the slow corner and 1.08 V the envelope reaches 90% of its final 1.08 V in 5.5 ns at -40 C and 4.4 ns at 85 C (`make startup`).

![Start-up envelope at the slow corner](startup.png)

The small-signal margin at the same point is 2.65 at -40 C and 3.09 at 85 C, and 2.63 at worst over 10 mismatch samples (`make gm`). The device table and the start-up budget are in [devices.md](devices.md).

## Power, amplitude and stress

| Figure, main bench (code 4, vtune 0.6 V, 60 ns) | tt | slow | fast |
|---|---|---|---|
| frequency | 2.427 GHz | 2.463 GHz | 2.404 GHz |
| core amplitude, peak differential | 1.31 V | 1.11 V | 1.49 V |
| divider input amplitude, peak differential | 0.60 V | 0.50 V | 0.67 V |
| macro power | 3.76 mW | 2.43 mW | 5.33 mW |
| peak device stress | 1.33 V | 1.19 V | 1.53 V |

The divider input is supplied separately and its current is not part of the macro power. Peak stress is the largest |Vgs| or |Vgd| of the cross pairs, an off switch, the varactor and the buffer followers. Over the whole sweep at the fast corner it is 1.54 V, set by the NMOS cross pair, and 1.56 V in a sweep of the same corner at -40 C, set by the varactor's gate-to-well voltage at vtune 1.2 V. Both are below the 1.65 V of the process specification. The swing is limited by the supply rather than by the core current, so a smaller pair lowers the current but hardly the stress.

## Bias

No block is self-biased. The varactor's gate bias, the buffer's gate bias and the divider input's tail are each set by rppd resistors from vdd, so they need no start-up circuit, and no block has a feedback amplifier. The varactor bias draws 12 uA and the buffer's gate divider about 25 uA at tt. Each off unit of the array draws about 24 uA in its two bias dividers, so the array draws about 0.17 mA at code 0 and none at code 7.

## Changes from the reference design

| Item | Reference design (0.18 um, 1.8 V) | Mystank (sg13_lv, 1.2 V) | Reason |
|---|---|---|---|
| supply | 1.8 V | 1.2 V | sg13_lv devices |
| core | tail-less NMOS and PMOS pairs, source inductor | the same, source inductor 2.9 nH with Q 3, resonant with a cmim at src near 4.88 GHz | the technique is kept |
| pair overdrive | about 0.45 V | 0.1 to 0.2 V at slow, -40 C | Vgs,n + Vsg,p is the supply less the source inductor's drop |
| pair sizes | Wn Ln = Wp Lp from matched gm | Wp 120 um at 0.13 um, Wn 60 um at 0.3 um | the NMOS is lengthened for a lower Vth at slow, -40 C, see the device table |
| tuning range | 1.92 to 3.35 GHz | 2.19 to 2.80 GHz at tt | the band only needs 2.30 to 2.60 GHz with margin, and a narrower range keeps the pair's capacitance for start-up |
| switched capacitor | one NMOS switch per unit | the same, off bias at 0.65 vdd | keeps the off switch's gate oxide below 1.65 V |
| varactor | inversion-mode MOS | PMOS with AC-coupled gates and replica bias | puts the C-V midpoint at vtune 0.6 V at every corner |
