* Hysteresis latch regeneration time constant
.include paths_bench.spice

.control
* Scale the pulse pair to 100 mVp-p at the pre-amp input
set target_pp = 0.1
.endc
.include pulse_calibrate.spice
.control
save inp inn path_p path_n hyst_p hyst_n

* Read P at the paths' input
tran 2p 3n 0 2p
let vpath = v(path_p) - v(path_n)
meas tran path_rest find vpath at=1.45n
meas tran path_top max vpath from=1.45n to=1.85n
let full_pulse = path_top - path_rest
set full_pulse = $&full_pulse

* Search the smallest pulse pair that flips the latch, as the latch bench does
set low = 0
set high = $full_conductance
set flip_pulse = $full_pulse
repeat 8
  let middle = ($low + $high) / 2
  set middle = $&middle
  alterparam conductance = $middle
  reset
  tran 2p 3n 0 2p
  let vpath = v(path_p) - v(path_n)
  let vout = v(hyst_p) - v(hyst_n)
  meas tran path_rest find vpath at=1.45n
  meas tran path_top max vpath from=1.45n to=1.85n
  meas tran out_top max vout from=1.45n to=3n
  if out_top > 0
    set high = $middle
    let flip_pulse = path_top - path_rest
    set flip_pulse = $&flip_pulse
  else
    set low = $middle
  end
end
let margin = $full_pulse - $flip_pulse
if margin <= 0
  echo "hyst_tau: the 100 mVp-p pulse does not clear T_pulse"
  quit 1
end
set margin = $&margin

* Time the flip at half and at one and a half times the real overdrive P - T_pulse
* The overdrive is read back from each run, since the pre-amp is not exactly linear.
foreach share 0.5 1.5
  let level = $full_conductance * ($flip_pulse + $share * $margin) / $full_pulse
  set level = $&level
  alterparam conductance = $level
  reset
  tran 1p 3n 0 1p
  let vpath = v(path_p) - v(path_n)
  let vout = v(hyst_p) - v(hyst_n)
  let time_in = 0
  let time_out = 0
  meas tran rest_out find vout at=1.45n
  meas tran path_rest find vpath at=1.45n
  meas tran path_top max vpath from=1.45n to=1.85n
  let path_half = path_rest + (path_top - path_rest) / 2
  meas tran time_in when vpath=path_half rise=1 from=1.45n
  meas tran time_out when vout=0 rise=1 from=1.45n
  if (rest_out > -0.1) | (time_in <= 0) | (time_out <= time_in)
    echo "hyst_tau: the pulse at $share times the overdrive did not flip the latch cleanly"
    quit 1
  end
  let overdrive = path_top - path_rest - $flip_pulse
  let delay = time_out - time_in
  let overdrive_mv = overdrive * 1000
  let delay_ps = delay * 1e12
  echo "overdrive $&overdrive_mv mV at the paths' input, delay $&delay_ps ps"
  if $share < 1
    set small_overdrive = $&overdrive
    set small_delay = $&delay
  else
    set large_overdrive = $&overdrive
    set large_delay = $&delay
  end
end

* Fit tau from delay against the log of the overdrive
if ($small_overdrive <= 0) | ($large_overdrive <= $small_overdrive)
  echo "hyst_tau: the overdrives are out of order"
  quit 1
end
let tau_ps = 1e12 * ($small_delay - $large_delay) / ln($large_overdrive / $small_overdrive)
let t_pulse_path_mv = 1000 * $flip_pulse
let p_path_mv = 1000 * $full_pulse
echo "t_pulse_path_mv = $&t_pulse_path_mv"
echo "p_path_mv = $&p_path_mv"
echo "tau_ps = $&tau_ps"
.endc
.end
