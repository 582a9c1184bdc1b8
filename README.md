# Mystank

Mystank is a 2.4 GHz LC VCO hard macro for IHP SG13G2, built on sg13_lv devices at 1.2 V. It covers the 2.400 to 2.4835 GHz ISM band at every corner with a 3-bit band code and a varactor tuned by vtune. The core is a tail-less complementary cross pair whose NMOS sources return to ground through a low-Q inductor resonant near twice the carrier, so the pair in triode does not load the tank. The design ports the switched-capacitor VCO of "LC voltage controlled oscillator in 0.18-um RF CMOS" (Li, Li and Wang, sections 4.1 to 4.3) from 1.8 V to 1.2 V.

```
 band0..2 -> vco_band_driver -> b, bn ------------+
                                                  v
 vdd --+-- vco_cross_pair --+-- tankp/tankn --+-- vco_band_array (7 units, 1:2:4)
       |   (PMOS and NMOS)  |                 +-- vco_varactor (AC-coupled gates, well capacitor) <- vtune
       |                    |                 +-- tank_inductor 4 nH, Q 10
       |                    +-- src -- source_inductor 2.9 nH, Q 3 at 4.88 GHz -- vss
       |
       +-- vco_buffer (NMOS followers, 0.85 V gate bias) -- outp/outn -> divider_input
```

Every leaf cell of the core is drawn: the cross pair, the band array, the varactor, the buffer and the band driver, each by its own klayout.db script under layout/ with the kit's rules and drawing helpers in layout/rules.py (`make layout`). They pass the kit's DRC and netgen LVS and are simulated as Magic's capacitance-only extraction in every transistor bench, with the varactor and the cross pairs in the kit's RF mode (rfmode=1), whose gate and channel resistance set the varactor's loss. The wiring between the cells' pins is drawn as the leaf cell vco_routing and simulated as its extraction in every bench and in the model, and the top cell vco_macro places the five leaves and the routing, with its own configuration and LEF abstract. The prescaler's input stage that the buffer drives and the two inductors are simulated as schematics. The varactors' n-well is the vtune net and carries their common-mode current at twice the carrier, so the varactor cell holds a 9.6 pF cmim from vtune to vss that returns it inside the macro, and the frequency does not depend on what drives vtune. The benches drive vtune through 10 ohm, and the model is also held against runs with vtune through 1 kohm and a loop filter's 10 pF at the pin. Every frequency is measured with the varactor gates at their settled level, the bias plus the feed resistance times the cycle-mean gate current, which a short transient would otherwise leave behind (benches/settle.ctl). The band-select search that calibrates the code is synthesisable SystemVerilog (rtl/band_select.sv), checked by a cocotb bench under Icarus against the Python search in mystank/search.py and taken through the kit's stock OpenROAD flow (`make flow`). A Python model (mystank/model.py), fitted at each corner from block runs of the same netlists, gives the frequency per code and vtune, the amplitude, the calibration result and a phase-noise estimate. Behavioural views of the macro for synthesizer studies, an ngspice subcircuit per corner and a SystemVerilog real-number model, are generated from the model's tables (views/generate.py, `make views`), and the band search has been run closed in ngspice on the ngspice view (`make calibration`, doc/calibration.md).

## Results

The figures below come from `signoff run signoff/vco.toml`, with the five drawn cells and the drawn routing extracted and the prescaler's input stage and the inductors as schematics, in the run of .ci/run on a clean clone described under Sign-off. The five corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives), slow_mos_fast_passives (ss, 1.08 V, -40 C, bcs) and fast_mos_slow_passives (ff, 1.32 V, 85 C, wcs). Start-up rows run at slow, at -40 and 85 C. signoff's table calls each row "met on the schematic" because some blocks are schematic, while its notes list the cells that were not extracted.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| band_low, lowest frequency of the eight codes | at most 2.30 GHz | 2.241 GHz | slow_mos_fast_passives | sweep |
| band_high, highest frequency of the eight codes | at least 2.60 GHz | 2.639 GHz | fast_mos_slow_passives | sweep |
| band_overlap, least overlap of adjacent codes | at least 40% | 65.2% | fast_mos_slow_passives | sweep |
| amplitude, least core amplitude, peak differential | at least 0.6 V | 1.024 V | slow | sweep |
| startup_margin, code 7 | at least 2 | 2.31 | slow, -40 C | gm |
| startup_margin_mismatch, 10 samples | at least 2 | 2.30 | slow, -40 C | gm |
| startup_time to 90% | at most 20 ns | 7.1 ns | slow, -40 C | startup |
| power | at most 10 mW | 4.20 mW | tt | main |
| main_typical, divider input amplitude | at least 0.3 V | 0.59 V | tt | main |
| main_corners, divider input amplitude | at least 0.3 V | 0.47 V | slow_mos_fast_passives | main |
| amplitude_mismatch, core amplitude, 10 samples | at least 0.6 V | 1.23 V | tt | main |
| calibration_window (own row) | at least 0 MHz | 15.9 MHz | fast_mos_slow_passives | sweep |
| stress_sweep, stress_sweep_cold (own rows) | at most 1.65 V | 1.55 V | slow | sweep (stress_sweep_cold: stress, 1.58 V at fast, -40 C) |
| stress_main, stress_main_cold (own rows) | at most 1.65 V | 1.45 V | fast, -40 C | main |
| stress_startup, stress_startup_cold (own rows) | at most 1.65 V | 1.44 V | fast, -40 C | startup |
| source_node_2f (own row), impedance at twice the band's ends against the peak | at least 0.5 | 0.83 | slow | sweep |
| gate_offset_sweep (own row), gates' distance from their settled level | at most 2 mV | 0.88 mV | slow | sweep |
| gate_offset_main (own row) | at most 2 mV | 0.30 mV | slow | main |
| varactor_midpoint (own row) | 0.5 to 0.7 V | 0.591 to 0.623 V | over the five corners, highest at fast_mos_slow_passives | varactor_cv |
| view_table (own row), frequency of the corner's ngspice view against its own table, every code at vtune 0, 0.6 and 1.2 V | at most 0.05% | 0.00006% | slow_mos_fast_passives | view |

The model's rows come from the model bench at each corner in the same run, and are model figures:

| Row | Limit | Worst | Where |
|---|---|---|---|
| phase_noise at 1 MHz from 2.44 GHz, an estimate from .noise and Leeson's relation | at most -108 dBc/Hz | -118.4 dBc/Hz | tt |
| phase_noise_stretch (gates nothing) | at most -114 dBc/Hz | -118.4 dBc/Hz | tt |
| calibration_low, lowest vtune that lands a 2.40 to 2.48 GHz target | at least 0.2 V | 0.432 V | fast_mos_slow_passives |
| calibration_high, highest vtune that lands a target | at most 1.0 V | 0.795 V | fast_mos_slow_passives |
| model_agreement, frequency error against eight whole-circuit transients, vtune through 10 ohm | at most 1% | 0.50% | fast_mos_slow_passives |
| model_agreement_loop_filter (own row), the same at codes 0, 4 and 7 and vtune 0.6 V, with vtune through 1 kohm and 10 pF at the pin | at most 1% | 0.22% | slow |
| gate_offset_model (own row), gates in the eleven comparison transients | at most 2 mV | 0.48 mV | fast_mos_slow_passives |

The goals band_low at most 2.2655 GHz and band_high at least 2.639 GHz keep 1.5% margin at each end of the band, and both are met, band_high with 0.3 MHz to spare. `signoff run signoff/vco_core.toml` judges the five drawn leaf cells and the drawn routing alone:

| Row | Limit | Worst | Where |
|---|---|---|---|
| pair_gneg, both pairs on their inductors at 2.44 GHz | at least 4.5 mS | 5.60 mS | slow |
| array_code0, differential capacitance at code 0 | 115 to 170 fF | 151.1 to 165.0 fF | highest at slow |
| array_code7, differential capacitance at code 7 | 475 to 670 fF | 515.4 to 624.0 fF | lowest at slow_mos_fast_passives |
| array_side_imbalance, tankp against tankn to ground at codes 0 and 7 | at most 0.8 fF | 0.74 fF | fast |
| varactor_window_span, differential capacitance gained from vtune 0.2 to 1.0 V | at least 165 fF | 188.3 fF | fast |
| varactor_c_mid, differential capacitance at vtune 0.6 V | 260 to 315 fF | 292.5 to 306.3 fF | highest at slow |
| varactor_q_mid, the varactor's differential Q at vtune 0.6 V in the kit's RF mode | at least 12 | 13.5 | slow |
| routing_tank_cap, the drawn routing's capacitance at tankp or tankn | at most 35 fF | 30.8 fF | tt |
| routing_tank_imbalance, tankp against tankn | at most 0.8 fF | 0.12 fF | tt |
| latchup_tie_distance, farthest point of N+ outside an n-well from a substrate tie, every drawn cell and vco_macro | at most 20 um | 10.18 um | the cross pair |
| driver_level_drop, largest distance of b or bn from its rail into the array | at most 100 mV | 59.2 mV | slow_mos_fast_passives |
| driver_edge, slowest 10 to 90% edge of b or bn into the array | at most 5 ns | 1.72 ns | slow_mos_fast_passives |
| buffer_output, divider-input amplitude at 1.0 V peak differential drive | at least 0.3 V | 0.439 V | slow_mos_fast_passives |
| drc, lvs, pex | zero DRC errors, LVS match | met on the five leaf cells; the routing passes drc and pex, and its lvs stands in signoff/pending (signoff refuses a schematic with no device) | |

`signoff run signoff/vco_macro.toml` judges the top cell alone, since signoff hides a listed child's layout under a listed parent:

| Row | Limit | Worst | Where |
|---|---|---|---|
| macro_cap_code0, differential capacitance at tankp and tankn at code 0, vtune 0.6 V | 740 to 840 fF | 773.9 to 824.3 fF | lowest at slow_mos_fast_passives |
| macro_cap_code7, the same at code 7 | 1,090 to 1,315 fF | 1,136.2 to 1,285.1 fF | lowest at slow_mos_fast_passives |
| antenna_violations, markers of the kit's antenna deck on vco_macro | at most 0 | 0 | |
| drc, lvs, pex, lef | zero DRC errors, LVS match, LEF abstract | met | |

The band-select logic is judged by command benches with no corners in signoff/vco.toml. The figures below are from the same run:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| logic_bench, failed checks of the cocotb bench (59 cases, 1,966 checks, the typical table and each corner's table from the SystemVerilog view) | at most 0 | 0 | logic |
| logic_reset, outputs unknown after reset | at most 0 | 0 | logic |
| flow_violations, routing, antenna, DRC and Liberty violations | at most 0 | 0 | flow |
| flow_setup_slack, worse of slow and fast with 5% derate | at least 0 ns | 2.66 ns | flow |
| flow_hold_slack, worse of slow and fast with 5% derate | at least 0 ns | 0.12 ns | flow |

The drawn cells cover 1,106 um2 (vco_cross_pair), 8,942 um2 (vco_band_array), 19,764 um2 (vco_varactor, with its well capacitor), 1,199 um2 (vco_buffer) and 76 um2 (vco_band_driver), and the top cell vco_macro is 356 x 166 um (59,096 um2). The datasheet gives their device counts and pictures. The benches at the crossings beyond the five corners are recorded in [corners.md](doc/corners.md), and the [datasheet](doc/datasheet.md) has the tuning range per code and the start-up curve. vtune has an absolute maximum of 1.2 V, because at vtune = vdd the varactor's oxide exceeds 1.65 V at the fast corners and -40 C.

## Setting up and running

On a fresh machine with the kit and the tools of this workplace, the first command runs the whole circuit at the typical corner and prints its results table. The second passes the tests and runs the sign-off.

```
python3 -m pip install numpy && make main
python3 -m pip install numpy pytest scipy 'cocotb>=2.1,<3' klayout && make test
```

The layout is built with the klayout module of `$PYTHON_EXE` (default /opt/eda/bin/python3). `make sweep`, `make stress`, `make startup`, `make gm`, `make varactor`, `make devices` and `make source_node` run one bench at every corner. `make crossings`, `make sweep_mismatch` and `make vtune_supply` make the runs recorded in doc/corners.md, outside CI. `make calibration` runs the band search closed in ngspice on the behavioural views, recorded in [calibration.md](doc/calibration.md), also outside CI. `make plots` remakes the datasheet plots from the run folder of the last `make signoff` (it needs matplotlib), and `make layout_plots` the layout pictures.

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. `make test` builds the layout and runs it on `signoff/vco_core.toml` (kind analog: DRC, LVS, extraction and one or two rows on each drawn leaf cell and the routing, the own LU.b row, and the planted missing via and missing substrate tie), on `signoff/vco_macro.toml` (kind analog: DRC, LVS, extraction and LEF of the top cell, its tank capacitance, the kit's antenna deck as the project's own row, and the planted band antenna) and on `signoff/vco.toml`, which includes the locked limits in `signoff/vco.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. After the three sign-off runs, `make test` runs tests/after_signoff, which fails if a committed view's table differs by more than 0.1% from the model tables of the same run, holds the model's tuning slope (f(1.0 V) - f(0.2 V))/0.8 V of every code and corner within 5% of the band sweep's and applies the planted stale_view_table fault to a copy of the views, which it must catch. Every row, cell and planted fault that is not met or not built stands in `signoff/pending` with its reason, and CI prints that list at its end.

The last run of .ci/run on a clean clone, with an empty HOME and CI=true, took 70.3 minutes of wall time and 495 minutes of CPU time on 8 cores (`/usr/bin/time -v bash .ci/run`, on commit 602940a, CI run 9 below). For its first 45 minutes twelve ngspice runs of the main deck, about 35 CPU-minutes in all, shared the machine with it, so its wall time is a few minutes high. It ended SIGNOFF PASS on signoff/vco.toml and signoff/vco_macro.toml, and SIGNOFF OPEN on signoff/vco_core.toml, whose only open item is the LVS of the drawn routing that signoff refuses (see signoff/pending), and the test after the sign-off runs passed. The varactor and the cross pairs run in the kit's RF mode, which makes every whole-circuit transient about 2.3 times as costly as in the models' standard mode (main bench at tt, 207 s of CPU against 122 s with only the varactor in RF mode). The bench economy takes cost out of how each figure is measured and keeps every corner, code, tuning voltage, temperature, sample and row; each change was run beside the method it replaced at one corner first (doc/design_notes.md). Its budget was 150 CPU-minutes and 25 minutes of wall time on 8 cores, and the whole macro's was 170 CPU-minutes and 30 minutes. Neither is met:

| CI run | Commit | Wall time | CPU time | Result |
|---|---|---|---|---|
| 1 | b080dc2 | 39.9 min | 300.7 min | every row met, the band_high goal missed (2.6261 GHz at fast_mos_slow_passives against 2.639), after which the trim was cut |
| 2 | f2d8e8d | stopped after 1 min | | the smaller trim failed TM1.a in the band array's DRC |
| 3 | 9d516d2 | 41.4 min | 314 min | SIGNOFF PASS on both configurations |
| 4 | 2f4e7a9 | 39.0 min | 292 min | SIGNOFF PASS on both configurations, with the sweep and the stress bench measuring 6 cycles instead of 10 |
| 5 | 5ff57b6 | 52.8 min | 375 min | SIGNOFF PASS on both configurations with the varactor of 28 fingers of 10.7 um a side; other jobs shared the machine, so the times are high |
| 6 | 54e9221 | 47.3 min | 351 min | SIGNOFF PASS on vco.toml and vco_macro.toml, SIGNOFF OPEN on vco_core.toml (the routing's LVS, a tool row in signoff/pending), with the redrawn varactor, the drawn routing and top cell, and the own LU.b and antenna rows |
| 7 | d81cb11 | 62.6 min | 470 min | SIGNOFF PASS on vco.toml and vco_macro.toml, SIGNOFF OPEN on vco_core.toml (the same tool row), with every bench on the drawn routing, the larger trim, the model's third-harmonic term, the views and their checks |
| 8 | daf41c7 | 66.2 min | 496 min | the same verdicts on the same design, after changes to the documents only |
| 9 | 602940a | 70.3 min | 495 min | SIGNOFF PASS on vco.toml (34 rows, 17 goals, 3 faults) and vco_macro.toml, SIGNOFF OPEN on vco_core.toml (the same tool row), with the well capacitor, vtune through 10 ohm in the benches, the model's core runs at five tuning voltages and its loop-filter runs |

Runs 1, 3 and 4 are the three recorded attempts at the bench economy's budget, and the best, run 4, misses it by 14.0 minutes of wall time and 142 CPU-minutes. The kit's RF mode more than doubled the cost of every whole-circuit transient, and the economy took back about half of that. Most of what remains is the settled transients themselves: 40 runs of the sweep and 24 of the model at each corner, each from its own operating point. Since the varactor cell holds its own well capacitor, every bench but the model's loop-filter runs drives vtune through 10 ohm, and no sweep run waits for vtune to recover from its start any more (the sweep at tt took 911 CPU-seconds against 1,220 with vtune through 1 kohm and its wait, design notes, "Well capacitor"). The varactor's redraw for Q then added about 14% to every whole-circuit transient, and runs 6 and 7 are the recorded attempts at the whole macro's budget with the cost that the drawn macro brought. The drawn routing itself costs nothing measurable, since its extraction is 18 capacitors, so there was no extraction to make lighter. Run 7 took 119 CPU-minutes more than run 6, and run 9 25 more than run 7: the sweep took 42 CPU-minutes fewer with vtune through 10 ohm, while the model took 48 more and its rerun under the varactor_coupling fault 24 more, for the core runs at four more tuning voltages and the three runs with a loop filter's capacitor (design notes, "Well capacitor"). The model's third-harmonic probes (design notes, "Model bias") raised the model's CPU time a corner from 17.6 to 20.1 minutes to 27.0 to 32.4 minutes, 53 CPU-minutes in all, and the varactor_coupling fault, which runs the model bench again at the five corners, now takes 110 CPU-minutes. CPU time measured with all 8 cores busy is about 1.4 times the same work on an idle core, so run 9 would need about 177 minutes on a 2-core machine, over the 120 minutes in which CI must finish there (run 6 about 125 minutes). The budget stays open in signoff/pending, and the next change to the benches must take cost out first: the third-harmonic probes at fewer points of the drive table, and the model's comparison transients, which repeat 24 of the sweep's 40 points at every corner, are the largest candidates.

### Time budget

Each bench's time is given from the CI run before the RF mode and the economy ("before", 236 CPU-minutes in all) and from CI run 9 ("now"), both on 8 cores with every bench sharing them. CPU times are those of ngspice. The sweep runs its five tuning voltages as five decks side by side, beside a power-up run and the source node's AC, and the model runs up to six ngspice at once.

| Bench | Runs in CI | Before, a run | Now, a run | Now, in CI |
|---|---|---|---|---|
| sweep | 5 (five corners) | 14.3 to 15.6 min CPU, 9.7 to 11.2 min wall, in 7 runs | 17.8 to 23.4 min CPU, 14.2 to 16.8 min wall | 103 min |
| stress | 2 (fast and fast_mos_slow_passives at -40 C), in place of two sweeps | | 2.5 min CPU | 5.0 min |
| main, nominal | 7 (five corners, two at -40 C) | 1.4 to 1.6 min CPU | 2.1 to 3.2 min CPU | 19.0 min |
| main, mismatch samples | 10 | 1.4 to 1.6 min CPU | 1.1 to 1.4 min CPU | 12.2 min |
| model | 5 | 10.6 to 12.4 min CPU, 11.0 to 12.2 min wall | 32.2 to 46.6 min CPU, 25.6 to 31.0 min wall | 193 min |
| model under the varactor_coupling fault | 5 | | 24.1 to 30.4 min CPU, 5.7 to 8.4 min wall | 134 min |
| startup, the other faults, gm, varactor_cv, view, logic, flow, vco_core.toml, vco_macro.toml, pytest and the layout build | | | not timed apart | about 29 min |

The project adds its own rows to the locked ones:
- the peak |Vgs| and |Vgd| of the devices in each transient bench, held to the 1.65 V of the process specification at every corner in the sweep and main benches, and at fast and fast_mos_slow_passives in the start-up bench, each also at -40 C;
- the calibration window, which holds every code's reach from vtune 0.6 V to 0.2 and 1.0 V against half its step plus 7.5 MHz, plus the search's gate error where that exceeds 1 MHz;
- the varactor's C-V midpoint, held between 0.5 and 0.7 V at every corner;
- the source node's impedance at twice the band's lowest and highest frequency, at least half its peak, on the extracted pair;
- in signoff/vco_core.toml, the band array's side imbalance, at most 0.8 fF, and one or two rows on each of the varactor, buffer and band driver alone (their limits and reasons are in the rows' about).

A [[goal]] bounds each of them too, and further goals hold the varactor gates' offset from their settled level (gate_offset_mv) to 2 mV on the sweep, main and model benches.

The specification also asks for an own measurement of the kit's LU.b and wide-line spacing rules (M1.e, Mn.e, TM2.bR). The kit's deck that signoff's drc runs holds all of them, but its LU.b flags only an N+ area that misses the 20 um region around a substrate tie entirely, which is weaker than the rule as the specification states it. The project therefore measures LU.b itself: mystank/latchup.py reads each drawn cell's GDS and finds the largest distance from any point of an N+ area outside an n-well to the nearest substrate tie, to 0.01 um, and the row latchup_tie_distance of signoff/vco_core.toml holds it to 20 um. The planted fault missing_substrate_tie leaves one substrate tie out of the cross pair, which the kit's deck passes at 20.36 um and the row catches. No own measurement of the wide-line spacing rules is written, and they are judged by the kit's deck alone, which signoff/pending says. The layout scripts draw to these rules as named constants of layout/rules.py.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, the top vco_macro.spice, and the wrappers vco_core.spice and vco.spice that join the cells, the routing and the inductors for the benches |
| layout/ | one klayout.db script a drawn cell, and rules.py with the kit's rules and the drawing helpers they share |
| benches/ | ngspice decks, the post scripts that read their waveforms, the command benches that run the sweep, stress, main and model decks, the gate-settling block that they share (settle.ctl) and the view bench |
| mystank/measure.py | frequency from crossings, amplitude, start-up time, band overlap, the calibration window, the gates' offset from their settled level and the source node's impedance |
| mystank/latchup.py | the own LU.b measurement on the drawn GDS |
| mystank/antenna.py | the kit's antenna deck on vco_macro, and its report read into a count |
| mystank/runs.py | writing and running the decks of the command benches, and the tokens of the gate-settling block |
| mystank/search.py | the band search in Python, the reference of the logic |
| mystank/model.py | the model, its fit from block runs, calibration and phase-noise estimate |
| views/ | the behavioural ngspice and SystemVerilog views and their generator (generate.py) |
| rtl/ | band_select.sv |
| flow/ | the OpenROAD flow script, its configuration and constraints |
| tests/ | tests of the measurement, search and model code, the logic bench and reset test (tests/logic), and the planted faults |
| doc/ | datasheet, device table, crossings, the closed calibration run, design review, design notes and layout pictures |
