* Pulse pair calibration
.control
* Fit the attenuator's conductance until the pulse pair swings target_pp at the pre-amp input
* The transmitter's output resistance bends the swing against the conductance, so two secant steps follow the first guess.
set old_conductance = 1e-3
alterparam conductance = $old_conductance
alterparam hold = 200u
reset
tran 2p 2.6n 0 2p
let vin = v(inp) - v(inn)
meas tran top max vin from=1.4n to=2.6n
meas tran bottom min vin from=1.4n to=2.6n
let swing = top - bottom
set old_swing = $&swing
let estimate = $old_conductance * $target_pp / swing
set conductance = $&estimate
repeat 2
  alterparam conductance = $conductance
  reset
  tran 2p 2.6n 0 2p
  let vin = v(inp) - v(inn)
  meas tran top max vin from=1.4n to=2.6n
  meas tran bottom min vin from=1.4n to=2.6n
  let swing = top - bottom
  let slope = (swing - $old_swing) / ($conductance - $old_conductance)
  let estimate = $conductance + ($target_pp - swing) / slope
  set old_conductance = $conductance
  set old_swing = $&swing
  set conductance = $&estimate
end
set full_conductance = $conductance
alterparam conductance = $full_conductance
reset
.endc
