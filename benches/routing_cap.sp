capacitance of the drawn routing at its tank ports, each side alone

* each tank port driven on its own, every other port held at ac ground
vsidep sp 0 dc 0.6 ac 1
xsidep sp cmp 0 sup 0 0 0 0 0 0 0 vco_routing
vcmp cmp 0 0.6
vsiden sn 0 dc 0.6 ac 1
xsiden cmn sn 0 sup 0 0 0 0 0 0 0 vco_routing
vcmn cmn 0 0.6
vsup sup 0 {vdd}

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let tankp_cap_ff = imag(-i(vsidep))/omega*1e15
let tankn_cap_ff = imag(-i(vsiden))/omega*1e15
if tankp_cap_ff <= 0 or tankn_cap_ff <= 0
  echo error: a tank port of the routing reads no capacitance
  quit 1
end
let tank_cap_ff = tankp_cap_ff
if tankn_cap_ff > tank_cap_ff
  let tank_cap_ff = tankn_cap_ff
end
let imbalance_ff = abs(tankp_cap_ff - tankn_cap_ff)
print tankp_cap_ff tankn_cap_ff tank_cap_ff imbalance_ff
.endc
.end
