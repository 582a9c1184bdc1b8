# Mystank at the crossings beyond the sign-off corners

Mystank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 sg13_lv devices at 1.2 V. Sign-off holds it at five corners, while the specification allows 1.08 to 1.32 V and -40 to 85 C, so this page gives the figures of each block's shortest bench at the crossings of those ranges that the five corners leave out. The five drawn cells (cross pair, band array, varactor, buffer and band driver) are simulated as layout extracted by Magic with capacitance only, with the varactor and the cross pairs in the kit's RF mode, and the inductors and the divider input as schematics. The runs were made in ngspice under `signoff sim` with `benches/crossings.toml`, outside CI and without mismatch samples. `make crossings` repeats them, one run a call, each call of the form

```
signoff sim benches/crossings.toml BENCH --corner CORNER --at vdd=VDD --at temp=TEMP --samples 0 -j 1 --out build/crossings/BENCH_CROSSING
```

with BENCH one of varactor_cv, source_node, gm, main and sweep. The supply and temperature are given explicitly in every call because the stress rows carry their own temperatures and would otherwise start more runs at -40 or 85 C. Every call produced exactly one run, and the run folders' names give the corner, supply and temperature of the table below.

The runs on this page were made with every leaf cell drawn and extracted, the varactor gates settled and the RF mode in place, but before the benches took the drawn routing and the band array its larger trim, when an estimated wire load of about 105 fF a tank node joined the cells. They were not run again on the drawn routing, nor after the varactor cell took its well capacitor, and every vtune there was driven through 1 kohm. At the five corners the drawn routing put the band ends 0.1 to 0.9% higher, and the well capacitor then lowered the frequencies at vtune 0.6 V by 0.6 to 2.7% and the band ends by 0.3 to 0.8% (the design notes, Benches on the drawn routing and Well capacitor). The figures below are therefore those of the heavier tank and of a well that floated at twice the carrier. The 30 calls of `make crossings` were run two at a time, and each sweep settled vtune before its gates but did not yet give the well its charge back (see the design notes); the mismatch sweep did.

## Crossings

| Crossing | CORNER | Devices | VDD | TEMP | Resistors, capacitors, HBT |
|---|---|---|---|---|---|
| fast_low_supply | fast_low_supply | ff | 1.08 V | 85 C | bcs |
| fast_mos_slow_passives_1v08 | fast_mos_slow_passives | ff | 1.08 V | 85 C | wcs |
| slow_mos_fast_passives_85c | slow_mos_fast_passives | ss | 1.08 V | 85 C | bcs |
| fast_mos_slow_passives_m40c | fast_mos_slow_passives | ff | 1.32 V | -40 C | wcs |
| sf | sf | sf | 1.2 V | 27 C | typical |
| fs | fs | fs | 1.2 V | 27 C | typical |

## Varactor C-V midpoint

The varactor_midpoint row holds cv_mid_v between 0.5 and 0.7 V at every corner in CI.

| Crossing | cv_mid_v | Met |
|---|---|---|
| fast_low_supply | 0.532 V | yes |
| fast_mos_slow_passives_1v08 | 0.539 V | yes |
| slow_mos_fast_passives_85c | 0.573 V | yes |
| fast_mos_slow_passives_m40c | 0.638 V | yes |
| sf | 0.594 V | yes |
| fs | 0.615 V | yes |

## Source node resonance

No row holds f_src_ghz in CI. The source inductor is sized to resonate near twice the carrier (4.88 GHz).

| Crossing | f_src_ghz | Met |
|---|---|---|
| fast_low_supply | 4.656 GHz | no limit |
| fast_mos_slow_passives_1v08 | 4.396 GHz | no limit |
| slow_mos_fast_passives_85c | 4.472 GHz | no limit |
| fast_mos_slow_passives_m40c | 4.603 GHz | no limit |
| sf | 4.524 GHz | no limit |
| fs | 4.498 GHz | no limit |

## Start-up margin

The startup_margin row holds the ratio of negative conductance to tank loss at code 7 to at least 2. In CI it runs at the slow corner only, at -40 and 85 C, and the crossings are compared with the same limit.

| Crossing | ratio | Met |
|---|---|---|
| fast_low_supply | 4.67 | yes |
| fast_mos_slow_passives_1v08 | 4.27 | yes |
| slow_mos_fast_passives_85c | 2.80 | yes |
| fast_mos_slow_passives_m40c | 7.07 | yes |
| sf | 4.74 | yes |
| fs | 4.64 | yes |

## Main bench

The main bench runs the whole macro at code 4 and vtune 0.6 V. In CI the divider input amplitude must be at least 0.3 V at every corner, the core amplitude at least 0.6 V over 10 mismatch samples, the power at most 10 mW at tt only, and the peak device stress at most 1.65 V at every corner. The crossings are compared with the same numbers, and the core amplitude here is the nominal run alone.

| Crossing | div_amp_v (at least 0.3 V) | core_amp_v (at least 0.6 V) | power_mw (at most 10 mW) | stress_max_v (at most 1.65 V) | Met |
|---|---|---|---|---|---|
| fast_low_supply | 0.466 V | 1.13 V | 3.56 mW | 1.17 V | yes |
| fast_mos_slow_passives_1v08 | 0.495 V | 1.11 V | 3.48 mW | 1.15 V | yes |
| slow_mos_fast_passives_85c | 0.419 V | 1.06 V | 2.84 mW | 1.12 V | yes |
| fast_mos_slow_passives_m40c | 0.710 V | 1.46 V | 5.54 mW | 1.49 V | yes |
| sf | 0.550 V | 1.26 V | 4.08 mW | 1.30 V | yes |
| fs | 0.581 V | 1.26 V | 4.06 mW | 1.30 V | yes |

## Band sweep

The sweep runs the eight codes at five tuning voltages. In CI band_low, band_high, band_overlap, amplitude, calibration_window and the peak device stress hold at every corner. The stress is taken over each run's measuring window.

| Crossing | f_low_ghz (at most 2.30 GHz) | f_high_ghz (at least 2.60 GHz) | overlap_pct (at least 40%) | window_margin_mhz (at least 0 MHz) | amp_min_v (at least 0.6 V) | stress_max_v (at most 1.65 V) | Met |
|---|---|---|---|---|---|---|---|
| fast_low_supply | 2.154 | 2.741 | 72.9 | 36.1 | 1.10 | 1.42 | yes |
| fast_mos_slow_passives_1v08 | 2.064 | 2.711 | 67.1 | 28.2 | 1.08 | 1.40 | yes |
| slow_mos_fast_passives_85c | 2.221 | 2.888 | 72.5 | 38.8 | 1.02 | 1.48 | yes |
| fast_mos_slow_passives_m40c | 2.045 | 2.641 | 65.4 | 13.1 | 1.43 | 1.51 | yes |
| sf | 2.121 | 2.751 | 70.0 | 24.7 | 1.23 | 1.48 | yes |
| fs | 2.131 | 2.772 | 69.6 | 22.9 | 1.23 | 1.53 | yes |

## Misses and failed runs

No figure misses its limit at any crossing. The first call of the main bench at fast_low_supply failed, because its gate offset (0.017 mV) looked to signoff like a figure without its unit's prefix. The main, sweep and model benches now declare gate_offset_mv as printed, and the call was repeated and passed. The closest figures are the calibration window of 13.1 MHz and the sweep stress of 1.51 V, both at fast_mos_slow_passives at -40 C, and the start-up margin of 2.80 at slow_mos_fast_passives at 85 C.

Note that `signoff sim` reports every row as met "on the schematic" and writes "schematic" in the netlist column of spec/values.csv, although the cells.spice of every run holds the Magic netlists of the five drawn cells.

## vtune at the supply

A charge pump can drive vtune to vdd while a synthesizer acquires lock. `make vtune_supply` runs every code with vtune at the supply (1.32 V) at fast and fast_mos_slow_passives, at -40 and 85 C, with the gates settled, and prints the peak |Vgs| and |Vgd| of the pairs, switches, varactor and buffer (`signoff sim benches/vtune_supply.toml vtune_supply --corner fast,fast_mos_slow_passives --at temp=-40,85 --samples 0`, the sweep deck with one tuning voltage).

| Corner | Temperature | varactor gate to well | largest other | Met |
|---|---|---|---|---|
| fast | -40 C | 1.682 V | 1.550 V (NMOS pair) | no |
| fast | 85 C | 1.634 V | 1.532 V (NMOS pair) | yes |
| fast_mos_slow_passives | -40 C | 1.680 V | 1.541 V (NMOS pair) | no |
| fast_mos_slow_passives | 85 C | 1.626 V | 1.522 V (NMOS pair) | yes |

This run was made before the RF mode and before the stress was taken over the measuring window, and it was not repeated. The varactor's oxide exceeds the 1.65 V of the process specification by about 30 mV at -40 C. At 85 C the gates' tunnelling current raises their settled level and keeps the oxide below the limit. vtune therefore has an absolute maximum of 1.2 V in the datasheet's pin table, and the stress rows stop at vtune 1.2 V, where the largest figure is 1.56 V.

## Mismatch

The band sweep was run at tt (1.2 V, 27 C) with five fixed-seed mismatch samples on the five extracted cells (`make sweep_mismatch`, which runs `signoff sim benches/mismatch.toml sweep --corner tt --at temp=27 --samples 5`; this run added `-j 2` to run two samples at a time), outside CI. The table gives the nominal frequency and the range over the five samples, in MHz.

| Code | vtune 0 V | vtune 0.6 V | vtune 1.2 V |
|---|---|---|---|
| 0 | 2761.9 (2761.2 to 2761.9) | 2653.5 (2652.6 to 2653.5) | 2513.7 (2512.9 to 2513.8) |
| 1 | 2672.8 (2672.1 to 2673.0) | 2573.4 (2572.7 to 2573.6) | 2445.4 (2444.7 to 2445.6) |
| 2 | 2591.7 (2591.1 to 2591.7) | 2500.3 (2499.6 to 2500.2) | 2382.2 (2381.6 to 2382.2) |
| 3 | 2517.9 (2517.3 to 2517.9) | 2433.1 (2432.5 to 2433.2) | 2323.8 (2323.2 to 2323.9) |
| 4 | 2449.8 (2449.2 to 2449.8) | 2371.0 (2370.4 to 2371.1) | 2269.2 (2268.6 to 2269.3) |
| 5 | 2387.2 (2386.7 to 2387.3) | 2313.7 (2313.1 to 2313.8) | 2218.5 (2218.0 to 2218.6) |
| 6 | 2329.0 (2328.6 to 2329.0) | 2260.1 (2259.5 to 2260.1) | 2170.9 (2170.3 to 2170.9) |
| 7 | 2275.0 (2274.5 to 2275.0) | 2210.1 (2209.6 to 2210.1) | 2126.2 (2125.7 to 2126.2) |

Every code moves by at most 0.9 MHz over the samples, less than 0.04% of its frequency. The least overlap of adjacent codes is 69.75% at worst over the samples (69.80% nominal), the calibration window 23.82 MHz (23.94 MHz nominal) and the least amplitude 1.227 V. The band_mismatch row of benches/mismatch.toml (overlap at least 40%) is met. Each sample's sweep took 1,250 to 1,350 s of ngspice CPU time.
