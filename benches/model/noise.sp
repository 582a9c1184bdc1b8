model: noise of the tank and the cross pairs at the carrier, and of the tuning path at the offset

.include @HEADER@
.include @NETLIST@
.include @VCO@

vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 {vdd}
vcm cm 0 {vdd/2}

* tank at the chosen code and vtune: array, varactor, buffer with its load, inductor and wires
xarray tankp tankn @BITS@ @BITS_N@ 0 vco_band_array
vtune tune_src 0 @TUNE@
rtune tune_src vtune 1k
xvar tankp tankn vtune vdd 0 vco_varactor
xbuf tankp tankn outp outn vdd 0 vco_buffer
xdiv outp outn divsup 0 divider_input
xwire tankp tankn src vdd 0 vtune 0 0 0 outp outn vco_routing
xltank tankp tankn tank_inductor
rtankp tankp cm 1g
itank tankn tankp dc 0 ac 1

* cross pairs on their source inductor; the ideal 1 H only sets the tank nodes' dc level
xpair pairp pairn src vdd 0 vco_cross_pair
xlsrc src 0 source_inductor
lpair pairp pairn 1
ipair pairn pairp dc 0 ac 1

* varactor with its tank side held, for the gate-to-well noise at the offset
vfmtune fm_src 0 @TUNE@ ac 1
rfmtune fm_src fmtune 1k
xfm cm cm fmtune vdd 0 vco_varactor
* sum of both gate-to-well voltages, which sets the varactor's capacitance
efm fmsum 0 poly(3) xfm.gatep 0 xfm.gaten 0 fmtune 0 0 1 1 -2
* 1 gohm keeps the sum defined if a netlist has no gate nets, and loads a real gate by 0.2%
rfmp xfm.gatep 0 1g
rfmn xfm.gaten 0 1g

* .noise refuses the klu solver that the sign-off's options choose
.options sparse

.control
set num_threads=1

op
let tank_cm_v = v(tankp)
let pair_cm_v = v(pairp)
let gate_bias_v = v(xfm.gatep)
print tank_cm_v pair_cm_v gate_bias_v

noise v(tankp, tankn) itank lin 1 @CARRIER@ @CARRIER@
let tank_noise = inoise_spectrum
print tank_noise
destroy all
setplot const

noise v(pairp, pairn) ipair lin 1 @CARRIER@ @CARRIER@
let pair_noise = inoise_spectrum
print pair_noise
destroy all
setplot const

noise v(fmtune) vfmtune lin 1 @OFFSET@ @OFFSET@
let vtune_noise = onoise_spectrum
print vtune_noise
destroy all
setplot const

noise v(fmsum) vfmtune lin 1 @OFFSET@ @OFFSET@
let gate_sum_noise = onoise_spectrum
print gate_sum_noise
destroy all
setplot const

* transfer from the vtune pin to the summed gate-to-well voltage
ac lin 1 @OFFSET@ @OFFSET@
let gate_sum_gain = real(v(fmsum)/v(fmtune))
print gate_sum_gain
echo deck_done
.endc
.end
