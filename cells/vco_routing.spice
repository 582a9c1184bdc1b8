* drawn wiring between the leaf cells, no devices
.subckt vco_routing tankp tankn src vdd vss vtune band0 band1 band2 outp outn
.ends
