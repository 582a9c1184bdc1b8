differential capacitance of the drawn band array at codes 0 and 7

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
.endc
.end
