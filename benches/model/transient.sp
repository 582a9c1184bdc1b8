model: whole-circuit transients for the comparison, one per code, loaded by the divider input

.include @HEADER@
.include @NETLIST@
.include @VCO@

* supplies
vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 {vdd}

* vtune as each deck drives it, the band pins through 1 kohm, set per run
vtune tune_src 0 0
@TUNE_PIN@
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

compose codes values @CODES@
compose tunes values @TUNES@
let runs = 0
let k = 0
while k < length(codes)
  let code = codes[k]
  let tune = tunes[k]
  alter vband0 dc = supply*(code - 2*floor(code/2))
  alter vband1 dc = supply*(floor(code/2) - 2*floor(code/4))
  alter vband2 dc = supply*floor(code/4)
  alter vtune dc = tune
@SETTLE@
  let tankp = v(xvco.tankp)
  let tankn = v(xvco.tankn)
  let gatep = v(@GATE_P@)
  let gaten = v(@GATE_N@)
  let bias = v(@BIAS@)
  let leakp = @LEAK_P@
  let leakn = @LEAK_N@
  wrdata @OUT@_code{$&code}.txt tankp tankn gatep gaten bias leakp leakn
  destroy all
  setplot const
  let runs = runs + 1
  let k = k + 1
end
echo model_runs = $&runs
echo deck_done
.endc
.end
