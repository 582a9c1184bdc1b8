* mystank vco macro, schematic with estimated wire loads
.include vco_core.spice

.subckt vco vdd vss vtune band0 band1 band2 outp outn

xdrv band0 band1 band2 b0 b1 b2 bn0 bn1 bn2 vdd vss vco_band_driver
xcore tankp tankn src b0 b1 b2 bn0 bn1 bn2 vdd vss vco_core
xvar tankp tankn vtune vdd vss vco_varactor
xbuf tankp tankn outp outn vdd vss vco_buffer

* off-core inductors
xltank tankp tankn tank_inductor
xlsrc src vss source_inductor

xwire tankp tankn src outp outn vss vco_wire_load
.ends

.subckt vco_wire_load tankp tankn src outp outn vss
* tank routing from the core to the varactor, buffer and inductor ports; the core's own wiring is extracted
cwtp tankp vss 90f
cwtn tankn vss 90f
cwsrc src vss 20f
cwop outp vss 30f
cwon outn vss 30f
.ends
