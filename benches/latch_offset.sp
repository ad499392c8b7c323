* Hysteresis latch own offset
.include paths_bench.spice

.control
save inp inn pre3_p pre3_n path_p path_n hyst_p hyst_n

* Measure the pre-amp's DC gain with a current across the termination
* path_coupling blocks the pre-amp's own offset, so only the paths' offset reaches the window.
dc Igain -3u 3u 1.5u
let vin = v(inp) - v(inn)
let vpre = v(pre3_p) - v(pre3_n)
let gain_vector = (vpre[4] - vpre[0]) / (vin[4] - vin[0])
set preamp_gain = $&gain_vector

* Sweep the paths' input up from the low state and back down from the high state
* The current flows through path_coupling's 10 kohm resistors, so 2.5 uA reaches about 50 mV at the paths' input, past the window of a die with its own offset.
dc Iinject -2.5u 2.5u 2n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
meas dc threshold_up find vin when vout=0 rise=1
set start_out = $&start_out
set threshold_up = $&threshold_up
dc Iinject 2.5u -2.5u -2n
let vin = v(path_p) - v(path_n)
let vout = v(hyst_p) - v(hyst_n)
let start_out = vout[0]
meas dc threshold_down find vin when vout=0 fall=1
if ($start_out > -0.1) | (start_out < 0.1)
  echo "latch_offset: the sweep did not start from both latched states"
  quit 1
end

* Refer the window's midpoint to the receiver input
let midpoint_mv = 1000 * ($threshold_up + threshold_down) / 2 / $preamp_gain
let window_mv = 1000 * ($threshold_up - threshold_down) / 2 / $preamp_gain
echo "midpoint_mv = $&midpoint_mv"
echo "window_mv = $&window_mv"
.endc
.end
