start-up margin, cross pairs against tank loss at code 7

.include ../cells/vco.spice

* supplies
vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 {vdd}
vtune tune_src 0 1.2
rtune tune_src vtune 1k
vband band_src 0 {vdd}
rb0 band_src band0 1k
rb1 band_src band1 1k
rb2 band_src band2 1k

* cross pairs on the source inductor and tank inductor
xpair tp tn src vdd 0 vco_cross_pair
xlsrc src 0 source_inductor
xlpair tp tn tank_inductor
ipair tn tp dc 0 ac 1

* everything else on the tank, code 7
xarray pp pn b0 b1 b2 bn0 bn1 bn2 0 vco_band_array
xdrv band0 band1 band2 b0 b1 b2 bn0 bn1 bn2 vdd 0 vco_band_driver
xvar pp pn vtune vdd 0 vco_varactor
xbuf pp pn outp outn vdd 0 vco_buffer
xload outp outn divsup 0 divider_input
xwire pp pn src vdd 0 vtune band0 band1 band2 outp outn vco_routing
xlpass pp pn tank_inductor
ipass pn pp dc 0 ac 1
* the passive tank has no dc path of its own; 1 gohm ties it to the pair's level
rdcp pp tp 1g
rdcn pn tn 1g

* tank inductor alone, to take out of the pair's reading
xlalone lp ln tank_inductor
ialone ln lp dc 0 ac 1
rdcl lp tp 1g

.control
set num_threads=1
op
let vgs_n_v = abs(v(tn) - v(src))
let vgd_n_v = abs(v(tn) - v(tp))
let vsg_p_v = abs(v(vdd) - v(tn))
let v_src_mv = v(src)*1e3
let i_supply_ma = abs(i(vsup))*1e3
print vgs_n_v vsg_p_v vgd_n_v v_src_mv i_supply_ma

ac lin 801 1.2e9 4.0e9
let ypair = 1/(v(tp)-v(tn)) - 1/(v(lp)-v(ln))
let ypass = 1/(v(pp)-v(pn))
let ysum = ypair + ypass
let bim = imag(ysum)
let fr = real(frequency)
let n = length(fr)
let f0 = 0
let k = 1
while k < n
  if f0 = 0
    if bim[k-1] < 0
      if bim[k] >= 0
        let x = -bim[k-1]/(bim[k]-bim[k-1])
        let f0 = fr[k-1] + x*(fr[k]-fr[k-1])
        let gneg = -(real(ypair[k-1]) + x*(real(ypair[k])-real(ypair[k-1])))
        let gloss = real(ypass[k-1]) + x*(real(ypass[k])-real(ypass[k-1]))
        let cpair = imag(ypair[k-1])/(2*3.14159265*fr[k-1])
      end
    end
  end
  let k = k + 1
end
if f0 = 0
  echo "gm: the tank has no resonance between 1.2 and 4 GHz"
  quit 1
end
let f0_ghz = f0/1e9
let gneg_ms = gneg*1e3
let gloss_ms = gloss*1e3
let ratio = gneg/gloss
let cpair_ff = cpair*1e15
print f0_ghz gneg_ms gloss_ms ratio cpair_ff
.endc
.end
