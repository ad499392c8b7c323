* Hysteresis latch thresholds, baseline and delay
.include paths_bench.spice

.control
save inp inn pre3_p pre3_n path_p path_n hyst_p hyst_n

* Measure the pre-amp's DC gain with a current across the termination
dc Igain -3u 3u 1.5u
let vin = v(inp) - v(inn)
let vpre = v(pre3_p) - v(pre3_n)
let gain_vector = (vpre[4] - vpre[0]) / (vin[4] - vin[0])
set preamp_gain = $&gain_vector
echo "preamp_gain = $preamp_gain"

* Sweep the paths' input up from the low state and back down from the high state
* The current flows through path_coupling's 10 kohm resistors, so 1.5 uA reaches about 30 mV at the paths' input.
* Each sweep opens a new plot, so every figure is kept in a variable before the next one.
* Steps of 2 nA lost the operating point at hyst's flip at ss, 1.32 V and -40 C, and 1 nA steps hold it.
dc Iinject -1.5u 1.5u 1n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
set start_up = $&start_out
meas dc threshold_up find vin when vout=0 rise=1
set threshold_up = $&threshold_up
dc Iinject 1.5u -1.5u -1n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
set start_down = $&start_out
meas dc threshold_down find vin when vout=0 fall=1
if ($start_up > -0.1) | ($start_down < 0.1)
  echo "latch: the sweep did not start from both latched states"
  quit 1
end
let threshold_mv = 1000 * ($threshold_up - threshold_down) / 2 / $preamp_gain
let midpoint_mv = 1000 * ($threshold_up + threshold_down) / 2 / $preamp_gain
echo "threshold_mv = $&threshold_mv"
echo "midpoint_mv = $&midpoint_mv"

* Sweep up once more one coarse step above the mid code
* A code shifts both static thresholds of a nominal die alike, so the up threshold alone gives the step.
alterparam trim_code = 272
reset
dc Iinject -1.5u 1.5u 1n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
meas dc threshold_above find vin when vout=0 rise=1
let trim_step_mv = 1000 * abs(threshold_above - $threshold_up) / $preamp_gain / 16
echo "trim_step_mv = $&trim_step_mv"
alterparam trim_code = 256

* Scale the pulse pair to 100 mVp-p at the pre-amp input
set target_pp = 0.1
.endc
.include pulse_calibrate.spice
.control

* Run the 100 mVp-p pulse pair for P and the delay
save inp inn pre3_p pre3_n path_p path_n hyst_p hyst_n
tran 1p 3n 0 1p
let vin = v(inp) - v(inn)
let vpath = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
meas tran top max vin from=1.4n to=3n
meas tran bottom min vin from=1.4n to=3n
meas tran rest_out find vout at=1.45n
meas tran path_rest find vpath at=1.45n
meas tran path_top max vpath from=1.45n to=1.85n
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
echo "vin_pp_mv = $&vin_pp_mv"
echo "p_mv = $&p_mv"
echo "delay_ps = $&delay_ps"

* Search the smallest pulse pair that flips the latch, at the mid code and one coarse step above it
* A flip is any rise of the output through zero before the falling edge pulls it back.
* The first bracket reaches past the 100 mVp-p pulse, and the second narrows around the first threshold.
foreach code 256 272
  alterparam trim_code = $code
  if $code = 256
    set low = 0
    let high = 1.5 * $full_conductance
    set high = $&high
    set trials = 8
  else
    let low = 0.8 * $flip_conductance
    set low = $&low
    let high = 1.25 * $flip_conductance
    set high = $&high
    set trials = 6
  end
  set flip_p = 0
  set trial = 0
  repeat 8
    if $trial lt $trials
      let middle = ($low + $high) / 2
      set middle = $&middle
      alterparam conductance = $middle
      reset
      tran 2p 2.6n 0 2p
      let vpath = v(path_p) - v(path_n)
      let vout = v(hyst_p) - v(hyst_n)
      meas tran path_rest find vpath at=1.45n
      meas tran path_top max vpath from=1.45n to=1.85n
      meas tran out_top max vout from=1.45n to=2.6n
      if out_top > 0
        set high = $middle
        let flip_mv = 1000 * (path_top - path_rest) / $preamp_gain
        set flip_p = $&flip_mv
      else
        set low = $middle
      end
      let next = $trial + 1
      set trial = $&next
    end
  end
  if $flip_p = 0
    echo "latch: no pulse in the bracket flipped hyst at code $code"
    quit 1
  end
  if $code = 256
    set t_pulse_mid = $flip_p
    set flip_conductance = $high
  else
    set t_pulse_above = $flip_p
  end
end
alterparam trim_code = 256
echo "t_pulse_mv = $t_pulse_mid"

* One code's move of the pulse thresholds' midpoint, from the set threshold of a nominal die
* By the die's symmetry the reset threshold moves the other way, so the set threshold's slope is the midpoint's.
let trim_pulse_step_mv = abs($t_pulse_above - $t_pulse_mid) / 16
echo "trim_pulse_step_mv = $&trim_pulse_step_mv"

* Baseline 1 ns after a flip that ends a long run
* Positive is against the new state, referred to the receiver input.
alterparam conductance = $full_conductance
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
