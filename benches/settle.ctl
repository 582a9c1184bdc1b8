* settled varactor gates
* The gates hang on about 2 Mohm and 5 pF, so they hold their charge for the length of any
* transient and sit at the plateau that the start leaves. Silicon's gates settle where the feed
* carries the cycle-mean gate current. The run stops at whole cycles, and a charge pulse into each
* gate moves its mean to that level, until both are within 0.5 mV.
alter isettle_p dc = 0
alter isettle_n dc = 0

* feed resistance from two operating points 10 nA apart
op
let settle_drop = v(@VARACTOR@.gatep) - v(@VARACTOR@.bias)
let settle_leak = @LEAK_P@
let settle_level_p = v(@VARACTOR@.gatep)
let settle_level_n = v(@VARACTOR@.gaten)
set settle_plot_a = $curplot
alter isettle_p dc = 10n
op
let settle_drop = v(@VARACTOR@.gatep) - v(@VARACTOR@.bias)
let settle_leak = @LEAK_P@
let settle_level_p = v(@VARACTOR@.gatep)
set settle_plot_b = $curplot
alter isettle_p dc = 0
setplot const
let settle_feed_ohm = ({$settle_plot_b}.settle_drop - {$settle_plot_a}.settle_drop)/(10e-9 + {$settle_plot_b}.settle_leak - {$settle_plot_a}.settle_leak)
let settle_node_ohm = ({$settle_plot_b}.settle_level_p - {$settle_plot_a}.settle_level_p)/10e-9
let settle_op_p = {$settle_plot_a}.settle_level_p
let settle_op_n = {$settle_plot_a}.settle_level_n
destroy $settle_plot_a $settle_plot_b
if settle_feed_ohm < 1e5 or settle_node_ohm < 1e5
  echo error: the gate feed reads $&settle_feed_ohm ohm and the gate node $&settle_node_ohm ohm
  quit 1
end

* the gates start off their operating point by the last run's plateau error, held there by a
* current in the transient's operating point that falls to zero in its first picosecond
let settle_hold_p = settle_known_shift_p/settle_node_ohm
let settle_hold_n = settle_known_shift_n/settle_node_ohm
alter @isettle_p[pwl] = [ 0 $&settle_hold_p 1e-12 0 ]
alter @isettle_n[pwl] = [ 0 $&settle_hold_n 1e-12 0 ]

* charge per volt of gate error, from the last run or a guess of the gate node's capacitance,
* then from each pulse's effect
let settle_slope_p = settle_known_slope_p
let settle_slope_n = settle_known_slope_n
let settle_charge_p = 0
let settle_charge_n = 0
let settle_error_p = 0
let settle_error_n = 0
let settle_pulses = 0
let settle_pulsed = 0
let settle_known = 0
let settle_checks = 0
let settle_done = 0
let settle_at = @FIRST@
@TUNE_INJECT@
save @TANKP@ @TANKN@ @VARACTOR@.gatep @VARACTOR@.gaten @VARACTOR@.bias @LEAK_SAVE@ @SAVE@
stop when time > $&settle_at
tran @STEP@ @STOP@ 0 @STEP@
set settle_wave = $curplot
while settle_done = 0
  setplot $settle_wave
  let settle_vd = v(@TANKP@) - v(@TANKN@)
  let settle_leak_p = @LEAK_P@
  let settle_leak_n = @LEAK_N@
  meas tran settle_end when settle_vd=0 rise=last
  let settle_from = settle_end - @CHECK@
  meas tran settle_start when settle_vd=0 rise=1 td=$&settle_from
  meas tran settle_next when settle_vd=0 rise=2 td=$&settle_from
  meas tran settle_mean_p avg v(@VARACTOR@.gatep) from=$&settle_start to=$&settle_end
  meas tran settle_mean_n avg v(@VARACTOR@.gaten) from=$&settle_start to=$&settle_end
  meas tran settle_mean_bias avg v(@VARACTOR@.bias) from=$&settle_start to=$&settle_end
  meas tran settle_mean_leak_p avg settle_leak_p from=$&settle_start to=$&settle_end
  meas tran settle_mean_leak_n avg settle_leak_n from=$&settle_start to=$&settle_end
@TUNE_MEAS@
  let settle_stopped = time[length(time) - 1]
  let settle_begin_p = v(@VARACTOR@.gatep)[0]
  let settle_begin_n = v(@VARACTOR@.gaten)[0]
  setplot const
  let settle_checks = settle_checks + 1
  if settle_checks > 40
    echo error: the gates did not settle in 40 checks
    quit 1
  end
  let settle_now = {$settle_wave}.settle_end
  let settle_period = {$settle_wave}.settle_next - {$settle_wave}.settle_start
  let settle_period = (settle_now - {$settle_wave}.settle_start)/floor((settle_now - {$settle_wave}.settle_start)/settle_period + 0.5)
  let settle_error_p = {$settle_wave}.settle_mean_bias + settle_feed_ohm*{$settle_wave}.settle_mean_leak_p - {$settle_wave}.settle_mean_p
  let settle_error_n = {$settle_wave}.settle_mean_bias + settle_feed_ohm*{$settle_wave}.settle_mean_leak_n - {$settle_wave}.settle_mean_n
  let settle_final = (@FINAL_CYCLES@ + 1.5)*settle_period

  * The start and each pulse pull the varactor's well, which recovers through the vtune source's
  * resistance in about a nanosecond and drags the gates with it. A bench that checks vtune waits
  * for it before it judges the gates.
  let settle_tune_error = {$settle_wave}.settle_mean_tune - {$settle_wave}.settle_mean_source
  let settle_waiting = 0
  if @TUNE_TOL@ > 0
    if abs(settle_tune_error) > @TUNE_TOL@
      let settle_waiting = 1
    end
  end

  if settle_waiting = 1
    let settle_at = {$settle_wave}.settle_stopped + @CHECK@
  else
    * the plateau error of a start from the operating point, before any pulse
    if settle_known = 0
      let settle_first_p = settle_error_p + {$settle_wave}.settle_begin_p - settle_op_p
      let settle_first_n = settle_error_n + {$settle_wave}.settle_begin_n - settle_op_n
      let settle_known = 1
    end

    * secant on the last pulse, kept within a factor of 3 of the guess
    if settle_pulsed = 1
      if abs(settle_error_p - settle_last_p) > 2e-3
        let settle_step = (settle_error_p - settle_last_p)/settle_charge_p
        if settle_step < -1/(3*@GATE_CAP@) and settle_step > -3/@GATE_CAP@
          let settle_slope_p = settle_step
        end
      end
      if abs(settle_error_n - settle_last_n) > 2e-3
        let settle_step = (settle_error_n - settle_last_n)/settle_charge_n
        if settle_step < -1/(3*@GATE_CAP@) and settle_step > -3/@GATE_CAP@
          let settle_slope_n = settle_step
        end
      end
    end

    let settle_pulsed = 0
    if abs(settle_error_p) > 0.5e-3 or abs(settle_error_n) > 0.5e-3
      if settle_pulses < @PULSES@
        * a pulse over two whole cycles, then a wait for the tank to recover
        let settle_last_p = settle_error_p
        let settle_last_n = settle_error_n
        let settle_charge_p = -settle_error_p/settle_slope_p
        let settle_charge_n = -settle_error_n/settle_slope_n
        * the run stopped up to a cycle after the window's last crossing
        let settle_t0 = {$settle_wave}.settle_stopped + 20e-12
        let settle_t1 = settle_t0 + 20e-12
        let settle_t2 = settle_t0 + 2*settle_period
        let settle_t3 = settle_t2 + 20e-12
        let settle_drive_p = settle_charge_p/(settle_t2 - settle_t0)
        let settle_drive_n = settle_charge_n/(settle_t2 - settle_t0)
        alter @isettle_p[pwl] = [ 0 0 $&settle_t0 0 $&settle_t1 $&settle_drive_p $&settle_t2 $&settle_drive_p $&settle_t3 0 ]
        alter @isettle_n[pwl] = [ 0 0 $&settle_t0 0 $&settle_t1 $&settle_drive_n $&settle_t2 $&settle_drive_n $&settle_t3 0 ]
        let settle_pulses = settle_pulses + 1
        let settle_pulsed = 1
        let settle_at = settle_t3 + @CHECK@ + 0.2e-9
      else
        let settle_done = 1
      end
    else
      let settle_done = 1
    end
  end

  * once settled, run on to the last window, checking again every 5 ns while that is far off; a
  * bench that overlaps counts the measuring window from the start of the check that passed
  if settle_done = 1
    let settle_at = settle_now + settle_final
    if @OVERLAP@ = 1
      let settle_at = {$settle_wave}.settle_start + settle_final
      if settle_at < {$settle_wave}.settle_stopped + 20e-12
        let settle_at = {$settle_wave}.settle_stopped + 20e-12
      end
    end
    if settle_at < @MIN_END@
      if @MIN_END@ - settle_at > 5e-9
        let settle_at = settle_now + 5e-9
        let settle_done = 0
      else
        let settle_at = @MIN_END@
      end
    end
  end
  if settle_at > @STOP@
    echo error: the gates did not settle before @STOP@ s
    quit 1
  end
  delete all
  stop when time > $&settle_at
  resume
end
delete all
@TUNE_CARRY@
let settle_known_shift_p = settle_first_p
let settle_known_shift_n = settle_first_n
let settle_known_slope_p = settle_slope_p
let settle_known_slope_n = settle_slope_n
echo settle_pulses = $&settle_pulses
echo settle_feed_ohm = $&settle_feed_ohm
let settle_gate_cap = -2/(settle_slope_p + settle_slope_n)
echo settle_gate_cap = $&settle_gate_cap
echo settle_first_p = $&settle_first_p
echo settle_first_n = $&settle_first_n
setplot $settle_wave
