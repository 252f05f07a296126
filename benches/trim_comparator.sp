* rutmix trim_comparator bench: decision threshold after auto-zero, and two decisions of 0.3 mV
.param sense_level=0.875 target_level=0.11 common_step=40m step_x=0 tap=1

* Each trial auto-zeroes for 400 ns, releases, and 40 ns later moves both inputs by common_step
* as a code change does, the selected target by step_x less, so that X moves by step_x.
.param i_base={target_level/1400}
.param i_step={(common_step - step_x)/(980 + 420*(1 - tap))}
Vsense sense_drive 0 PWL(0 {sense_level} 440n {sense_level} 460n {sense_level + common_step})
Rsense sense_drive sense 5k
Itarget 0 target PWL(0 {i_base} 440n {i_base} 460n {i_base + i_step})
Rstring target target_tap 420
Rtap target_tap 0 980

* auto_zero and far_top through 1 kohm at vdd_ctrl levels; tap = 1 selects target_tap
Vauto auto_drive 0 PWL(0 {vdd_ctrl} 400n {vdd_ctrl} 402n 0)
Vfar far_drive 0 {tap*vdd_ctrl}
Rauto auto_drive auto_zero 1k
Rfar far_drive far_top 1k

Vdd vdd 0 {vdd}
Vctrl vdd_ctrl 0 {vdd_ctrl}
Xcomparator vdd vdd_ctrl 0 sense target target_tap far_top auto_zero higher trim_comparator
Cload higher 0 20f

.options method=gear reltol=1e-4
.control
save v(higher) v(vdd_ctrl) i(Vdd) i(Vctrl)

* Each run below makes a new plot, so what a later run needs is kept in variables.

* decisions: X steps by +0.3 mV against target_tap and by -0.3 mV against target; higher must
* hold its level from 300 ns after the step to the end of the 400 ns phase
alterparam step_x = 0.3m
reset
tran 1n 840n 0 2n
meas tran high_min min v(higher) from=740n to=838n
meas tran idd_high avg i(Vdd) from=100n to=840n
meas tran ictrl_high avg i(Vctrl) from=100n to=840n
let control = v(vdd_ctrl)[0]
let errors = 0
if high_min < 0.9*control
  let errors = errors + 1
end
set control = "$&control"
set errors = "$&errors"
set idd_high = "$&idd_high"
set ictrl_high = "$&ictrl_high"

alterparam step_x = -0.3m
alterparam tap = 0
reset
tran 1n 840n 0 2n
meas tran low_max max v(higher) from=740n to=838n
meas tran idd_low avg i(Vdd) from=100n to=840n
meas tran ictrl_low avg i(Vctrl) from=100n to=840n
let errors = $errors
if low_max > 0.1*$control
  let errors = errors + 1
end
echo "comparator_step_errors = $&errors"

* supply currents over an auto-zero and a decision
let idd_ua = -0.5e6*($idd_high + idd_low)
let ictrl_ua = -0.5e6*($ictrl_high + ictrl_low)
echo "comparator_idd_ua = $&idd_ua"
echo "comparator_ictrl_ua = $&ictrl_ua"

* threshold against target_tap: bisection over steps of -2 to +2 mV, each read 300 ns after it
alterparam tap = 1
set below = -2e-3
set above = 2e-3
repeat 9
  let middle = ($below + $above)/2
  set middle = "$&middle"
  alterparam step_x = $middle
  reset
  tran 1n 740n 0 2n
  meas tran level find v(higher) at=740n
  if level > $control/2
    set above = $middle
  else
    set below = $middle
  end
end
let error_mv = 500*($below + $above)
* a search that ended at either end found no threshold in its range
if $below < -1.99e-3
  let error_mv = -99
end
if $above > 1.99e-3
  let error_mv = 99
end
echo "comparator_error_mv = $&error_mv"
.endc
.end
