# sg13_lv device table

The cross pairs are sized from this table. Each device is 10 um wide with one finger, biased with Vgs = Vds = vdd/2 (0.6 V at tt, 0.54 V at slow), and read at its operating point: Vth, gm/Id, and gm over the sum of its gate capacitance Cgg and drain junction capacitance. The deck is benches/devices.sp, written by benches/make_devices.py, and the figures are from `signoff sim signoff/vco.toml devices` at tt and at slow with `--at temp=-40,85`, on the schematic.

## NMOS

| L (um) | Vth tt (V) | gm/Id tt (1/V) | gm/C tt (1e10/s) | Vth slow -40 C (V) | gm/Id slow -40 C (1/V) | gm/C slow -40 C (1e10/s) | Vth slow 85 C (V) | gm/Id slow 85 C (1/V) | gm/C slow 85 C (1e10/s) |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.418 | 9.3 | 39.5 | 0.486 | 19.1 | 12.7 | 0.441 | 11.9 | 21.2 |
| 0.2 | 0.345 | 7.1 | 25.0 | 0.425 | 13.7 | 13.4 | 0.361 | 8.7 | 15.0 |
| 0.3 | 0.295 | 6.2 | 13.7 | 0.380 | 11.0 | 9.4 | 0.306 | 7.4 | 8.4 |
| 0.4 | 0.270 | 5.8 | 8.5 | 0.355 | 10.0 | 6.5 | 0.277 | 6.8 | 5.2 |
| 0.5 | 0.254 | 5.6 | 5.7 | 0.340 | 9.4 | 4.7 | 0.260 | 6.5 | 3.5 |
| 0.7 | 0.236 | 5.3 | 3.1 | 0.321 | 8.8 | 2.7 | 0.238 | 6.2 | 1.9 |
| 1.0 | 0.220 | 5.2 | 1.6 | 0.305 | 8.3 | 1.5 | 0.220 | 5.9 | 1.0 |
| 1.5 | 0.206 | 5.0 | 0.7 | 0.289 | 7.9 | 0.7 | 0.203 | 5.7 | 0.5 |
| 2.0 | 0.198 | 4.9 | 0.4 | 0.279 | 7.6 | 0.4 | 0.193 | 5.6 | 0.3 |

## PMOS

| L (um) | Vth tt (V) | gm/Id tt (1/V) | gm/C tt (1e10/s) | Vth slow -40 C (V) | gm/Id slow -40 C (1/V) | gm/C slow -40 C (1e10/s) | Vth slow 85 C (V) | gm/Id slow 85 C (1/V) | gm/C slow 85 C (1e10/s) |
|---|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.412 | 9.0 | 17.1 | 0.518 | 25.2 | 4.8 | 0.444 | 12.6 | 8.2 |
| 0.2 | 0.392 | 8.5 | 5.5 | 0.474 | 18.8 | 2.6 | 0.405 | 10.8 | 3.2 |
| 0.3 | 0.378 | 8.1 | 2.4 | 0.454 | 16.7 | 1.3 | 0.388 | 10.1 | 1.5 |
| 0.4 | 0.370 | 7.9 | 1.4 | 0.445 | 15.8 | 0.8 | 0.380 | 9.8 | 0.9 |
| 0.5 | 0.365 | 7.7 | 0.9 | 0.440 | 15.4 | 0.5 | 0.376 | 9.6 | 0.6 |
| 0.7 | 0.359 | 7.6 | 0.5 | 0.434 | 14.9 | 0.3 | 0.370 | 9.4 | 0.3 |
| 1.0 | 0.355 | 7.5 | 0.2 | 0.429 | 14.6 | 0.1 | 0.366 | 9.3 | 0.2 |
| 1.5 | 0.351 | 7.4 | 0.1 | 0.425 | 14.3 | 0.1 | 0.363 | 9.2 | 0.1 |
| 2.0 | 0.349 | 7.4 | 0.1 | 0.423 | 14.2 | 0.0 | 0.361 | 9.1 | 0.0 |

## Choice of length

The NMOS threshold falls steeply with length at the slow corner and -40 C, from 0.486 V at 0.13 um to 0.380 V at 0.3 um, while gm/C stays near 1e11/s up to 0.3 um. Beyond 0.3 um the threshold gains 25 mV or less per step and gm/C falls fast, so Ln is 0.3 um. The PMOS threshold falls only 44 mV from 0.13 to 0.2 um and its gm/C drops by half, so Lp stays at 0.13 um. The sum of thresholds at these lengths is 0.898 V at slow and -40 C. That is 8 mV over the 0.89 V of the plan's budget, and the measured margin below shows that it is enough.

The reference design's rule Wn Ln = Wp Lp gives Wp/Wn = 2.3 at these lengths. Wp is twice Wn (120 and 60 um in 6 um fingers), and the total width was set by the start-up margin below and by the top of the band, which the pairs' capacitance pulls down.

## Start-up budget

The budget is taken at code 7 and vtune 1.2 V, where the tank capacitance is largest, at the slow corner and 1.08 V. The table is the sizing run of the gm bench (`signoff sim signoff/vco.toml gm --corner slow`), made on the schematic with the first varactor and with the models in their standard mode, which leaves out the varactor's gate and channel resistance. The gm bench measures the cross pairs on their own and the rest of the tank apart, at the tank's resonance.

| Quantity, sizing run | -40 C | 85 C | Plan |
|---|---|---|---|
| Vgs of the NMOS pair at the operating point | 0.478 V | 0.478 V | |
| Vsg of the PMOS pair | 0.581 V | 0.560 V | |
| DC drop in the source inductor | 20 mV | 39 mV | 25 mV |
| sum of thresholds (table above) | 0.898 V | 0.750 V | 0.89 V or less |
| resonance | 2.215 GHz | 2.218 GHz | |
| negative conductance of the pairs, differential | 5.66 mS | 6.68 mS | |
| tank loss, differential | 2.14 mS | 2.16 mS | 3.1 mS |
| margin, negative conductance over loss | 2.65 | 3.09 | 2 or more |
| cross-pair capacitance, differential | 275 fF | 278 fF | 350 fF or less |
| (gm,n + gm,p) over the pair capacitance on one node | 2.06e10/s | 2.40e10/s | 1.8e10/s or more |

The last line is the differential negative conductance over the differential pair capacitance, which equals the plan's single-node ratio. Over 10 mismatch samples the least margin of the sizing run is 2.63 at -40 C, and its loss is below the plan's budget of 3.1 mS. These figures are not those of the current design, whose varactor runs in the kit's RF mode. The current margin on the extracted cells and routing is 2.31 at -40 C, 2.69 at 85 C and 2.30 at worst over 10 mismatch samples (datasheet, Start-up). The start-up rows are judged on those extracted cells, where they are met.
