model: band array bits, buffer with its load, tank inductor, and the kit resistors' noise

.include @HEADER@
.include @NETLIST@
.include @VCO@

vsup vdd 0 {vdd}
vdiv divsup 0 {vdd}
vcm cm 0 {vdd/2}

* array at codes 0, 1, 2 and 4, each driven by a differential current
xcode0 p0 n0 0 0 0 vdd vdd vdd 0 vco_band_array
xcode1 p1 n1 vdd 0 0 0 vdd vdd 0 vco_band_array
xcode2 p2 n2 0 vdd 0 vdd 0 vdd 0 vco_band_array
xcode4 p4 n4 0 0 vdd vdd vdd 0 0 vco_band_array
rp0 p0 cm 1g
rn0 n0 cm 1g
rp1 p1 cm 1g
rn1 n1 cm 1g
rp2 p2 cm 1g
rn2 n2 cm 1g
rp4 p4 cm 1g
rn4 n4 cm 1g
i0 n0 p0 dc 0 ac 1
i1 n1 p1 dc 0 ac 1
i2 n2 p2 dc 0 ac 1
i4 n4 p4 dc 0 ac 1

* buffer into the divider input, with the drawn routing's output lines; its tank busses are the core's
xbuf bp bn outp outn vdd 0 vco_buffer
xdiv outp outn divsup 0 divider_input
xwire 0 0 0 vdd 0 0 0 0 0 outp outn vco_routing
rbp bp cm 1g
rbn bn cm 1g
ibuf bn bp dc 0 ac 1

* tank inductor from one end
xind lp 0 tank_inductor
iind 0 lp dc 0 ac 1

* kit resistors as in the varactor bias, for their resistance and their noise
vrppd rppd_top 0 0.1
xrppd rppd_top 0 0 rppd w=0.5u l=97u
vrhigh rhigh_top 0 0.1
xrhigh rhigh_top 0 0 rhigh w=0.5u l=760u
xnrppd rppd_node 0 0 rppd w=0.5u l=97u
cnrppd rppd_node 0 1p
xnrhigh rhigh_node 0 0 rhigh w=0.5u l=760u
cnrhigh rhigh_node 0 1p
* .noise needs an input source with an ac value
vreference reference 0 dc 0 ac 1
rreference reference 0 1k

* .noise refuses the klu solver that the sign-off's options choose
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let rppd_ohm = -0.1/i(vrppd)
let rhigh_ohm = -0.1/i(vrhigh)
print rppd_ohm rhigh_ohm

ac lin @POINTS@ @FIRST@ @LAST@
let y0 = 1/(v(p0) - v(n0))
let y1 = 1/(v(p1) - v(n1)) - y0
let y2 = 1/(v(p2) - v(n2)) - y0
let y4 = 1/(v(p4) - v(n4)) - y0
let ybuf = 1/(v(bp) - v(bn))
let zind = v(lp)
let y1re = real(y1)
let y1im = imag(y1)
let y2re = real(y2)
let y2im = imag(y2)
let y4re = real(y4)
let y4im = imag(y4)
let ybufre = real(ybuf)
let ybufim = imag(ybuf)
let zindre = real(zind)
let zindim = imag(zind)
wrdata blocks_ac.txt y1re y1im y2re y2im y4re y4im ybufre ybufim zindre zindim
destroy all
setplot const

* below the 1 pf corner each node's noise is the resistor's own 4kTR
noise v(rppd_node) vreference lin 1 1e3 1e3
let rppd_noise = onoise_spectrum
print rppd_noise
destroy all
setplot const
noise v(rhigh_node) vreference lin 1 1e3 1e3
let rhigh_noise = onoise_spectrum
print rhigh_noise
echo deck_done
.endc
.end
