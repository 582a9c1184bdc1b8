# Band search closed on the behavioural view

The band search of rtl/band_select.sv is run closed in ngspice against the behavioural view of the VCO at each of the five corners. The RTL runs under the d_cosim code model with Icarus Verilog, counts the view's divide-by-16 output against a 40 MHz reference and drives the view's band pins with its code, while vtune is held at 0.6 V, the search voltage that the model and mystank/search.py assume (SEARCH_TUNE in mystank/model.py). Every frequency on this page therefore comes from the model, through its ngspice view (views/mystank_vco_CORNER.spice, generated from the model bench's tables), and not from the schematic or an extracted layout. The run is a model record made with `make calibration`, outside CI.

## Bench

benches/calibration.py compiles rtl/band_select.sv with the wrapper benches/calibration_top.sv, which has the same ports and prints every latched count and the end of every search, and writes one deck a corner from benches/calibration.sp. The connections are:

| Signal | Driven by | Into the logic or the view |
|---|---|---|
| clk | 40 MHz pulse source, 10 ps edges | adc_bridge at 0.6 V, 1 ps delay |
| div16 | the view's div16 pin | adc_bridge at 0.6 V (vdd/2), 1 ps delay |
| rst_n, start, target[9:0] | d_source stimulus file (stimulus.txt) | digital, changed midway between reference edges |
| band[2:0] | d_cosim output, 1 ps delay | dac_bridge to 0 or 1.2 V with 1 ps edges, on band0 to band2 |
| vtune | 0.6 V source | the view's vtune pin |

Reset is released at 112.5 ns and the first start is given during the bias wait, so the first search begins 8192 reference cycles after reset. Every later target is applied 1 us before its start and has a slot of 20 us (800 reference cycles) with no reset in between, which is longer than the five windows of at most 142 cycles that one search takes. The transient runs with a 50 ps step limit, which places each div16 edge within 1% of its period, and the bridges' events set their own breakpoints. The view's white FM is on, with a fixed seed (`.options seed=1`).

A second, short deck (benches/calibration_frequency.sp) drives the band pins from DC sources and measures the view's div16 frequency at every code over 256 of its periods at vtune 0.6 V.

## Checks

Each search is held to the Python search as the logic bench holds it. The Python search is fed the latched counts in order, and the search passes only when every one of the following holds:

- Each window's code is the one that the Python search asks for next.
- The RTL latches as many windows as the Python search asks for.
- The final code equals the Python search's choice.
- The search ends with done set and error clear, on the target that was applied.
- Every count lies within 2 of the ideal count of its code, which is the view's measured div16 frequency times the 3.2 us window.

The last check ties the counts to the view, so band pins that did not reach the view, or a count of half or twice the edges, would fail it. The script exits non-zero when ngspice stops with an error, prints an error line or no end marker, when a line of the wrapper cannot be parsed, when a search has no end in its slot, and when any check fails. tests/test_calibration.py holds the checks and the log reading to known answers.

## Running

```
make calibration
```

runs `python3 benches/calibration.py --out build/calibration`, which reads views/mystank_vco_CORNER.spice, runs two ngspice at a time with `set num_threads=1`, and writes build/calibration/results.md. `--views`, `--corners` and `--targets` (in GHz) select another folder of views, fewer corners or other targets. The script needs ngspice with the d_cosim code model and ivlng.so, and iverilog.

## Results

The run recorded here used commit b759803, whose views were generated from the model bench at the five corners of the macro with its well capacitor (their first lines name the run). The corners were run as five processes side by side, one a corner:

```
python3 benches/calibration.py --corners CORNER --out build/calibration_CORNER
```

Every one of the 25 searches ended on the code that the Python search chooses on the same counts, after the same windows, and every count lay within 2 of the view's frequency. No search missed.

| Corner | Target (GHz) | Target count | Windows, code:count | RTL code | Python code | Agreement |
|---|---|---|---|---|---|---|
| tt | 2.4000 | 480 | 4:472 2:497 3:484 3:484 4:472 | 3 | 3 | yes |
| tt | 2.4200 | 484 | 4:471 2:497 3:484 2:497 3:484 | 3 | 3 | yes |
| tt | 2.4417 | 488 | 4:471 2:497 3:484 2:497 3:484 | 3 | 3 | yes |
| tt | 2.4600 | 492 | 4:471 2:497 3:484 2:497 3:484 | 2 | 2 | yes |
| tt | 2.4835 | 497 | 4:472 2:497 1:512 1:512 2:497 | 2 | 2 | yes |
| slow | 2.4000 | 480 | 4:482 6:455 5:468 4:481 5:468 | 4 | 4 | yes |
| slow | 2.4200 | 484 | 4:481 2:512 3:496 3:496 4:481 | 4 | 4 | yes |
| slow | 2.4417 | 488 | 4:481 2:513 3:496 3:497 4:482 | 4 | 4 | yes |
| slow | 2.4600 | 492 | 4:482 2:512 3:497 3:496 4:482 | 3 | 3 | yes |
| slow | 2.4835 | 497 | 4:481 2:513 3:496 2:513 3:496 | 3 | 3 | yes |
| fast | 2.4000 | 480 | 4:463 2:485 3:473 2:485 3:474 | 2 | 2 | yes |
| fast | 2.4200 | 484 | 4:464 2:484 1:496 1:496 2:485 | 2 | 2 | yes |
| fast | 2.4417 | 488 | 4:463 2:485 1:497 1:497 2:485 | 2 | 2 | yes |
| fast | 2.4600 | 492 | 4:464 2:484 1:497 1:496 2:485 | 1 | 1 | yes |
| fast | 2.4835 | 497 | 4:464 2:485 1:497 0:510 1:497 | 1 | 1 | yes |
| slow_mos_fast_passives | 2.4000 | 480 | 4:499 6:475 5:487 5:487 6:475 | 6 | 6 | yes |
| slow_mos_fast_passives | 2.4200 | 484 | 4:498 6:475 5:486 5:486 6:475 | 5 | 5 | yes |
| slow_mos_fast_passives | 2.4417 | 488 | 4:499 6:475 5:487 4:499 5:486 | 5 | 5 | yes |
| slow_mos_fast_passives | 2.4600 | 492 | 4:499 6:475 5:486 4:499 5:486 | 5 | 5 | yes |
| slow_mos_fast_passives | 2.4835 | 497 | 4:499 6:475 5:486 4:499 5:486 | 4 | 4 | yes |
| fast_mos_slow_passives | 2.4000 | 480 | 4:449 2:473 1:487 1:487 2:473 | 1 | 1 | yes |
| fast_mos_slow_passives | 2.4200 | 484 | 4:449 2:473 1:487 1:487 2:473 | 1 | 1 | yes |
| fast_mos_slow_passives | 2.4417 | 488 | 4:448 2:473 1:487 0:502 1:487 | 1 | 1 | yes |
| fast_mos_slow_passives | 2.4600 | 492 | 4:448 2:473 1:487 0:502 1:487 | 1 | 1 | yes |
| fast_mos_slow_passives | 2.4835 | 497 | 4:448 2:473 1:487 0:502 1:487 | 0 | 0 | yes |

The view's div16 frequency times 16 at vtune 0.6 V, from the frequency deck, is:

| Corner | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.6406 GHz | 2.5602 GHz | 2.4866 GHz | 2.4193 GHz | 2.3577 GHz | 2.3002 GHz | 2.2466 GHz | 2.1965 GHz |
| slow | 2.7486 GHz | 2.6505 GHz | 2.5618 GHz | 2.4813 GHz | 2.4080 GHz | 2.3405 GHz | 2.2782 GHz | 2.2204 GHz |
| fast | 2.5486 GHz | 2.4836 GHz | 2.4237 GHz | 2.3686 GHz | 2.3171 GHz | 2.2685 GHz | 2.2228 GHz | 2.1797 GHz |
| slow_mos_fast_passives | 2.7824 GHz | 2.7006 GHz | 2.6254 GHz | 2.5560 GHz | 2.4919 GHz | 2.4321 GHz | 2.3763 GHz | 2.3241 GHz |
| fast_mos_slow_passives | 2.5130 GHz | 2.4350 GHz | 2.3650 GHz | 2.3005 GHz | 2.2411 GHz | 2.1857 GHz | 2.1341 GHz | 2.0858 GHz |

Earlier records on the views of the macro before its well capacitor (commit d81cb11) and before the benches took the drawn routing (commit 947f13c) also agreed in all 25 searches.

## Run time

| Corner | Closed run, wall | Closed run, CPU | Frequency run, wall | Frequency run, CPU |
|---|---|---|---|---|
| tt | 1508 s | 1105 s | 115 s | 55 s |
| slow | 1531 s | 1112 s | 114 s | 55 s |
| fast | 1520 s | 1096 s | 115 s | 55 s |
| slow_mos_fast_passives | 1515 s | 1096 s | 112 s | 55 s |
| fast_mos_slow_passives | 1496 s | 1095 s | 113 s | 55 s |

The five closed runs took 5,503 s of CPU time in all, and the five processes 1,609 to 1,645 s of wall time each, with five ngspice on 8 cores beside the last half hour of a `make signoff` run, so the wall times are high.

Every closed run simulates 305 us. The bias wait after reset and the first search take 225 us of it, and each further target adds one slot of 20 us, so five targets cost about 1.36 times one target. The bias wait is paid once a corner, so the searches share one run, and five separate runs would have cost about 3.7 times as much. Five targets a corner were chosen because one corner takes about 23 minutes.

Two things set the cost. The view's white FM source breaks the time axis every 50 ps, and ngspice cuts its step after every breakpoint. In a comparison outside the record, 2 us of the closed deck at tt took 542,000 load calls and 7.7 s, against 125,000 calls and 1.7 s with the white FM source of a copy of the view replaced by 0 V. The view's noise=0 parameter does not remove the breakpoints, because the source stays in the netlist. Also, Icarus runs in a thread of its own and hands over to ngspice at every step, so each ngspice uses about 1.08 cores and spends about a third of its CPU time in the system.

## Notes

- The Icarus bridge (ivlng.so) advances the logic in whole units of the top module's time unit. rtl/band_select.sv has no timescale, so the logic is compiled with `+timescale+1ps/1ps`, since a unit of 1 ns would move every input onto whole nanoseconds.
- busy goes from unknown to 0 when reset is applied, which the wrapper prints as the end of a search. The script ignores every end before the first start.
- The view switches codes at once and has no varactor gates, so the gate error of the calibration budget is not part of this record.
