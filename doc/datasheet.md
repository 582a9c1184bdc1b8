# Mystank datasheet

Mystank is a differential LC VCO for the 2.4 GHz ISM band on IHP SG13G2 sg13_lv devices. A 3-bit band code selects one of eight overlapping tuning curves, and vtune moves the frequency within the curve. The frequency falls as the code or vtune rises. Unless a section says otherwise, every figure on this page comes from the `signoff run signoff/vco.toml` of the last CI run (see the README), in ngspice, with every drawn cell (cross pair, band array, varactor, buffer and band driver) and the drawn routing between them (vco_routing) simulated as extracted layout (capacitance only), the varactor and the cross pairs in the kit's RF mode, and the prescaler's input stage and the inductors as schematics. Every frequency is measured with the varactor gates at their settled level (see Varactor gates below). Figures from the Python model (mystank/model.py) say so, and come from its bench in the same run, which fits the model from block runs at each corner. The plots are written by doc/plots.py (`make plots`) from the waveforms of that run.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.2 V, 1.08 to 1.32 V |
| vss | supply | ground |
| vtune | analog input | tuning voltage, 0 to 1.2 V, drives the varactor's n-well and diffusions and the well capacitor, 9.4 to 12.2 pF to vss, absolute maximum 1.2 V |
| band0, band1, band2 | digital input | band code, band2 is the MSB, CMOS levels at vdd |
| outp, outn | analog output | source-follower outputs, common mode near 0.4 V, for the prescaler's PMOS input pair |

vtune must not exceed 1.2 V, even at a 1.32 V supply. With vtune at 1.32 V the varactor's gate oxide sees 1.682 V at fast and -40 C and 1.680 V at fast_mos_slow_passives and -40 C, above the 1.65 V of the process specification (`make vtune_supply`, schematic varactor and buffer, doc/corners.md). A charge pump that can reach the supply while the synthesizer acquires lock must be clamped to 1.2 V.

vtune's input capacitance is 10.4 to 11.2 pF over 0 to 1.2 V at tt and 9.4 to 12.2 pF over the five corners, at 1 MHz (varactor_cv bench on the extracted varactor). Most of it is the macro's own 9.6 pF cmim from vtune to vss, which returns the varactors' common-mode current at twice the carrier inside the macro, so the frequency does not depend on what drives vtune. Between vtune through 1 kohm alone and with a loop filter's 10 pF at the pin the frequency moves by at most 0.14% (codes 4 and 7 at 0.6 V, fast, model bench). The input capacitance forms a pole with the loop filter's series resistance, and it adds to the loop filter's last capacitor.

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

Each code was run from its operating point with a differential kick, its gates were settled, and it was measured over the last 6 cycles (sweep bench). The table gives f at vtune 1.2 V and at 0 V in GHz.

| Code | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.528 to 2.789 | 2.605 to 2.912 | 2.460 to 2.679 | 2.643 to 2.949 | 2.422 to 2.639 |
| 1 | 2.458 to 2.697 | 2.521 to 2.797 | 2.402 to 2.605 | 2.573 to 2.853 | 2.353 to 2.552 |
| 2 | 2.393 to 2.613 | 2.444 to 2.694 | 2.348 to 2.538 | 2.507 to 2.766 | 2.289 to 2.472 |
| 3 | 2.333 to 2.536 | 2.373 to 2.602 | 2.298 to 2.476 | 2.446 to 2.686 | 2.231 to 2.400 |
| 4 | 2.278 to 2.466 | 2.309 to 2.519 | 2.250 to 2.417 | 2.390 to 2.613 | 2.176 to 2.333 |
| 5 | 2.226 to 2.402 | 2.249 to 2.443 | 2.206 to 2.364 | 2.337 to 2.545 | 2.126 to 2.273 |
| 6 | 2.177 to 2.342 | 2.193 to 2.373 | 2.164 to 2.313 | 2.288 to 2.482 | 2.079 to 2.216 |
| 7 | 2.132 to 2.287 | 2.142 to 2.309 | 2.125 to 2.266 | 2.241 to 2.424 | 2.034 to 2.164 |

![Tuning range per code at the five corners](bands.png)

The least overlap of adjacent codes is 65.2% of the narrower span (fast_mos_slow_passives), against the 40% that the specification asks for. The band reaches from 2.241 GHz or lower to 2.639 GHz or higher at every corner, 2.6% and 1.5% beyond the 2.30 to 2.60 GHz that the specification asks for. The top end keeps the 1.5% margin of the project's goal with 0.3 MHz to spare, at code 0 and vtune 0 V at fast_mos_slow_passives.

## Tuning curves and Kvco

The model gives f(code, vtune) at each corner from block runs alone. Eight whole-circuit transients per corner (one per code, at vtune 0.2, 0.6 and 1.0 V in turn), none of them used in the fit, agree with it within 0.39% at tt, 0.27% at slow, 0.48% at fast, 0.26% at slow_mos_fast_passives and 0.50% at fast_mos_slow_passives, the model reading low at every point, most at vtune 0.2 V. Three more transients per corner, codes 0, 4 and 7 at 0.6 V with vtune through 1 kohm and a loop filter's 10 pF at the pin, agree within 0.20%, 0.22%, 0.10%, 0.21% and 0.18%. The transients and the model's varactor drive both settle the gates.

![Model per code and whole-circuit transients at the five corners](tuning.png)

| Kvco at vtune 0.6 V, MHz/V (model) | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | -317 | -291 | -269 | -246 | -229 | -215 | -202 | -190 |
| slow | -403 | -366 | -335 | -308 | -284 | -265 | -248 | -233 |
| fast | -251 | -234 | -213 | -200 | -189 | -178 | -169 | -160 |
| slow_mos_fast_passives | -409 | -378 | -351 | -327 | -306 | -286 | -270 | -256 |
| fast_mos_slow_passives | -246 | -220 | -203 | -188 | -176 | -164 | -154 | -145 |

## Supply pushing

This datasheet gives no supply pushing figure, and so no limit on supply noise, for the macro as drawn: no pushing run has been made on it. The run that would give one is `signoff sim signoff/vco.toml main --corner tt --at vdd=1.14,1.2,1.26 --at temp=27` at code 4 and vtune 0.6 V.

## Calibration

The model runs the band search of mystank/search.py (the same algorithm as band_select.sv, with the counter's quantisation) for targets from 2.400 to 2.4835 GHz in 0.5 MHz steps, and solves the vtune that lands each target on the chosen code. Where two codes lie within one count of a tie, the worse vtune of the two is taken. Every target lands at every corner.

| Corner | lowest vtune | highest vtune | targets not landed |
|---|---|---|---|
| tt | 0.462 V | 0.749 V | 0 of 168 |
| slow | 0.455 V | 0.723 V | 0 of 168 |
| fast | 0.469 V | 0.764 V | 0 of 168 |
| slow_mos_fast_passives | 0.482 V | 0.712 V | 0 of 168 |
| fast_mos_slow_passives | 0.432 V | 0.795 V | 0 of 168 |

The specification asks for 0.2 to 1.0 V. These are model figures.

## Phase noise

Phase noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the model bench takes the tank's and the cross pairs' noise from .noise at the operating point for 2.44 GHz and puts it into Leeson's relation, and adds the FM noise of the vtune source (1 kohm) and of the varactor's gate bias resistors through the model's df/dvtune. The pairs' noise at their DC operating point probably overstates their noise in oscillation, so the noise factor is pessimistic.

| Term at 1 MHz from 2.44 GHz (model) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| code, vtune | 3, 0.52 V | 4, 0.48 V | 2, 0.53 V | 5, 0.57 V | 1, 0.58 V |
| loaded Q | 8.4 | 8.4 | 8.4 | 8.6 | 8.2 |
| noise factor F | 8.9 | 4.4 | 12.6 | 4.7 | 12.3 |
| signal power in the tank | 1.57 mW | 1.14 mW | 2.00 mW | 1.11 mW | 2.02 mW |
| Leeson term | -120.1 dBc/Hz | -122.8 dBc/Hz | -118.9 dBc/Hz | -122.6 dBc/Hz | -118.8 dBc/Hz |
| FM of the vtune source | -124.1 dBc/Hz | -124.3 dBc/Hz | -124.2 dBc/Hz | -123.8 dBc/Hz | -123.6 dBc/Hz |
| FM of the gate bias resistors | -130.7 dBc/Hz | -133.3 dBc/Hz | -128.2 dBc/Hz | -129.1 dBc/Hz | -131.5 dBc/Hz |
| total | -118.4 dBc/Hz | -120.3 dBc/Hz | -117.4 dBc/Hz | -119.6 dBc/Hz | -117.4 dBc/Hz |

The specification asks for -108 dBc/Hz at tt, with -114 dBc/Hz as a stretch. At tt and 4.20 mW the figure of merit is FOM = L - 20 log(f0/fm) + 10 log(P/1 mW) = -179.9 dBc/Hz, and with the 26.7% tuning range FOMT = FOM - 20 log(FTR/10%) = -188.5 dBc/Hz. The loaded Q and the noise factor include the varactor's and the pairs' loss in the kit's RF mode.

## Calibration window

The band search settles at vtune 0.6 V and keeps the nearer of two codes, so a code must reach half its step to the next code plus 7.5 MHz (one count and the target's rounding) above and below its frequency at 0.6 V, within 0.2 to 1.0 V. The varactor gates' memory adds an error to each window of the search (see Varactor gates), and where that exceeds 1 MHz it is added to the 7.5 MHz. The sweep measures every code at 0.2, 0.6 and 1.0 V. The least margin over the codes, with the gate error taken off, is 27.5 MHz at tt, 37.5 MHz at slow, 22.2 MHz at fast, 45.5 MHz at slow_mos_fast_passives and 15.9 MHz at fast_mos_slow_passives, in each case at code 7, where the large swing flattens the varactor's C-V and the step is smallest in MHz but the reach is smaller still. The extracted varactor has about 15% less tuning span than its schematic (see the design notes), which took the margin at fast_mos_slow_passives from 11.9 to 4.8 MHz, and the kit's RF mode and the longer reset wait brought it back to 8.4 MHz. The varactor's redraw for Q gave up 3 fF of its span there and 0.45 MHz of the margin, and the drawn routing with the larger trim gave 0.14 MHz back. The well capacitor took it from 8.1 to 15.9 MHz.

| Code | f at vtune 0.6 V, GHz: tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| 0 | 2.648 | 2.755 | 2.555 | 2.789 | 2.520 |
| 1 | 2.566 | 2.655 | 2.490 | 2.705 | 2.442 |
| 2 | 2.492 | 2.565 | 2.430 | 2.629 | 2.371 |
| 3 | 2.424 | 2.484 | 2.374 | 2.559 | 2.305 |
| 4 | 2.361 | 2.410 | 2.322 | 2.494 | 2.245 |
| 5 | 2.303 | 2.342 | 2.273 | 2.434 | 2.190 |
| 6 | 2.249 | 2.279 | 2.227 | 2.378 | 2.138 |
| 7 | 2.199 | 2.221 | 2.184 | 2.325 | 2.090 |

## Varactor gates

The varactor gates are coupled to the tank through 4.9 pF and fed from the replica bias through about 2 Mohm of rhigh. In silicon they settle where the feed carries the cycle-mean gate tunnelling current, at the bias plus the feed resistance times that current. A transient from the operating point leaves them instead on a plateau set by the tank's common-mode step and by what the varactor's nonlinear charge rectifies, 40 to 53 mV above the settled level at the slow corners. The sweep, the main bench and the model's comparison transients therefore stop at whole cycles and move each gate to its settled level with a charge pulse (benches/settle.ctl), and the model's varactor drive settles its gates the same way. Over the measuring windows every gate sat within 0.88 mV of its settled level in the sweep (slow), 0.30 mV in the main bench (slow) and 0.48 mV in the model's transients (fast_mos_slow_passives).

The table compares the landed benches, whose gates stayed on the plateau (one `signoff run signoff/vco.toml` of the design before the change), with the settled ones of the CI run before the varactor, buffer and band driver were drawn. The band's ends barely move, because at vtune 0 and 1.2 V the varactor sits on the flat ends of its C-V, while mid-band frequencies move by up to 0.67%.

| Figure (schematic varactor, extracted core) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| lowest frequency, GHz, plateau / settled | 2.1352 / 2.1348 | 2.1331 / 2.1324 | 2.1456 / 2.1478 | 2.2282 / 2.2276 | 2.0555 / 2.0587 |
| highest frequency, GHz, plateau / settled | 2.8043 / 2.8043 | 2.9183 / 2.9193 | 2.7062 / 2.7057 | 2.9476 / 2.9485 | 2.6698 / 2.6691 |
| main bench, code 4 at 0.6 V, GHz, plateau / settled | 2.3934 / 2.3873 | 2.4286 / 2.4129 | 2.3697 / 2.3726 | 2.5104 / 2.4936 | 2.2920 / 2.2955 |
| calibration window margin, MHz, plateau / settled | 29.4 / 30.5 | 34.8 / 33.2 | 23.2 / 22.9 | 44.9 / 53.1 | 15.9 / 11.9 |
| calibration vtune range, V, plateau | 0.435 to 0.722 | 0.459 to 0.719 | 0.434 to 0.735 | 0.488 to 0.708 | 0.374 to 0.753 |
| calibration vtune range, V, settled | 0.466 to 0.744 | 0.466 to 0.715 | 0.455 to 0.754 | 0.493 to 0.708 | 0.401 to 0.775 |
| model agreement, %, plateau / settled | 0.35 / 0.38 | 0.41 / 0.51 | 0.21 / 0.18 | 0.31 / 0.39 | 0.14 / 0.24 |

During calibration the gates remember where they were. After each code change the tank's common mode and the rectified charge differ, so gates settled for one code sit off the next code's settled level by the difference of the two plateaus, and the 200 ns settling time and the 3.2 us window are short against the gates' time constant. After power-up the gates sit about 0.4 V above their settled level, and the 8192-cycle wait after reset (204.8 us) is at least 9.1 of the gate node's time constants, which leaves under 0.1 MHz at every corner. The sweep estimates the worst frequency error that both add to any window of a search, from each code's plateau at vtune 0.6 V, Kvco from 0.2 to 1.0 V, the gate node's time constant and a power-up run at the reset code (cal_gate_error_mhz, a transistor estimate from the sweep's runs, not a run of the search).

| Gates during a search (sweep) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| gate time constant, feed resistance times the charge per volt | 13.7 us | 22.5 us | 8.1 us | 9.0 us | 16.5 us |
| offset after power-up, before the wait | 405 mV | 420 mV | 390 mV | 419 mV | 393 mV |
| power-up part of the error in a window | 0.00002 MHz | 0.011 MHz | 0.000 MHz | 0.000 MHz | 0.0003 MHz |
| code-change part of the error in a window | 0.61 MHz | 0.52 MHz | 0.49 MHz | 0.34 MHz | 0.86 MHz |
| worst frequency error in a window | 0.61 MHz | 0.51 MHz | 0.49 MHz | 0.34 MHz | 0.86 MHz |

Where the error exceeds 1 MHz the calibration window row adds it to its 7.5 MHz, and no corner's error does. With the 2048-cycle wait of the first version the power-up part dominated at slow (10.1 MHz), because the cold rhigh feed has about 3.6 Mohm and that wait was only 2.2 time constants long. The gate time constant comes from the charge per volt that the settling pulses find, and since most of the sweep's runs now need no pulse, it is carried from the codes before and reads up to 9% lower than when each code measured its own.

## Source node

The source inductor resonates with the capacitance at src near twice the carrier, so the source node is a high impedance at the second harmonic and the pair in triode does not load the tank. The sweep runs the source node's AC on the extracted pair at its operating point, with the pair's inductors and the drawn routing's extraction, and reads its impedance at twice the band's lowest and highest frequency of that corner.

| Source node (extracted pair) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| peak frequency | 4.76 GHz | 4.37 GHz | 5.14 GHz | 4.68 GHz | 4.82 GHz |
| peak impedance | 52.8 ohm | 84.3 ohm | 42.0 ohm | 87.8 ohm | 41.3 ohm |
| at twice the lowest frequency, against the peak | 0.986 (4.26 GHz) | 0.999 (4.28 GHz) | 0.976 (4.25 GHz) | 0.995 (4.48 GHz) | 0.979 (4.07 GHz) |
| at twice the highest frequency, against the peak | 0.973 (5.58 GHz) | 0.832 (5.82 GHz) | 0.999 (5.36 GHz) | 0.884 (5.90 GHz) | 0.993 (5.28 GHz) |

The project's own row source_node_2f holds the smaller ratio at 0.5 or more at every corner. The bench carries the drawn routing on the pair's drains and src, which puts the peak at 4.76 GHz at tt, below the 4.88 GHz for which the source inductor and the src cmim were sized with src alone. With the estimated wire load of about 105 fF a tank node it was 4.50 GHz.

## Start-up

The start-up bench ramps vdd and the band pins in 100 ps at code 7 and vtune 1.2 V, from a 10 mV differential initial condition. At the slow corner and 1.08 V the envelope reaches 90% of its final amplitude in 7.1 ns at -40 C and 5.1 ns at 85 C (startup bench, final amplitude from 20 to 30 ns). The start-up bench starts every node from 0 V, so its gates do not start settled, as silicon's do not at power-up.

![Start-up envelope at the slow corner](startup.png)

The small-signal margin at the same point is 2.31 at -40 C and 2.69 at 85 C, and 2.30 at worst over 10 mismatch samples (gm bench, on the extracted cells and routing, with the varactor and the pairs in the kit's RF mode). The varactor's first drawing, 20 fingers of 15.6 um a side, gave 2.20, 2.57 and 2.19, and in the models' standard mode 2.53, 2.95 and 2.51. The device table and the start-up budget are in [devices.md](devices.md).

## Power, amplitude and stress

| Figure, main bench (code 4, vtune 0.6 V, last 20 cycles of 35 ns) | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| frequency | 2.361 GHz | 2.410 GHz | 2.321 GHz | 2.494 GHz | 2.245 GHz |
| core amplitude, peak differential | 1.23 V | 1.05 V | 1.38 V | 1.07 V | 1.36 V |
| divider input amplitude, peak differential | 0.59 V | 0.51 V | 0.64 V | 0.47 V | 0.68 V |
| macro power | 4.20 mW | 2.59 mW | 6.11 mW | 2.65 mW | 5.99 mW |
| peak device stress | 1.29 V | 1.19 V | 1.43 V | 1.17 V | 1.42 V |

The divider input is supplied separately and its current is not part of the macro power. Peak stress is the largest |Vgs| or |Vgd| of the cross pairs, an off switch, the varactor and the buffer followers. Over the sweep's measuring windows it is 1.51 V at fast, 1.58 V at fast and -40 C (stress bench) and 1.55 V at slow, below the 1.65 V of the process specification, with vtune at most 1.2 V. At the slow corners the varactor's gate-to-well voltage sets the peak at vtune 1.2 V, because the replica puts the gates lowest there (near 0.1 V). The swing is limited by the supply rather than by the core current, so a smaller pair lowers the current but hardly the stress.

## Bias

No block is self-biased. The varactor's gate bias, the buffer's gate bias and the divider input's tail are each set by rppd resistors from vdd, so they need no start-up circuit, and no block has a feedback amplifier. The varactor bias draws 12 uA and the buffer's gate divider about 25 uA at tt. Each off unit of the array draws about 25 uA in its two rhigh bias dividers from bn at tt, so the array draws about 0.18 mA at code 0 and none at code 7.

## Band-select logic

band_select.sv runs on the 40 MHz reference and calibrates the band code at vtune 0.6 V. After reset it waits 8192 reference cycles (204.8 us) for the varactor bias to settle, which is 9.1 time constants of the gate node where its feed is slowest (slow, -40 C). On start it binary-searches the code from the MSB, counting rising edges of the prescaler's divide-by-16 output over 128 reference cycles (3.2 us, 488 counts at 2.44 GHz, one count per 5 MHz) for each trial, keeps each bit while the count is above the target, and ends with one window on the code found and one on the next code, keeping the nearer. A search takes five windows of 140 reference cycles each (a settling wait, the window and its handshake), about 17.5 us after the bias wait, so a calibration started at reset is done about 222 us (8892 reference cycles) after reset is released. A search that ends on code 7 takes three windows.

| Port | Direction | Description |
|---|---|---|
| clk | input | 40 MHz reference |
| rst_n | input | asynchronous reset, active low |
| start | input | a search begins on its rising edge while busy is low. An edge within two reference cycles of rst_n's release is lost, so start is held high through the release or raised later. A start held high through the release, or raised during the bias wait, runs when the wait ends |
| div16 | input | prescaler's divide-by-16 output, asynchronous to clk |
| target[9:0] | input | target count, held while busy |
| band[2:0] | output | trial code during a search, the result after it |
| busy | output | high from an accepted start to the end of the search |
| done | output | high from the end of a search until the next start |
| error | output | set with done when no divide-by-16 edges arrive in a window (dead VCO) |

The count runs in the div16 domain and crosses into the reference domain through a toggle handshake, so the count bus is stable when read. Timing through the kit's stock OpenROAD flow (`make flow`) closes with 2.44 ns of setup and 0.12 ns of hold slack at the worse of the slow and fast corners with a 5% derate, the divide-by-16 clock constrained at 3.2 GHz over 16 (5.0 ns). The logic bench and reset test are in tests/logic.

## Behavioural views

Two behavioural views of the macro are provided for synthesizer studies, so that a loop can be simulated with the macro's own tuning curves in place of a guessed Kvco. Both are written by views/generate.py from the model bench's tables at the five corners (`make views` after a sign-off run), and both say in their first lines which command and which tables wrote them. Their frequencies, amplitudes and noise are model figures (mystank/model.py), not transistor figures. The committed views come from the model bench at the five corners of a `make signoff` run on the macro with its well capacitor (`python3 views/generate.py build/signoff/vco/spec/model`), and the test after CI's sign-off run holds them to that run's own model tables.

| File | Contents |
|---|---|
| views/mystank_vco_CORNER.spice | ngspice subcircuit mystank_vco at one corner, one file for each of the five corners |
| views/mystank_vco.sv | SystemVerilog real-number module mystank_vco with the tables of all five corners, inside `ifndef SYNTHESIS` |

### Pins

The views have the macro's eight pins and a divide-by-16 output, which the macro itself does not have.

| Pin | ngspice | SystemVerilog | Description |
|---|---|---|---|
| vdd, vss | node | real input | supply, which sets the outputs' common mode and div16's levels |
| vtune | node | real input | tuning voltage against vss, clamped to 0 to 1.2 V |
| band0, band1, band2 | node | logic input | band code, band2 is the MSB; the ngspice view reads each pin against vdd/2 |
| outp, outn | node | real output | (vdd + vss)/2 ± A/2 cos(2π φ) |
| div16 | node | logic output | square wave of φ/16 from vss to vdd, rising where φ is a multiple of 16 |

φ is the phase in cycles and A is the model's peak differential tank amplitude for the code and vtune. The outputs carry the tank's amplitude about mid-supply, not the buffer's level and common mode at the prescaler's input (see Power, amplitude and stress), and they have no output impedance. A code change takes effect at once, so the 30 ns settling of the band drivers and switch dividers and the varactor gates' settling after a code change are not modelled.

| Parameter | View | Default | Description |
|---|---|---|---|
| noise | ngspice | 1 | 0 sets the frequency noise to zero |
| CORNER | SystemVerilog | "tt" | one of the five corners of Operating conditions |
| NOISE | SystemVerilog | 1 | 0 turns the frequency noise off |
| SEED | SystemVerilog | 1 | seed of the frequency noise |
| STEP_PS | SystemVerilog | 5.0 | update interval of outp and outn in ps |

### Tables and noise

Each view holds, for every code, the model's frequency and amplitude at 25 points of vtune from 0 to 1.2 V in steps of 50 mV, interpolated linearly between points. The frequency is integrated into the phase, so it does not depend on the simulator's time step. In the ngspice view the phase is the voltage of a 1 nF capacitor charged by a current equal to the frequency, and the outputs are B-sources of that phase. In the SystemVerilog view the phase advances at each update and at each half cycle of div16, whose edges fall at their exact time to 1 fs whatever STEP_PS is.

Both views add white frequency noise of one-sided density S_f = 2 (1 MHz)² 10^(L/10), where L is the model's phase-noise estimate at 1 MHz from 2.44 GHz at that corner (see Phase noise). The ngspice view draws a new Gaussian value every 50 ps (trrandom) and takes its seed from `.options seed=N` of the deck, without which ngspice picks a new seed in every run. White frequency noise falls at 20 dB a decade at every offset, so the views leave out the flicker region and the noise floor, and they use one density for every code and vtune. The noise source breaks the time step every 50 ps, even with noise=0, which makes a long run about 4 times slower than the same view without it would be.

| Corner | L at 1 MHz (model) | S_f |
|---|---|---|
| tt | -118.4 dBc/Hz | 2.92 Hz²/Hz |
| slow | -120.3 dBc/Hz | 1.88 Hz²/Hz |
| fast | -117.4 dBc/Hz | 3.66 Hz²/Hz |
| slow_mos_fast_passives | -119.6 dBc/Hz | 2.18 Hz²/Hz |
| fast_mos_slow_passives | -117.4 dBc/Hz | 3.65 Hz²/Hz |

### Checks

The row view_table of signoff/vco.toml runs the corner's ngspice view for every code at vtune 0, 0.6 and 1.2 V and holds the frequency of outp - outn and of div16 to the view's own table within 0.05%. After the sign-off run, a test regenerates the tables from the run's model output and fails if a committed entry differs by more than 0.1%, and it holds the model's (f(1.0 V) - f(0.2 V))/0.8 V of every code and corner to the same figure of the band sweep within 5%, because the views replace a guessed Kvco with the model's slope. In CI run 9 the largest error of a view against its table was 0.00006% (slow_mos_fast_passives), and the model's slope was 0.954 to 1.011 times the sweep's (code 2 at fast_mos_slow_passives and code 1 at tt).

### Using the ngspice view

The corner's file is included and the subcircuit is instantiated with the macro's pin order and div16 last. The deck below ramps vtune at code 3 and measures the frequency from div16.

```
mystank_vco view at tt, code 3, vtune ramped from 0.2 to 1.0 V
.include views/mystank_vco_tt.spice
.options method=gear reltol=1e-4 seed=1

vdd vdd 0 1.2
vband0 band0 0 1.2
vband1 band1 0 1.2
vband2 band2 0 0
vtune vtune 0 pwl(0 0.2 100n 1.0)
xvco vdd 0 vtune band0 band1 band2 outp outn div16 mystank_vco

.control
tran 10p 100n 0 10p
meas tran early trig v(div16) val=0.6 rise=2 targ v(div16) val=0.6 rise=3
meas tran late trig v(div16) val=0.6 rise=14 targ v(div16) val=0.6 rise=15
let f_early_ghz = 16e-9/early
let f_late_ghz = 16e-9/late
print f_early_ghz f_late_ghz
.endc
.end
```

It prints 2.4918 GHz for the div16 cycle near vtune 0.28 V and 2.3483 GHz near 0.90 V, and takes about 0.4 s of CPU time. The maximum step sets only how finely outp and outn are drawn: at code 3 and vtune 0.6 V the frequency was the same within 0.01% at steps of 1, 5 and 20 ps under gear (tests/test_views.py).

### Using the SystemVerilog view

views/mystank_vco.sv is compiled with the testbench (timescale 1ps/1fs) and instantiated with the corner as a parameter, for example `mystank_vco #(.CORNER("slow"), .NOISE(0)) vco (.vdd(1.08), .vss(0.0), .vtune(vtune), .band0(band[0]), .band1(band[1]), .band2(band[2]), .outp(outp), .outn(outn), .div16(div16));`. The module is inside `ifndef SYNTHESIS`, so a synthesis tool sees nothing. In Icarus its div16 frequency equals the table's within 1e-6 at update intervals of 1, 5 and 20 ps (tests/test_views.py). The logic bench runs the band search on each corner's table from this view as well as on the typical table.

### Closed calibration

The band search of rtl/band_select.sv runs closed in ngspice on the ngspice view under d_cosim with Icarus, counting the view's div16 against a 40 MHz reference (`make calibration`, outside CI). In its record, every one of 25 searches (five targets from 2.400 to 2.4835 GHz at each of the five corners) ended on the code that the Python search chooses on the same counts, with every count within 2 of the view's frequency ([calibration.md](calibration.md)). The frequencies are the model's, and the view has no varactor gates, so the gates' error in a window is not part of that record.

## Layout

Every leaf cell of the core is drawn by its own script under layout/ and passes the kit's DRC and netgen LVS (`signoff run signoff/vco_core.toml`). The cells share the kit's rules and the drawing helpers in layout/rules.py. Each pair of the cross pair is split into four devices placed ABBA with a shorted dummy at each end, and tankp and tankn run mirror-symmetric over the rows. The array places its units u2 u1 u2 u0 u2 u1 u2 about its axis, each unit mirrored between two 6 um TopMetal1 tank busses, and a fixed 5.3 um trim cmim at its right end, sized to centre the band on the drawn routing.

The varactor places its two devices in two rows, each row a shorted dummy, A B B A and a shorted dummy, in one n-well at vtune between two full-height ntap columns, and its two 57 um coupling cmim mirrored above and below the rows, their top plates on the tank pins at the cell's top and bottom edges. Each gate is contacted at both ends of its fingers. The replica sits beside the rows in its own n-well at the tap, one finger of the varactors' length and finger width, and each 2 Mohm gate feed is five straight rhigh bodies of 152 um. The well capacitor, three 48 um cmim from vtune to vss with 9.6 pF in all, stands in a column left of the coupling cmim, each plate 1.64 um clear of the routing's TopMetal1 tank busses that cross the column. Its bottom plates join a Metal4 vtune spine on the column's right edge, next to the well, and its top plates are stacked down to a Metal3 vss spine on the left edge. The buffer is mirrored about its axis, with the bias divider and the two gate feeds on the axis, each follower between two substrate ties and its coupling cmim above it. The band driver's six inverters stand in one row between a vss rail over a ptap strip and a vdd rail over an ntap strip, and b0 to b2 and bn0 to bn2 leave its right edge at the band array's bias-line pitch.

| Cell | Size | Area | Devices in the extraction |
|---|---|---|---|
| vco_cross_pair | 30.7 x 36.1 um | 1,106 um2 | 60 transistor fingers, 4 dummies, 1 cmim |
| vco_band_array | 133.0 x 67.2 um | 8,942 um2 | 35 switch fingers, 28 rhigh, 15 cmim |
| vco_varactor | 129.0 x 153.2 um | 19,764 um2 | 56 varactor fingers, 4 dummies, 1 replica finger, 10 rhigh, 3 rppd, 5 cmim |
| vco_buffer | 33.4 x 36.0 um | 1,199 um2 | 8 follower fingers, 11 rppd, 2 cmim |
| vco_band_driver | 7.4 x 10.3 um | 76 um2 | 12 transistors |

The varactor has 28 fingers of 10.7 um a side (299.6 um). Its loss comes from the kit's RF mode (rfmode=1), which carries the gate's and the channel's resistance onto every extracted finger, and shorter fingers lower the gate's share of it. The first drawing, 20 fingers of 15.6 um, had a Q at 2.44 GHz of 11.4 at vtune 0.6 V and 15.7 at 1.0 V at tt, and left a start-up margin of 2.20 at slow and -40 C. The table gives the drawn varactor's C and Q over the corners, differential at 2.44 GHz through the coupling cmim and the gate feeds (varactor_cv bench on the extracted cell, in the `signoff run signoff/vco_core.toml` of the last CI run). The row varactor_q_mid of signoff/vco_core.toml holds Q at 0.6 V to at least 12. What loss remains at 0.6 V is mostly the channel near inversion, which shorter fingers barely lower (80 fingers of 3.9 um gave 18.3 at tt, at 91% more CPU time in each whole-circuit transient). The design notes give the comparison of finger lengths.

| Corner | Q at 0.2 / 0.6 / 1.0 V | C at 0.2 / 0.6 / 1.0 V, fF | C-V midpoint |
|---|---|---|---|
| tt | 60.3 / 14.4 / 25.9 | 199.2 / 296.7 / 394.9 | 0.605 V |
| slow | 63.7 / 13.5 / 26.8 | 196.5 / 306.3 / 398.3 | 0.594 V |
| fast | 56.0 / 15.3 / 25.5 | 202.7 / 292.5 / 390.9 | 0.615 V |
| slow_mos_fast_passives | 64.3 / 13.9 / 27.7 | 193.5 / 302.6 / 386.0 | 0.591 V |
| fast_mos_slow_passives | 55.5 / 14.9 / 24.6 | 206.1 / 294.0 / 403.0 | 0.623 V |

![Varactor C and Q](varactor.png)

The inductors are lumped models outside the drawn cells. vco_core and vco, which join the cells, the routing and the inductors for the benches, are schematic wrappers, while vco_macro below is their drawn equal without the inductors.

### Macro

The top cell vco_macro (layout/vco_macro.py) places the five leaf cells and the drawn routing vco_routing (layout/vco_routing.py) and nothing else. It is 356.0 x 166.0 um (59,096 um2) and passes the kit's DRC, netgen LVS against cells/vco_macro.spice, extraction and signoff's LEF check in its own configuration (`signoff run signoff/vco_macro.toml`). The tank's axis runs horizontally, with the band driver, band array, varactor, buffer and cross pair from left to right, and tankp and tankn on 6 um TopMetal1 busses 27.6 to 33.6 um either side of the axis. The tank and source inductors stay off the macro, so their terminals are pins. `make layout` writes the LEF abstract to build/lef/vco_macro.lef, with each pin on its own net's metal and every metal layer up to TopMetal1 under obstruction outside the pins.

| Pin | Layer | Position, um from the lower left corner |
|---|---|---|
| tankp | TopMetal1 | right edge, y 110.61 to 116.61 |
| tankn | TopMetal1 | right edge, y 49.39 to 55.39 |
| src | TopMetal1 | right edge, y 80.0 to 86.0 |
| vdd | Metal3 | top edge, x 0 to 324.0, y 163.0 to 166.0 |
| vss | Metal3 | bottom edge, x 0 to 338.0, y 0 to 3.0 |
| vtune | Metal2 | bottom edge, x 140.2 to 140.8 |
| band0, band1, band2 | Metal2 | bottom edge, x 1.98, 4.38 and 6.78, 0.2 um wide |
| outp | Metal2 | top edge, x 289.3 to 290.3 |
| outn | Metal2 | bottom edge, x 289.3 to 290.3 |

The extracted macro has a differential capacitance at tankp and tankn of 774 to 824 fF at code 0 and 1,136 to 1,285 fF at code 7 over the five corners (vtune 0.6 V, 2.44 GHz, inductors taken out, benches/macro_cap.sp in `signoff run signoff/vco_macro.toml`). The drawn routing alone puts about 31 fF on each tank node, where its busses also cross the varactor's well-capacitor column, and every bench on this page simulates its extraction.

![Macro](layout_macro.png)

![Cross pair](layout_cross_pair.png)

![Band array](layout_band_array.png)

![Varactor](layout_varactor.png)

![Buffer](layout_buffer.png)

![Band driver](layout_band_driver.png)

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
