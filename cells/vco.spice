* mystank vco: the cells and routing of vco_macro with its off-core inductors, as the benches place it
.include vco_core.spice

.subckt vco vdd vss vtune band0 band1 band2 outp outn

xdrv band0 band1 band2 b0 b1 b2 bn0 bn1 bn2 vdd vss vco_band_driver
xcore tankp tankn src b0 b1 b2 bn0 bn1 bn2 vdd vss vco_core
xvar tankp tankn vtune vdd vss vco_varactor
xbuf tankp tankn outp outn vdd vss vco_buffer
* drawn wiring between the cells' pins, as vco_macro places it
xwire tankp tankn src vdd vss vtune band0 band1 band2 outp outn vco_routing

* off-core inductors
xltank tankp tankn tank_inductor
xlsrc src vss source_inductor
.ends
