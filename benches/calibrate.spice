* Input amplitude calibration
.control
* Fit the attenuator on the lead-in until the swing at the pre-amp input is target_pp
* The deck names the pre-amp input nodes in input_p and input_n.
* The inverters' output resistance bends the swing against rseries, so the fit repeats twice by secant.
set old_rseries = 950
tran 1p $&calibration_stop 0 10p
let vin = v($input_p) - v($input_n)
meas tran top max vin from=$&settle_time to=$&calibration_stop
meas tran bottom min vin from=$&settle_time to=$&calibration_stop
let swing = top - bottom
let estimate = swing * (950 + 50) / $target_pp - 50
set old_swing = $&swing
set rseries_ohm = $&estimate
repeat 2
  alterparam rseries_bench = $rseries_ohm
  reset
  tran 1p $&calibration_stop 0 10p
  let vin = v($input_p) - v($input_n)
  meas tran top max vin from=$&settle_time to=$&calibration_stop
  meas tran bottom min vin from=$&settle_time to=$&calibration_stop
  let swing = top - bottom
  let scale = ($rseries_ohm - $old_rseries) / (1 / swing - 1 / $old_swing)
  let estimate = scale / $target_pp - (scale / swing - $rseries_ohm)
  set old_rseries = $rseries_ohm
  set old_swing = $&swing
  set rseries_ohm = $&estimate
end
alterparam rseries_bench = $rseries_ohm
reset
.endc
