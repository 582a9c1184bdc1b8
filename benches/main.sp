whole macro at code 4 and 0.6 v tuning, loaded by the divider input

.include @HEADER@
.include @NETLIST@
.include @VCO@

* supplies
vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 {vdd}

* vtune through 10 ohm, since the macro's own capacitor holds the well at twice the carrier,
* and the band pins through 1 kohm at code 4
vtune tune_src 0 0.6
rtune tune_src vtune 10
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 {vdd}
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k

xvco vdd 0 vtune band0 band1 band2 outp outn vco
xdiv outp outn divsup 0 divider_input

* the run starts from the operating point, so a short current pulse starts the tank
ikick xvco.tankn xvco.tankp pulse(0 5m 0 20p 20p 80p 1)

* charge into the varactor gates, zero in the operating point
@GATE_SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SETTLE_START@
@SETTLE@

* waveforms for the post script
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let divp = v(outp)
let divn = v(outn)
let power = -v(vdd)*i(vsup)
let gatep = v(@GATE_P@)
let gaten = v(@GATE_N@)
let bias = v(@BIAS@)
let leakp = @LEAK_P@
let leakn = @LEAK_N@
wrdata main.txt tankp tankn divp divn power gatep gaten bias leakp leakn

* peak stress of the devices driven hardest
let pair_n_vgs_v = vecmax(abs(v(xvco.tankp) - v(xvco.src)))
let pair_n_vgd_v = vecmax(abs(v(xvco.tankp) - v(xvco.tankn)))
let pair_p_vsg_v = vecmax(abs(v(vdd) - v(xvco.tankp)))
* the extracted array is flat and names only xu0's inner nets
let switch_a_vgd_v = vecmax(abs(v(xvco.xcore.xarray.xu0_sa)))
let switch_b_vgd_v = vecmax(abs(v(xvco.xcore.xarray.xu0_sb)))
let varactor_vgw_v = vecmax(abs(v(vtune) - v(@GATE_P@)))
let buffer_vgd_v = vecmax(abs(v(vdd) - v(xvco.xbuf.gatep)))
let buffer_vgs_v = vecmax(abs(v(xvco.xbuf.gatep) - v(outp)))
print pair_n_vgs_v pair_n_vgd_v pair_p_vsg_v switch_a_vgd_v switch_b_vgd_v varactor_vgw_v buffer_vgd_v buffer_vgs_v
let stress = vector(8)
let stress[0] = pair_n_vgs_v
let stress[1] = pair_n_vgd_v
let stress[2] = pair_p_vsg_v
let stress[3] = switch_a_vgd_v
let stress[4] = switch_b_vgd_v
let stress[5] = varactor_vgw_v
let stress[6] = buffer_vgd_v
let stress[7] = buffer_vgs_v
let stress_max_v = vecmax(stress)
print stress_max_v
echo deck_done
.endc
.end
