* Gain servo loop gain
.param unused=0

* Supply and bias
Vsupply vdda 0 {vdd}
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias
Xtrack vbn vbt vdda 0 track_bias

* Servo broken between its output and its replica's gates
* The replica's gates draw no current, so a voltage injected in series there gives the loop gain directly.
Xgain vbn line sense vbg vdda 0 gain_bias
Vinject sense line dc 0 ac 1

* Every tail on vbg as its load, inputs at the common mode
Vcm cm 0 {vdd-0.2}
Rcmp cm inp 10
Rcmn cm inn 10
Xstage1 inp inn pre1_p pre1_n vbg vdda 0 preamp_stage
Xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda 0 preamp_stage
Xstage3 pre2_p pre2_n pre3_p pre3_n vbg vdda 0 preamp_stage
Xcoupling pre3_p pre3_n path_p path_n 0 path_coupling
Xhyst path_p path_n hyst_p hyst_n hyst_p hyst_n lat_p lat_n vbg vbt vdda 0 hyst

.control
save v(line) v(sense)
ac dec 40 1k 5g

* Read the loop gain and its phase where it falls through unity
let loop_gain = -v(line) / v(sense)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac dc_loop_db find loop_db at=10k
echo "dc_loop_db = $&dc_loop_db"
if dc_loop_db > 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin_deg = 180 + phase_at_unity
  let unity_mhz = unity_hz / 1e6
  echo "unity_mhz = $&unity_mhz"
else
  echo "servo: the loop gain never reaches unity"
  quit 1
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
