* Latch and linear path delay match
.include paths_bench.spice

.control
* Scale the pulse pair to 100 mVp-p at the pre-amp input
set target_pp = 0.1
.endc
.include pulse_calibrate.spice
.control
save inp inn path_p path_n hyst_p hyst_n lin_p lin_n sum_p sum_n

* Run the same pulse pair as the latch bench, so hyst sees the real overdrive P - T_pulse
tran 1p 3n 0 1p
let vin = v(inp) - v(inn)
let vpath = v(path_p) - v(path_n)
let vhyst = v(hyst_p) - v(hyst_n)
let vlin = v(lin_p) - v(lin_n)
let vsum = v(sum_p) - v(sum_n)
meas tran top max vin from=1.4n to=3n
meas tran bottom min vin from=1.4n to=3n
meas tran rest_hyst find vhyst at=1.45n
meas tran path_rest find vpath at=1.45n
meas tran path_top max vpath from=1.45n to=1.85n
meas tran lin_rest find vlin at=1.45n
meas tran lin_top max vlin from=1.45n to=1.8n
let path_half = path_rest + (path_top - path_rest) / 2
let lin_half = lin_rest + (lin_top - lin_rest) / 2
meas tran time_in when vpath=path_half rise=1 from=1.45n
meas tran time_hyst when vhyst=0 rise=1 from=1.45n
meas tran time_lin when vlin=lin_half rise=1 from=1.45n
meas tran time_sum when vsum=0 rise=1 from=1.45n
if rest_hyst > -0.1
  echo "paths: the latch was not low before the pulse"
  quit 1
end

* The summer adds the same delay to both paths, so the match is taken at the path outputs
let vin_pp_mv = 1000 * (top - bottom)
let delay_hyst_ps = 1e12 * (time_hyst - time_in)
let delay_lin_ps = 1e12 * (time_lin - time_in)
let delay_difference_ps = delay_hyst_ps - delay_lin_ps
let latency_ps = 1e12 * (time_sum - time_in)
echo "vin_pp_mv = $&vin_pp_mv"
echo "delay_hyst_ps = $&delay_hyst_ps"
echo "delay_lin_ps = $&delay_lin_ps"
echo "delay_difference_ps = $&delay_difference_ps"
echo "latency_ps = $&latency_ps"
.endc
.end
