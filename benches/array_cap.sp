differential and single-ended capacitance of the drawn band array at codes 0 and 7

vsup vdd 0 {vdd}
vcm cm 0 0.6

* code 0: every switch off, a and b biased from bn
xcode0 p0 n0 0 0 0 vdd vdd vdd 0 vco_band_array
rp0 p0 cm 1g
rn0 n0 cm 1g
i0 n0 p0 dc 0 ac 1

* code 7: every switch on
xcode7 p7 n7 vdd vdd vdd 0 0 0 0 vco_band_array
rp7 p7 cm 1g
rn7 n7 cm 1g
i7 n7 p7 dc 0 ac 1

* each side alone
* One side is driven by a voltage source on the common mode and the other is held at the common mode, so
* the reading is that side's own admittance to ground and to the other side, with no bias resistor in it.
xside0p sp0 cm 0 0 0 vdd vdd vdd 0 vco_band_array
vside0p sp0 cm dc 0 ac 1
xside0n cm sn0 0 0 0 vdd vdd vdd 0 vco_band_array
vside0n sn0 cm dc 0 ac 1
xside7p sp7 cm vdd vdd vdd 0 0 0 0 vco_band_array
vside7p sp7 cm dc 0 ac 1
xside7n cm sn7 vdd vdd vdd 0 0 0 0 vco_band_array
vside7n sn7 cm dc 0 ac 1

.control
set num_threads=1
op
ac lin 3 2.40e9 2.48e9
let y0 = 1/(v(p0)-v(n0))
let y7 = 1/(v(p7)-v(n7))
let c0_ff = imag(y0[1])/(2*3.14159265*2.44e9)*1e15
let c7_ff = imag(y7[1])/(2*3.14159265*2.44e9)*1e15
let q7 = imag(y7[1])/real(y7[1])
print c0_ff c7_ff q7

* per side
let omega = 2*3.14159265*2.44e9
let y0p = -i(vside0p)
let y0n = -i(vside0n)
let y7p = -i(vside7p)
let y7n = -i(vside7n)
let c0_tankp_ff = imag(y0p[1])/omega*1e15
let c0_tankn_ff = imag(y0n[1])/omega*1e15
let c7_tankp_ff = imag(y7p[1])/omega*1e15
let c7_tankn_ff = imag(y7n[1])/omega*1e15
let imbalance0 = abs(c0_tankp_ff - c0_tankn_ff)
let imbalance7 = abs(c7_tankp_ff - c7_tankn_ff)
let side_imbalance_ff = imbalance0
if imbalance7 > imbalance0
  let side_imbalance_ff = imbalance7
end
print c0_tankp_ff c0_tankn_ff c7_tankp_ff c7_tankn_ff side_imbalance_ff
.endc
.end
