* Latch and linear path delay match
.param peak=0.1 tau=70p

* Supply and bias
Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vddd}
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Pulses of the channel, a negative one to set the latch low and then a positive one
Vcm cm 0 {vdd-0.2}
Vpulsep sourcep cm EXP(0 {-peak/2} 0.5n 8p 0.52n {tau})
Vsecondp pulsep sourcep EXP(0 {peak/2} 2n 8p 2.02n {tau})
Vpulsen cm sourcen EXP(0 {-peak/2} 0.5n 8p 0.52n {tau})
Vsecondn sourcen pulsen EXP(0 {peak/2} 2n 8p 2.02n {tau})
Rsourcep pulsep drivep 150
Rsourcen pulsen driven 150

* Stage 3 of the pre-amp drives both paths
Xdriver drivep driven inp inn vbn vdda 0 preamp_stage
Xhyst inp inn hyst_p hyst_n hyst_p hyst_n vbn vdda 0 hyst
Xlin inp inn lin_n lin_p lin_p lin_n vbn vdda 0 lin
Xsummer hyst_p hyst_n lin_p lin_n sump sumn vbn vdda 0 summer
Xbuffer sump sumn rx_out vbn vdda vddd 0 cml2cmos

.control
save v(inp) v(inn) v(hyst_p) v(hyst_n) v(lin_p) v(lin_n) v(sump) v(sumn)
tran 1p 3.5n 0 1p
let vin = v(inp) - v(inn)
let vhyst = v(hyst_p) - v(hyst_n)
let vlin = v(lin_p) - v(lin_n)
let vsum = v(sump) - v(sumn)

* Find the positive pulse at the path inputs and at the linear output
meas tran input_peak max vin from=1.9n to=2.5n
meas tran lin_peak max vlin from=1.9n to=2.6n
let input_half = input_peak / 2
meas tran lin_start find vlin at=1.95n
let lin_half = (lin_peak + lin_start) / 2
meas tran time_in when vin=input_half rise=1 from=1.9n
meas tran time_lin when vlin=lin_half rise=1 from=1.9n
meas tran time_hyst when vhyst=0 rise=1 from=1.9n
meas tran time_sum when vsum=0 rise=1 from=1.9n

* The summer adds the same delay to both paths, so the match is taken at the path outputs
if (time_in > 0) & (time_hyst > time_in) & (time_lin > time_in) & (time_sum > time_in)
  let input_peak_mv = 1000 * input_peak
  let delay_hyst_ps = 1e12 * (time_hyst - time_in)
  let delay_lin_ps = 1e12 * (time_lin - time_in)
  let delay_difference_ps = delay_hyst_ps - delay_lin_ps
  let latency_ps = 1e12 * (time_sum - time_in)
  echo "input_peak_mv = $&input_peak_mv"
  echo "delay_hyst_ps = $&delay_hyst_ps"
  echo "delay_lin_ps = $&delay_lin_ps"
  echo "delay_difference_ps = $&delay_difference_ps"
  echo "latency_ps = $&latency_ps"
else
  echo "paths: the latch did not flip on the positive pulse"
  quit 1
end
.endc
.end
