output buffer alone at 1.0 v peak differential and 2.44 ghz, loaded by the divider input

.include ../cells/divider_input.spice

* supplies, the divider on its own as in the main bench
vsup vdd 0 {vdd}
vdiv divsup 0 {vdd}

* tank drive
* The source is 30 ohm a side, the reactance of the tank's 1.06 pF at 2.44 GHz split over both sides. The
* common mode is 0.61 V in the main bench's operating point at tt, about half the supply, and only the cmim's
* voltage coefficient sees it through the coupling.
vcm cm 0 {vdd/2}
vdrivep drivep cm sin(0 0.5 2.44g)
vdriven driven cm sin(0 -0.5 2.44g)
rdrivep drivep tankp 30
rdriven driven tankn 30

xbuf tankp tankn outp outn vdd 0 vco_buffer
* the routing's tank busses sit on the drive and its other nets are held, so the outputs see the drawn output lines
xwire tankp tankn 0 vdd 0 0 0 0 0 outp outn vco_routing
xdiv outp outn divsup 0 divider_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save tankp tankn outp outn vsup#branch
tran 2p 40n 0 2p

let divp = v(outp)
let divn = v(outn)
let supply = -i(vsup)
wrdata buffer.txt tankp tankn divp divn supply
echo deck_done
.endc
.end
