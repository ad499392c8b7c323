* Pre-amp and latch offset
.param ramp=40n amplitude=0.1

* Supply and bias
Vsupply vdda 0 {vdd}
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Slow triangle through 275 ohm per side
Vcm cm 0 {vdd-0.2}
Vtrianglep sourcep cm PWL(0 {-amplitude/2} {ramp} {amplitude/2} {2*ramp} {-amplitude/2})
Vtrianglen cm sourcen PWL(0 {-amplitude/2} {ramp} {amplitude/2} {2*ramp} {-amplitude/2})
Rsourcep sourcep inp 275
Rsourcen sourcen inn 275

* Pre-amp and latch
Xstage1 inp inn pre1_p pre1_n vbn vdda 0 preamp_stage
Xstage2 pre1_p pre1_n pre2_p pre2_n vbn vdda 0 preamp_stage
Xstage3 pre2_p pre2_n pre3_p pre3_n vbn vdda 0 preamp_stage
Xhyst pre3_p pre3_n outp outn outp outn vbn vdda 0 hyst
Xlin pre3_p pre3_n lin_n lin_p lin_p lin_n vbn vdda 0 lin
Xsummer outp outn lin_p lin_n sump sumn vbn vdda 0 summer

.control
save v(inp) v(inn) v(outp) v(outn)
tran 50p 80n 0 50p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran time_up when vout=0 rise=1
meas tran time_down when vout=0 fall=1

* Midpoint of both thresholds at the receiver input
if (time_up > 0) & (time_down > time_up)
  meas tran input_up find vin at=time_up
  meas tran input_down find vin at=time_down
  let offset_mv = 500 * (input_up + input_down)
  let window_mv = 500 * (input_up - input_down)
  echo "window_mv = $&window_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "offset: the latch did not switch both ways on the triangle"
  quit 1
end
.endc
.end
