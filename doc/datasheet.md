# Mystank datasheet

Mystank is a differential LC VCO for the 2.4 GHz ISM band on IHP SG13G2 sg13_lv devices. A 3-bit band code selects one of eight overlapping tuning curves, and vtune moves the frequency within the curve. The frequency falls as the code or vtune rises. Unless a section says otherwise, every figure on this page comes from one `signoff run signoff/vco.toml` in ngspice, with the cross pair and the band array simulated as extracted layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. Figures from the Python model (mystank/model.py) say so, and come from its bench (`signoff sim signoff/vco.toml model --corner CORNER`), which fits the model from block runs at that corner. The plots are written by doc/plots.py (`make plots`): the bands and start-up plots from the same `signoff run`, the tuning curves from the model runs.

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
| fast | ff | 1.32 V | 85 C (stress also at -40 C) | bcs |
| slow_mos_fast_passives | ss | 1.08 V | -40 C | bcs |
| fast_mos_slow_passives | ff | 1.32 V | 85 C (stress also at -40 C) | wcs |

The last two bound the frequency. The pairs' and the varactor's capacitance grows with the swing, which the supply limits, so slow devices at low supply run highest and fast devices at high supply lowest, while the passives' corner moves every cmim on its own.

## Tuning range

Each code was run from its operating point with a differential kick and measured over the last 10 cycles of a 15 ns transient (sweep bench). The table gives f at vtune 1.2 V and at 0 V in GHz.

| Code | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.522 to 2.804 | 2.581 to 2.918 | 2.479 to 2.706 | 2.615 to 2.948 | 2.443 to 2.670 |
| 1 | 2.454 to 2.712 | 2.500 to 2.803 | 2.422 to 2.633 | 2.548 to 2.853 | 2.374 to 2.581 |
| 2 | 2.391 to 2.628 | 2.426 to 2.701 | 2.369 to 2.565 | 2.485 to 2.766 | 2.311 to 2.501 |
| 3 | 2.333 to 2.552 | 2.358 to 2.609 | 2.319 to 2.502 | 2.427 to 2.687 | 2.253 to 2.428 |
| 4 | 2.278 to 2.481 | 2.296 to 2.525 | 2.272 to 2.443 | 2.373 to 2.614 | 2.198 to 2.360 |
| 5 | 2.228 to 2.417 | 2.238 to 2.450 | 2.227 to 2.389 | 2.322 to 2.547 | 2.148 to 2.299 |
| 6 | 2.180 to 2.357 | 2.184 to 2.380 | 2.185 to 2.338 | 2.274 to 2.485 | 2.100 to 2.241 |
| 7 | 2.135 to 2.301 | 2.133 to 2.316 | 2.146 to 2.290 | 2.228 to 2.427 | 2.056 to 2.188 |

![Tuning range per code at the five corners](bands.png)

The least overlap of adjacent codes is 66.3% of the narrower span (fast_mos_slow_passives), against the 40% that the specification asks for. The band reaches from 2.228 GHz or lower to 2.670 GHz or higher at every corner, 3.1% and 2.7% beyond the 2.30 to 2.60 GHz that the specification asks for.

## Tuning curves and Kvco

The model gives f(code, vtune) at each corner from block runs alone. Eight whole-circuit transients per corner (one per code, at vtune 0.2, 0.6 and 1.0 V in turn), none of them used in the fit, agree with it within 0.35% at tt, 0.41% at slow, 0.21% at fast, 0.31% at slow_mos_fast_passives and 0.14% at fast_mos_slow_passives.

![Model per code and whole-circuit transients at the five corners](tuning.png)

| Kvco at vtune 0.6 V, MHz/V (model) | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -330 | -303 | -280 | -259 | -236 | -222 | -209 | -197 |
| slow | -439 | -398 | -363 | -334 | -305 | -285 | -266 | -250 |
| fast | -257 | -239 | -223 | -204 | -192 | -182 | -172 | -163 |
| slow_mos_fast_passives | -441 | -406 | -377 | -351 | -328 | -306 | -287 | -272 |
| fast_mos_slow_passives | -254 | -232 | -207 | -192 | -179 | -168 | -158 | -148 |

## Supply pushing and temperature drift

At code 4 and vtune 0.6 V the main bench at tt gives 2.4012, 2.3934 and 2.3859 GHz at 1.14, 1.2 and 1.26 V (`signoff sim signoff/vco.toml main --corner tt --at vdd=1.14,1.2,1.26 --at temp=27`), a pushing of -128 MHz/V. The tail-less core's swing and its capacitance follow the supply, so the pushing is of the size of Kvco itself. To keep the pushing's contribution 6 dB under the phase-noise estimate below (-124.3 dBc/Hz at 1 MHz), the supply noise density at 1 MHz must stay under 6.8 nV/sqrt(Hz), from L = (K_push v_n)^2 / (2 f_m^2). The same bench gives 2.3971, 2.3934 and 2.3866 GHz at -40, 27 and 85 C (`--at temp=-40,27,85 --at vdd=1.2`), a drift of -84 kHz/C (-35 ppm/C).

## Calibration

The model runs the band search of mystank/search.py (the same algorithm as band_select.sv, with the counter's quantisation) for targets from 2.400 to 2.4835 GHz in 0.5 MHz steps, and solves the vtune that lands each target on the chosen code. Where two codes lie within one count of a tie, the worse vtune of the two is taken. Every target lands at every corner.

| Corner | lowest vtune | highest vtune | targets not landed |
|---|---|---|---|
| tt | 0.435 V | 0.722 V | 0 of 168 |
| slow | 0.459 V | 0.719 V | 0 of 168 |
| fast | 0.434 V | 0.735 V | 0 of 168 |
| slow_mos_fast_passives | 0.488 V | 0.708 V | 0 of 168 |
| fast_mos_slow_passives | 0.374 V | 0.753 V | 0 of 168 |

The specification asks for 0.2 to 1.0 V. These are model figures.

## Phase noise

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench takes the tank's and the cross pairs' noise from .noise at the operating point for 2.44 GHz and puts it into Leeson's relation, and adds the FM noise of the vtune source (1 kohm) and of the varactor's gate bias resistors through the model's df/dvtune. The pairs' noise at their DC operating point probably overstates their noise in oscillation, so the noise factor is pessimistic.

| Term at 1 MHz from 2.44 GHz (model) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| code, vtune | 3, 0.68 V | 4, 0.58 V | 3, 0.51 V | 5, 0.64 V | 2, 0.51 V |
| loaded Q | 9.5 | 9.2 | 9.6 | 9.5 | 9.4 |
| noise factor F | 9.7 | 5.0 | 13.5 | 5.0 | 13.3 |
| signal power in the tank | 1.50 mW | 1.11 mW | 1.93 mW | 1.08 mW | 1.94 mW |
| Leeson term | -120.5 dBc/Hz | -122.9 dBc/Hz | -119.5 dBc/Hz | -123.0 dBc/Hz | -119.5 dBc/Hz |
| FM of the vtune source | -123.0 dBc/Hz | -123.4 dBc/Hz | -125.9 dBc/Hz | -123.3 dBc/Hz | -125.6 dBc/Hz |
| FM of the gate bias resistors | -129.7 dBc/Hz | -132.5 dBc/Hz | -129.9 dBc/Hz | -128.5 dBc/Hz | -133.5 dBc/Hz |
| total | -118.3 dBc/Hz | -119.9 dBc/Hz | -118.3 dBc/Hz | -119.5 dBc/Hz | -118.4 dBc/Hz |

The specification asks for -108 dBc/Hz at tt, with -114 dBc/Hz as a stretch. At tt and 3.80 mW the figure of merit is FOM = L - 20 log(f0/fm) + 10 log(P/1 mW) = -180.2 dBc/Hz, and with the 27.1% tuning range FOMT = FOM - 20 log(FTR/10%) = -188.9 dBc/Hz.

## Calibration window

The band search settles at vtune 0.6 V and keeps the nearer of two codes, so a code must reach half its step to the next code plus 7.5 MHz (one count and the target's rounding) above and below its frequency at 0.6 V, within 0.2 to 1.0 V. The sweep measures every code at 0.2, 0.6 and 1.0 V. The least margin over the codes is 29.4 MHz at tt, 34.8 MHz at slow, 23.2 MHz at fast, 44.9 MHz at slow_mos_fast_passives and 15.9 MHz at fast_mos_slow_passives, in each case at code 7, where the large swing flattens the varactor's C-V and the step is smallest in MHz but the reach is smaller still.

| Code | f at vtune 0.6 V, GHz: tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.678 | 2.770 | 2.606 | 2.800 | 2.571 |
| 1 | 2.598 | 2.672 | 2.541 | 2.718 | 2.492 |
| 2 | 2.524 | 2.583 | 2.480 | 2.644 | 2.420 |
| 3 | 2.456 | 2.502 | 2.423 | 2.574 | 2.354 |
| 4 | 2.393 | 2.429 | 2.370 | 2.510 | 2.292 |
| 5 | 2.335 | 2.361 | 2.320 | 2.451 | 2.235 |
| 6 | 2.281 | 2.298 | 2.273 | 2.395 | 2.182 |
| 7 | 2.230 | 2.240 | 2.229 | 2.343 | 2.133 |

## Start-up

The start-up bench ramps vdd and the band pins in 100 ps at code 7 and vtune 1.2 V, from a 10 mV differential initial condition. At the slow corner and 1.08 V the envelope reaches 90% of its final 1.06 V in 6.7 ns at -40 C and 4.8 ns at 85 C (startup bench).

![Start-up envelope at the slow corner](startup.png)

The small-signal margin at the same point is 2.49 at -40 C and 2.90 at 85 C, and 2.47 at worst over 10 mismatch samples (gm bench, on the extracted cross pair and band array). The device table and the start-up budget are in [devices.md](devices.md).

## Power, amplitude and stress

| Figure, main bench (code 4, vtune 0.6 V, 60 ns) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| frequency | 2.393 GHz | 2.429 GHz | 2.370 GHz | 2.510 GHz | 2.292 GHz |
| core amplitude, peak differential | 1.30 V | 1.11 V | 1.49 V | 1.12 V | 1.47 V |
| divider input amplitude, peak differential | 0.60 V | 0.50 V | 0.67 V | 0.47 V | 0.70 V |
| macro power | 3.80 mW | 2.44 mW | 5.46 mW | 2.48 mW | 5.36 mW |
| peak device stress | 1.33 V | 1.18 V | 1.52 V | 1.16 V | 1.50 V |

The divider input is supplied separately and its current is not part of the macro power. Peak stress is the largest |Vgs| or |Vgd| of the cross pairs, an off switch, the varactor and the buffer followers. Over the whole sweep it is 1.54 V at fast and 1.56 V at fast and -40 C, below the 1.65 V of the process specification. The swing is limited by the supply rather than by the core current, so a smaller pair lowers the current but hardly the stress.

## Bias

No block is self-biased. The varactor's gate bias, the buffer's gate bias and the divider input's tail are each set by rppd resistors from vdd, so they need no start-up circuit, and no block has a feedback amplifier. The varactor bias draws 12 uA and the buffer's gate divider about 25 uA at tt. Each off unit of the array draws about 25 uA in its two rhigh bias dividers from bn at tt, so the array draws about 0.18 mA at code 0 and none at code 7.

## Band-select logic

band_select.sv runs on the 40 MHz reference and calibrates the band code at vtune 0.6 V. After reset it waits 2048 reference cycles for the varactor bias to settle. On start it binary-searches the code from the MSB, counting rising edges of the prescaler's divide-by-16 output over 128 reference cycles (3.2 us, 488 counts at 2.44 GHz, one count per 5 MHz) for each trial, keeps each bit while the count is above the target, and ends with one window on the code found and one on the next code, keeping the nearer. A search takes five windows, about 17.5 us after the bias wait.

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz reference |
| rst_n | input | asynchronous reset, active low |
| start | input | a search begins on its rising edge while busy is low |
| div16 | input | prescaler's divide-by-16 output, asynchronous to clk |
| target[9:0] | input | target count, held while busy |
| band[2:0] | output | trial code during a search, the result after it |
| busy | output | high from an accepted start to the end of the search |
| done | output | high from the end of a search until the next start |
| error | output | set with done when no divide-by-16 edges arrive in a window (dead VCO) |

The count runs in the div16 domain and crosses into the reference domain through a toggle handshake, so the count bus is stable when read. Timing through the kit's stock OpenROAD flow (`make flow`) closes with 2.44 ns of setup and 0.12 ns of hold slack at the worse of the slow and fast corners with a 5% derate, the divide-by-16 clock constrained at 3.2 GHz over 16 (5.0 ns). The logic bench and reset test are in tests/logic.

## Layout

The cross pair and the band array are drawn by layout/vco_layout.py and pass the kit's DRC and netgen LVS (`signoff run signoff/vco_core.toml`). Each pair is split into four devices placed ABBA with a shorted dummy at each end, and tankp and tankn run mirror-symmetric over the rows. The array places its units u2 u1 u2 u0 u2 u1 u2 about its axis, each unit mirrored between two 6 um TopMetal1 tank busses. The inductors are lumped models outside the drawn cells, and vco_core, which joins the two cells, is a schematic wrapper with an estimated link load.

| Cell | Area | Devices in the extraction |
|---|---|---|
| vco_cross_pair | 1,106 um2 | 60 transistor fingers, 4 dummies, 1 cmim |
| vco_band_array | 8,827 um2 | 35 switch fingers, 28 rhigh, 15 cmim |

![Cross pair](layout_cross_pair.png)

![Band array](layout_band_array.png)

## Changes from the reference design

| Item | Reference design (0.18 um, 1.8 V) | Mystank (sg13_lv, 1.2 V) | Reason |
|---|---|---|---|
| supply | 1.8 V | 1.2 V | sg13_lv devices |
| core | tail-less NMOS and PMOS pairs, source inductor | the same, source inductor 2.9 nH with Q 3, resonant with a cmim at src near 4.88 GHz | the technique is kept |
| pair overdrive | about 0.45 V | 0.1 to 0.2 V at slow, -40 C | Vgs,n + Vsg,p is the supply less the source inductor's drop |
| pair sizes | Wn Ln = Wp Lp from matched gm | Wp 120 um at 0.13 um, Wn 60 um at 0.3 um | the NMOS is lengthened for a lower Vth at slow, -40 C, see the device table |
| tuning range | 1.92 to 3.35 GHz | 2.14 to 2.80 GHz at tt | the band only needs 2.30 to 2.60 GHz with 1.5% margin at every corner, and a narrower range keeps the pair's capacitance for start-up |
| switched capacitor | one NMOS switch per unit | the same, 72 fF step, off bias at 0.65 vdd from rhigh dividers | keeps the off switch's gate oxide below 1.65 V |
| varactor | inversion-mode MOS | PMOS with AC-coupled gates and replica bias | puts the C-V midpoint at vtune 0.6 V at every corner |
