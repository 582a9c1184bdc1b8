model: large-signal admittance of the cross pairs with the band array at code 0, and the tank's common mode

.include @HEADER@
.include @NETLIST@
.include @VCO@

* supplies
vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p

* core at code 0, with its source inductor and the drawn routing
xcore tankp tankn src 0 0 0 vdd vdd vdd vdd 0 vco_core
xlsrc src 0 source_inductor
xwire tankp tankn src vdd 0 vtune 0 0 0 outp outn vco_routing

* The varactor at the deck's vtune and the buffer with its load hang on the tank through sense
* sources. Their currents are taken out of the core's, and they load the tank's common mode as in
* the VCO.
vdiv divsup 0 {vdd}
vtune tune_src 0 @TUNE@
rtune tune_src vtune 10
vsensevp tankp varp 0
vsensevn tankn varn 0
xvar varp varn vtune vdd 0 vco_varactor
vsensebp tankp bufp 0
vsensebn tankn bufn 0
xbuf bufp bufn outp outn vdd 0 vco_buffer
xdiv outp outn divsup 0 divider_input

* floating differential drive through 5 ohm a side, so the pairs set their own common mode, with
* a third harmonic probe in series
vdrivep drivep thirdp dc 0 sin(0 0.1 2.44e9)
vthirdp thirdp mid dc 0 sin(0 0 7.32e9)
vthirdn mid thirdn dc 0 sin(0 0 7.32e9)
vdriven thirdn driven dc 0 sin(0 0.1 2.44e9)
rsourcep drivep tankp 5
rsourcen driven tankn 5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let core_cm_op_v = (v(tankp) + v(tankn))/2
print core_cm_op_v
destroy all
setplot const

compose amplitudes values @AMPLITUDES@
let drive = @FREQUENCY@
let row = @ROW@
let settle = @SETTLE@
let cycles = @CYCLES@
let period = 1/drive
let step = period/200
let stop = settle + (cycles + 0.25)*period
let third = @PROBE@/2
let triple = 3*drive
let runs = 0
let j = 0
while j < length(amplitudes)
  let half = amplitudes[j]/2
  alter @vdrivep[sin] = [ 0 $&half $&drive ]
  alter @vdriven[sin] = [ 0 $&half $&drive ]
  alter @vthirdp[sin] = [ 0 $&third $&triple 0 0 @PROBE_PHASE@ ]
  alter @vthirdn[sin] = [ 0 $&third $&triple 0 0 @PROBE_PHASE@ ]
  save tankp tankn vdrivep#branch vsensevp#branch vsensebp#branch
  tran $&step $&stop $&settle $&step
  let vdiff = v(tankp) - v(tankn)
  let vcm = (v(tankp) + v(tankn))/2
  * current into the core at tankp
  let icore = -i(vdrivep) - i(vsensevp) - i(vsensebp)
  wrdata @NAME@_f{$&row}_a{$&j}.txt vdiff icore vcm
  destroy all
  setplot const
  let runs = runs + 1
  let j = j + 1
end
echo model_runs = $&runs
echo deck_done
.endc
.end
