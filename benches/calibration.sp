band search closed on the behavioural view

.include @VIEW@

vdd vdd 0 1.2
vtune vtune 0 @TUNE@
xvco vdd 0 vtune band0 band1 band2 outp outn div16 mystank_vco

.options seed=@SEED@

* reference, rising edges on multiples of 25 ns
vref ref 0 pulse(0 1.2 0 10p 10p 12.49n 25n)

* bridges and search logic, every delay 1 ps
aref [ref div16] [clk div16_logic] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
astimulus [rst_n start target9 target8 target7 target6 target5 target4 target3 target2 target1 target0] stimulus
.model stimulus d_source input_file="stimulus.txt"
asearch [clk rst_n start div16_logic target9 target8 target7 target6 target5 target4 target3 target2 target1 target0]
+ [code2 code1 code0 busy done error] search_logic
.model search_logic d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=1p
aband [code0 code1 code2] [band0 band1 band2] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 t_rise=1p t_fall=1p

.options interp
.control
set num_threads=1
save band0
* A 50 ps step puts each div16 edge within 1% of its 6 ns period of where the view places it, and the bridges'
* 1 ps events set breakpoints of their own. The view's white FM also breaks the time axis every 50 ps.
tran 1u @STOP@ 0 50p
echo deck_done
.endc
.end
