# Design notes

Failures met while building the schematic, each with its cause and fix. Runs are `signoff sim signoff/vco.toml BENCH` on the schematic unless a note says otherwise.

## Cells with more than one subcircuit

The first gm run stopped with "unknown subckt: vco_cross_pair". vco_core.spice held the core and its three child subcircuits, and the sign-off takes only the first subcircuit of each listed cell file into the netlist it simulates. Each subcircuit now has its own file (vco_cross_pair, vco_band_array, vco_switch_unit), and every one is listed in `[library] cells`. vco_core stays the wrapper that the layout step will draw.

## Parameters inside a control block

The first sweep stopped with "no such vector vdd". The deck set the band pins with `alter vband0 dc = {vdd}*...`, and ngspice does not substitute a `.param` inside `.control`. The sweep now reads the supply from an operating point of the supply node before its loop.

## Band too low, band_high missed at fast

The first sizes (Wp 144 um, Wn 72 um, varactor 300 um with 56 um coupling caps, trim 9.7 um) gave 2.08 to 2.64 GHz at tt, centred at 2.36 GHz, and band_high was 2.578 GHz at fast against 2.60 GHz. The core amplitude was 1.34 V at tt against the planned 0.8 V. The swing is limited by the supply, and the cross pairs and the varactor add more capacitance under that swing than the plan allotted. The pairs were cut by 17% to Wp 120 um and Wn 60 um, which lowered the start-up margin at slow and -40 C from 3.09 to 2.70 at vtune 0.6 V (2.57 at vtune 1.2 V, where the gm bench now measures), and the varactor was cut by 20% to 240 um with 50 um coupling caps. A first pass also cut the trim cap to 7 um, which raised band_low to 2.273 GHz at fast, too close to its 2.30 GHz limit, so the trim went back to 9.7 um. The band was then 2.19 to 2.81 GHz at tt and 2.22 to 2.75 GHz at fast, before the source node change below moved it again.

## Source node resonance at 8.4 GHz

The source inductor was sized to resonate near 4.88 GHz with 0.37 pF at src, but a first AC run of the source node at tt (now the source_node bench) put its peak at 8.4 GHz. The pairs' sources, their junctions and the wire give only about 0.12 pF. A 14.5 um cmim from src to vss in vco_cross_pair brings the peak to 4.88 GHz at tt, 4.47 GHz at slow and 5.22 GHz at fast. The larger source capacitance lowered the oscillation frequency by 2% to 3% under full swing, although it leaves the differential small-signal figures unchanged, so the trim cap was cut from 9.7 to 8 um to centre the band again. The band is now 2.19 to 2.80 GHz at tt, 2.19 to 2.90 GHz at slow and 2.20 to 2.71 GHz at fast.

## Device stress near its limit at fast

The amplitude is about 1.5 V at the fast corner. Over the sweep the peak |Vgs| of the NMOS pair reaches 1.54 V, and in a sweep at fast and -40 C (run outside CI with `--at temp=-40`) the varactor's gate-to-well voltage reaches 1.56 V, against 1.65 V. Before the source node cap was added these were 1.59 and 1.60 V. A smaller pair lowers the current but hardly the swing, which the supply limits. The margin is small, so the extracted core must be checked against the stress rows before the corners are closed.

## Varactor gate resistors below 2 Mohm

The gate feeds were rhigh of 0.5 by 700 um, about 1.9 Mohm, under the 2 Mohm that the noise budget asks for. They are now 760 um long, about 2.07 Mohm. The gate node's DC level does not depend on them.

## Bias current over its budget at low codes

The plan allots 0.1 mA to bias and band drivers. Each off unit draws about 12 uA in each of its two dividers, so code 0 draws about 0.17 mA in the array alone. The divider's Thevenin resistance of 22 kohm is set by the 30 ns settling after a code change, so it was not raised. The power row is not affected (3.72 mW at tt and code 4).

## Misnamed figure

The gm bench printed the supply current as i_core_ma, but its supply also feeds the buffer, band drivers and bias under test. It is now i_supply_ma.

## Two runs of one bench

Two `signoff sim` runs of the same bench at once fail with "another run is using build/signoff/vco.sim.BENCH". Runs in parallel each take their own `--out` folder.

## Band too narrow at the passives crossings

With the two crossings of passives against transistors added to the corners, the schematic's lowest code edge was 2.2987 GHz at slow_mos_fast_passives and its highest 2.6541 GHz at fast_mos_slow_passives. Both ends need 1.5% margin on the extracted cells (2.2655 and 2.639 GHz). The calibration window was 6.7 MHz at fast_mos_slow_passives, code 7, where the large swing flattens the varactor's C-V. A first-order capacitance fit of those sweeps showed that a larger varactor widens the range and the window together, while a larger step alone eats the window. The unit step went from 66 to 72 fF (cmim 9.3 to 9.76 um), the varactors from 240 to 312 um with coupling caps from 50 to 57 um, and the trim from 8 to 5 um. On the schematic this gave 2.048 to 2.675 GHz at fast_mos_slow_passives and 2.231 to 2.983 GHz at slow_mos_fast_passives, with a window of 14.7 MHz. The cost is start-up margin: 2.65 to 2.48 at slow and -40 C on the schematic (`signoff sim signoff/vco.toml gm --corner slow`).

## Extracted resistor serpentines

The first drawn array built each rppd divider resistor from 6 or 12 straight pieces in series. The extracted array then held 252 resistor pieces and 2,765 coupling capacitors, and one 3 ns transient of the whole VCO took 68 s against 0.8 s with the schematic array. With the extracted capacitors removed it took 3.5 s, so the cost was the many resistor nets and not the devices. The dividers are now rhigh, whose sheet resistance is five times that of rppd, so each resistor is one straight body (11.2 and 21 um for the same 33 and 62 kohm). The extracted array has 28 resistors and 348 capacitors, and the same transient takes about 3 s.

## Unit nets in the extracted array

The sweep and main benches probed the switch nodes of xu2a and xu1a. Magic's flat extraction names only xu0's inner nets (xu0_sa, xu0_sb), because units of one bit are interchangeable for the matcher, and signoff does not map a schematic path such as xu0.sa in a `save` or `let` of a control block. Every run then failed on its stress vector. The benches now probe xu0_sa and xu0_sb, the flat names. xu0 is off in every even code, so the off-switch stress is still seen, but a run with `--schematic` no longer finds these nets.

## Layout faults met while drawing

- LVS found no `vco_switch_unit` for the array, because only the cell's own file was read. The array's [[cell]] entry lists both files.
- The schematic had the second unit cmim's top plate on the switch side. Both top plates now face the tank, so the bottom plates' substrate load is on a and b and the same on both sides.
- A contact on an outer gate finger stood past the gate bar (Cnt.g, Cnt.h, M1.c), because the contact is 0.16 um and the finger 0.13 um. The poly and Metal1 bars now extend 0.1 um past the outer fingers.
- Resistor piece lengths and the switch position fell off the 5 nm grid. Coordinates snap to 5 nm.
- Separate PMOS PCells left pSD gaps of 0.24 um (pSD.b). One pSD covers the PMOS row.
- Via arrays larger than 3 by 3 need 0.29 um spacing (V2.b1 to V4.b1), which every via array now uses.

## Extraction moved the band down

With both cells extracted, the wire-load estimate cut from 120 to 90 fF a tank node and a 15 fF link load in vco_core, the band sat at 2.042 to 2.640 GHz at fast_mos_slow_passives, leaving band_high 0.05% above its 2.639 GHz goal, while band_low had 2.3% to spare at slow_mos_fast_passives (2.214 GHz). The array alone added about 37 fF at code 0 and 21 fF at code 7 over its schematic. The trim was cut from 5 to 3.6 um to move both ends up by about 1%.

## Band-select logic

band_select.sv waits 8192 reference cycles after reset (2048 in its first version), then sets each trial code, waits 8 reference cycles (200 ns) for the band drivers, the switch bias and the tank, and opens a 128-cycle window. The window's close is the handshake request: the div16 domain flips its edge toggle once after its last count and holds it until the next window, and the reference domain copies the count only when the synchronised toggle arrives. If it has not arrived 32 reference cycles (800 ns) after the window closes, the search ends with done and error set. A start during the bias wait is held and the search begins when the wait ends, a start while busy is ignored, and target must be held while busy.

- The first search after every reset never started in the first bench. The bench pulsed start on the first clock edge after rst_n rose, while the reference reset synchroniser still held the logic in reset. The behaviour is now defined (a start pulse on the first two edges after release is not seen, a start held through release counts), and a case checks it.
- A target midway between codes 3 and 4 never gave equal counts, so a reversed tie rule went unseen. A jitter-free chip on a 5 MHz grid now gives exact counts, and two targets tie exactly on it.
- A one-flop synchroniser is not caught by the bench, because Icarus does not model metastability.

## Band-select flow

- The first routed run had -0.249 ns of setup slack. rst_n reset the div16-domain flops directly, so OpenSTA timed the reset release against the 5 ns div16 clock with the 5 ns input delay of the reference domain. The div16 domain now has its own reset synchroniser, asserted by rst_n and released on div16, whose two flops are the only endpoints of rst_n in that domain. With no div16 edges it stays in reset, and the toggle timeout still reports the dead VCO. Setup slack is 2.44 ns and hold slack 0.12 ns after the change (`make flow`).
- OpenSTA has no `set_max_delay -datapath_only`, so read_sdc stopped with STA-0563. The count bus bound uses `-ignore_clock_latency` with `set_false_path -hold` on the same path, which has the same effect.
- The flow's KLayout deck reported 15 density errors on the unfilled block. Fill is added at chip level, so the deck runs with its density rules off.

## Model agreement

The first fit, with C_core(A) from the fundamental of a large-signal drive of the core and C_var,eff from a drive of the varactor on the operating point's common mode, missed the whole-circuit transients by 1.17% at tt. Two effects were left out. The core's 3rd and 5th harmonic currents flow into the tank capacitance, and the fundamental runs below resonance to balance their reactive power (Groszkowski's shift, about 0.4%). With that term alone the error was 0.57% at tt, 0.97% at fast and 1.01% at fast_mos_slow_passives. The tank's common mode under the swing also moves from its operating point and carries a 2nd harmonic of about 130 mV at fast_mos_slow_passives, and both reach the varactor gates through the coupling caps, which moved C_var,eff by about 21 fF. The varactor is now driven on the common mode that the core run finds, and the error is 0.41% at worst over the five corners (`signoff sim signoff/vco.toml model`).

## Model bench

- .noise stopped because its input source had no AC value. The noise deck has an AC reference source.
- A one-point .noise gives scalars, so `onoise_spectrum[0]` fails. The bench reads the scalars.
- ngspice's `$&name` substitution stops at an underscore, and `ac lin 2 f1 f2` gave one point in ngspice-45. The decks use plain names and three points.
- Under the varactor coupling fault the gate nets vanish and the 1 Gohm ties gave a bogus bias term (-68.7 dBc/Hz). When the gate sits under 1 mV the bench drops that term and says so.
- df/dvtune at 0 V was taken outside the table. The slope is kept inside 0 to 1.2 V.

## Model bias

In the CI run of commit fcd483e the model read high against the transistors at every point. At tt, model_agreement was 0.46% (code 0 at vtune 0.2 V), and against the sweep's 40 frequencies of the same run the model was 0.17 to 0.46% high, most at code 0 and at vtune 0.2 V and least at 0.6 V. The cause is the tank's third harmonic acting back on the cross pairs. The sine-driven core table leaves it out, and Groszkowski's shift covered only part of it.

To split the error by block, the tank waveform of each of the eight comparison transients at tt, with its harmonics up to the 7th on tankp and tankn, was replayed by SIN sources into the core deck and into the varactor deck with settled gates, at the transient's own frequency. Each block's fundamental admittance was then compared with the model's tables. These replays were decks outside the project, run with ngspice on the netlists of that CI run, two at a time. At code 0 and vtune 0.2 V, where the model read 0.46% high, they split the error as below.

| Part | Error it gives the model |
|---|---|
| core's susceptance under the real waveform, a fall of 1.00% against the 0.79% of Groszkowski's shift | +0.21% |
| core's conductance under the real waveform, -1.36 against -1.06 mS, which leaves the model's amplitude at 1.344 V against the transient's 1.376 V (fundamental), and the pairs and the varactor with too little capacitance | +0.44% |
| varactor under the real waveform, its common mode included | -0.05% |
| remainder of the replayed blocks and the AC tables summed at the transient's frequency | -0.12% |

Over the eight points the susceptance part was 0.16 to 0.25% and the amplitude part 0.05 to 0.44%, largest at vtune 0.2 V, where C_var,eff changes fastest with the swing. The core table itself is not the cause, because a sine drive of the core at each transient's frequency agreed with the table's interpolation within 1 fF. Nor is the transients' step error, which reads low by about 0.03%, because the remainder goes the other way. Summed, the replayed blocks resonate 0.05 to 0.12% below the transients.

The third harmonic in the tank at code 0 and vtune 0.2 V is 8.3% of the fundamental and lies 144 degrees from it, where a lossless capacitive load would put it at 90 degrees. The pairs' own admittance at three times the carrier is lossy (about 7.5 + j34 mS at code 0, beside j7.5 mS from the rest of the tank), and the in-phase part of the third harmonic moves the pairs' conductance. Groszkowski's energy balance holds for a memoryless resistive core and has no term for that.

Each run of the core deck is now repeated with a third harmonic of 0.1 V peak differential in series with the drive, at 0 and at 90 degrees. Each table point then has the response of the fundamental admittance and of the third harmonic current to the third harmonic voltage, linear in that voltage and its conjugate together because the pairs mix it with their pumping. The model solves the balance at three times the carrier for every code and vtune, with the rest of the tank from the inductor and the fixed, band and varactor capacitance, and adds the change to the core's admittance, conductance included. Groszkowski's shift is no longer applied. harmonic_shift_pct now prints the fall of the frequency from the core's change of susceptance at code 4 and vtune 0.6 V (0.62% at tt, against 0.46% from Groszkowski's shift).

The table gives the error of the model against the transistors at tt, before in the CI run and after in `signoff sim signoff/vco.toml model --corner tt --samples 0 -j 1` with the bench's PARALLEL set to 2 for that run. The sweep columns hold the range over vtune 0, 0.2, 0.6, 1.0 and 1.2 V against the sweep of the CI run, which the change does not touch.

| Code | Comparison transient, before | Sweep, before | Comparison transient, after | Sweep, after |
|---|---|---|---|---|
| 0 | +0.46% | +0.27 to +0.46% | +0.01% | -0.10 to +0.06% |
| 1 | +0.24% | +0.25 to +0.42% | -0.10% | -0.10 to +0.03% |
| 2 | +0.27% | +0.22 to +0.37% | +0.01% | -0.10 to +0.01% |
| 3 | +0.31% | +0.17 to +0.31% | -0.04% | -0.12 to +0.02% |
| 4 | +0.18% | +0.19 to +0.27% | -0.10% | -0.09 to +0.03% |
| 5 | +0.26% | +0.18 to +0.25% | +0.03% | -0.08 to +0.02% |
| 6 | +0.23% | +0.18 to +0.23% | -0.05% | -0.07 to +0.01% |
| 7 | +0.16% | +0.17 to +0.22% | -0.08% | -0.08 to 0.00% |

model_agreement fell from 0.46% to 0.10% at tt. In the same run the calibration range moved from 0.434 to 0.743 V to 0.448 to 0.763 V, the model's window margin from 25.0 to 24.5 MHz and the phase-noise estimate from -118.6 to -118.8 dBc/Hz. The 42 added core runs raised the bench's ngspice CPU time from 1,088 s in CI to 1,368 and 1,424 s in two runs of the same code on a machine shared with other runs, the second after the probe decks were queued behind the varactor decks, with the same figures. Note that amp_codeN_circuit_v is the peak of the waveform with its harmonics, while the model's amplitude is the fundamental's. At code 0 and 0.2 V the model now gives 1.369 V, and the transient's fundamental is 1.376 V and its peak 1.303 V.

The other four corners were not run in full. Each of their model folders from the CI run was copied, the six probe decks of the new bench were run in the copy with ngspice, and the bench's fit and figures were taken again from the CI run's block and transient outputs with the probe runs added. At tt this refit gives the same figures as the full run above to the last printed digit. The sweep column is the range of the model's error over the 40 sweep points, and the calibration range is the model's.

| Corner | model_agreement, before | model_agreement, after | Sweep, before | Sweep, after | Calibration range, before | Calibration range, after |
|---|---|---|---|---|---|---|
| tt (full run) | 0.46% | 0.10% | +0.17 to +0.46% | -0.12 to +0.06% | 0.434 to 0.743 V | 0.448 to 0.763 V |
| slow | 0.48% | 0.17% | +0.14 to +0.48% | -0.14 to +0.15% | 0.457 to 0.735 V | 0.451 to 0.738 V |
| fast | 0.29% | 0.11% | +0.13 to +0.32% | -0.13 to +0.09% | 0.422 to 0.765 V | 0.417 to 0.758 V |
| slow_mos_fast_passives | 0.39% | 0.14% | +0.12 to +0.39% | -0.13 to +0.13% | 0.470 to 0.714 V | 0.476 to 0.720 V |
| fast_mos_slow_passives | 0.39% | 0.12% | +0.17 to +0.38% | -0.13 to +0.07% | 0.383 to 0.802 V | 0.365 to 0.789 V |

Against the sweep's slope from 0.2 to 1.0 V, the model's slope per code was within 1.9% before and within 2.4% after at every corner, lower than the sweep's after the change.

The model now reads low by up to 0.14% and high by up to 0.17%. What is left out is the fifth harmonic (1.9% of the fundamental at code 0), the varactor's own harmonic current and the remainder in the first table.

## Switch junctions on one side

The band unit's switch had six fingers, and its seven diffusion strips put both end strips on b. Magic gives an end strip 1.7 um2 of junction and an inner one 1.9 um2, so b carried 7.2 um2 against 5.7 um2 on a, and every unit loaded tankn more than tankp. The switch now has five 6 um fingers at the same 30 um, so a and b each take one end strip and two inner ones (6.6 um2 each), and ron stays near 30 ohm. Alternating the units' orientation along the array was not taken, because bit 0 is a single unit and would stay lopsided. The units are 1 um taller and the array covers 8,827 um2.

The array bench also prints each side's capacitance to ground, with that side driven by a voltage source on the common mode and the other side held at the common mode. The figures below are from `signoff sim signoff/vco_core.toml array_cap --corner tt,slow,fast,slow_mos_fast_passives,fast_mos_slow_passives` on the extracted array, in fF as tankp / tankn.

| Corner | Code 0, six fingers | Code 0, five fingers | Code 7, six fingers | Code 7, five fingers |
|---|---|---|---|---|
| tt | 224.11 / 233.33 | 229.16 / 228.88 | 666.04 / 666.61 | 666.38 / 666.95 |
| slow | 230.50 / 240.45 | 235.98 / 235.67 | 718.83 / 719.40 | 719.21 / 719.78 |
| fast | 217.59 / 226.05 | 222.20 / 221.94 | 612.92 / 613.49 | 613.23 / 613.80 |
| slow_mos_fast_passives | 220.93 / 230.25 | 226.05 / 225.80 | 611.14 / 611.71 | 611.49 / 612.06 |
| fast_mos_slow_passives | 226.77 / 235.79 | 231.69 / 231.38 | 720.76 / 721.33 | 721.10 / 721.66 |

The largest difference fell from 8.5 to 10.0 fF to 0.57 fF at every corner. What remains is at code 7 on tankn, where the trim cap's bottom plate and its landing add about 0.54 fF to substrate. The row array_side_imbalance holds it to at most 0.8 fF, below the 1.25 to 1.47 fF a unit that the six-finger switches added at code 0, so a single lopsided unit is caught at every corner. The differential figures hardly moved (c0_ff 134.33 to 134.37 fF, c7_ff 546.03 to 546.04 fF and q7 46.2 to 46.7 at tt).

## Varactor gates measured on their plateau

The varactor gates hang on about 2 Mohm and 5 pF, so they keep their charge for the length of any transient. When the core starts, their mean steps by the tank's common-mode step through the coupling cmim and by what the varactor's nonlinear charge rectifies, and every frequency bench measured that plateau. At the slow corner, code 4 and vtune 0.6 V the gates sat 53 mV above their settled level from 2 ns on, and the main bench read 2.4286 GHz against 2.4128 GHz with the gates settled (+0.65%). Silicon's gates settle where their feed carries the cycle-mean gate current, so the settled level is the bias plus the feed resistance times that current. The kit's gate tunnelling current makes that term small at the cold corners (0.3 mV at slow) and tens of mV at the fast, hot ones.

The benches now settle the gates inside one transient (benches/settle.ctl). Each run takes the feed resistance from two operating points 10 nA apart, stops at whole cycles from 3.5 ns on, measures each gate's mean, the bias and the mean gate current of the varactor's own devices (the PSP opvars igs, igd and igb), and puts a charge pulse over two cycles into each gate to move its mean to the settled level. The charge per volt comes from each pulse's effect, starting from the last run's, and each run starts with the gates off their operating point by the last run's plateau error. The run then goes on to its measuring window, and the post scripts print gate_offset_mv, the larger of the two gates' distance from the settled level over that window. A second pass from a start lowered by the first pass's step, which the review tried, left up to 7 mV at slow, because the step itself depends on where the gates start.

- ngspice has no way to run a shared control script without loading it as a new circuit, so the block is substituted into the decks by the command benches, and main and sweep became command benches.
- The names c, e and i are constants of ngspice's const plot, and `compose` with one value gives a scalar that takes no index.
- The first pulses were placed at the window's last zero crossing, which lies up to a cycle before the run's stop. Most of each pulse fell in the past, the gates moved by a fifth of what was meant, and at slow_mos_fast_passives some runs used all 8 pulses and ended 6.6 mV off. The pulses now start at the stop time, and 3 pulses or fewer bring every gate within 0.6 mV.
- The main bench's checks never ended, because a wait of 5 ns was always shorter than its last 20 cycles. The checks now stop once the last window is near.
- With the varactor fault the gates have no nets of their own, so the block falls back to one plain transient and the model bench says that no gate is settled.

The settled gates moved the figures as below. "Plateau" is one `signoff run signoff/vco.toml -j 3` of the design as it stood before (extracted pair and array, six-finger switches), "settled" the CI run of the README, in which the band switch also has five fingers (its differential capacitance moved by under 0.4 fF). Model agreement is against the eight comparison transients, which settle their gates in the new run.

| Corner | lowest frequency, GHz | highest frequency, GHz | calibration vtune range, V | model agreement, % |
|---|---|---|---|---|
| tt | 2.1352 to 2.1348 | 2.8043 to 2.8043 | 0.435-0.722 to 0.466-0.744 | 0.35 to 0.38 |
| slow | 2.1331 to 2.1324 | 2.9183 to 2.9193 | 0.459-0.719 to 0.466-0.715 | 0.41 to 0.51 |
| fast | 2.1456 to 2.1478 | 2.7062 to 2.7057 | 0.434-0.735 to 0.455-0.754 | 0.21 to 0.18 |
| slow_mos_fast_passives | 2.2282 to 2.2276 | 2.9476 to 2.9485 | 0.488-0.708 to 0.493-0.708 | 0.31 to 0.39 |
| fast_mos_slow_passives | 2.0555 to 2.0587 | 2.6698 to 2.6691 | 0.374-0.753 to 0.401-0.775 | 0.14 to 0.24 |

The band's ends moved by 0.15% at most, because at vtune 0 and 1.2 V the varactor sits on the flat ends of its C-V. At vtune 0.6 V the main bench moved by -0.25% at tt, -0.64% at slow and +0.13% at fast, close to the review's two-pass figures, and the calibration window at fast_mos_slow_passives fell from 15.9 to 11.9 MHz, partly by the gate error below.

## Calibration budget of the gates

The sweep estimates the frequency error that the gates' memory adds to any window of a search (cal_gate_error_mhz): each code's plateau at vtune 0.6 V less the settled level, the change between codes kept by the gates and relaxed with the gate node's time constant between windows (3.5 us a window), the power-up offset from a run at the reset code (code 0, vtune 0.6 V, supply ramped from 0 V), and Kvco from 0.2 to 1.0 V. The worst error is 2.7 MHz at tt, 10.6 MHz at slow, 0.6 MHz at fast, 1.4 MHz at slow_mos_fast_passives and 3.0 MHz at fast_mos_slow_passives. The power-up part dominates. The gates start about 0.4 V above their settled level, and the 2048-cycle wait after reset is 4.5 time constants only where the feed is near 2 Mohm. At slow the cold rhigh reads 3.6 Mohm, the time constant is 22 us and the wait is 2.3 of them, which leaves about 40 mV and two counts in the first windows. The code changes alone add 0.5 to 1.1 MHz (the same estimate with no power-up offset), from plateaus that differ by up to 10 mV between codes. Where the error exceeds 1 MHz, the calibration_window row adds it to its 7.5 MHz, and every corner keeps at least 11.9 MHz of margin with it. These figures are from the 2048-cycle wait that the search first had. It now waits 8192 cycles (see Reset wait for the cold feed).

## Drawn varactor, buffer and band driver

The varactor, buffer and band driver are drawn as leaf cells, each by its own script under layout/ with the kit's rules and drawing helpers in layout/rules.py. DRC found the following on the way.

- The band driver's first ntap ties were three pieces of 1 by 0.5 um, 1.4 um apart, which failed NBL.a (1.0 um width of nBuLay) and NBL.b (1.5 um space). One 1 um ntap strip runs along the whole vdd rail instead, and the rails grew to 1.3 um to make room for it.
- The varactor's resistor columns at 1.2 um pitch failed EXTB.b (0.31 um) and Sal.b (0.42 um), because the blocks and implants of neighbouring bodies stood apart by less than the rule. The feed bodies now abut at 0.86 um, where those layers merge. Bodies of different lengths failed Sal.d (0.20 um from a head to the next body's SalBlock) at that pitch and stand 1.4 um apart. The buffer's rppd bodies met the same rules and use 0.8 um for equal bodies and 1.35 um for unequal ones.
- Full-width (6.2 um) Metal3 gate straps put 30 fF between each varactor gate and vtune. Straps of 1.6 um give 23.6 fF, for about 0.1 ohm more gate resistance.
- The varactor fault's first stand-in for the missing cmim, full 58 um plates of Metal5 and TopMetal1, failed the slot rule Slt.c (30 um). The patch draws a 2 um Metal5 strip and a 2 um column up to TopMetal1 instead.

## Cost of the drawn cells

Magic extracts every finger as one PSP device and every resistor body as a net of its own with its coupling capacitors, so each drawn cell slows every whole-circuit transient. The main bench at tt was run in copies of the project side by side, with different cells extracted (`signoff sim signoff/vco.toml main --corner tt --samples 0 -j 2`, CPU time of the command, which runs 27 and -40 C).

| Extracted besides the pair and the array | CPU time |
|---|---|
| nothing else | 167 s |
| varactor, 20 fingers a side, four-finger replica | 226 s |
| buffer, five feed bodies a side, four dummies | 183 s |
| varactor, buffer and band driver as first drawn | 304 s |
| the same with 16 varactor fingers, a one-finger replica, three feed bodies and no dummies in the buffer | 254 s |

One sweep deck at a fixed 1 ps step, run with its extracted varactor edited, showed where the varactor's cost lies. Against the schematic varactor, its 152 coupling capacitors doubled the matrix factor time (4.9 against 2.6 s) and its 40 fingers added most of the load time. The buffer's capacitors, most of them on the resistor bodies' nets, gave about three quarters of its cost. The buffer now has three feed bodies a side instead of five and no dummies, and the replica one finger instead of four. The varactor kept its 20 fingers a side, for the reason in the next note. In a second run of three copies side by side, the cells as drawn now took 218 CPU-seconds against 128 s with only the pair and array extracted, and 161 s with the KLU solver (see below).

## Varactor finger width

Cutting the varactor to 16 fingers of 19.5 um moved its C-V midpoint from 0.601 to 0.635 V at tt, and its capacitance at vtune 0.6 V from 286 to 258 fF, below the 260 fF of varactor_c_mid (`signoff run signoff/vco_core.toml`). The PSP model moves the C-V with the finger's width. Schematic runs of the varactor_cv bench with pre_layout=0 gave midpoints of 0.596, 0.601, 0.614, 0.624 and 0.636 V for fingers of 13, 15.6, 17.3, 18.4 and 19.5 um at the same total width. The varactor keeps 20 fingers of 15.6 um. The replica went from four 2 um fingers to one 8 um finger, which moved the gate bias by 1 mV at tt.

The salicided gate poly (7 ohm per square) contacted at both ends gives about 1.8 ohm a side with 20 fingers, which alone would limit the varactor's Q at 2.44 GHz to about 40 at vtune 1.0 V and 80 at 0.2 V. The models carry neither the poly's resistance nor a channel resistance, so the extracted varactor shows a Q of 1,080 to 1,190 at tt, and the schematic's Q of 134 came only from the kit's model of one 760 um rhigh body.

## Tuning span of the extracted varactor

The extracted varactor gives 182 fF of differential capacitance from vtune 0.2 to 1.0 V at tt, against 215 fF for its schematic (varactor_cv bench). The extracted netlist sets pre_layout=0 on every transistor, which shortens the model's overlap and charge lengths and leaves the layout's share to the extraction. A schematic run with pre_layout=0 on the varactors gives 189 fF of span and 146 fF at vtune 0.2 V, so the span is lost to the model's post-layout setting, while the extracted wiring (23.6 fF from each gate to vtune and about 37 fF to vss) brings the fixed capacitance back to 193 fF. With every cell extracted, the calibration window at fast_mos_slow_passives fell from 11.9 to 4.8 MHz at code 7, and the band's top end there from 2.669 to 2.665 GHz (`signoff sim signoff/vco.toml sweep --corner fast_mos_slow_passives --at temp=85`).

## Time of the first CI run with every cell drawn

The first CI run with all five cells extracted passed but took 56.2 minutes of wall time and 343 minutes of CPU time, against 23.0 and 154 before. The spec check alone took 38 minutes, and the varactor fault took 17 minutes more, because signoff runs each fault with 2 of the 8 cores and the model's slowest deck, the 78 driven runs of the now extracted varactor, ran alone after the core run (5.2 minutes of a 7.5-minute model run at tt, `signoff sim signoff/vco.toml model --corner tt`). Three changes followed.

- The configurations choose ngspice's KLU solver (`klu` in the options). The extracted cells' coupling capacitors make the matrix denser, and KLU cut the factor time of a sweep deck from 4.3 to 1.0 s of 24 s and the main bench at tt from 288 to 203 CPU-seconds, run side by side, with the same figures to five digits. ngspice refuses .noise under KLU, so the model's two noise decks set the sparse solver for themselves.
- The model runs its varactor table as four decks of three or four tuning points each and its eight comparison transients as four decks of two codes, up to six ngspice at once. A run at tt went from 449 to 222 s of wall time with the same figures.
- The stress rows of the sweep and main benches now hold every corner (see the next note).

The second run took 36.4 minutes of wall time and 250 minutes of CPU time.

## Device stress at the slow corners

With the drawn varactor the sweep's largest device stress moved to the slow corners: the varactor's gate-to-well voltage reaches 1.59 V at slow and 1.58 V at slow_mos_fast_passives with vtune at 1.2 V, against 1.54 V at fast. The replica puts the gates near 0.1 V at the slow corners and near 0.29 V at the fast ones. The stress rows of the sweep and main benches held only the fast corners, so this figure stood in no row. They now hold every corner, at no extra run.

## Two layout builds at once

One CI run failed in its faults: the varactor fault's `make layout` stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds the planted faults' copies side by side, and two of them run `make layout`. The kit's PCell library writes a preprocessed module of fixed name into the temporary folder, imports it and removes it, so the two builds raced on that file. layout/rules.py now gives each build a temporary folder of its own before it loads the library. Earlier runs had passed by chance.

## The kit's RF mode

In their standard mode the kit's sg13_lv PSP cards carry neither gate resistance nor the channel's distributed resistance, so the extracted varactor showed a Q near 1,100. The varactor's two devices and the four cross-pair devices now set rfmode=1, the kit's RF mode (the non-quasi-static PSP with rshg, rgo and the bulk, well and junction resistances), and signoff carries it with pre_layout=0 onto every extracted finger whose gate is on the same net: the 40 varactor fingers and the 60 pair fingers. The replica and the other cells stay in the standard mode.

The pairs were tried in the RF mode after the varactor, and the mode was kept because both figures below moved by far more than their noise: the gm bench is an AC analysis, and the main bench's frequency at tt stays within 0.001% over its last 40 ns. The figures are from extracted-layout simulation: the gm bench at slow (`signoff sim signoff/vco.toml gm --corner slow --samples 10`) and the main bench at tt (`signoff sim signoff/vco.toml main --corner tt --samples 0`). The standard-mode column is from the CI run recorded before this change.

| Figure | standard mode | varactor in RF mode | varactor and pairs in RF mode |
|---|---|---|---|
| start-up margin, slow, -40 C | 2.53 | 2.212 | 2.185 |
| start-up margin, slow, 85 C | 2.95 | 2.579 | 2.552 |
| start-up margin, 10 mismatch samples, worst | 2.51 | | 2.176 |
| tank loss at code 7, slow, -40 C | 2.23 mS | 2.557 mS | 2.562 mS |
| pairs' negative conductance, slow, -40 C | | 5.656 mS | 5.599 mS |
| main at tt, frequency | | 2.3858 GHz | 2.3713 GHz |
| main at tt, core amplitude | | 1.2753 V | 1.2647 V |
| main at tt, power | | 4.003 mW | 4.075 mW |
| main at tt, ngspice CPU time | | 122 s | 207 s |

The varactor's loss takes most of the start-up margin, from 2.53 to 2.21, and the pairs take 0.03 more. The pairs' mode also adds about 4 fF to their capacitance (cpair_ff 283.7 to 288.0 fF), which moves the main bench's frequency by -0.61%, and costs 70% more CPU time in every whole-circuit transient. The locked start-up rows still hold with 9% margin at worst. Band edges, least amplitude and phase noise before and after are in the table of the CI run below.

The figures of the CI runs before and after (both `signoff run signoff/vco.toml` of .ci/run on a clean clone, extracted cells; "after" is the run recorded in the README, with the trim cut to 2.2 um, see Band top after the RF mode):

| Figure | standard mode | RF mode, trim cut |
|---|---|---|
| band_low, highest lowest frequency of the corners | 2.248 GHz (slow_mos_fast_passives) | 2.236 GHz (slow_mos_fast_passives) |
| band_high, lowest highest frequency of the corners | 2.665 GHz (fast_mos_slow_passives) | 2.646 GHz (fast_mos_slow_passives) |
| least core amplitude over the sweep | 1.06 V (slow) | 1.015 V (slow) |
| phase-noise estimate at 1 MHz from 2.44 GHz, tt (model) | -119.1 dBc/Hz | -118.5 dBc/Hz |
| model agreement, worst corner | 0.54% (slow) | 0.46% (tt) |
| calibration vtune range, worst corner (model) | 0.353 to 0.813 V (fast_mos_slow_passives) | 0.388 to 0.797 V (fast_mos_slow_passives) |
| calibration window margin, worst corner | 4.8 MHz (fast_mos_slow_passives) | 8.4 MHz (fast_mos_slow_passives) |

## Sweep runs and the vtune pin

The sweep ran one deck a code, with the code's five tuning voltages one after another, each run from its own operating point and with the gates started off it by the previous run's plateau error. That error changes by 10 to 15 mV from one tuning voltage to the next, so nearly every run needed two charge pulses and lasted about 12.5 ns. The sweep now runs one deck a tuning voltage, with the eight codes in rising order. The plateau error moves by about 1 mV a code, smoothly, so a straight line through the two codes before starts a run within a fraction of a millivolt, and most runs need no pulse. Every run still starts from its own operating point, so the plateau error that the calibration budget takes for each code is still that of a start from the operating point, and no run inherits the gates of another tuning voltage.

The first version of this also let the measuring window begin at the first check of the gates (2.8 ns), and it failed. At tt it read frequencies up to 0.078% off the old method at vtune 0.6 V and a gate offset of 2.02 mV, which fails gate_offset_sweep. The cause is the vtune pin. The growing swing pulls charge out of the varactor's well, which is the vtune net, and at tt, code 4 and 0.6 V vtune fell by about 60 mV and recovered through the 1 kohm source with a time constant of about 1.2 ns, dragging the gates and the frequency with it. A run of that point taken to 22 ns read 2.37825 GHz at 3.3 ns against 2.37690 GHz settled. The old method hid this, because its two pulses made each run last long enough for vtune to recover. A try that held vtune through 10 ohm while the gates settled was dropped, because a stiff well moved the frequency by -0.7% and the amplitude by -4%, so the gates' plateau would have moved again when the 1 kohm returned.

The settling block has two more steps for a bench that drives vtune through 1 kohm. Since the well got its own capacitor (see Well capacitor), only the model's runs with a loop filter's capacitor at the pin do so, and the sweep drives vtune through 10 ohm and needs neither step.
- It measures vtune's mean against its source over each check, and waits without pulsing until the two agree within 1 mV, before it judges the gates.
- A current into vtune during the swing's growth (0.3 to 1.0 ns) gives back the charge that the previous run's well took, which is the charge given plus the charge that the 1 kohm fed over the whole run. vtune then barely moves, and most runs pass their first or second check.

The measuring window may begin with the check that passed. A run of code 0 at 0.6 V at fast and -40 C taken on to 25 ns read 2.58653 GHz, against 2.58710 GHz from the old method and 2.58655 GHz from the new (the same run of the new sweep with its measuring window moved to 25 ns, `signoff sim` of a one-run copy of the deck, not kept).

The figures below are from extracted-layout simulation at fast and -40 C, the old method (one deck a code) against the new, both with stress taken over the measuring window (`signoff sim signoff/vco.toml sweep --corner fast --at temp=-40 --samples 0`). Each ran with six or four ngspice at a time on a machine that other runs kept at a load of 10 to 23, so the times are high.

| Figure | Old | New | Difference | Agreement needed |
|---|---|---|---|---|
| frequency, largest change of 40 | | | -0.0213% (f_code0_vt600_ghz) | 0.02% |
| frequency, next largest | | | -0.0195% (f_code3_vt600_ghz) | 0.02% |
| amplitude, largest change of 40 | | | +0.005% (amp_code7_vt1200_v) | 1% |
| f_low_ghz | 2.1318 | 2.1319 | +8e-05 GHz | |
| f_high_ghz | 2.6777 | 2.6777 | +0 GHz | |
| overlap_pct | 72.15 | 72.16 | +0.0131 % | |
| amp_min_v | 1.454 | 1.454 | +0.1 mV | |
| gate_offset_mv | 1.41 | 0.618 | -0.79 mV | |
| gate_tau_us | 11.99 | 10.92 | -1.07 us | |
| cal_gate_error_power_up_mhz | 2.68e-06 | 5.05e-07 | -2.18e-06 MHz | |
| cal_gate_error_code_change_mhz | 0.5394 | 0.5026 | -0.0368 MHz | |
| cal_gate_error_mhz | 0.5394 | 0.5026 | -0.0368 MHz | |
| window_margin_mhz | 20.29 | 20.46 | +0.163 MHz | |
| pair_n_vgs_v | 1.5187 | 1.5188 | +0.1 mV | |
| pair_n_vgd_v | 1.4986 | 1.4987 | +0.1 mV | |
| pair_p_vsg_v | 1.5019 | 1.502 | +0.0 mV | |
| switch_a_vgd_v | 1.434 | 1.4379 | +3.9 mV | |
| switch_b_vgd_v | 1.4348 | 1.4385 | +3.7 mV | |
| varactor_vgw_v | 1.5172 | 1.5169 | -0.4 mV | |
| buffer_vgd_v | 1.0226 | 1.0249 | +2.3 mV | |
| buffer_vgs_v | 0.68801 | 0.68805 | +0.0 mV | |
| stress_max_v | 1.5187 | 1.5188 | +0.1 mV | |
| z_src_ratio_min | 0.9888 | 0.9888 | +0 | |
| sweep_cpu_s | 2240 | 1689 | -551 s | |
| sweep_wall_s | 1239 | 819.9 | -419 s | |
| window margin per code, largest change of 8 | | | +0.67 MHz (code 0) | |

The new method misses the 0.02% agreement at one of the 40 points, code 0 at vtune 0.6 V, by 0.0013%. There the old run's gates sat 1.41 mV off their settled level over its measuring window, and the new run's 0.13 mV, so the difference is the old method's own error (see the long run above). The per-code window margins moved by up to 0.67 MHz at code 0 for the same reason, while the least margin, which the calibration_window row holds, moved by 0.16 MHz. The gate time constant comes from the charge per volt that the pulses find, and with fewer pulses the sweep carries it from the codes before, so it reads 9% lower. Its effect on the calibration gate error is 0.04 MHz. The new sweep was also run at tt in an earlier form (before the current into vtune), where every frequency agreed with the old method within 0.014% and the least window margin within 0.03 MHz.

## Device stress over the measuring window

The stress figures were the peak over each whole run, which took in the start from the operating point and the settling pulses. Those transients are the bench's own, and their peaks followed the run order: the same run of the varactor at 1.0 V read 9.3 mV apart after two different runs, and the new run order of the sweep moved varactor_vgw_v by 6.7 mV at tt. The sweep and the stress bench now take every stress figure over the run's measuring window, the state that the oscillator keeps. The start-up transient from power-up stays in the start-up bench's own stress rows, and the main bench still takes its peak over the whole run.

## Short bench for the cold stress rows

The rows stress_sweep_cold hold the peak device stress at fast and fast_mos_slow_passives at -40 C. They took their figure from two whole band sweeps of 40 settled transients each, which no other row reads at those temperatures. The bench stress runs three of the sweep's runs instead: code 0 at vtune 0 and 1.2 V, and code 3 at 0 V. Its deck (benches/stress.sp) has the sweep's circuit, kick, probes, timing and settling, and each stress figure is the largest over the three runs' measuring windows. stress_sweep keeps the sweep at the five corners.

The points were chosen from whole sweeps at fast and at fast_mos_slow_passives, -40 C, whose runs printed their own eight stress values (then taken over the whole run). The amplitude falls with the code and with vtune, from 1.498 V at code 0 and 0 V to 1.454 V at fast, and the stress of the pairs and the buffer follows it, so all five of those figures peak at code 0 and 0 V, with the runner-up 0.04 to 1.4 mV lower. The varactor's gate-to-well voltage peaks at vtune 1.2 V, highest at code 0. Only the switch of unit xu0 is probed, because the extracted array names only xu0's inner nets. It is on in odd codes and off in even ones, and the on state gives the higher figures. With the stress over the measuring window, the odd codes at 0 V read 1.4323 V (code 1), 1.4339 V (code 3), 1.4333 V (code 5) and 1.4331 V (code 7) for switch_a_vgd_v when each runs alone, and the sweep's runs, which start from the codes before them, read up to 4 mV more. The bench takes code 3.

The figures are from extracted-layout simulation at fast and -40 C, the whole sweep (`signoff sim signoff/vco.toml sweep --corner fast --at temp=-40 --samples 0`) against the bench (the same with `stress`), in V, with the differences in mV.

| Figure | sweep | stress | Difference |
|---|---|---|---|
| pair_n_vgs_v | 1.5188 | 1.5188 | 0.0 |
| pair_n_vgd_v | 1.4987 | 1.4987 | 0.0 |
| pair_p_vsg_v | 1.5020 | 1.5020 | 0.0 |
| switch_a_vgd_v | 1.4379 | 1.4339 | -4.0 |
| switch_b_vgd_v | 1.4385 | 1.4347 | -3.8 |
| varactor_vgw_v | 1.5169 | 1.5170 | +0.1 |
| buffer_vgd_v | 1.0249 | 1.0219 | -3.0 |
| buffer_vgs_v | 0.6881 | 0.6881 | 0.0 |
| stress_max_v | 1.5188 | 1.5188 | 0.0 |

| Run | Transients | ngspice CPU time | Wall time |
|---|---|---|---|
| sweep at fast, -40 C, with its power-up run and source node | 40 | 1,689 s | 820 s |
| stress at fast, -40 C | 3 | 186 s | 376 s |

The bench's CPU time is that of code 0 at 0 and 1.2 V and code 1 at 0 V, the same count of runs. Both ran on a machine at a load of 15 to 23. The check against fast_mos_slow_passives was made with the first form of the bench (code 0 at 0, 1.0 and 1.2 V and code 1 at 0 V, stress over the whole run), where every figure agreed within 1.7 mV, and was not repeated with the measuring window.

## Shorter main and start-up runs

The main bench settles the varactor gates, then runs to min_end and measures the last 20 cycles. With min_end at 60 ns every run ended at 60.0 ns; the 80 ns stop only bounds the gates' settling. To see how long a run needs, each of the seven nominal runs of CI was made once with min_end at 80 ns, and the figures were taken over the 20 cycles ending at each time from 12 ns on, against those ending at 80 ns. The table gives the time from which each figure stays within 0.02% (frequency), 1% (amplitudes, power), 0.3 mV (gate offset) or 5 mV (stress); 12 means it already did at 12 ns.

| Run | f_ghz | core_amp_v | div_amp_v | power_mw | gate_offset_mv | stress_max_v | pulses |
|---|---|---|---|---|---|---|---|
| tt | 13.5 | 12 | 12 | 12 | 13.5 | 12 | 3 |
| slow | 15.5 | 13 | 26 | 13 | 17.5 | 12 | 2 |
| fast | 12 | 12 | 12 | 12 | 15 | 12 | 2 |
| slow_mos_fast_passives | 13 | 12.5 | 20 | 12.5 | 15.5 | 12 | 3 |
| fast_mos_slow_passives | 12 | 12 | 12 | 12 | 14.5 | 12 | 2 |
| fast, -40 C | 12.5 | 12 | 12 | 12 | 12.5 | 12 | 2 |
| fast_mos_slow_passives, -40 C | 12.5 | 12 | 12 | 12 | 14 | 12 | 2 |

At tt every figure has settled by 13.5 ns, but the divider amplitude at the cold slow corners takes longer, because the buffer's coupling settles with a time constant of about 11 ns there. At 35 ns the slow corner's divider amplitude is 0.42% above its value at 80 ns and its power 0.13%, and every other figure at every corner is within 0.15%, 0.08 mV or 0 mV of it. The main bench's min_end is now 35 ns.

A mismatch sample is told by SIGNOFF_SEED, which signoff sets to 1 to 10 for the samples and leaves empty for the nominal run. Only amplitude_mismatch reads a sample, and it reads core_amp_v. That figure is within 0.15% of its final value 1 ns after the kick, except that the first gate pulse lifts it by 0.7% from 3.5 to 5 ns. Samples now end 21.5 cycles after the check that finds the gates settled (min_end 0), at 20.39 ns at tt. They print core_amp_v, settle_pulses and the times, but not the divider amplitude, power or gate offset, which have not settled by then, nor the stress figures, which no row reads from a sample. A sample with no gate settling at all would have needed only about 12 ns, but on samples 1 to 3 it read the core amplitude 0.10% high, because the gates stay on their plateau.

The start-up bench ran 60 ns and took the final amplitude from 50 to 60 ns. Cut at 30 ns with the final window from 20 to 30 ns, the 60 ns waveforms give t90 0.005 ns shorter, the final amplitude 0.10% lower and the stress 0.4 mV lower at slow and -40 C, and changes of at most 0.0003 ns, 0.007% and 0 mV at fast and -40 C. At 25 ns the slow corner would read 0.23% low. The bench now runs 30 ns.

Both benches were then run old and new side by side at every condition that CI runs (`signoff sim signoff/vco.toml main -j 3` and `... startup -j 1`, each pair at once). Each cell gives old / new. Main's times are main_cpu_s and main_wall_s, and start-up's are those of its ngspice. Other simulations shared the 8 cores (load 10 to 19), so wall times show mostly the load, and CPU times read about a tenth high (the tt run alone took 190 s against 212 s here).

| Main run | f_ghz | core_amp_v | div_amp_v | power_mw | gate_offset_mv | stress_max_v | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | 2.3713 / 2.3713 | 1.2647 / 1.2647 | 0.56595 / 0.56626 | 4.0746 / 4.0756 | 0.419 / 0.408 | 1.298 / 1.298 | 212 / 125 | 684 / 430 |
| slow | 2.4063 / 2.4063 | 1.0691 / 1.0691 | 0.47114 / 0.47295 | 2.6067 / 2.6099 | 0.089 / 0.058 | 1.173 / 1.173 | 239 / 144 | 731 / 487 |
| fast | 2.3490 / 2.3490 | 1.4423 / 1.4423 | 0.63102 / 0.63093 | 5.8342 / 5.8332 | 0.331 / 0.372 | 1.4841 / 1.4841 | 191 / 113 | 632 / 393 |
| slow_mos_fast_passives | 2.4859 / 2.4859 | 1.0826 / 1.0826 | 0.44772 / 0.44833 | 2.6595 / 2.6607 | 0.320 / 0.273 | 1.1491 / 1.1491 | 246 / 143 | 448 / 378 |
| fast_mos_slow_passives | 2.2742 / 2.2742 | 1.4247 / 1.4247 | 0.66726 / 0.66695 | 5.7133 / 5.7108 | 0.072 / 0.015 | 1.4666 / 1.4666 | 187 / 107 | 350 / 294 |
| fast, -40 C | 2.3536 / 2.3536 | 1.4803 / 1.4803 | 0.68070 / 0.68067 | 5.6397 / 5.6394 | 0.221 / 0.241 | 1.5056 / 1.5056 | 222 / 130 | 222 / 155 |
| fast_mos_slow_passives, -40 C | 2.2774 / 2.2774 | 1.4646 / 1.4646 | 0.70995 / 0.70984 | 5.5382 / 5.5376 | 0.185 / 0.221 | 1.4897 / 1.4897 | 213 / 129 | 213 / 159 |

| Sample at tt | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| core_amp_v, old | 1.26482 | 1.26443 | 1.26520 | 1.26519 | 1.26481 | 1.26543 | 1.26442 | 1.26534 | 1.26448 | 1.26490 |
| core_amp_v, new | 1.26482 | 1.26443 | 1.26519 | 1.26518 | 1.26481 | 1.26543 | 1.26442 | 1.26534 | 1.26450 | 1.26490 |
| CPU s, old / new | 211 / 75 | 197 / 72 | 193 / 74 | 194 / 77 | 191 / 77 | 187 / 75 | 185 / 69 | 182 / 68 | 186 / 68 | 184 / 67 |
| wall s, old / new | 371 / 214 | 236 / 130 | 222 / 150 | 225 / 166 | 191 / 164 | 188 / 142 | 185 / 105 | 182 / 86 | 187 / 80 | 184 / 72 |

| Start-up run | t90_ns | final_amp_v | stress_max_v | CPU s | wall s |
|---|---|---|---|---|---|
| slow, -40 C | 7.3321 / 7.3275 | 1.0288 / 1.0278 | 1.0528 / 1.0524 | 210 / 102 | 416 / 352 |
| slow, 85 C | 5.1476 / 5.1464 | 1.0005 / 1.0003 | 1.0433 / 1.0432 | 151 / 72 | 499 / 221 |
| fast | 1.6587 / 1.6588 | 1.4277 / 1.4278 | 1.4717 / 1.4717 | 147 / 84 | 170 / 158 |
| fast, -40 C | 1.4452 / 1.4453 | 1.4657 / 1.4658 | 1.4917 / 1.4917 | 199 / 116 | 199 / 207 |
| fast_mos_slow_passives | 1.8482 / 1.8483 | 1.4017 / 1.4017 | 1.4478 / 1.4478 | 151 / 74 | 164 / 78 |
| fast_mos_slow_passives, -40 C | 1.6227 / 1.6225 | 1.4429 / 1.4428 | 1.4700 / 1.4700 | 194 / 101 | 194 / 132 |

The largest changes are the slow corner's divider amplitude (+0.38%) and power (+0.12%), and gate offsets that moved by up to 0.06 mV. Frequency, core amplitude and stress are unchanged to five digits at every corner, and every sample's core amplitude is within 0.002%. The 17 main runs took 1,614 CPU-seconds against 3,419 (the samples 722 against 1,909), and the six start-up runs 549 against 1,051.

## Cheaper model bench

With the varactor and the cross pairs in the kit's RF mode, one run of the model bench at tt took 1,393 s of ngspice CPU time and 691 s of wall time with three ngspice at once (`signoff sim signoff/vco.toml model --corner tt --samples 0`, run "old"). A second run of the same code gave the same figures in 1,394 s and 677 s. In the second run the 78 driven runs of the extracted varactor took 767 s, and they could only start when the single core deck had finished its 24 runs (271 s). The eight comparison transients took 347 s beside them, and the blocks' AC and the noise runs about 2 s.

The bench now takes less of each part.

- The varactor table holds 11 tuning voltages (0 to 1.2 V without 0.4 and 0.8 V) and 4 amplitudes (0.8 to 2.0 V), 44 runs instead of 78, and each run measures 2 cycles instead of 4. PCHIP takes the slope at a node from the two secants beside it, so the three points where df/dvtune and the window are read keep their neighbours 0.1 V away. The small-signal C-V keeps all 13 points, because an AC run costs next to nothing, so the midpoint does not move.
- Each varactor deck now drives one amplitude with vtune rising, so that every run starts near the gate level where the last one settled. The settling block needed 2.2 charge pulses a run on average instead of 3.2, and a run took 8.9 ns of simulated time instead of 12.5 ns.
- The core table drops its 2.4 V amplitude and measures 3 cycles instead of 5. Its three drive frequencies run as three decks, and the varactor decks start, largest amplitude first, as soon as the deck at 2.45 GHz, whose common mode they need, is done.
- The comparison transients measure frequency, amplitude and the gates' offset over their last 5 cycles instead of 10. Their codes, tuning voltages and gate settling are unchanged.

The figures below are from extracted-layout simulation at tt: the old run against the new one (run "new", the same command). Both ran while other simulations loaded the machine, the old one at a load average of 2 to 5 and the new one at 10 to 17 on 8 cores, so the new CPU times are if anything high.

| Figure | Old | New | Difference | Allowed |
|---|---|---|---|---|
| model_agreement (f_error_pct), % | 0.4516 | 0.4577 | +0.0061 | 0.02 |
| cal_vtune_min_v, V | 0.4406 | 0.4402 | -0.4 mV | 5 mV |
| cal_vtune_max_v, V | 0.7487 | 0.7503 | +1.6 mV | 5 mV |
| window_margin_mhz, MHz | 25.31 | 25.23 | -0.08 | 0.2 |
| pn_1mhz_dbc, dBc/Hz | -118.535 | -118.522 | +0.013 | 0.1 |
| cv_mid_v, V | 0.6048 | 0.6048 | 0 | 5 mV |
| gate_offset_mv, mV | 0.4096 | 0.4104 | +0.0008 | 0.3 |
| circuit frequency, largest change of the eight | | | 0.0009% | 0.02% |
| circuit amplitude, largest change of the eight | | | 0.08% | 1% |
| df/dvtune, largest change of the 24 | | | 0.28% | 2% |
| ngspice CPU time, core decks | 271 s | 159 s | -41% | |
| ngspice CPU time, varactor decks | 767 s | 300 s | -61% | |
| ngspice CPU time, comparison transients | 347 s | 286 s | -18% | |
| ngspice CPU time, bench (model_ngspice_cpu_s) | 1,393 s | 761 s | -45% | |
| wall time, three ngspice at once | 691 s | 290 s | -58% | |

The phase noise is recomputed from each run's logs to three decimals, since the bench prints four digits. The bench now prints df/dvtune per code at 0.2, 0.6 and 1.0 V (slope_code*_vt*_mhz_per_v).

| Code | vtune of the transient, V | error, %, old / new | window, MHz, old / new | df/dvtune at 0.2 V, MHz/V, old / new | at 0.6 V | at 1.0 V |
|---|---|---|---|---|---|---|
| 0 | 0.2 | 0.4516 / 0.4577 | 51.17 / 51.02 | -147.9 / -147.6 | -293.2 / -293.1 | -215.0 / -215.6 |
| 1 | 0.6 | 0.2012 / 0.2111 | 42.79 / 42.66 | -134.5 / -134.2 | -269.6 / -269.5 | -197.7 / -198.2 |
| 2 | 1.0 | 0.2577 / 0.2656 | 38.90 / 38.78 | -122.9 / -122.7 | -249.2 / -249.0 | -179.0 / -179.4 |
| 3 | 0.2 | 0.3078 / 0.3118 | 35.36 / 35.25 | -112.9 / -112.7 | -226.3 / -226.1 | -166.3 / -166.7 |
| 4 | 0.6 | 0.1722 / 0.1796 | 31.81 / 31.71 | -101.6 / -101.5 | -211.9 / -211.7 | -155.0 / -155.3 |
| 5 | 1.0 | 0.2615 / 0.2682 | 29.35 / 29.25 | -94.4 / -94.4 | -199.0 / -198.9 | -144.8 / -145.0 |
| 6 | 0.2 | 0.2496 / 0.2528 | 27.22 / 27.14 | -88.0 / -88.0 | -187.5 / -187.4 | -135.5 / -135.7 |
| 7 | 0.6 | 0.1603 / 0.1656 | 25.31 / 25.23 | -82.2 / -82.2 | -177.2 / -177.0 | -127.1 / -127.3 |

The largest change of a code's error is 0.0099 and of a code's window 0.15 MHz. Most of what remains comes from the gates' settling and not from the smaller table: the varactor's gates stop anywhere within 0.5 mV of their settled level, and refitting the old run's own waveforms with the new varactor and core tables moved every window by 0.004 MHz at most.

The candidates were first tried by refitting the old run's waveforms with part of its table, or with the end of each waveform cut off, before the new bench was run. The ones below missed or were not taken.

| Candidate | Result at tt | Taken |
|---|---|---|
| tuning voltages every 0.2 V (7 points) | df/dvtune off by up to 25% | no |
| 9 tuning voltages | df/dvtune within 1.6% | no, too near 2% for the other corners |
| amplitudes 0.8, 1.2 and 1.6 V | df/dvtune 1.9%, window 0.20 MHz | no |
| a cubic spline over vtune through all 13 points | df/dvtune 3 to 5% steeper than the PCHIP at 0.2 and 1.0 V | no |
| 1 varactor cycle instead of 4 | windows within 0.013 MHz | no, 2 taken |
| core settling of 1.0 ns instead of 1.5 ns, 3 cycles | errors within 0.008, windows within 0.06 MHz | no, 1.5 ns kept |

The spline result means that df/dvtune at 0.2 and 1.0 V is uncertain by a few percent in the old table too, since it depends on how the 0.1 V grid is interpolated. The new table keeps the old interpolation at those points, so it agrees with the old slope. Which of the two interpolations is nearer the varactor's own slope was not measured.

The planted varactor fault was checked with the new table in a copy of the project with tests/faults/varactor_coupling.patch applied and the layout rebuilt: at tt the model gave cal_vtune_min_v = 0 V against the 0.2 V of calibration_low, with all 168 targets out of reach on some possible code and the C-V midpoint at 1.028 V, so the row still fails. That run took 549 s of CPU time and 221 s of wall time with three ngspice. The old bench was not run under the fault.

Only tt was compared. The other four corners and the fault at the other corners were not run with the new table. At six ngspice the critical path is the 2.45 GHz core deck (about 52 s) and the slowest varactor deck (about 97 s), so the bench should take under 4 minutes of wall time where six cores are free. That is an estimate from the decks' CPU times, not a measurement.

## Reset wait for the cold feed

The search waited 2048 reference cycles (51.2 us) after reset for the varactor gates to come down from their power-up level, about 0.4 V above the settled one. At slow and -40 C the rhigh feed reads about 3.6 Mohm and the gate node's time constant is about 23 us, so the wait was 2.2 time constants and left about 10 MHz of gate error in the first windows, which the calibration window absorbed only because it is wide at slow. The wait is now 8192 cycles (204.8 us), in band_select.sv and in the Python search, and the cocotb bench takes it from the Python search. The reset test samples 8192 cycles in place of 2048 where it waits out the bias settling. The sweep prints the two parts of the gate error apart: cal_gate_error_power_up_mhz, the power-up offset alone, and cal_gate_error_code_change_mhz, the code changes alone, as well as their sum cal_gate_error_mhz, which the calibration_window row adds to its 7.5 MHz where it exceeds 1 MHz.

The wait's counter grew from 11 to 13 bits, which took the reference clock to 58 sinks. The flow's clock tree then split into 16 leaf buffers, all driven by the root buffer, and the flow reported one fanout violation (16 against a limit of 8). The clock tree now places buffers every 36 um (CTS_BUF_DISTANCE) in place of 100 um, which puts a level of buffers between the root and the leaves. A flow run here (`flow/run_flow.sh` outside signoff) then gave no violation, 2.655 ns of setup slack and 0.119 ns of hold slack with the 5% derate.

## Fault patches after the RF mode

The planted faults nmos_pair_diode and varactor_coupling patch cells/vco_cross_pair.spice and cells/vco_varactor.spice by their lines, and adding rfmode=1 to those lines left both patches unable to apply, which signoff would report as a fault that cannot be built. Both were cut again with rfmode=1 kept on the changed lines. With the pair fault, the gm bench at slow and -40 C gives a start-up margin of 0.015, and with the varactor fault the model bench at tt gives cal_vtune_min_v = 0 V.

## Band top after the RF mode

The first CI run with the varactor and the pairs in the RF mode met every row but missed the goal that keeps the band's top 1.5% above 2.60 GHz: band_high was 2.6261 GHz at fast_mos_slow_passives against at least 2.639 GHz. The RF mode lowers every frequency by about 1% (the pairs' capacitance grows by about 4 fF, and the varactor's channel resistance adds to its effective capacitance at the fundamental). The band array's fixed trim cmim was cut from 3.6 to 2.2 um a side, which takes 11.6 fF off the array's differential capacitance at code 0 (array_cap bench at fast: 129.6 to 118.0 fF, against at least 115 fF in array_code0). The smaller trim then failed TM1.a in the second CI run: the trim's TopMetal1 strap started above the plate's own TopMetal1 pad, and on a 2.2 um cmim that pad is only 1.26 um wide, so the union left a 1.26 um neck against the 1.64 um minimum. The strap now runs down over the whole pad. One run of code 0 at vtune 0 at fast_mos_slow_passives then read 2.6457 GHz (a one-run copy of the sweep deck under `signoff sim`). The band's bottom rises by the same fraction, and slow_mos_fast_passives, where it is highest, keeps its goal of at most 2.2655 GHz.

## Varactor fingers for Q

In the kit's RF mode the varactor as first drawn (20 fingers of 15.6 um a side) has a Q of about 11 at vtune 0.6 V and 16 at 1.0 V, and its loss took the start-up margin at slow and -40 C from 2.53 to 2.20. The varactor is now drawn with 28 fingers of 10.7 um a side (299.6 um) in two rows, each row dummy, A B B A, dummy with 7-finger groups, in one n-well between two full-height ntap columns. The replica is one 10.7 um finger, so that its threshold follows the varactor's finger width.

### Finger length

Each variant was drawn by layout/vco_varactor.py with its own finger count, row count and replica finger, with ng and the replica's size changed to match in cells/vco_varactor.spice, built with `make layout` and matched with `signoff extract signoff/vco_core.toml vco_varactor`. Every variant ran in a copy of the project of its own, with these commands:

- `signoff sim signoff/vco_core.toml varactor_cv --corner C --samples 0 -j 1 --out RUN` for each of the five corners;
- `signoff sim signoff/vco.toml gm --corner slow --at temp=-40 --samples 0 -j 1 --out RUN`, the bench of startup_margin (code 7, vtune 1.2 V);
- `signoff sim signoff/vco.toml main --corner tt --at temp=27 --samples 0 -j 1 --out RUN`, whose main_cpu_s is the CPU time of its ngspice.

Three runs shared the 8 cores at any time, beside other work, so the CPU times carry a few percent of noise. Two main runs of the first design gave 101.4 and 103.1 s, and the chosen design took 117.6 s when it ran beside the second of them. Q and C are the differential figures of the varactor_cv bench at 2.44 GHz, through the coupling cmim and the gate feeds, at tt. The midpoint and the window span (C at 1.0 V less C at 0.2 V) are given over the five corners, and so is the highest C at 0.6 V, which varactor_c_mid holds to 315 fF.

| Fingers a side | Rows | Devices in the cell | Q at 0.2 / 0.6 / 1.0 V | C at 0.2 / 0.6 / 1.0 V, fF | Highest C at 0.6 V, fF | Midpoint, V | Window span, fF | Start-up margin | Main CPU at tt, s |
|---|---|---|---|---|---|---|---|---|---|
| 20 of 15.6 um (312 um), first design | 1 | 43 | 37.1 / 11.4 / 15.7 | 201.6 / 301.7 / 400.4 | 309.2 | 0.592 to 0.620 | 191 to 205 | 2.199 | 101.4 |
| 30 of 10.4 um (312 um) | 1 | 63 | 61.0 / 14.5 / 26.7 | 205.1 / 306.8 / 407.5 | 316.6 | 0.590 to 0.622 | 194 to 209 | 2.306 | 117.8 |
| 40 of 7.8 um (312 um) | 2 | 85 | 79.5 / 16.2 / 36.3 | 208.4 / 318.0 / 413.4 | 326.9 | 0.586 to 0.612 | 197 to 211 | 2.345 | 133.3 |
| 80 of 3.9 um (312 um) | 4 | 170 | 116.6 / 18.3 / 58.5 | 222.2 / 335.6 / 435.0 | 345.2 | 0.586 to 0.613 | 204 to 220 | 2.364 | 193.7 |
| 30 of 10 um (300 um) | 1 | 63 | 63.7 / 14.7 / 27.8 | 199.2 / 298.8 / 395.9 | 308.1 | 0.590 to 0.621 | 189 to 203 | 2.332 | 118.8 |
| 28 of 10.7 um (299.6 um), chosen | 2 | 61 | 58.8 / 14.2 / 25.6 | 197.7 / 295.3 / 393.5 | 304.8 | 0.591 to 0.623 | 188 to 202 | 2.322 | 117.6 |

The devices in the cell are the varactor fingers, which run in the RF mode, the dummies and the replica fingers. Each variant's replica had its finger width (two 3.9 um fingers for 80 fingers, one finger for the others), while the first design keeps its single 8 um finger.

Shorter fingers help most at the top of the window: Q at vtune 1.0 V goes from 16 to 58, while Q at 0.6 V only goes from 11 to 18, because most of the loss there does not scale with the finger's width. The C-V midpoint hardly moves, since the replica has the varactor's finger width. What moves is the capacitance at every vtune, which rises as the fingers get shorter. Every variant with shorter fingers at 312 um puts C at 0.6 V above the 315 fF of varactor_c_mid at the slow corner, and C at vtune 0 above that of the first design, which would lower band_high at fast_mos_slow_passives, where it has only 0.3% beyond its goal. The start-up margin gains 0.11, 0.15 and 0.17 for 16%, 31% and 91% more CPU time in the main run. Every whole-circuit transient carries the same devices, and CI already runs over its CPU budget, so 40 and 80 fingers were not taken.

Thirty fingers of 10 um at 300 um wide give back the capacitance of the first design, but their single row is 47 um wide, and the kit's LU.a rule (P+ in an n-well within 20 um of an n-well tie) failed at the middle of the row in `signoff run signoff/vco_core.toml`. A tie between the two B groups would itself stand more than 20 um from the substrate ties, which the script checks for every ntap. The varactor therefore has 28 fingers of 10.7 um, so that its 7-finger groups fit two rows of half the width, with the same strap columns through both rows. Its width is 299.6 um rather than 312 um, which keeps C at 0.6 V 10 fF under the limit and C at vtune 0 at or below that of the first design at every corner.

### The chosen varactor

The five corners of the varactor_cv bench on the drawn cell:

| Corner | Q at 0.2 / 0.6 / 1.0 V | C at 0.2 / 0.6 / 1.0 V, fF | Midpoint, V | Window span, fF |
|---|---|---|---|---|
| tt | 58.8 / 14.2 / 25.6 | 197.7 / 295.3 / 393.5 | 0.605 | 195.8 |
| slow | 62.0 / 13.4 / 26.5 | 194.9 / 304.8 / 396.9 | 0.594 | 202.0 |
| fast | 54.7 / 15.1 / 25.3 | 201.3 / 291.1 / 389.5 | 0.615 | 188.3 |
| slow_mos_fast_passives | 62.6 / 13.8 / 27.4 | 192.0 / 301.2 / 384.7 | 0.591 | 192.7 |
| fast_mos_slow_passives | 54.1 / 14.8 / 24.4 | 204.6 / 292.5 / 401.6 | 0.623 | 197.0 |

With the chosen varactor the start-up margin at the slow corner is 2.322 at -40 C and 2.704 at 85 C (2.199 and 2.568 before), and its worst of 10 mismatch samples at each temperature is 2.312 (`signoff sim signoff/vco.toml gm --corner slow --at temp=-40,85 --samples 10 -j 1`). The main run at tt gives 2.3887 GHz, 1.2746 V of core amplitude and 3.998 mW, against 2.3845 GHz, 1.2656 V and 4.066 mW before.

The band sweep at fast_mos_slow_passives, where both the band's top and the calibration window bind (`signoff sim signoff/vco.toml sweep --corner fast_mos_slow_passives --at temp=85 --samples 0 -j 1`, confined to three cores), gives a band top of 2.6502 GHz against 2.646 GHz in the last CI run and 2.639 GHz of its goal, and a calibration window margin of 7.96 MHz against 8.4 MHz. The varactor's span is 3 fF smaller there. The least overlap is 60.6% and the largest device stress 1.491 V. The sweep took 27.6 minutes of CPU time. It was not run at the other four corners.

The model bench at fast_mos_slow_passives, where the calibration rows bind (`signoff sim signoff/vco.toml model --corner fast_mos_slow_passives --at temp=85 --samples 0 -j 1`), lands every target between 0.383 and 0.802 V against 0.388 and 0.797 V with the first design, agrees with the transients within 0.39% against 0.41%, and gives the same phase-noise estimate of -118.1 dBc/Hz. Both designs ran side by side, confined to the same three cores, and took 1,029 and 838 s of CPU time, 23% more with the chosen varactor. The model was not run at the other four corners.

The coupling fault, cut again to the new lines, applies to a copy with `patch -p1` and its layout matches its schematic. On that copy the model bench at tt puts the C-V midpoint at 1.02 V and gives cal_vtune_min_v = 0 V, so calibration_low fails there (`signoff sim signoff/vco.toml model --corner tt --samples 0 -j 1`, 682 s of CPU time). The faults check of signoff/vco.toml, which reruns it at five corners, was not run.

The cost in CI was not measured. Judged from the main run, every whole-circuit transient will take about 14% more CPU time, and the model about 23% more.

## Measuring window of the sweep

The sweep measured each run over its last 10 cycles. It now takes 6, and the stress bench, which shares the sweep's timing, takes the same. The runs were already settled before the window opened, so the shorter window changes the figures by little more than their own scatter.

The figures are from extracted-layout simulation at tt, 27 C, with the varactor's first drawing (20 fingers of 15.6 um a side), the 10-cycle window against the 6-cycle one (`signoff sim signoff/vco.toml sweep --corner tt --at temp=27 --samples 0`), with the cold stress bench at fast and -40 C (`signoff sim signoff/vco.toml stress --corner fast --at temp=-40 --samples 0`).

| Figure | 10 cycles | 6 cycles | Difference | Agreement needed |
|---|---|---|---|---|
| frequency, largest change of 40 | | | +0.0014% (f_code6_vt1000_ghz) | 0.02% |
| amplitude, largest change of 40 | | | -0.0024% (amp_code7_vt1200_v) | 1% |
| gate offset, largest change of 40 | 0.342 | 0.177 | -0.165 mV (code 3, 0.6 V) | 0.3 mV |
| f_low_ghz | 2.13573 | 2.13574 | +0.00001 GHz | |
| f_high_ghz | 2.7828 | 2.7828 | 0 | |
| overlap_pct | 69.808 | 69.806 | -0.002 % | |
| amp_min_v | 1.22849 | 1.22846 | -0.03 mV | |
| gate_offset_mv | 0.4657 | 0.4635 | -0.002 mV | |
| gate_tau_us | 13.65 | 13.65 | 0 | |
| cal_gate_error_power_up_mhz | 2.4e-05 | 2.4e-05 | 0 | 0.2 MHz |
| cal_gate_error_code_change_mhz | 0.6022 | 0.6010 | -0.0012 MHz | 0.2 MHz |
| window_margin_mhz | 24.297 | 24.329 | +0.031 MHz | 0.2 MHz |
| window margin per code, largest change of 8 | | | +0.052 MHz (code 5) | |
| stress, largest change of 8 | | | -0.55 mV (buffer_vgd_v) | 5 mV |
| stress_max_v | 1.50835 | 1.50824 | -0.11 mV | 5 mV |
| stress bench at fast, -40 C, largest change of 8 | | | -0.09 mV (buffer_vgs_v) | 5 mV |
| sweep CPU time (ngspice) | 1,179 s | 994 s | -16% | |
| stress bench CPU time at fast, -40 C | 166 s | 145 s | -13% | |

Most runs now end 4.6 to 7.6 ns after their start, against 6.3 to 9.6 ns before, and the first code of each tuning voltage, which takes one or two charge pulses, still runs 9 to 17 ns. Of the rest, a third to half is spent waiting for vtune, which recovers through its 1 kohm with a time constant of 1.1 to 1.5 ns.

A second try drove vtune through 100 ohm in the sweep, so that the well recovered from the start within a few tenths of a nanosecond. It also dropped the current into vtune at the start. The same tt sweep then ran in 698 s of CPU time, but its frequencies moved by up to +0.39% (code 0 at 0.6 V) and the window margin by -0.63 MHz, far outside the agreement. The well carries the varactors' common-mode current at twice the carrier, and its source impedance there sets that ripple and so the varactors' effective capacitance, as the 10 ohm try of the section on the sweep runs and the vtune pin found. The try stayed out until the well got a capacitor of its own (see Well capacitor).

## Shared layout helpers

Small helpers that several layout scripts had written for themselves now live once in layout/rules.py as methods of `Drawing`:

| Method | What it draws | Replaces |
|---|---|---|
| `via` | one cut of Via1 to TopVia1 centred on a point | `via1` and `via2` of the varactor, single-cut `cuts` calls in the band array, buffer and cross pair, `Via1` and `Via2` boxes in the band driver |
| `head_via` | Via1 on a resistor head, with a Metal2 pad of the head's size when `pad=True` | `head_via` of the varactor (with the pad) and of the buffer (without it) |
| `join_heads` | a Metal1 bridge between two resistor heads at the first head's height | `join_heads` of the varactor, `jumper` of the buffer |
| `active_width` | nothing, it returns the Activ width of a MOS PCell | `probe_width` of the varactor, `device_width` of the buffer, the inline probes of the band array and cross pair |

The varactor's `line` stays in its own script, as no other cell uses it. The buffer's `device_width` measured the whole PCell rather than its Activ, but for its NMOS both widths are the same (0.98 um for one finger, 3.02 um for four). The fault patches missing_via, nmos_pair_diode and varactor_coupling had their hunk line numbers cut again for the shorter scripts, and what each one changes is unchanged.

No drawing changed. Every cell was built with `make layout` in a copy of the tree before and after the change, once clean and once under each layout fault patch applied with `patch -p1`. Each pair of GDS files was compared with `klayout.db.LayoutDiff().compare(before, after, klayout.db.LayoutDiff.SmartCellMapping)`, run as `$PYTHON_EXE compare.py before after` from the folder of the builds. As a check of the comparison itself, each patched cell read as different from its clean build.

| Cell | clean | missing_via | nmos_pair_diode | varactor_coupling |
|---|---|---|---|---|
| vco_band_array | identical | identical | identical | identical |
| vco_band_driver | identical | identical | identical | identical |
| vco_buffer | identical | identical | identical | identical |
| vco_cross_pair | identical | identical | identical | identical |
| vco_varactor | identical | identical | identical | identical |

## Drawn routing and top cell

The wiring between the leaf cells is drawn as a leaf cell of its own, vco_routing (layout/vco_routing.py, cells/vco_routing.spice), and the top cell vco_macro (layout/vco_macro.py, cells/vco_macro.spice) places the five leaves and vco_routing as instances and adds only its pin labels. The macro is 300 by 166 um. Its script also writes the LEF abstract build/lef/vco_macro.lef, with each pin on its own net's metal and every metal layer up to TopMetal1 under obstruction outside the pins.

The tank's axis runs horizontally through the macro, tankp above it and tankn below. From left to right are placed the band driver, abutted to the band array so that its b and bn tracks run on into the array's bias lines, the band array, the varactor, the buffer turned by 90 degrees and the cross pair turned and mirrored. Both tank busses are 6 um of TopMetal1 at 27.61 to 33.61 um from the axis, which continue the band array's own busses, pass over the varactor's coupling cmim plates (the same net) and drop to the buffer's plates and, through a Metal3-to-TopMetal1 stack, to the pair's Metal3 straps. They end at the right edge as the tank inductor's ports. src leaves the pair's source cmim plate on TopMetal1 along the axis, between them. The supplies run on Metal3 rails along the top (vdd) and bottom (vss) edges, with Metal2 drops to each leaf, four substrate tie strips under vss and four n-well tie strips under vdd. The band inputs, vtune and outn leave on Metal2 at the bottom edge and outp at the top.

| Pin | Layer | Position in the LEF, um |
|---|---|---|
| tankp | TopMetal1 | right edge, y 110.61 to 116.61 |
| tankn | TopMetal1 | right edge, y 49.39 to 55.39 |
| src | TopMetal1 | right edge, y 80 to 86 |
| vdd | Metal3 | top rail, x 0 to 268, y 163 to 166 |
| vss | Metal3 | bottom rail, x 0 to 282, y 0 to 3 |
| vtune | Metal2 | bottom edge, x 140.2 to 140.8 |
| band0, band1, band2 | Metal2 | bottom edge, x 1.98, 4.38 and 6.78, 0.2 um wide |
| outp | Metal2 | top edge, x 233.3 to 234.3 |
| outn | Metal2 | bottom edge, x 233.3 to 234.3 |

Extracted alone, vco_routing puts 24.6 fF on tankp and 24.8 fF on tankn, nearly all of it to vss, against the 105 fF a node (90 plus 15 fF) of the benches' estimated wire loads. The leaves hold most of the tank wiring themselves, the band array's and the varactor's busses above all. The benches still carry the estimate.

The row of signoff/vco_macro.toml holds the differential capacitance at tankp and tankn of the extracted macro, at 2.44 GHz with vtune at 0.6 V, the supply on, the band pins driven through 1 kohm, the divider input as load and the inductors' own admittance taken out (benches/macro_cap.sp). The same deck was run on the leaves and vco_routing extracted apart, where it reads the wrapper cells/vco_macro.spice.

| Corner | Code 0, macro | Code 0, apart | Code 7, macro | Code 7, apart |
|---|---|---|---|---|
| tt | 757.3 fF | 760.5 fF | 1168.7 fF | 1172.0 fF |
| slow | 742.1 fF | 745.3 fF | 1200.5 fF | 1203.8 fF |
| fast | 769.4 fF | 772.6 fF | 1133.7 fF | 1137.0 fF |
| slow_mos_fast_passives | 733.0 fF | 736.2 fF | 1095.2 fF | 1098.5 fF |
| fast_mos_slow_passives | 776.3 fF | 779.5 fF | 1237.1 fF | 1240.4 fF |

These figures are from the band array with its earlier 2.2 um trim (see Benches on the drawn routing). The split extraction reads 3.2 to 3.3 fF more at every corner and code. Summed over the extracted netlists, each tank node has about 7 fF less wiring capacitance in the macro (125.6 against 132.9 fF on tankp). Extracted apart, the routing's busses are counted down to the substrate even where they lie over the leaves' own tank metal (the varactor's plates, the band array's bus ends and the buffer's and pair's pads), which gives about 11 fF a node too much to vss. The split extraction leaves out what the routing couples to the leaves' other nets: 1.0 fF more between tankp and tankn, 1.1 fF from tankp to vdd and 0.4 fF from tankn to src, mostly where supply drops and the varactor's gate feeds pass under the busses. The net difference is about 0.4% of the tank capacitance, 0.2% of the frequency.

Commands run:
- `make layout`
- `signoff run signoff/vco_macro.toml` (SIGNOFF PASS: DRC, LVS with 92 devices and 11 ports, pex, lef and both rows)
- `signoff run signoff/vco_core.toml` with vco_routing listed (SIGNOFF OPEN: DRC, pex, the rows and the fault pass, and the LVS of vco_routing fails as below)
- `signoff sim signoff/vco_macro.toml macro_cap --out build/sim_macro_cap` (the macro)
- `signoff sim signoff/vco_core.toml macro_cap --out build/sim_macro_cap_split` (leaves and vco_routing apart)
- `signoff extract signoff/vco_core.toml` and `signoff extract signoff/vco_macro.toml vco_macro`, whose netlists gave the sums per net

signoff's LVS refuses vco_routing alone with "the schematic holds no device", because the cell holds only wires and tie strips. That item stands as a tool row in signoff/pending, and the LVS of vco_macro matches the routing's nets in place. signoff/vco.toml was not run, since its benches still use the estimated wire loads and none of its inputs changed. The kit's antenna deck was not run on the macro. Every N+ area of the macro outside an n-well lies within 10.18 um of a substrate tie, which the row latchup_tie_distance of signoff/vco_core.toml measures on vco_macro as well as on each drawn cell.

## Antenna check

`python3 -m mystank.antenna` runs the kit's antenna deck on build/gds/vco_macro.gds and reads antenna_violations = 0 over all 31 rule categories, which the row antenna_violations of the macro's configuration holds at zero. In a copy of the deck with the Ant.b and Ant.e limits set to zero, run once outside the project, the largest cumulative metal ratio was 48 on a gate without a diode (in the varactor, against 200) and 597 on a gate with one (against 20,000). The fault band_antenna, a Metal2 plate of 40 by 11 um on band0 with no diode at the driver's inverter gates, reads 12 and fails the row.

## Before and after the varactor's redraw

The table compares two CI runs of `signoff run signoff/vco.toml` on a clean clone, both with every cell extracted and the varactor and the pairs in the kit's RF mode: CI run 4 with the varactor of 20 fingers of 15.6 um a side (commit 2f4e7a9) and CI run 5 with 28 fingers of 10.7 um (commit 5ff57b6). Neither run changed anything else that signoff/vco.toml simulates.

| Figure | Where | 20 x 15.6 um | 28 x 10.7 um |
|---|---|---|---|
| startup_margin | slow, -40 C | 2.199 | 2.322 |
| startup_margin | slow, 85 C | 2.568 | 2.704 |
| startup_margin_mismatch, worst of 10 samples | slow, -40 C | 2.189 | 2.312 |
| amplitude, least core amplitude | slow | 1.015 V | 1.031 V |
| phase_noise estimate | tt | -118.5 dBc/Hz | -118.6 dBc/Hz |
| band_low | slow_mos_fast_passives | 2.2362 GHz | 2.2399 GHz |
| band_high | fast_mos_slow_passives | 2.6457 GHz | 2.6502 GHz |
| band_overlap | fast_mos_slow_passives | 61.1% | 60.6% |
| calibration_window, least margin | fast_mos_slow_passives | 8.43 MHz | 7.98 MHz |
| calibration_low and calibration_high | fast_mos_slow_passives | 0.388 to 0.797 V | 0.383 to 0.802 V |
| model_agreement | worst corner | 0.46% (tt) | 0.48% (slow) |
| power | tt | 4.07 mW | 4.00 mW |

The start-up margin at slow and 85 C before the redraw is from the gm bench run beside the variants (see Varactor fingers for Q), since CI prints only the worst of the two temperatures. Every row and goal of both configurations is met in both runs. The band's ends moved by 0.2%, because the narrower varactor was sized to keep its capacitance at vtune 0 and 0.6 V, and the calibration window at fast_mos_slow_passives lost 0.45 MHz with the 3 fF of span that the smaller width gave up there.

CI run 5 took 52.8 minutes of wall time and 375 minutes of CPU time, against 39.0 and 292 for run 4. Other jobs shared the machine through most of run 5 (layout, DRC and short simulation runs in other clones), so its times are high. The ngspice CPU time of the sweep rose from 117 to 142 minutes, the model's from 74 to 102 and the main bench's from 25.2 to 31.7. The side-by-side runs of the finger comparison, on a machine less loaded, put the cost of the redraw at 14% a whole-circuit transient and 23% for the model. CI run 6 (commit 54e9221), with nothing else on the machine, took 47.3 minutes and 351 CPU-minutes, including the new configuration of the top cell and the own LU.b and antenna checks, which take under a minute together. Against run 4 its sweep took 138 CPU-minutes instead of 117 (+18%), the model 92 instead of 74 (+25%) and the main bench 29.6 instead of 25.2 (+17%), in line with the side-by-side figures.

## Benches on the drawn routing

Every bench now joins the cells with the extraction of vco_routing, and the estimated wire load is gone. The whole-circuit decks (main, sweep, stress, power-up, start-up and the model's comparison transients) reach it through cells/vco.spice, which instantiates it beside the cells as vco_macro does. The block decks place it themselves: gm on the passive tank, source_node on the pair, the buffer bench on the drive and the outputs, and the model's core, noise and block decks on the tank, src and the outputs, so the model's routing capacitance comes from the extraction too. signoff/vco.toml lists vco_routing as an extracted cell, and signoff's notes name only the two inductors and divider_input as simulated from SPICE netlists. The routing's extraction is 18 capacitors, so it adds nothing measurable to any run, and there is nothing to make lighter for CI's time.

The extracted routing puts 23.6 fF on tankp and 24.1 fF on tankn against the estimate's 105 fF a node, about 40 fF less differential capacitance. With the band array's 2.2 um trim, runs outside CI of the sweep and gm benches at the binding corners put the band 1.7% higher at its bottom and 2.7 to 2.9% higher at its top, so band_low (2.2774 GHz at slow_mos_fast_passives) missed its goal of at most 2.2655 GHz while band_high kept 81 MHz beyond its goal. A fixed capacitance lowers the top of the band more than its bottom, by about (f_high/f_low)^2, 1.43 times, between the two binding corners. The trim was sized to share the margin evenly between the goals, which needs the bottom 1.3 to 1.5% lower, about 35 fF more differential capacitance. It is now a 5.3 um cmim (42 fF) in place of the 2.2 um one (7.6 fF), at the same place at the array's right end, which makes the array 3.1 um wider. The first sizing was kept: at slow_mos_fast_passives band_low is 17.8 MHz (0.79%) below its goal and at fast_mos_slow_passives band_high 22.3 MHz (0.84%) above it, where the estimated wire load left 25.6 and 11.2 MHz.

The larger trim moves the rows of the drawn cells and the macro that hold capacitance:

- array_code0 is 151 to 165 fF over the corners (115 to 170 fF), where it was 118 to 125 fF. A switch stuck on still adds 52 to 66 fF and exceeds 170 fF at every corner.
- array_side_imbalance is 0.74 fF (at most 0.8 fF), where it was 0.47 fF, because the trim's bottom plate and its landing on tankn are larger.
- macro_cap_code0 and macro_cap_code7 lie 3% beyond the extracted macro's range, as their rows say. The macro now gives 766 to 816 fF at code 0 and 1,128 to 1,277 fF at code 7, so their limits moved with it, to 740 to 840 fF and 1,090 to 1,315 fF.

The table compares the CI run on fcd483e (estimated wire load, 2.2 um trim) with the runs outside CI above (drawn routing, 2.2 um trim, binding corners only) and CI run 7 on d81cb11 (drawn routing, 5.3 um trim). The model also took its third-harmonic term in the same change (see Model bias), so its rows move for both reasons.

| Figure | Corner | Estimated wire load, 2.2 um trim (CI on fcd483e) | Drawn routing, 2.2 um trim (outside CI) | Drawn routing, 5.3 um trim (CI run 7) |
|---|---|---|---|---|
| band_low, f_low | slow_mos_fast_passives | 2.2399 GHz | 2.2774 GHz | 2.2477 GHz |
| f_high | slow_mos_fast_passives | 2.9385 GHz | 3.0223 GHz | 2.9549 GHz |
| band_high, f_high | fast_mos_slow_passives | 2.6502 GHz | 2.7204 GHz | 2.6613 GHz |
| f_low | fast_mos_slow_passives | 2.0588 GHz | 2.0934 GHz | 2.0658 GHz |
| band_overlap | fast_mos_slow_passives | 60.6% | 60.4% | 60.4% |
| calibration_window | fast_mos_slow_passives | 7.98 MHz | 8.58 MHz | 8.11 MHz |
| calibration_window | slow_mos_fast_passives | 42.8 MHz | 45.5 MHz | 43.7 MHz |
| startup_margin | slow, -40 C | 2.322 | 2.365 | 2.317 |
| startup_margin | slow, 85 C | 2.704 | not run | 2.697 |
| startup_margin_mismatch | slow, -40 C | 2.312 | not run | 2.307 |
| power | tt | 4.00 mW | not run | 3.96 mW |
| amplitude, least | slow | 1.031 V | not run | 1.029 V |
| source node peak | tt | 4.50 GHz | not run | 4.79 GHz |
| source_node_2f | slow | 0.799 | not run | 0.832 |
| calibration range (model) | fast_mos_slow_passives | 0.383 to 0.802 V | not run | 0.360 to 0.786 V |
| model_agreement (model) | slow | 0.48% | not run | 0.16% |
| phase noise (model) | tt | -118.6 dBc/Hz | not run | -118.8 dBc/Hz |

The runs outside CI were `signoff sim signoff/vco.toml sweep --corner slow_mos_fast_passives --samples 0`, the same with `--corner fast_mos_slow_passives --at temp=85`, and `signoff sim signoff/vco.toml gm --corner slow --at temp=-40 --samples 0`, on a copy of the project with the wire load replaced in the sweep, power-up, source-node and gm decks. Every row and goal of signoff/vco.toml is met in CI run 7, and both 1.5% band goals with more margin at the top than before. The start-up margin is back where it was, since the trim's capacitance loads the tank as the estimate did. The model's calibration range at fast_mos_slow_passives moved down by about 0.02 V, mostly from its third-harmonic term (see Model bias).

## Well capacitor

The varactors' n-well is the vtune net and carries their common-mode current at twice the carrier. With no capacitance of its own on vtune, the source impedance near 4.9 GHz set the well's ripple, and with it the varactors' large-signal capacitance. Through 1 kohm the well swung by 448 mV peak to peak at fast, code 0 and vtune 0.6 V, and the frequency depended on what drove vtune. With a loop filter's 10 pF at the pin the macro ran 2.55% below the model at fast (codes 0, 4 and 7 at 0.6 V, `signoff sim signoff/vco.toml model --corner fast` with the row model_agreement_loop_filter), while every bench and the model's own runs drove vtune through 1 kohm alone. The well current is now returned inside the macro by three 48 um cmim from vtune to vss in vco_varactor, 9.6 pF in all.

The value came from the main deck at fast, code 4 changed to code 0, vtune 0.6 V through 1 kohm, with a capacitor at the pin in place of the well capacitor (extracted cells before the capacitor was drawn, ngspice on a copy of the deck, not kept). The frequency falls about as 1/C toward 2.5559 GHz:

| Capacitance at vtune | none | 3 pF | 6 pF | 10 pF | 13 pF | 16 pF | 20 pF |
|---|---|---|---|---|---|---|---|
| frequency, GHz | 2.62601 | 2.56585 | 2.56090 | 2.55888 | 2.55826 | 2.55781 | 2.55741 |
| vtune ripple, peak to peak | 448 mV | 90 mV | 50 mV | 31 mV | 25 mV | 20 mV | 17 mV |

A loop filter's 10 pF then moves the frequency by 0.30% on 3 pF, 0.12% on 6 pF and 0.057% on 10 pF. About 10 pF fits in a column 56 um wide beside the coupling caps, with each plate clear of the routing's tank busses.

Through 1 kohm, vtune now settles with a time constant near 10 ns after each start, which took the sweep's runs past their 40 ns stop. The capacitor holds the well at twice the carrier, so every transient bench and the model's block runs drive vtune through 10 ohm, and no run waits for vtune any more. Only the model's runs with the loop filter's capacitor keep 1 kohm, and they wait for vtune as the sweep did. The sweep at tt, with vtune through 1 kohm and the old wait (its stop moved to 150 ns) against 10 ohm, extracted cells with the well capacitor (`signoff sim signoff/vco.toml sweep --corner tt --samples 0` on a copy of each):

| Figure | 1 kohm | 10 ohm | Difference |
|---|---|---|---|
| frequency, largest change of 40 | | | +0.054% (f_code1_vt600_ghz) |
| amplitude, largest change of 40 | | | -0.049% (amp_code7_vt600_v) |
| gate offset, largest change of 40 | | | +0.43 mV (code 2, 0.2 V) |
| f_low_ghz | 2.13115 | 2.13165 | +0.0005 GHz |
| f_high_ghz | 2.78888 | 2.78933 | +0.00045 GHz |
| overlap_pct | 70.54 | 70.48 | -0.06 % |
| amp_min_v | 1.2116 | 1.2110 | -0.6 mV |
| gate_offset_mv | 0.400 | 0.461 | +0.06 mV |
| cal_gate_error_mhz | 0.688 | 0.612 | -0.08 MHz |
| window_margin_mhz | 27.11 | 27.49 | +0.38 MHz |
| stress_max_v | 1.5352 | 1.5345 | -0.8 mV |
| sweep_cpu_s | 1,220 | 911 | -25% |

The frequencies differ by up to 0.054%, more than the 0.02% that the bench economy asks of a cheaper method. The two runs leave the well different source impedances (1 kohm or 10 ohm beside the capacitor's 3.4 ohm at twice the carrier), and the 1 kohm runs settle vtune only to within 1 mV of its source. Which of the two sets the difference was not separated. The window margin moves with the frequencies at vtune 0.6 V.

With the well decoupled, the varactors' common-mode current moves the tank's common mode and with it the pairs' admittance, and since that current follows the slope of the C-V it depends on vtune. The model took the core's admittance from runs with the varactor at vtune 0.6 V, and missed the transistors by 0.96% at fast at vtune 0.2 V. With the core run at 0.2 V instead it missed by 0.26% there, and with it at 1.0 V by 0.02% at 1.0 V. The model now repeats the plain core run at vtune 0, 0.3, 0.9 and 1.2 V on the frequency row nearest the carrier, adds their change to the core's admittance, and drives the varactor on each vtune's common mode. The error at fast fell from 0.96% to 0.48%, and the model bench's CPU time rose by about 4 minutes a corner for the four runs.

The model bench at the five corners on the macro with its well capacitor (`make signoff` on commit 1c48ff6, extracted cells and routing) gives:

| Figure | tt | slow | fast | slow_mos_fast_passives | fast_mos_slow_passives |
|---|---|---|---|---|---|
| model_agreement, eight transients through 10 ohm | 0.39% | 0.27% | 0.48% | 0.26% | 0.50% |
| model_agreement_loop_filter, codes 0, 4 and 7 at 0.6 V through 1 kohm and 10 pF | 0.20% | 0.22% | 0.10% | 0.21% | 0.18% |
| largest move of the transistors' frequency from 10 ohm to 1 kohm and 10 pF, codes 4 and 7 | -0.08% | -0.05% | -0.14% | -0.05% | -0.10% |

The same comparison with vtune through 1 kohm alone, on the main deck changed to codes 0, 4 and 7 at vtune 0.6 V with and without 10 pF at the pin (ngspice on copies of the main deck of that run, 35 ns each, not kept), gives:

| Corner, code | 1 kohm alone | 1 kohm and 10 pF | Move | vtune's mean over the window |
|---|---|---|---|---|
| fast, 0 | 2.55363 GHz | 2.55185 GHz | -0.070% | 602.5 and 599.9 mV |
| fast, 4 | 2.32033 GHz | 2.31861 GHz | -0.074% | 601.7 and 599.5 mV |
| fast, 7 | 2.18275 GHz | 2.18109 GHz | -0.076% | 601.2 and 599.2 mV |
| tt, 0 | 2.64661 GHz | 2.64635 GHz | -0.010% | 601.3 and 599.4 mV |
| tt, 4 | 2.36077 GHz | 2.36032 GHz | -0.019% | 600.9 and 599.2 mV |
| tt, 7 | 2.19862 GHz | 2.19807 GHz | -0.025% | 600.6 and 599.1 mV |

Before the capacitor the same move at fast was -2.44% at code 4 and -2.34% at code 7 (the model bench at fast on commit bb1b09a). The 1 to 2.6 mV of vtune above its source through 1 kohm alone is a DC current of the well under the swing, and it would move the frequency by at most 0.03% at fast.

The model reads low at every point but one (slow, code 7 with the loop filter, +0.0003%), by up to 0.50%, most at vtune 0.2 V, where its core lies between the runs at 0 and 0.3 V.
