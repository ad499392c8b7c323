* Pulse pair calibration
.control
* Fit the attenuator until the pulse pair swings target_pp at the pre-amp input
* The inverse of the swing grows nearly linearly with the series resistance, so the secant runs on those two,
* as the receiver benches' calibration does, and the conductance follows from the resistance.
set old_resistance = 950
alterparam conductance = 1e-3
* A hold current above hyst's output tail lifts an output over vdda, and at the cold corners 200 uA lost the operating point.
alterparam hold = 100u
reset
tran 2p 2.6n 0 2p
let vin = v(inp) - v(inn)
meas tran top max vin from=1.4n to=2.6n
meas tran bottom min vin from=1.4n to=2.6n
let swing = top - bottom
set old_swing = $&swing
let estimate = swing * (950 + 50) / $target_pp - 50
set resistance = $&estimate
repeat 2
  let conductance = 1 / ($resistance + 50)
  alterparam conductance = $&conductance
  reset
  tran 2p 2.6n 0 2p
  let vin = v(inp) - v(inn)
  meas tran top max vin from=1.4n to=2.6n
  meas tran bottom min vin from=1.4n to=2.6n
  let swing = top - bottom
  let scale = ($resistance - $old_resistance) / (1 / swing - 1 / $old_swing)
  let estimate = scale / $target_pp - (scale / swing - $resistance)
  set old_resistance = $resistance
  set old_swing = $&swing
  set resistance = $&estimate
end
let conductance = 1 / ($resistance + 50)
set full_conductance = $&conductance
alterparam conductance = $full_conductance
reset
.endc
