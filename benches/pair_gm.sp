negative conductance of the drawn cross pairs on their inductors at the carrier

vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p

xpair tp tn src vdd 0 vco_cross_pair
xlsrc src 0 source_inductor
xlpair tp tn tank_inductor
ipair tn tp dc 0 ac 1

* tank inductor alone, taken out of the pair's reading
xlalone lp ln tank_inductor
ialone ln lp dc 0 ac 1
rdcl lp tp 1g

.control
set num_threads=1
op
let i_supply_ma = abs(i(vsup))*1e3
print i_supply_ma

ac lin 3 2.40e9 2.48e9
let ypair = 1/(v(tp)-v(tn)) - 1/(v(lp)-v(ln))
let gneg_ms = -real(ypair[1])*1e3
let cpair_ff = imag(ypair[1])/(2*3.14159265*2.44e9)*1e15
print gneg_ms cpair_ff
.endc
.end
