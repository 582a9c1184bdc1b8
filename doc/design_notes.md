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
