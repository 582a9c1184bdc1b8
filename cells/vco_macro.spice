* drawn vco macro: the five leaf cells and their wiring, inductors off the macro
.subckt vco_macro tankp tankn src vdd vss vtune band0 band1 band2 outp outn
xdrv band0 band1 band2 b0 b1 b2 bn0 bn1 bn2 vdd vss vco_band_driver
xpair tankp tankn src vdd vss vco_cross_pair
xarray tankp tankn b0 b1 b2 bn0 bn1 bn2 vss vco_band_array
xvar tankp tankn vtune vdd vss vco_varactor
xbuf tankp tankn outp outn vdd vss vco_buffer
xwire tankp tankn src vdd vss vtune band0 band1 band2 outp outn vco_routing
.ends
