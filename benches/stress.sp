device stress of code @CODE@ at the tuning voltages where it peaks, loaded by the divider input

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
vtune tune_src 0 0
rtune tune_src vtune 10
vband0 band0_src 0 {@BIT0@*vdd}
vband1 band1_src 0 {@BIT1@*vdd}
vband2 band2_src 0 {@BIT2@*vdd}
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
let bit_a = @BIT0@*supply
destroy op1
let runs_done = 0

* the tuning voltages run in the sweep's order, so each run's gates start where they start there
compose tune_mv values @TUNES_MV@
let tune = 0
while tune < length(tune_mv)
  * a single value composes a scalar, which takes no index
  if length(tune_mv) = 1
    let mv = tune_mv
  else
    let mv = tune_mv[tune]
  end
  alter vtune dc = mv/1000
@SETTLE@
  let tankp = v(xvco.tankp)
  let tankn = v(xvco.tankn)
  let gatep = v(@GATE_P@)
  let gaten = v(@GATE_N@)
  let bias = v(@BIAS@)
  let leakp = @LEAK_P@
  let leakn = @LEAK_N@
  wrdata @OUT@/stress_code@CODE@_vt{$&mv}.txt tankp tankn gatep gaten bias leakp leakn

  * the sweep's probes; xu0 stands for every unit of the flat array and is off in every even code
  echo stress_tune_mv = $&mv
  * the sweep's measuring window
  let window = time ge @WINDOW_START@
  let pair_n_vgs_v = vecmax(window*abs(v(xvco.tankp) - v(xvco.src)))
  let pair_n_vgd_v = vecmax(window*abs(v(xvco.tankp) - v(xvco.tankn)))
  let pair_p_vsg_v = vecmax(window*abs(v(vdd) - v(xvco.tankp)))
  let switch_a_vgd_v = vecmax(window*abs(v(xvco.xcore.xarray.xu0_sa) - const.bit_a))
  let switch_b_vgd_v = vecmax(window*abs(v(xvco.xcore.xarray.xu0_sb) - const.bit_a))
  let varactor_vgw_v = vecmax(window*abs(v(vtune) - v(@GATE_P@)))
  let buffer_vgd_v = vecmax(window*abs(v(vdd) - v(xvco.xbuf.gatep)))
  let buffer_vgs_v = vecmax(window*abs(v(xvco.xbuf.gatep) - v(outp)))
  print pair_n_vgs_v pair_n_vgd_v pair_p_vsg_v switch_a_vgd_v switch_b_vgd_v varactor_vgw_v buffer_vgd_v buffer_vgs_v
  let const.runs_done = const.runs_done + 1
  destroy all
  setplot const
  let tune = tune + 1
end

if runs_done <> length(tune_mv)
  echo error: only $&runs_done stress runs of code @CODE@ finished
  quit 1
end
echo deck_done
.endc
.end
