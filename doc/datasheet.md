# Mystank datasheet

Mystank is a differential LC VCO for the 2.4 GHz ISM band on IHP SG13G2 sg13_lv devices. A 3-bit band code selects one of eight overlapping tuning curves, and vtune moves the frequency within the curve. The frequency falls as the code or vtune rises. Unless a section says otherwise, every figure on this page comes from the `signoff run signoff/vco.toml` of the last CI run (see the README), in ngspice, with the cross pair and the band array simulated as extracted layout (capacitance only) and the other blocks as schematics with junction areas and estimated wire loads. Every frequency is measured with the varactor gates at their settled level (see Varactor gates below). Figures from the Python model (mystank/model.py) say so, and come from its bench in the same run, which fits the model from block runs at each corner. The plots are written by doc/plots.py (`make plots`) from the waveforms of that run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | supply | ground |
| vtune | analog input | tuning voltage, 0 to 1.2 V, drives only the varactor's n-well and diffusions, absolute maximum 1.2 V |
| band0, band1, band2 | digital input | band code, band2 is the MSB, CMOS levels at vdd |
| outp, outn | analog output | source-follower outputs, common mode near 0.4 V, for the prescaler's PMOS input pair |

vtune must not exceed 1.2 V, even at a 1.32 V supply. With vtune at 1.32 V the varactor's gate oxide sees 1.682 V at fast and -40 C and 1.680 V at fast_mos_slow_passives and -40 C, above the 1.65 V of the process specification (`make vtune_supply`, schematic varactor, doc/corners.md). A charge pump that can reach the supply while the synthesizer acquires lock must be clamped to 1.2 V.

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

Each code was run from its operating point with a differential kick, its gates were settled, and it was measured over the last 10 cycles (sweep bench). The table gives f at vtune 1.2 V and at 0 V in GHz.

| Code | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.522 to 2.804 | 2.580 to 2.919 | 2.484 to 2.706 | 2.614 to 2.949 | 2.450 to 2.669 |
| 1 | 2.454 to 2.712 | 2.499 to 2.804 | 2.426 to 2.632 | 2.547 to 2.853 | 2.381 to 2.581 |
| 2 | 2.391 to 2.628 | 2.425 to 2.702 | 2.373 to 2.564 | 2.484 to 2.767 | 2.317 to 2.500 |
| 3 | 2.333 to 2.552 | 2.358 to 2.610 | 2.322 to 2.501 | 2.426 to 2.688 | 2.258 to 2.427 |
| 4 | 2.278 to 2.481 | 2.295 to 2.526 | 2.275 to 2.443 | 2.372 to 2.615 | 2.203 to 2.360 |
| 5 | 2.227 to 2.417 | 2.237 to 2.450 | 2.230 to 2.388 | 2.321 to 2.548 | 2.152 to 2.298 |
| 6 | 2.180 to 2.357 | 2.183 to 2.381 | 2.188 to 2.337 | 2.273 to 2.486 | 2.104 to 2.241 |
| 7 | 2.135 to 2.301 | 2.132 to 2.316 | 2.148 to 2.290 | 2.228 to 2.427 | 2.059 to 2.188 |

![Tuning range per code at the five corners](bands.png)

The least overlap of adjacent codes is 64.9% of the narrower span (fast_mos_slow_passives), against the 40% that the specification asks for. The band reaches from 2.228 GHz or lower to 2.669 GHz or higher at every corner, 3.1% and 2.7% beyond the 2.30 to 2.60 GHz that the specification asks for.

## Tuning curves and Kvco

The model gives f(code, vtune) at each corner from block runs alone. Eight whole-circuit transients per corner (one per code, at vtune 0.2, 0.6 and 1.0 V in turn), none of them used in the fit, agree with it within 0.38% at tt, 0.51% at slow, 0.18% at fast, 0.39% at slow_mos_fast_passives and 0.24% at fast_mos_slow_passives. The transients and the model's varactor drive both settle the gates.

![Model per code and whole-circuit transients at the five corners](tuning.png)

| Kvco at vtune 0.6 V, MHz/V (model) | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -329 | -303 | -280 | -257 | -237 | -222 | -209 | -198 |
| slow | -429 | -390 | -356 | -328 | -300 | -280 | -262 | -247 |
| fast | -253 | -236 | -221 | -201 | -190 | -180 | -171 | -162 |
| slow_mos_fast_passives | -430 | -397 | -368 | -343 | -321 | -298 | -281 | -266 |
| fast_mos_slow_passives | -251 | -230 | -205 | -191 | -178 | -167 | -157 | -148 |

## Supply pushing and temperature drift

At code 4 and vtune 0.6 V the main bench at tt gives 2.3935, 2.3873 and 2.3814 GHz at 1.14, 1.2 and 1.26 V (`signoff sim signoff/vco.toml main --corner tt --at vdd=1.14,1.2,1.26 --at temp=27`), a pushing of -101 MHz/V. The tail-less core's swing and its capacitance follow the supply, so the pushing is of the size of Kvco itself. To keep the pushing's contribution 6 dB under the phase-noise estimate below (-124.6 dBc/Hz at 1 MHz), the supply noise density at 1 MHz must stay under 8.3 nV/sqrt(Hz), from L = (K_push v_n)^2 / (2 f_m^2). The same bench gives 2.3892, 2.3873 and 2.3828 GHz at -40, 27 and 85 C (`--at temp=-40,27,85 --at vdd=1.2`), a drift of -51 kHz/C (-21 ppm/C). Both runs settle the gates at each point, so the drift includes the gates' settled level moving with the tunnelling current.

## Calibration

The model runs the band search of mystank/search.py (the same algorithm as band_select.sv, with the counter's quantisation) for targets from 2.400 to 2.4835 GHz in 0.5 MHz steps, and solves the vtune that lands each target on the chosen code. Where two codes lie within one count of a tie, the worse vtune of the two is taken. Every target lands at every corner.

| Corner | lowest vtune | highest vtune | targets not landed |
|---|---|---|---|
| tt | 0.466 V | 0.744 V | 0 of 168 |
| slow | 0.466 V | 0.715 V | 0 of 168 |
| fast | 0.455 V | 0.754 V | 0 of 168 |
| slow_mos_fast_passives | 0.493 V | 0.708 V | 0 of 168 |
| fast_mos_slow_passives | 0.401 V | 0.775 V | 0 of 168 |

The specification asks for 0.2 to 1.0 V. These are model figures.

## Phase noise

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench takes the tank's and the cross pairs' noise from .noise at the operating point for 2.44 GHz and puts it into Leeson's relation, and adds the FM noise of the vtune source (1 kohm) and of the varactor's gate bias resistors through the model's df/dvtune. The pairs' noise at their DC operating point probably overstates their noise in oscillation, so the noise factor is pessimistic.

| Term at 1 MHz from 2.44 GHz (model) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| code, vtune | 3, 0.65 V | 4, 0.52 V | 3, 0.54 V | 5, 0.59 V | 2, 0.54 V |
| loaded Q | 9.5 | 9.2 | 9.7 | 9.5 | 9.5 |
| noise factor F | 9.8 | 4.8 | 13.7 | 5.1 | 13.5 |
| signal power in the tank | 1.50 mW | 1.11 mW | 1.91 mW | 1.08 mW | 1.92 mW |
| Leeson term | -120.5 dBc/Hz | -123.1 dBc/Hz | -119.5 dBc/Hz | -123.0 dBc/Hz | -119.5 dBc/Hz |
| FM of the vtune source | -123.9 dBc/Hz | -123.1 dBc/Hz | -125.1 dBc/Hz | -123.6 dBc/Hz | -124.7 dBc/Hz |
| FM of the gate bias resistors | -130.7 dBc/Hz | -132.3 dBc/Hz | -129.1 dBc/Hz | -128.9 dBc/Hz | -132.6 dBc/Hz |
| total | -118.6 dBc/Hz | -119.8 dBc/Hz | -118.1 dBc/Hz | -119.7 dBc/Hz | -118.2 dBc/Hz |

The specification asks for -108 dBc/Hz at tt, with -114 dBc/Hz as a stretch. At tt and 3.81 mW the figure of merit is FOM = L - 20 log(f0/fm) + 10 log(P/1 mW) = -180.5 dBc/Hz, and with the 27.1% tuning range FOMT = FOM - 20 log(FTR/10%) = -189.2 dBc/Hz.

## Calibration window

The band search settles at vtune 0.6 V and keeps the nearer of two codes, so a code must reach half its step to the next code plus 7.5 MHz (one count and the target's rounding) above and below its frequency at 0.6 V, within 0.2 to 1.0 V. The varactor gates' memory adds an error to each window of the search (see Varactor gates), and where that exceeds 1 MHz it is added to the 7.5 MHz. The sweep measures every code at 0.2, 0.6 and 1.0 V. The least margin over the codes, with the gate error taken off, is 30.5 MHz at tt, 33.2 MHz at slow, 22.9 MHz at fast, 53.1 MHz at slow_mos_fast_passives and 11.9 MHz at fast_mos_slow_passives, in each case at code 7, where the large swing flattens the varactor's C-V and the step is smallest in MHz but the reach is smaller still.

| Code | f at vtune 0.6 V, GHz: tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.671 | 2.749 | 2.612 | 2.778 | 2.578 |
| 1 | 2.591 | 2.652 | 2.545 | 2.698 | 2.498 |
| 2 | 2.518 | 2.565 | 2.484 | 2.625 | 2.425 |
| 3 | 2.450 | 2.485 | 2.426 | 2.556 | 2.358 |
| 4 | 2.387 | 2.413 | 2.373 | 2.494 | 2.296 |
| 5 | 2.329 | 2.346 | 2.323 | 2.435 | 2.238 |
| 6 | 2.275 | 2.284 | 2.275 | 2.380 | 2.185 |
| 7 | 2.225 | 2.227 | 2.231 | 2.328 | 2.136 |

## Varactor gates

The varactor gates are coupled to the tank through 4.9 pF and fed from the replica bias through about 2 Mohm of rhigh. In silicon they settle where the feed carries the cycle-mean gate tunnelling current, at the bias plus the feed resistance times that current. A transient from the operating point leaves them instead on a plateau set by the tank's common-mode step and by what the varactor's nonlinear charge rectifies, 40 to 53 mV above the settled level at the slow corners. The sweep, the main bench and the model's comparison transients therefore stop at whole cycles and move each gate to its settled level with a charge pulse (benches/settle.ctl), and the model's varactor drive settles its gates the same way. Over the measuring windows every gate sat within 0.90 mV of its settled level in the sweep (fast), 0.43 mV in the main bench (slow_mos_fast_passives) and 0.60 mV in the model's transients (fast).

The table compares the landed benches, whose gates stayed on the plateau (one `signoff run signoff/vco.toml` of the design before the change), with the settled ones of the CI run. The band's ends barely move, because at vtune 0 and 1.2 V the varactor sits on the flat ends of its C-V, while mid-band frequencies move by up to 0.67%.

| Figure (schematic varactor, extracted core) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| lowest frequency, GHz, plateau / settled | 2.1352 / 2.1348 | 2.1331 / 2.1324 | 2.1456 / 2.1478 | 2.2282 / 2.2276 | 2.0555 / 2.0587 |
| highest frequency, GHz, plateau / settled | 2.8043 / 2.8043 | 2.9183 / 2.9193 | 2.7062 / 2.7057 | 2.9476 / 2.9485 | 2.6698 / 2.6691 |
| main bench, code 4 at 0.6 V, GHz, plateau / settled | 2.3934 / 2.3873 | 2.4286 / 2.4129 | 2.3697 / 2.3726 | 2.5104 / 2.4936 | 2.2920 / 2.2955 |
| calibration window margin, MHz, plateau / settled | 29.4 / 30.5 | 34.8 / 33.2 | 23.2 / 22.9 | 44.9 / 53.1 | 15.9 / 11.9 |
| calibration vtune range, V, plateau | 0.435 to 0.722 | 0.459 to 0.719 | 0.434 to 0.735 | 0.488 to 0.708 | 0.374 to 0.753 |
| calibration vtune range, V, settled | 0.466 to 0.744 | 0.466 to 0.715 | 0.455 to 0.754 | 0.493 to 0.708 | 0.401 to 0.775 |
| model agreement, %, plateau / settled | 0.35 / 0.38 | 0.41 / 0.51 | 0.21 / 0.18 | 0.31 / 0.39 | 0.14 / 0.24 |

During calibration the gates remember where they were. After each code change the tank's common mode and the rectified charge differ, so gates settled for one code sit off the next code's settled level by the difference of the two plateaus, and the 200 ns settling time and the 3.2 us window are short against the gates' time constant. After power-up the gates sit about 0.4 V above their settled level, and the 2048-cycle wait after reset (51.2 us) removes only part of that. The sweep estimates the worst frequency error that both add to any window of a search, from each code's plateau at vtune 0.6 V, Kvco from 0.2 to 1.0 V, the gate node's time constant and a power-up run at the reset code (cal_gate_error_mhz, a transistor estimate from the sweep's runs, not a run of the search).

| Gates during a search (sweep) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| gate time constant, feed resistance times the charge per volt | 15.4 us | 22.2 us | 9.1 us | 12.4 us | 17.7 us |
| offset after power-up, before the wait | 406 mV | 421 mV | 390 mV | 422 mV | 389 mV |
| worst frequency error in a window | 2.7 MHz | 10.6 MHz | 0.6 MHz | 1.4 MHz | 3.0 MHz |

Where the error exceeds 1 MHz the calibration window row adds it to its 7.5 MHz, and the margins above are taken with it. At slow the power-up residual dominates, because the cold rhigh feed has about 3.6 Mohm and the wait is only 2.3 time constants long. It amounts to about two counts in the first windows and is covered by the 33.2 MHz margin.

## Source node

The source inductor resonates with the capacitance at src near twice the carrier, so the source node is a high impedance at the second harmonic and the pair in triode does not load the tank. The sweep runs the source node's AC on the extracted pair at its operating point, with the pair's inductors and the estimated wire loads, and reads its impedance at twice the band's lowest and highest frequency of that corner.

| Source node (extracted pair) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| peak frequency | 4.55 GHz | 4.22 GHz | 4.90 GHz | 4.50 GHz | 4.60 GHz |
| peak impedance | 51.8 ohm | 81.4 ohm | 41.5 ohm | 84.8 ohm | 40.7 ohm |
| at twice the lowest frequency, against the peak | 0.995 (4.27 GHz) | 1.000 (4.26 GHz) | 0.988 (4.30 GHz) | 1.000 (4.46 GHz) | 0.990 (4.12 GHz) |
| at twice the highest frequency, against the peak | 0.951 (5.61 GHz) | 0.796 (5.84 GHz) | 0.992 (5.41 GHz) | 0.849 (5.90 GHz) | 0.982 (5.34 GHz) |

The project's own row source_node_2f holds the smaller ratio at 0.5 or more at every corner. The bench now carries the tank's estimated wire load on the pair's drains, which puts the peak at 4.55 GHz at tt, below the 4.88 GHz for which the source inductor and the src cmim were sized with src alone.

## Start-up

The start-up bench ramps vdd and the band pins in 100 ps at code 7 and vtune 1.2 V, from a 10 mV differential initial condition. At the slow corner and 1.08 V the envelope reaches 90% of its final amplitude in 6.4 ns at -40 C and 4.7 ns at 85 C (startup bench). The start-up bench starts every node from 0 V, so its gates do not start settled, as silicon's do not at power-up.

![Start-up envelope at the slow corner](startup.png)

The small-signal margin at the same point is 2.48 at -40 C and 2.89 at 85 C, and 2.46 at worst over 10 mismatch samples (gm bench, on the extracted cross pair and band array). The device table and the start-up budget are in [devices.md](devices.md).

## Power, amplitude and stress

| Figure, main bench (code 4, vtune 0.6 V, last 20 cycles of 60 ns) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| frequency | 2.387 GHz | 2.413 GHz | 2.373 GHz | 2.494 GHz | 2.296 GHz |
| core amplitude, peak differential | 1.30 V | 1.10 V | 1.49 V | 1.12 V | 1.47 V |
| divider input amplitude, peak differential | 0.60 V | 0.50 V | 0.67 V | 0.47 V | 0.70 V |
| macro power | 3.81 mW | 2.44 mW | 5.45 mW | 2.48 mW | 5.35 mW |
| peak device stress | 1.33 V | 1.18 V | 1.52 V | 1.16 V | 1.50 V |

The divider input is supplied separately and its current is not part of the macro power. Peak stress is the largest |Vgs| or |Vgd| of the cross pairs, an off switch, the varactor and the buffer followers. Over the whole sweep it is 1.54 V at fast and 1.57 V at fast and -40 C, below the 1.65 V of the process specification, with vtune at most 1.2 V. The swing is limited by the supply rather than by the core current, so a smaller pair lowers the current but hardly the stress.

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
