* Linear path loop gain
.param unused=0

* Supply and bias
Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vddd}
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias
Xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Input common mode
Vcm cm 0 {vdd-0.2}

* Voltage injection in series with the swapped feedback
Rsourcep_v cm drivep_v 150
Rsourcen_v cm driven_v 150
Xdriver_v drivep_v driven_v inp_v inn_v vbg vdda 0 preamp_stage
Xlin_v inp_v inn_v fbp_v fbn_v outp_v outn_v vbn vbn vdda 0 lin
Vinjectp fbp_v outn_v DC 0 AC 0.5
Vinjectn fbn_v outp_v DC 0 AC 0.5 180
Rhold_v cm hold_v 150
Xsummer_v hold_v hold_v outp_v outn_v sump_v sumn_v vbn vdda 0 summer
Xbuffer_v sump_v sumn_v rx_out_v vbn vdda vddd 0 cml2cmos

* Current injection into the same break on a second copy
* The copies get their own drivers, because the current-injected copy swings far in AC and its Miller current would reach a shared driver.
Rsourcep_i cm drivep_i 150
Rsourcen_i cm driven_i 150
Xdriver_i drivep_i driven_i inp_i inn_i vbg vdda 0 preamp_stage
Xlin_i inp_i inn_i fbp_i fbn_i outp_i outn_i vbn vbn vdda 0 lin
Vsensep fbp_i outn_i DC 0
Vsensen fbn_i outp_i DC 0
Iinjectp 0 fbp_i DC 0 AC 0.5
Iinjectn 0 fbn_i DC 0 AC 0.5 180
Rhold_i cm hold_i 150
Xsummer_i hold_i hold_i outp_i outn_i sump_i sumn_i vbn vdda 0 summer
Xbuffer_i sump_i sumn_i rx_out_i vbn vdda vddd 0 cml2cmos

* Closed loop on a third copy for lin's own gain and bandwidth
Vdrivep_c cm drivep_c DC 0 AC 0.5
Vdriven_c cm driven_c DC 0 AC 0.5 180
Rsourcep_c drivep_c stagep_c 150
Rsourcen_c driven_c stagen_c 150
Xdriver_c stagep_c stagen_c inp_c inn_c vbg vdda 0 preamp_stage
Xlin_c inp_c inn_c outn_c outp_c outp_c outn_c vbn vbn vdda 0 lin
Rhold_c cm hold_c 150
Xsummer_c hold_c hold_c outp_c outn_c sump_c sumn_c vbn vdda 0 summer
Xbuffer_c sump_c sumn_c rx_out_c vbn vdda vddd 0 cml2cmos

.control
save v(outp_v) v(outn_v) v(fbp_v) v(fbn_v) i(vsensep) i(vsensen) v(inp_c) v(inn_c) v(outp_c) v(outn_c)
ac dec 40 10meg 200g

* Read lin's gain and its 3 dB bandwidth
let closed_db = db((v(outp_c) - v(outn_c)) / (v(inp_c) - v(inn_c)))
meas ac gain_db find closed_db at=10meg
let corner_db = gain_db - 3
meas ac bandwidth_hz when closed_db=corner_db fall=1
let bandwidth_ghz = bandwidth_hz / 1e9
echo "gain_db = $&gain_db"
echo "bandwidth_ghz = $&bandwidth_ghz"

* Combine both injections into the loop gain
let voltage_ratio = -(v(outn_v) - v(outp_v)) / (v(fbp_v) - v(fbn_v))
let amplifier_current = i(vsensep) - i(vsensen)
let current_ratio = amplifier_current / (1 - amplifier_current)
let loop_gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac dc_loop_db find loop_db at=10meg

* Read the phase where the loop gain falls through unity
if dc_loop_db > 0
  meas ac unity_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_phase at=unity_hz
  let phase_margin_deg = 180 + phase_at_unity
  let unity_ghz = unity_hz / 1e9
  echo "unity_ghz = $&unity_ghz"
else
  let phase_margin_deg = 180
  echo "loop: the loop gain never reaches unity, margin printed as 180"
end
echo "phase_margin_deg = $&phase_margin_deg"
.endc
.end
