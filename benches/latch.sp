* Hysteresis latch thresholds, baseline and delay
.include paths_bench.spice

.control
save inp inn pre3_p pre3_n path_p path_n hyst_p hyst_n

* Measure the pre-amp's DC gain
dc Voffset -2m 2m 1m
let vin = v(inp) - v(inn)
let vpre = v(pre3_p) - v(pre3_n)
let gain_vector = (vpre[4] - vpre[0]) / (vin[4] - vin[0])
set preamp_gain = $&gain_vector
echo "preamp_gain = $preamp_gain"

* Sweep the paths' input up from the low state and back down from the high state
dc Iinject -5u 5u 5n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
meas dc threshold_up find vin when vout=0 rise=1
set start_out = $&start_out
set threshold_up = $&threshold_up
dc Iinject 5u -5u -5n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
meas dc threshold_down find vin when vout=0 fall=1
if ($start_out > -0.1) | (start_out < 0.1)
  echo "latch: the sweep did not start from both latched states"
  quit 1
end
let threshold_mv = 1000 * ($threshold_up - threshold_down) / 2 / $preamp_gain
let midpoint_mv = 1000 * ($threshold_up + threshold_down) / 2 / $preamp_gain
echo "threshold_mv = $&threshold_mv"
echo "midpoint_mv = $&midpoint_mv"

* Scale the pulse pair to 100 mVp-p at the pre-amp input
alterparam hold = 200u
reset
save inp inn pre3_p pre3_n path_p path_n hyst_p hyst_n
tran 2p 2.6n 0 2p
let vin = v(inp) - v(inn)
meas tran top max vin from=1.4n to=2.6n
meas tran bottom min vin from=1.4n to=2.6n
let calibrated = 0.06 * 0.1 / (top - bottom)
set full_peak = $&calibrated

* Run the 100 mVp-p pulse pair for P and the delay
alterparam peak = $full_peak
reset
tran 1p 3n 0 1p
let vin = v(inp) - v(inn)
let vpath = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
meas tran top max vin from=1.4n to=3n
meas tran bottom min vin from=1.4n to=3n
meas tran rest_out find vout at=1.45n
meas tran path_rest find vpath at=1.45n
meas tran path_top max vpath from=1.45n to=1.75n
let path_half = path_rest + (path_top - path_rest) / 2
meas tran time_in when vpath=path_half rise=1 from=1.45n
meas tran time_out when vout=0 rise=1 from=1.45n
if rest_out > -0.1
  echo "latch: not latched low before the pulse"
  quit 1
end
let vin_pp_mv = 1000 * (top - bottom)
let p_mv = 1000 * (path_top - path_rest) / $preamp_gain
let delay_ps = 1e12 * (time_out - time_in)
set full_p = $&p_mv
echo "vin_pp_mv = $&vin_pp_mv"
echo "p_mv = $&p_mv"
echo "delay_ps = $&delay_ps"

* Search the smallest pulse pair that flips the latch
* A flip is any rise of the output through zero before the falling edge pulls it back.
set low = 0
set high = $full_peak
set flip_p = $full_p
repeat 8
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam peak = $middle
  reset
  tran 2p 3n 0 2p
  let vpath = v(path_p) - v(path_n)
  let vout = v(hyst_p) - v(hyst_n)
  meas tran path_rest find vpath at=1.45n
  meas tran path_top max vpath from=1.45n to=1.75n
  meas tran out_top max vout from=1.45n to=3n
  if out_top > 0
    set high = $middle
    let flip_mv = 1000 * (path_top - path_rest) / $preamp_gain
    set flip_p = $&flip_mv
  else
    set low = $middle
  end
end
echo "t_pulse_mv = $flip_p"

* Baseline 1 ns after a flip that ends a long run
* Positive is against the new state, referred to the receiver input.
alterparam peak = $full_peak
alterparam second = 0
reset
tran 2p 4n 0 2p
let vpath = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
meas tran path_rest find vpath at=1.45n
meas tran time_out when vout=0 rise=1 from=1.45n
let time_after = time_out + 1n
meas tran path_after find vpath at=$&time_after
let baseline_mv = -1000 * (path_after - path_rest) / $preamp_gain
echo "baseline_mv = $&baseline_mv"

* Settled output swing of hyst, half its peak to peak
meas tran out_rest find vout at=1.45n
meas tran out_after find vout at=$&time_after
let hyst_swing_mv = 500 * (out_after - out_rest)
echo "hyst_swing_mv = $&hyst_swing_mv"
.endc
.end
