start-up from a 10 mv kick with a 100 ps supply ramp, code 7

.include ../cells/vco.spice

* supply and pins ramp together in 100 ps
vsup sup 0 pwl(0 0 100p {vdd})
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 pwl(0 0 100p {vdd})

* every capacitor switched in, vtune at its top
vtune tune_src 0 pwl(0 0 100p 1.2)
rtune tune_src vtune 10
vband band_src 0 pwl(0 0 100p {vdd})
rband0 band_src band0 1k
rband1 band_src band1 1k
rband2 band_src band2 1k

xvco vdd 0 vtune band0 band1 band2 outp outn vco
xdiv outp outn divsup 0 divider_input

.ic v(xvco.tankp)=5m v(xvco.tankn)=-5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn xvco.src vdd outp xvco.xvar.gatep xvco.xbuf.gatep vtune
* 30 ns: at slow and -40 C, t90 and the final amplitude from 20 to 30 ns are within 0.005 ns and 0.1%
* of a 60 ns run's (doc/design_notes.md)
tran 2p 30n 0 2p uic

let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
wrdata startup.txt tankp tankn

* peak stress, the supply ramp included
let pair_n_vgs_v = vecmax(abs(v(xvco.tankp) - v(xvco.src)))
let pair_n_vgd_v = vecmax(abs(v(xvco.tankp) - v(xvco.tankn)))
let pair_p_vsg_v = vecmax(abs(v(vdd) - v(xvco.tankp)))
let varactor_vgw_v = vecmax(abs(v(vtune) - v(xvco.xvar.gatep)))
let buffer_vgd_v = vecmax(abs(v(vdd) - v(xvco.xbuf.gatep)))
let buffer_vgs_v = vecmax(abs(v(xvco.xbuf.gatep) - v(outp)))
print pair_n_vgs_v pair_n_vgd_v pair_p_vsg_v varactor_vgw_v buffer_vgd_v buffer_vgs_v
let stress = vector(6)
let stress[0] = pair_n_vgs_v
let stress[1] = pair_n_vgd_v
let stress[2] = pair_p_vsg_v
let stress[3] = varactor_vgw_v
let stress[4] = buffer_vgd_v
let stress[5] = buffer_vgs_v
let stress_max_v = vecmax(stress)
print stress_max_v
.endc
.end
