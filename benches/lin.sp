* Linear path gain into the summer
.include ../design/bias.spice
.include ../design/summer.spice
.param amplitude=0.02

* Supply and bias
Vsupply supply 0 {vdd}
Rsupply supply vdda 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Differential step from -10 mV to +10 mV, 150 ohm behind each input
Vcm cm 0 {vdd-0.2}
Vstepp sourcep cm PWL(0 {-amplitude/4} 1n {-amplitude/4} 1.02n {amplitude/4})
Vstepn cm sourcen PWL(0 {-amplitude/4} 1n {-amplitude/4} 1.02n {amplitude/4})
Rsourcep sourcep inp 150
Rsourcen sourcen inn 150

* Linear path with its feedback swapped, as in the receiver
Xlin inp inn outn outp outp outn vbn vbn vdda 0 lin

* Summer load, its latch inputs held at common mode
Rhystp cm hystp 150
Rhystn cm hystn 150
Xsummer hystp hystn outp outn sump sumn vbn vdda 0 summer

.control
save v(inp) v(inn) v(outp) v(outn)
tran 1p 3n 0 1p
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)

* Take the settled change of output over input
meas tran in_before avg vin from=0.7n to=1n
meas tran in_after avg vin from=2.7n to=3n
meas tran out_before avg vout from=0.7n to=1n
meas tran out_after avg vout from=2.7n to=3n
let delta_in = in_after - in_before
let delta_out = out_after - out_before
if (delta_in > 0.01) & (delta_out > 0)
  let gain = delta_out / delta_in
  let gain_db = 20 * log10(gain)
  echo "gain = $&gain"
  echo "gain_db = $&gain_db"
else
  echo "lin: no rising output after the step"
  quit 1
end
.endc
.end
