band sweep of the eight codes at vtune @TUNE_MV@ mv, loaded by the divider input

.include @HEADER@
.include @NETLIST@
.include @VCO@

* supplies
vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 {vdd}

* vtune through 10 ohm, since the macro's own capacitor holds the well at twice the carrier,
* and the band pins through 1 kohm
vtune tune_src 0 {@TUNE_MV@/1000}
rtune tune_src vtune 10
vband0 band0_src 0 0
vband1 band1_src 0 0
vband2 band2_src 0 0
rband0 band0_src band0 1k
rband1 band1_src band1 1k
rband2 band2_src band2 1k

xvco vdd 0 vtune band0 band1 band2 outp outn vco
xdiv outp outn divsup 0 divider_input

* each run starts from its operating point, so a short current pulse starts the tank
ikick xvco.tankn xvco.tankp pulse(0 5m 0 20p 20p 80p 1)

* charge into the varactor gates, zero in the operating point
@GATE_SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SETTLE_START@

op
let supply = v(sup)
setplot const
let supply = op1.supply
destroy op1

* peak stress over every run, -1 until a run sets it
let stress = -1*unitvec(8)
let runs_done = 0
let first_last_p = 0
let first_last_n = 0

* codes in rising order, so that each run's plateau is predicted from the two before it
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  let bit_a = bit0*supply
  alter vband0 dc = bit0*supply
  alter vband1 dc = bit1*supply
  alter vband2 dc = bit2*supply
@SETTLE@
  let tankp = v(xvco.tankp)
  let tankn = v(xvco.tankn)
  let gatep = v(@GATE_P@)
  let gaten = v(@GATE_N@)
  let bias = v(@BIAS@)
  let leakp = @LEAK_P@
  let leakn = @LEAK_N@
  wrdata @OUT@/sweep_code{$&const.code}_vt@TUNE_MV@.txt tankp tankn gatep gaten bias leakp leakn

  * Stress is the peak over the measuring window, the state that the oscillator keeps. The
  * start and the gates' pulses are the bench's own, and their peaks follow the run order.
  let window = time ge @WINDOW_START@
  let run = vector(8)
  let run[0] = vecmax(window*abs(v(xvco.tankp) - v(xvco.src)))
  let run[1] = vecmax(window*abs(v(xvco.tankp) - v(xvco.tankn)))
  let run[2] = vecmax(window*abs(v(vdd) - v(xvco.tankp)))
  * the extracted array is flat and names only xu0's inner nets (xu0_sa), so xu0 stands for
  * every unit; it is off in every even code
  let run[3] = vecmax(window*abs(v(xvco.xcore.xarray.xu0_sa) - const.bit_a))
  let run[4] = vecmax(window*abs(v(xvco.xcore.xarray.xu0_sb) - const.bit_a))
  let run[5] = vecmax(window*abs(v(vtune) - v(@GATE_P@)))
  let run[6] = vecmax(window*abs(v(vdd) - v(xvco.xbuf.gatep)))
  let run[7] = vecmax(window*abs(v(xvco.xbuf.gatep) - v(outp)))
  let k = 0
  while k < 8
    if run[k] > const.stress[k]
      let const.stress[k] = run[k]
    end
    let k = k + 1
  end
  let const.runs_done = const.runs_done + 1
  destroy all
  setplot const

  * the plateau moves by about 1 mV a code, smoothly, so a straight line through the last two
  * runs starts the next one within a fraction of a millivolt
  if code > 0
    let settle_known_shift_p = 2*settle_first_p - first_last_p
    let settle_known_shift_n = 2*settle_first_n - first_last_n
  end
  let first_last_p = settle_first_p
  let first_last_n = settle_first_n
  let code = code + 1
end

if runs_done <> 8
  echo error: only $&runs_done sweep runs at @TUNE_MV@ mv finished
  quit 1
end
let pair_n_vgs_v = stress[0]
let pair_n_vgd_v = stress[1]
let pair_p_vsg_v = stress[2]
let switch_a_vgd_v = stress[3]
let switch_b_vgd_v = stress[4]
let varactor_vgw_v = stress[5]
let buffer_vgd_v = stress[6]
let buffer_vgs_v = stress[7]
print pair_n_vgs_v pair_n_vgd_v pair_p_vsg_v switch_a_vgd_v switch_b_vgd_v varactor_vgw_v buffer_vgd_v buffer_vgs_v
echo deck_done
.endc
.end
