* PRBS7 reception at 5 Gb/s
.include receiver_bench.spice
.include ../build/stimulus/prbs7_5g.spice

.control
set wr_singlescale
set wr_vecnames
save data_p rx_out xrx.sum_p xrx.sum_n xrx.inp xrx.inn vdda_src vddd_src vsupply_a#branch vsupply_d#branch

* Calibrate the amplitude on the first two pulses, which are the largest of the pattern
* The inverters' output resistance bends the swing against rseries, so the fit repeats twice.
set target_pp = 0.1
set old_rseries = 950
tran 1p 2.6n 0 10p
let vin = v(xrx.inp) - v(xrx.inn)
meas tran top max vin from=1n to=2.6n
meas tran bottom min vin from=1n to=2.6n
let swing = top - bottom
let estimate = swing * (950 + 50) / $target_pp - 50
set old_swing = $&swing
set rseries_ohm = $&estimate
repeat 2
  alterparam rseries_bench = $rseries_ohm
  reset
  tran 1p 2.6n 0 10p
  let vin = v(xrx.inp) - v(xrx.inn)
  meas tran top max vin from=1n to=2.6n
  meas tran bottom min vin from=1n to=2.6n
  let swing = top - bottom
  let scale = ($rseries_ohm - $old_rseries) / (1 / swing - 1 / $old_swing)
  let estimate = scale / $target_pp - (scale / swing - $rseries_ohm)
  set old_rseries = $rseries_ohm
  set old_swing = $&swing
  set rseries_ohm = $&estimate
end
alterparam rseries_bench = $rseries_ohm
reset

* Receive the whole pattern
tran 1p 30n 0 10p
let vin = v(xrx.inp) - v(xrx.inn)
let power = -(v(vdda_src) * vsupply_a#branch + v(vddd_src) * vsupply_d#branch)
meas tran vin_max max vin from=4.2n to=29.6n
meas tran vin_min min vin from=4.2n to=29.6n
meas tran power_w avg power from=4.2n to=29.6n
let vin_pp_mv = (vin_max - vin_min) * 1000
let power_mw = power_w * 1000
echo "vin_pp_mv = $&vin_pp_mv"
echo "power_mw = $&power_mw"
echo "rseries_ohm = $rseries_ohm"
wrdata prbs.dat v(data_p) v(rx_out) v(xrx.sum_p) v(xrx.sum_n)
.endc
.end
