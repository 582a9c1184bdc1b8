power-up at the reset code 0 with vtune at the search point, for the gates' start

.include @HEADER@
.include @NETLIST@
.include @VCO@

* supply and pins ramp together in 100 ps
vsup sup 0 pwl(0 0 100p {vdd})
rsup sup vdd 1
cdec vdd 0 100p
vdiv divsup 0 pwl(0 0 100p {vdd})
vtune tune_src 0 pwl(0 0 100p 0.6)
rtune tune_src vtune 10
vband band_src 0 0
rband0 band_src band0 1k
rband1 band_src band1 1k
rband2 band_src band2 1k

xvco vdd 0 vtune band0 band1 band2 outp outn vco
xdiv outp outn divsup 0 divider_input

.ic v(xvco.tankp)=5m v(xvco.tankn)=-5m

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xvco.tankp xvco.tankn v(@GATE_P@) v(@GATE_N@) v(@BIAS@) @LEAK_SAVE@
tran 2p 30n 0 2p uic
let tankp = v(xvco.tankp)
let tankn = v(xvco.tankn)
let gatep = v(@GATE_P@)
let gaten = v(@GATE_N@)
let bias = v(@BIAS@)
let leakp = @LEAK_P@
let leakn = @LEAK_N@
wrdata @OUT@/power_up.txt tankp tankn gatep gaten bias leakp leakn
echo deck_done
.endc
.end
