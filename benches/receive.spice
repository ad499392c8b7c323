* Pattern reception
.control
set wr_singlescale
set wr_vecnames
save data_p rx_out xrx.sum_p xrx.sum_n xrx.path_p xrx.path_n xrx.inp xrx.inn vdda_src vddd_src vsupply_a#branch vsupply_d#branch

* Receive the whole pattern
tran 1p $&stop_time 0 10p
let vin = v(xrx.inp) - v(xrx.inn)
let power = -(v(vdda_src) * vsupply_a#branch + v(vddd_src) * vsupply_d#branch)
meas tran vin_max max vin from=$&checked_start to=$&checked_stop
meas tran vin_min min vin from=$&checked_start to=$&checked_stop
meas tran power_w avg power from=$&checked_start to=$&checked_stop
let vin_pp_mv = (vin_max - vin_min) * 1000
let power_mw = power_w * 1000
echo "vin_pp_mv = $&vin_pp_mv"
echo "power_mw = $&power_mw"
echo "rseries_ohm = $rseries_ohm"
wrdata received.dat v(data_p) v(rx_out) v(xrx.sum_p) v(xrx.sum_n) v(xrx.path_p) v(xrx.path_n)
.endc
