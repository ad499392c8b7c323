* Pre-amplifier pulse response
.include transmitter.spice
.include ../build/stimulus/prbs7_5g.spice

.param rseries_bench=950

* Supplies, each stage on its own meter
Vsupply vdda 0 {vdd}
Vstage1 vdda_1 0 {vdd}
Vstage2 vdda_2 0 {vdd}
Vstage3 vdda_3 0 {vdd}
Vtransmitter vtx 0 {vddd}

* Bias current and input common mode
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Vcm vcm_src 0 {vdd-0.2}
Rcm vcm_src vcm 1k
xbias ibias vbn vdda 0 bias
xtrack vbn vbt vdda 0 track_bias
xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Carry the stimulus timing into the control section
Vstop_time stop_time 0 {stop_time}
Vbit_period bit_period 0 {bit_period}
Vchecked_start checked_start 0 {checked_start}
Vchecked_stop checked_stop 0 {checked_stop}

* Transmitter and input network
xtx data_p data_n padp padn vtx 0 transmitter rseries={rseries_bench}
xinput padp padn net_p net_n vcm 0 rx_input

* Self-test injection, parked
Vdigital vddd 0 {vddd}
Vtest_en test_en_src 0 0
Rtest_en test_en_src test_en 1k
Vtest_data test_data_src 0 0
Rtest_data test_data_src test_data 1k
xinject test_data test_en inp inn vddd 0 inj_driver

* Inject the AC test signal at the stage 1 gates
* These sources are 0 V shorts in the transient runs.
Vac_p net_p inp dc 0 ac 0.5
Vac_n net_n inn dc 0 ac 0.5 180

* Three stages with wire loads
xstage1 inp inn pre1_p pre1_n vbg vdda_1 0 preamp_stage
xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda_2 0 preamp_stage
xstage3 pre2_p pre2_n pre3_p pre3_n vbg vdda_3 0 preamp_stage
XCwire_inp inp 0 cparasitic c=4f
XCwire_inn inn 0 cparasitic c=4f
XCwire_pre1_p pre1_p 0 cparasitic c=3f
XCwire_pre1_n pre1_n 0 cparasitic c=3f
XCwire_pre2_p pre2_p 0 cparasitic c=3f
XCwire_pre2_n pre2_n 0 cparasitic c=3f
XCwire_pre3_p pre3_p 0 cparasitic c=6f
XCwire_pre3_n pre3_n 0 cparasitic c=6f


* Coupling onto both paths, wired as in the receiver, into the summer
xcoupling pre3_p pre3_n path_p path_n 0 path_coupling
XCwire_path_p path_p 0 cparasitic c=4f
XCwire_path_n path_n 0 cparasitic c=4f
xhyst path_p path_n hyst_p hyst_n hyst_p hyst_n lat_p lat_n vbg vbt vdda 0 hyst
xtrim 0 0 0 0 0 0 0 0 vddd lat_p lat_n vbn vddd 0 offset_trim
XCwire_lat_p lat_p 0 cparasitic c=2f
XCwire_lat_n lat_n 0 cparasitic c=2f
xlin path_p path_n lin_n lin_p lin_p lin_n vbn vbn vdda 0 lin
xsummer hyst_p hyst_n lin_p lin_n sum_p sum_n vbn vdda 0 summer
XCwire_hyst_p hyst_p 0 cparasitic c=3f
XCwire_hyst_n hyst_n 0 cparasitic c=3f
XCwire_lin_p lin_p 0 cparasitic c=3f
XCwire_lin_n lin_n 0 cparasitic c=3f
XCwire_sum_p sum_p 0 cparasitic c=3f
XCwire_sum_n sum_n 0 cparasitic c=3f

.control
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
save v(data_p) v(inp) v(inn) v(pre3_p) v(pre3_n) v(path_p) v(path_n) i(vsupply) i(vstage1) i(vstage2) i(vstage3) v(stop_time) v(bit_period) v(checked_start) v(checked_stop)

* Read the stimulus timing
op
let stop_value = v(stop_time)
let period_value = v(bit_period)
let start_value = v(checked_start)
let end_value = v(checked_stop)
set stop_time = $&stop_value
set bit_period = $&period_value
set checked_start = $&start_value
set checked_stop = $&end_value

* Report the stage current, which the operating-point bench holds to its design value
let stage_ma = -(i(vstage1) + i(vstage2) + i(vstage3)) / 3 * 1000
echo "stage_ma = $&stage_ma"

* Measure the loaded gain and bandwidth at the stage 1 gates
ac dec 40 10meg 100g
let gain = db(v(pre3_p) - v(pre3_n)) - db(v(inp) - v(inn))
let gain_db = 0
let bandwidth = 0
meas ac gain_db find gain at=10meg
let gain_drop = gain - gain_db
meas ac bandwidth when gain_drop=-3 fall=1
if gain_db <= 0 or bandwidth <= 0
  echo "ac measurement failed"
  quit 1
end
let bandwidth_ghz = bandwidth / 1e9
echo "gain_db = $&gain_db"
echo "bandwidth_ghz = $&bandwidth_ghz"

* Measure the coupling divider in the pass band
let ratio = mag(v(path_p) - v(path_n)) / mag(v(pre3_p) - v(pre3_n))
let divider = 0
meas ac divider find ratio at=1g
if divider <= 0
  echo "divider measurement failed"
  quit 1
end
echo "divider = $&divider"
let dc_gain = 10^(gain_db / 20)
set dc_gain = $&dc_gain

.endc

* Calibrate the amplitude on the lead-in
.control
set target_pp = 0.1
set input_p = inp
set input_n = inn
.endc
.include calibrate.spice

.control
* Run the whole pattern
tran 1p $stop_time 0 10p
let vin_max = 0
let vin_min = 0
let vin = v(inp) - v(inn)
meas tran vin_max max vin from=$checked_start to=$checked_stop
meas tran vin_min min vin from=$checked_start to=$checked_stop
if vin_max - vin_min <= 0
  echo "pattern run failed"
  quit 1
end
let vin_pp_mv = (vin_max - vin_min) * 1000
echo "vin_pp_mv = $&vin_pp_mv"
echo "rseries_ohm = $rseries_ohm"

* Hand the waveforms to the post script
let vout = v(path_p) - v(path_n)
wrdata preamp.dat v(data_p) vin vout
set vin_pp_mv = $&vin_pp_mv
setplot new
let index = vector(5)
let settings = vector(5)
setscale index
let settings[0] = $dc_gain
let settings[1] = $bit_period
let settings[2] = $checked_start
let settings[3] = $checked_stop
let settings[4] = $vin_pp_mv
wrdata preamp_settings.dat settings
.endc
.end
