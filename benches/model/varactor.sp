model: large-signal admittance of the varactor pair and its small-signal c-v

.include @HEADER@
.include @NETLIST@

vsup vdd 0 {vdd}
vtune tune_source 0 dc 0
rtune tune_source vtune 10

* floating differential drive through 5 ohm a side, on the common mode that the core run found
* with its second harmonic; its dc level does not reach the gates, which are settled
vcmdc cmdc 0 @CM_OP@
vcmac cm cmdc dc 0 sin(0 0 4.88e9)
vdrivep drivep cm dc 0 sin(0 0.1 2.44e9) ac 0.5
vdriven cm driven dc 0 sin(0 0.1 2.44e9) ac 0.5
rsourcep drivep tankp 5
rsourcen driven tankn 5

xdut tankp tankn vtune vdd 0 vco_varactor

* charge into the varactor gates, zero in the operating point
@GATE_SOURCES@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@SETTLE_START@

let drive = @FREQUENCY@
let upper = drive*1.001
let period = 1/drive
let step = period/200
let double = 2*drive
let half = @AMPLITUDE@/2
let column = @COLUMN@

compose tunes values @AC_TUNES@
let i = 0
while i < length(tunes)
  let tune = tunes[i]
  let row = i + @AC_ROW@
  alter vtune dc = tune

  * small-signal c-v through the coupling caps
  ac lin 3 $&drive $&upper
  let yre = real(-i(vdrivep)/(v(tankp) - v(tankn)))
  let yim = imag(-i(vdrivep)/(v(tankp) - v(tankn)))
  wrdata varactor_ac_t{$&row}.txt yre yim
  destroy all
  setplot const
  let i = i + 1
end

* one drive amplitude, vtune rising, so that each run's gates start near where the last one settled
alter @vdrivep[sin] = [ 0 $&half $&drive ]
alter @vdriven[sin] = [ 0 $&half $&drive ]
compose tunes values @TUNES@
compose cm_seconds values @CM_SECONDS@
compose cm_phases values @CM_PHASES@
let runs = 0
let i = 0
while i < length(tunes)
  let tune = tunes[i]
  let row = i
  alter vtune dc = tune
  let cm_second = cm_seconds[i]
  let cm_phase = cm_phases[i]
  alter @vcmac[sin] = [ 0 $&cm_second $&double 0 0 $&cm_phase ]
@SETTLE@
  let vdiff = v(tankp) - v(tankn)
  let idrive = -i(vdrivep)
  wrdata varactor_t{$&row}_a{$&column}.txt vdiff idrive
  destroy all
  setplot const
  let runs = runs + 1
  let i = i + 1
end
echo model_runs = $&runs
echo deck_done
.endc
.end
