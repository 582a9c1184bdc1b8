differential capacitance of the drawn macro at its tank pins, codes 0 and 7

.include ../cells/vco_macro.spice
* divider_input is no cell of the configuration, so the deck includes its schematic itself
.include ../cells/divider_input.spice

vsup sup 0 {vdd}
rsup sup vdd 1
cdec vdd 0 100p

* code 0, band pins low through 1 kohm
vtune0 tune0 0 0.6
rtune0 tune0 vt0 1k
rband00 0 bd00 1k
rband01 0 bd01 1k
rband02 0 bd02 1k
xcode0 tp0 tn0 src0 vdd 0 vt0 bd00 bd01 bd02 op0 on0 vco_macro
xltank0 tp0 tn0 tank_inductor
xlsrc0 src0 0 source_inductor
xload0 op0 on0 vdd 0 divider_input
idrive0 tn0 tp0 dc 0 ac 1

* code 7, band pins high through 1 kohm
vtune7 tune7 0 0.6
rtune7 tune7 vt7 1k
rband70 vdd bd70 1k
rband71 vdd bd71 1k
rband72 vdd bd72 1k
xcode7 tp7 tn7 src7 vdd 0 vt7 bd70 bd71 bd72 op7 on7 vco_macro
xltank7 tp7 tn7 tank_inductor
xlsrc7 src7 0 source_inductor
xload7 op7 on7 vdd 0 divider_input
idrive7 tn7 tp7 dc 0 ac 1

* tank inductor alone, taken out of both readings
xlalone lp ln tank_inductor
ialone ln lp dc 0 ac 1
rdcl lp 0 1g

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
let omega = 2*pi*2.44e9
let yl = 1/(v(lp)-v(ln))
let y0 = 1/(v(tp0)-v(tn0)) - yl
let y7 = 1/(v(tp7)-v(tn7)) - yl
let c_code0_ff = imag(y0)/omega*1e15
let c_code7_ff = imag(y7)/omega*1e15
print c_code0_ff c_code7_ff
.endc
.end
