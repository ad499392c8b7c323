* Power-up settling of path_coupling
.include transmitter.spice

* Supplies rising in 2 ns
Vsupply vdda 0 PWL(0 0 2n {vdd})
Vtransmitter vtx 0 PWL(0 0 2n {vddd})
Vdigital vddd 0 PWL(0 0 2n {vddd})

* Bias current and input common mode
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Vcm vcm_src 0 PWL(0 0 2n {vdd - 0.2})
Rcm vcm_src vcm 1k
xbias ibias vbn vdda 0 bias
xtrack vbn vbt vdda 0 track_bias
xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Transmitter at rest on the pads
Vdata_p data_p 0 0
Vdata_n data_n 0 PWL(0 0 2n {vddd})
xtx data_p data_n padp padn vtx 0 transmitter rseries=950

* Input network and parked injection
xinput padp padn inp inn vcm 0 rx_input
Vtest_en test_en 0 0
Vtest_data test_data 0 0
xinject test_data test_en inp inn vddd 0 inj_driver

* Three stages, path_coupling and both paths, wired as in the receiver
xstage1 inp inn pre1_p pre1_n vbg vdda 0 preamp_stage
xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda 0 preamp_stage
xstage3 pre2_p pre2_n pre3_p pre3_n vbg vdda 0 preamp_stage
xcoupling pre3_p pre3_n path_p path_n 0 path_coupling
xhyst path_p path_n hyst_p hyst_n hyst_p hyst_n lat_p lat_n vbg vbt vdda 0 hyst
xtrim 0 0 0 0 0 0 0 0 vddd lat_p lat_n vbn vddd 0 offset_trim
XCwire_lat_p lat_p 0 cparasitic c=2f
XCwire_lat_n lat_n 0 cparasitic c=2f
xlin path_p path_n lin_n lin_p lin_p lin_n vbn vbn vdda 0 lin
xsummer hyst_p hyst_n lin_p lin_n sum_p sum_n vbn vdda 0 summer

* Estimated wire loads of the receiver
XCwire_pre3_p pre3_p 0 cparasitic c=6f
XCwire_pre3_n pre3_n 0 cparasitic c=6f
XCwire_path_p path_p 0 cparasitic c=4f
XCwire_path_n path_n 0 cparasitic c=4f

.control
option method=gear reltol=1e-4
save v(path_p) v(path_n) v(xcoupling.centre)

* Power up from zero, so every capacitor starts empty
tran 20p 120n 0 100p uic

* Find when both path inputs last leave 1 mV around the centre tap
let away = max(abs(v(path_p) - v(xcoupling.centre)), abs(v(path_n) - v(xcoupling.centre)))
let start_away = 0
let end_away = 1
meas tran start_away find away at=3n
meas tran end_away find away at=120n
if end_away >= 1e-3
  echo "path_coupling has not settled within 120 ns"
  quit 1
end
let settled = 0
meas tran settled when away=1m fall=last
if settled <= 0
  echo "settling measurement failed"
  quit 1
end
let start_away_mv = start_away * 1000
let coupling_settle_ns = settled * 1e9
echo "start_away_mv = $&start_away_mv"
echo "coupling_settle_ns = $&coupling_settle_ns"
.endc
.end
