* Hysteresis latch thresholds and delay
.param ramp=40n amplitude=0.2 triangle=1 step_level=0

* Supply and bias
Vsupply vdda 0 {vdd}
Vdigital vddd 0 {vddd}
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Triangle and step in series, then a pre-amp stage as the driver
Vcm cm 0 {vdd-0.2}
Vtrianglep trianglep cm PWL(0 {-amplitude/2*triangle} {ramp} {amplitude/2*triangle} {2*ramp} {-amplitude/2*triangle})
Vtrianglen cm trianglen PWL(0 {-amplitude/2*triangle} {ramp} {amplitude/2*triangle} {2*ramp} {-amplitude/2*triangle})
Vstepp sourcep trianglep PWL(0 {-0.05*(1-triangle)} 2n {-0.05*(1-triangle)} 2.02n {step_level/2})
Vstepn trianglen sourcen PWL(0 {-0.05*(1-triangle)} 2n {-0.05*(1-triangle)} 2.02n {step_level/2})
Rsourcep sourcep drivep 150
Rsourcen sourcen driven 150
Xdriver drivep driven inp inn vbn vdda 0 preamp_stage

* Latch with its feedback wired straight
Xhyst inp inn outp outn outp outn vbn vdda 0 hyst

* Summer load, its linear inputs held at common mode
Rlinp cm linp 150
Rlinn cm linn 150
Xsummer outp outn linp linn sump sumn vbn vdda 0 summer
Xbuffer sump sumn rx_out vbn vdda vddd 0 cml2cmos

.control
save v(inp) v(inn) v(outp) v(outn) v(drivep) v(driven)

* Find both thresholds on a slow triangle
tran 20p 80n 0 20p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vsource = v(drivep) - v(driven)
meas tran time_up when vout=0 rise=1
meas tran time_down when vout=0 fall=1
if (time_up > 0) & (time_down > 0)
  meas tran threshold_up find vin at=time_up
  meas tran threshold_down find vin at=time_down
  meas tran source_up find vsource at=time_up
  let up_mv = 1000 * threshold_up
  let down_mv = 1000 * threshold_down
  let hysteresis_mv = (up_mv - down_mv) / 2
  echo "threshold_up_mv = $&up_mv"
  echo "threshold_down_mv = $&down_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "latch: no switching on the triangle"
  quit 1
end

* Step the source to 2 mV beyond the upper threshold at the latch input
meas tran vin_early find vin at=30n
meas tran source_early find vsource at=30n
let gain = vin_early / source_early
let level = source_up + 0.002 / gain
echo "latch: driver gain $&gain, stepping the source to $&level V"
alterparam triangle = 0
alterparam step_level = $&level
reset
tran 1p 4n 0 1p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
meas tran time_in when vin=0 rise=1
meas tran time_out when vout=0 rise=1
if (time_in > 0) & (time_out > time_in)
  let delay_ps = 1e12 * (time_out - time_in)
  echo "delay_ps = $&delay_ps"
else
  echo "latch: no output edge after the step"
  quit 1
end
.endc
.end
