varactor pair, differential c-v and q at 2.44 ghz

.include ../cells/vco_varactor.spice

vsupply vdd 0 {vdd}
vtune tune_source 0 dc 0 ac 0
rtune tune_source vtune 1k

* differential drive through 50 ohm
vdrivep drivep 0 dc {vdd/2} ac 0.5
vdriven driven 0 dc {vdd/2} ac 0.5 180
rsourcep drivep sensep 50
rsourcen driven sensen 50
vsensep sensep tankp 0
vsensen sensen tankn 0

xdut tankp tankn vtune vdd 0 vco_varactor

.control
set num_threads=1

* bias at vtune 0
op
let vg_bias_v = v(xdut.gatep)
let vg_replica_v = v(xdut.bias)
let vtap_v = v(xdut.tap)
let i_bias_ua = -i(vsupply)*1e6
print vg_bias_v vg_replica_v vtap_v i_bias_ua
destroy all

* c and q against vtune
* The results live in the const plot and start at -1, so a point whose ac run fails stays
* negative and stops the deck instead of passing on a stale value.
setplot const
let steps = 25
let vstep = 0.05
let fc = 2.44e9
let omega = 2*pi*fc
let vt = vstep*vector(steps)
let cdiff = -1*unitvec(steps)
let qdiff = -1*unitvec(steps)
let k = 0
while k < steps
  alter vtune dc = vt[k]
  ac lin 1 2.44e9 2.44e9
  let ydiff = i(vsensep)/(v(tankp)-v(tankn))
  let const.cdiff[k] = imag(ydiff)/omega
  let const.qdiff[k] = imag(ydiff)/real(ydiff)
  destroy all
  setplot const
  let k = k + 1
end

if vecmin(cdiff) <= 0 or vecmin(qdiff) <= 0
  echo error: an ac point of the c-v sweep did not run
  quit 1
end

let c_ff = cdiff*1e15
print vt c_ff qdiff

* vtune's input capacitance at 1 mhz, in the loop filter's band, with the tank held by its drive
alter @vdrivep[acmag] = 0
alter @vdriven[acmag] = 0
alter @vtune[acmag] = 1
let ctune = -1*unitvec(steps)
let k = 0
while k < steps
  alter vtune dc = vt[k]
  ac lin 1 1e6 1e6
  let ytune = (v(tune_source) - v(vtune))/(1e3*v(vtune))
  let const.ctune[k] = imag(ytune)/(2*pi*1e6)
  destroy all
  setplot const
  let k = k + 1
end
if vecmin(ctune) <= 0
  echo error: an ac point of vtune's input capacitance did not run
  quit 1
end
let c_tune_pf = ctune*1e12
let c_tune_min_pf = vecmin(c_tune_pf)
let c_tune_max_pf = vecmax(c_tune_pf)
print c_tune_min_pf c_tune_max_pf

let c_vt0_ff = c_ff[0]
let c_vt12_ff = c_ff[steps-1]
let c_span_ff = c_vt12_ff - c_vt0_ff
let c_min_ff = vecmin(c_ff)
let q_min = vecmin(qdiff)
print c_vt0_ff c_vt12_ff c_span_ff c_min_ff q_min

* calibration window and search point, vtune 0.2, 0.6 and 1.0 V
* The points are looked up in vt, since 0.05 times 12 is not exactly 0.6 in floating point.
let vt_points = vector(3)
let vt_points[0] = 0.2
let vt_points[1] = 0.6
let vt_points[2] = 1.0
let at_points = -1*unitvec(3)
let j = 0
while j < 3
  let k = 0
  while k < steps
    if abs(vt[k] - vt_points[j]) < vstep/100
      let at_points[j] = k
    end
    let k = k + 1
  end
  if at_points[j] < 0
    echo error: a tuning point of the window is not in the sweep
    quit 1
  end
  let j = j + 1
end
let c_vt02_ff = c_ff[at_points[0]]
let c_vt06_ff = c_ff[at_points[1]]
let c_vt10_ff = c_ff[at_points[2]]
let c_window_span_ff = c_vt10_ff - c_vt02_ff
let q_vt02 = qdiff[at_points[0]]
let q_vt06 = qdiff[at_points[1]]
let q_vt10 = qdiff[at_points[2]]
print c_vt02_ff c_vt06_ff c_vt10_ff c_window_span_ff q_vt02 q_vt06 q_vt10

* midpoint, first crossing of the half-way capacitance
let c_half = (c_vt0_ff + c_vt12_ff)/2
let found = 0
let k = 1
while k < steps
  if found = 0
    if (c_ff[k-1] - c_half)*(c_ff[k] - c_half) <= 0 and c_ff[k] <> c_ff[k-1]
      let cv_mid_v = vt[k-1] + vstep*(c_half - c_ff[k-1])/(c_ff[k] - c_ff[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found = 0
  echo error: no c-v midpoint between 0 and 1.2 v
  quit 1
end
print cv_mid_v
.endc
.end
