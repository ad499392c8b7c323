* Hysteresis latch swing into the summer
.include ../design/bias.spice
.include ../design/track_bias.spice
.include ../design/gain_bias.spice
.include ../design/summer.spice
.include ../design/offset_trim.spice
.param amplitude=0.05

* Supply and bias
Vsupply supply 0 {vdd}
Rsupply supply vdda 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias
Xtrack vbn vbt vdda 0 track_bias
Xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Differential steps down, up and down again, 150 ohm behind each input
Vcm cm 0 {vdd-0.2}
Vstepp sourcep cm PWL(0 {-amplitude/2} 1n {-amplitude/2} 1.02n {amplitude/2} 3n {amplitude/2} 3.02n {-amplitude/2})
Vstepn cm sourcen PWL(0 {-amplitude/2} 1n {-amplitude/2} 1.02n {amplitude/2} 3n {amplitude/2} 3.02n {-amplitude/2})
Rsourcep sourcep inp 150
Rsourcen sourcen inn 150

* Latch with its feedback wired straight
Xhyst inp inn outp outn outp outn latp latn vbg vbt vdda 0 hyst

* Offset trim at the mid code on the latch nodes
Vdigital vddd 0 {vdd}
Xtrim 0 0 0 0 0 0 0 0 vddd latp latn vbn vddd 0 offset_trim

* Summer load, its linear inputs held at common mode
Rlinp cm linp 150
Rlinn cm linn 150
Xsummer outp outn linp linn sump sumn vbn vdda 0 summer

.control
save v(outp) v(outn)
tran 1p 5n 0 1p
let vout = v(outp) - v(outn)

* Read both latched states once settled
meas tran time_up when vout=0 rise=1
meas tran time_down when vout=0 fall=1
if (time_up > 1n) & (time_down > 3n)
  meas tran high avg vout from=2.5n to=3n
  meas tran low avg vout from=4.5n to=5n
  let swing_mv = 1000 * min(high, -low)
  let high_mv = 1000 * high
  let low_mv = 1000 * low
  echo "high_mv = $&high_mv"
  echo "low_mv = $&low_mv"
  echo "swing_mv = $&swing_mv"
else
  echo "hyst: the latch did not follow both steps"
  quit 1
end
.endc
.end
