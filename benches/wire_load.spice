* estimated wire loads of the undrawn routing, bench only
.subckt vco_wire_load tankp tankn src outp outn vss
* tank routing from the core to the varactor, buffer and inductor ports
cwtp tankp vss 90f
cwtn tankn vss 90f
* link between the drawn pair and array, about 40 um of wide top metal a side
clinkp tankp vss 15f
clinkn tankn vss 15f
* source node to the source inductor's port
cwsrc src vss 20f
* buffer outputs to the divider input
cwop outp vss 30f
cwon outn vss 30f
.ends
