* Input-referred noise of the receiver front
.include transmitter.spice

* Supplies
Vsupply vdda 0 {vdd}
Vtransmitter vtx 0 {vddd}
Vdigital vddd 0 {vddd}

* Bias current and input common mode
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Vcm vcm_src 0 {vdd-0.2}
Rcm vcm_src vcm 1k
xbias ibias vbn vdda 0 bias
xtrack vbn vbt vdda 0 track_bias
xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Transmitter at rest, its output impedance on the pads
Vdata_p data_p 0 0
Vdata_n data_n 0 {vddd}
xtx data_p data_n tx_p tx_n vtx 0 transmitter rseries=950

* Drive padp for the gain and noise runs, padn sits on the transmitter
* The source is 0 V in series, so it adds no noise and no load.
Vin tx_p padp dc 0 ac 1
Vlink tx_n padn 0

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

* Estimated wire and plate loads of the receiver
XCwire_inp inp 0 cparasitic c=4f
XCwire_inn inn 0 cparasitic c=4f
XCwire_pre1_p pre1_p 0 cparasitic c=3f
XCwire_pre1_n pre1_n 0 cparasitic c=3f
XCwire_pre2_p pre2_p 0 cparasitic c=3f
XCwire_pre2_n pre2_n 0 cparasitic c=3f
XCwire_pre3_p pre3_p 0 cparasitic c=6f
XCwire_pre3_n pre3_n 0 cparasitic c=6f
XCwire_path_p path_p 0 cparasitic c=4f
XCwire_path_n path_n 0 cparasitic c=4f
XCwire_hyst_p hyst_p 0 cparasitic c=3f
XCwire_hyst_n hyst_n 0 cparasitic c=3f
XCwire_lin_p lin_p 0 cparasitic c=3f
XCwire_lin_n lin_n 0 cparasitic c=3f

* Lone rppd and an ideal resistor of its nominal value for the noise check
Icheck 0 check dc 1u ac 1
XRcheck check 0 0 rppd w=0.5u l=38.65u b=0
Iideal 0 ideal dc 1u ac 1
Rideal ideal 0 20k

.control
* Use the sparse solver, because KLU breaks .noise
option sparse

* Measure the pass-band gain from the pre-amp input to the paths' input
ac dec 20 1meg 50g
let gain_path = mag(v(path_p) - v(path_n)) / mag(v(inp) - v(inn))
let gain_mid = 0
meas ac gain_mid max gain_path
if gain_mid <= 0
  echo "gain measurement failed"
  quit 1
end
echo "gain_mid = $&gain_mid"
set gain_mid = $&gain_mid

* Integrate the noise at the paths' input over 1 MHz to 50 GHz
noise v(path_p, path_n) vin dec 20 1meg 50g
setplot noise2
let path_noise_mv = onoise_total * 1000
if path_noise_mv <= 0
  echo "noise run failed"
  quit 1
end
let noise_mv = path_noise_mv / $gain_mid
echo "path_noise_mv = $&path_noise_mv"
echo "noise_mv = $&noise_mv"

* Check that rppd makes thermal noise, against an ideal resistor scaled to its DC value
op
let r_rppd = v(check) / 1u
let r_ideal = v(ideal) / 1u
set r_scale = $&r_rppd
set r_ideal = $&r_ideal
noise v(check) icheck lin 3 1meg 3meg
setplot noise3
let rppd_density = onoise_spectrum[0]
set rppd_density = $&rppd_density
noise v(ideal) iideal lin 3 1meg 3meg
setplot noise5
let ideal_density = onoise_spectrum[0]
let rppd_noise_ratio = $rppd_density / ideal_density / sqrt($r_scale / $r_ideal)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
