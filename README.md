# Mystank

Mystank is a 2.4 GHz LC VCO hard macro for IHP SG13G2, built on sg13_lv devices at 1.2 V. It covers the 2.400 to 2.4835 GHz ISM band at every corner with a 3-bit band code and a varactor tuned by vtune. The core is a tail-less complementary cross pair whose NMOS sources return to ground through a low-Q inductor resonant near twice the carrier, so the pair in triode does not load the tank. The design ports the switched-capacitor VCO of "LC voltage controlled oscillator in 0.18-um RF CMOS" (Li, Li and Wang, sections 4.1 to 4.3) from 1.8 V to 1.2 V.

```
 band0..2 -> vco_band_driver -> b, bn ------------+
                                                  v
 vdd --+-- vco_cross_pair --+-- tankp/tankn --+-- vco_band_array (7 units, 1:2:4)
       |   (PMOS and NMOS)  |                 +-- vco_varactor (AC-coupled gates) <- vtune
       |                    |                 +-- tank_inductor 4 nH, Q 10
       |                    +-- src -- source_inductor 2.9 nH, Q 3 at 4.88 GHz -- vss
       |
       +-- vco_buffer (NMOS followers, 0.85 V gate bias) -- outp/outn -> divider_input
```

The band-select search that calibrates the code, the Python model and the drawn core come in later steps. Until then they are listed in `signoff/pending`.

## Results

All figures are from the schematic with junction areas and estimated wire loads, simulated in ngspice by `signoff run signoff/vco.toml` at the corners tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C). Start-up rows also run at slow and 85 C. None of them is from an extracted layout yet.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| lowest frequency of the eight codes | at most 2.30 GHz | 2.20 GHz | fast | sweep |
| highest frequency of the eight codes | at least 2.60 GHz | 2.71 GHz | fast | sweep |
| least overlap of adjacent codes | at least 40% | 65.6% | slow | sweep |
| least core amplitude, peak differential | at least 0.6 V | 1.07 V | slow | sweep |
| start-up margin, code 7 | at least 2 | 2.65 | slow, -40 C | gm |
| start-up margin with mismatch, 10 samples | at least 2 | 2.63 | slow, -40 C | gm |
| start-up time to 90% | at most 20 ns | 5.5 ns | slow, -40 C | startup |
| total power | at most 10 mW | 3.76 mW | tt | main |
| divider input amplitude, typical | at least 0.3 V | 0.60 V | tt | main |
| divider input amplitude, every corner | at least 0.3 V | 0.50 V | slow | main |
| core amplitude with mismatch, 10 samples | at least 0.6 V | 1.30 V | tt | main |
| peak device stress over the sweep | at most 1.65 V | 1.54 V | fast | sweep |
| varactor C-V midpoint | 0.5 to 0.7 V | 0.588 V | slow | varactor_cv |

Phase noise, calibration, model agreement and the band-select logic are not built yet and have no figure. The [datasheet](doc/datasheet.md) has the tuning range per code and the start-up curve.

## Setting up and running

On a fresh machine with the kit and the tools of this workplace, the first command runs the whole circuit at the typical corner and prints its results table. The second passes the tests and runs the sign-off.

```
python3 -m pip install numpy && make main
python3 -m pip install numpy pytest && make test
```

`make sweep`, `make startup`, `make gm`, `make varactor`, `make devices` and `make source_node` run one bench at every corner, and `make plots` remakes the datasheet plots (it needs matplotlib).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines. `make test` runs it on `signoff/vco.toml`, which includes the locked limits in `signoff/vco.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. The current verdict is SIGNOFF OPEN, because the rows of the model, the logic and the flow are not built yet. Every row, cell and planted fault that is not met or not built stands in `signoff/pending` with its reason.

The project adds its own rows to the locked ones: the peak |Vgs| and |Vgd| of the devices in each transient bench, held to the 1.65 V of the process specification at the fast corner, and the varactor's C-V midpoint, held between 0.5 and 0.7 V at every corner. A [[goal]] bounds each of them too.

The specification also asks for an own measurement of the kit's LU.b and wide-line spacing rules. No layout exists yet, so no such measurement is written.

## Files

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file, and the top cell vco.spice with its estimated wire loads |
| benches/ | ngspice decks, with the post scripts that read their waveforms |
| mystank/measure.py | frequency from crossings, amplitude, start-up time and band overlap |
| tests/ | tests of the measurement code, and the planted faults |
| doc/ | datasheet, device table, design review and design notes |
