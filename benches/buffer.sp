* CML to CMOS buffer delay and duty cycle
.include ../build/stimulus/prbs7_5g.spice

* Supplies, the buffer on its own meters
Vsupply_a vdda 0 {vdd}
Vsupply_d vddd 0 {vddd}
Vdriver vdriver 0 {vdd}
Vload vload 0 {vddd}

* Bias current
Ibias vdriver ibias 50u
Rbias vdriver ibias 1meg
xbias ibias vbn vdriver 0 bias

* Attenuate the PRBS7 rails to 0.15 V per side at vdd - 0.2 V, 88 ohm behind each gate
Vdrive_bias drive_bias 0 {(vdd - 0.2 - vddd / 16) * 8 / 7}
Rdrive_p data_p latch_p 700
Rshunt_p latch_p drive_bias 100
Rdrive_n data_n latch_n 700
Rshunt_n latch_n drive_bias 100

* Slow the latch edges to the summer's own, about 80 ps from 10 to 90 percent
Cedge_p latch_p 0 400f
Cedge_n latch_n 0 400f

* Hold the linear inputs at the CML common mode
Vlinear_bias linear_bias 0 {vdd - 0.2}
Rlinear_p linear_bias linear_p 100
Rlinear_n linear_bias linear_n 100

* Summer as the driver, its latch pair switched fully and its linear pair idle
* The idle linear pair keeps 0.08 V on each load, so the outputs swing 0.24 V per side about vdd - 0.2 V as in prbs5g.
xdriver latch_p latch_n linear_p linear_n inp inn vbn vdriver 0 summer
XCwire_inp inp 0 cparasitic c=3f
XCwire_inn inn 0 cparasitic c=3f

* Buffer into the flip-flop D pin and wire
xbuffer inp inn out vbn vdda vddd 0 cml2cmos
xload q qn vload out vload vload 0 sg13g2_dfrbp_1
Cwire out 0 20f

* Weak-pulse chain on its own supplies
* Its latch pair steps from a full level to a small opposite one for about 150 ps, as the summer's weakest bits do at ss_hot.
.param weak_level=0.1 weak_sign=1
Vweak_a weak_vdda 0 {vdd}
Vweak_d weak_vddd 0 {vddd}
Vweak_p weak_src_p 0 PWL(0 {vdd - 0.2 - 0.15 * weak_sign} 1.5n {vdd - 0.2 - 0.15 * weak_sign} 1.55n {vdd - 0.2 + weak_sign * weak_level / 2} 1.7n {vdd - 0.2 + weak_sign * weak_level / 2} 1.75n {vdd - 0.2 - 0.15 * weak_sign})
Vweak_n weak_src_n 0 PWL(0 {vdd - 0.2 + 0.15 * weak_sign} 1.5n {vdd - 0.2 + 0.15 * weak_sign} 1.55n {vdd - 0.2 - weak_sign * weak_level / 2} 1.7n {vdd - 0.2 - weak_sign * weak_level / 2} 1.75n {vdd - 0.2 + 0.15 * weak_sign})
Rweak_p weak_src_p weak_latch_p 88
Rweak_n weak_src_n weak_latch_n 88
Cweak_p weak_latch_p 0 400f
Cweak_n weak_latch_n 0 400f
Rweak_linear_p linear_bias weak_linear_p 100
Rweak_linear_n linear_bias weak_linear_n 100
xweak_driver weak_latch_p weak_latch_n weak_linear_p weak_linear_n weak_in_p weak_in_n vbn weak_vdda 0 summer
XCwire_weak_p weak_in_p 0 cparasitic c=3f
XCwire_weak_n weak_in_n 0 cparasitic c=3f
xweak_buffer weak_in_p weak_in_n weak_out vbn weak_vdda weak_vddd 0 cml2cmos
xweak_load weak_q weak_qn vload weak_out vload vload 0 sg13g2_dfrbp_1
Cweak_wire weak_out 0 20f

* Carry the stimulus timing into the control section
Vbit_period bit_period 0 {bit_period}
Vchecked_start checked_start 0 {checked_start}
Vchecked_stop checked_stop 0 {checked_stop}
Vstop_time stop_time 0 {stop_time}

.control
option method=gear reltol=1e-4
save v(inp) v(inn) v(out) v(weak_in_p) v(weak_in_n) v(weak_out) i(vsupply_a) i(vsupply_d) v(vddd) v(bit_period) v(checked_start) v(checked_stop) v(stop_time)

* Read the timing and the output threshold
op
let half_vddd = v(vddd) / 2
let period_value = v(bit_period)
let start_value = v(checked_start)
let end_value = v(checked_stop)
let stop_value = v(stop_time)
set half_vddd = $&half_vddd
set bit_period = $&period_value
set checked_start = $&start_value
set checked_stop = $&end_value
set stop_time = $&stop_value

tran 1p $stop_time 0 10p
let vin = v(inp) - v(inn)

* Delay of the first 20 rising and falling edges after the lead-in
let rise_sum = 0
let fall_sum = 0
let count = 0
let edge = 1
while edge <= 20
  let input_rise = 0
  let input_fall = 0
  let output_rise = 0
  let output_fall = 0
  meas tran input_rise when vin=0 rise=$&edge td=$checked_start
  meas tran input_fall when vin=0 fall=$&edge td=$checked_start
  meas tran output_rise when v(out)=$half_vddd rise=1 td=$&input_rise
  meas tran output_fall when v(out)=$half_vddd fall=1 td=$&input_fall
  if input_rise > 0 and input_fall > 0 and output_rise > input_rise and output_fall > input_fall
    let rise_sum = rise_sum + output_rise - input_rise
    let fall_sum = fall_sum + output_fall - input_fall
    let count = count + 1
  end
  let edge = edge + 1
end
if count < 20
  echo "only $&count edge pairs measured"
  quit 1
end

* Report the slower edge and the duty-cycle error
let rise_ps = rise_sum / count * 1e12
let fall_ps = fall_sum / count * 1e12
let delay_ps = rise_ps
if fall_ps > rise_ps
  let delay_ps = fall_ps
end
let duty_error_ui = abs(rise_ps - fall_ps) / ($bit_period * 1e12)
let supply_a = 0
let supply_d = 0
meas tran supply_a avg i(vsupply_a) from=$checked_start to=$checked_stop
meas tran supply_d avg i(vsupply_d) from=$checked_start to=$checked_stop
let supply_ma = -(supply_a + supply_d) * 1000
echo "delay_ps = $&delay_ps"
echo "rise_delay_ps = $&rise_ps"
echo "fall_delay_ps = $&fall_ps"
echo "duty_error_ui = $&duty_error_ui"
echo "supply_ma = $&supply_ma"

* Run a weak one after zeros, then a weak zero after ones
set weak_target = 0.075
set weak_width = 1e6
foreach sign 1 -1
  alterparam weak_sign = $sign

  * Fit the pulse to 75 mV at the buffer input by secant, from two first levels
  set level_old = 0.05
  set level = 0.15
  alterparam weak_level = $level_old
  reset
  tran 1p 2.5n 0 10p
  let weak_in = $sign * (v(weak_in_p) - v(weak_in_n))
  let weak_peak = 0
  meas tran weak_peak max weak_in from=1.4n to=2.2n
  set peak_old = $&weak_peak
  repeat 3
    alterparam weak_level = $level
    reset
    tran 1p 2.5n 0 10p
    let weak_in = $sign * (v(weak_in_p) - v(weak_in_n))
    let weak_peak = 0
    meas tran weak_peak max weak_in from=1.4n to=2.2n
    let step = ($level - $level_old) / (weak_peak - $peak_old)
    let level_new = $level + ($weak_target - weak_peak) * step
    set level_old = $level
    set peak_old = $&weak_peak
    set level = $&level_new
  end
  alterparam weak_level = $level
  reset
  tran 1p 2.5n 0 10p
  let weak_in = $sign * (v(weak_in_p) - v(weak_in_n))
  let weak_output = $sign * (v(weak_out) - $half_vddd)
  let weak_peak = 0
  let weak_start = 0
  let weak_stop = 0
  meas tran weak_peak max weak_in from=1.4n to=2.2n
  meas tran weak_start when weak_in=0 rise=1 from=1.4n
  meas tran weak_stop when weak_in=0 fall=1 from=1.4n
  if weak_peak <= 0 or weak_stop <= weak_start
    echo "weak pulse fit failed"
    quit 1
  end
  let weak_peak_mv = weak_peak * 1000
  let weak_input_ps = (weak_stop - weak_start) * 1e12
  echo "weak pulse of sign $sign: $&weak_peak_mv mV for $&weak_input_ps ps at the input"

  * Measure the output pulse, zero wide when it never crosses vddd / 2
  let weak_rise = 0
  let weak_fall = 0
  let width_ps = 0
  meas tran weak_rise when weak_output=0 rise=1 from=1.4n
  if weak_rise > 0
    meas tran weak_fall when weak_output=0 fall=1 from=$&weak_rise
    if weak_fall > weak_rise
      let width_ps = (weak_fall - weak_rise) * 1e12
    end
  end
  if width_ps = 0
    echo "the weak pulse of sign $sign did not switch the buffer"
  end
  echo "weak pulse of sign $sign: $&width_ps ps at the output"
  if width_ps < $weak_width
    set weak_width = $&width_ps
  end
end
echo "weak_width_ps = $weak_width"
.endc
.end
