* Transmitter edge and input node decay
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
xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Step the data once at 1 ns with the stimulus's 25 ps ramp
Vdata_p data_p 0 PWL(0 0 0.9875n 0 1.0125n {vddd})
Vdata_n data_n 0 PWL(0 {vddd} 0.9875n {vddd} 1.0125n 0)
xtx data_p data_n padp padn vtx 0 transmitter rseries=950

* Input network, parked injection and the first two pre-amp stages as the load
xinput padp padn inp inn vcm 0 rx_input
Vtest_en test_en 0 0
Vtest_data test_data 0 0
xinject test_data test_en inp inn vddd 0 inj_driver
xstage1 inp inn pre1_p pre1_n vbg vdda 0 preamp_stage
xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda 0 preamp_stage
XCwire_inp inp 0 cparasitic c=4f
XCwire_inn inn 0 cparasitic c=4f
XCwire_pre1_p pre1_p 0 cparasitic c=3f
XCwire_pre1_n pre1_n 0 cparasitic c=3f

.control
option method=gear reltol=1e-4
save v(padp) v(padn) v(inp) v(inn)
tran 0.5p 2.5n 0 0.5p
let vpad = v(padp) - v(padn)
let vin = v(inp) - v(inn)

* Time the pad edge from 20 to 80 percent of its step
meas tran pad_low find vpad at=0.95n
meas tran pad_high find vpad at=2.4n
let pad_step = pad_high - pad_low
if pad_step <= 0
  echo "input_edge: the pads did not step"
  quit 1
end
let pad_20 = pad_low + 0.2 * pad_step
let pad_80 = pad_low + 0.8 * pad_step
let time_20 = 0
let time_80 = 0
meas tran time_20 when vpad=pad_20 rise=1 from=0.95n
meas tran time_80 when vpad=pad_80 rise=1 from=0.95n
if (time_20 <= 0) | (time_80 <= time_20)
  echo "input_edge: the pad edge was not found"
  quit 1
end
let rise_ps = 1e12 * (time_80 - time_20)

* Time the input pulse's decay from half its peak to a fifth
* The first falling crossings after the edge lie past the peak, since the pulse only rises before it.
meas tran vin_rest find vin at=0.95n
meas tran vin_peak max vin from=0.95n to=1.5n
let pulse = vin_peak - vin_rest
let vin_50 = vin_rest + 0.5 * pulse
let vin_20 = vin_rest + 0.2 * pulse
let time_50 = 0
let time_decayed = 0
meas tran time_50 when vin=vin_50 fall=1 from=0.95n
meas tran time_decayed when vin=vin_20 fall=1 from=0.95n
if (pulse <= 0) | (time_50 <= 0) | (time_decayed <= time_50)
  echo "input_edge: the input pulse did not decay"
  quit 1
end
let tau_ps = 1e12 * (time_decayed - time_50) / ln(2.5)
let pulse_mv = 1000 * pulse
echo "pulse_mv = $&pulse_mv"
echo "rise_ps = $&rise_ps"
echo "tau_ps = $&tau_ps"
.endc
.end
