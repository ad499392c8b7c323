* Summer path weight into the buffer
.include ../design/bias.spice
.include ../design/cml2cmos.spice
.param amplitude=0.8

* Supplies and bias
Vsupply supply 0 {vdd}
Rsupply supply vdda 0.1
Vdigital digital 0 {vddd}
Rdigital digital vddd 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Switch the latch pair fully at 1 ns and the linear pair at 3 ns, 150 ohm behind each input
Vcm cm 0 {vdd-0.2}
Vhystp hsourcep cm PWL(0 {-amplitude/4} 1n {-amplitude/4} 1.02n {amplitude/4})
Vhystn cm hsourcen PWL(0 {-amplitude/4} 1n {-amplitude/4} 1.02n {amplitude/4})
Vlinp lsourcep cm PWL(0 {-amplitude/4} 3n {-amplitude/4} 3.02n {amplitude/4})
Vlinn cm lsourcen PWL(0 {-amplitude/4} 3n {-amplitude/4} 3.02n {amplitude/4})
Rhystp hsourcep hp 150
Rhystn hsourcen hn 150
Rlinp lsourcep lp 150
Rlinn lsourcen ln 150

* Summer into the buffer
Xsummer hp hn lp ln outp outn vbn vdda 0 summer
Xbuffer outp outn rx_out vbn vdda vddd 0 cml2cmos

.control
save v(hp) v(hn) v(lp) v(ln) v(outp) v(outn)
tran 1p 5n 0 1p
let vhyst = v(hp) - v(hn)
let vlin = v(lp) - v(ln)
let vout = v(outp) - v(outn)

* Settled levels before and after each step
meas tran hyst_before avg vhyst from=0.7n to=1n
meas tran hyst_after avg vhyst from=2.7n to=3n
meas tran lin_before avg vlin from=2.7n to=3n
meas tran lin_after avg vlin from=4.7n to=5n
meas tran out_first avg vout from=0.7n to=1n
meas tran out_second avg vout from=2.7n to=3n
meas tran out_third avg vout from=4.7n to=5n
let step_hyst = out_second - out_first
let step_lin = out_third - out_second
if (step_hyst > 0) & (step_lin > 0)
  let weight = step_lin / step_hyst
  let step_hyst_mv = 1000 * step_hyst
  let step_lin_mv = 1000 * step_lin
  echo "step_hyst_mv = $&step_hyst_mv"
  echo "step_lin_mv = $&step_lin_mv"
  echo "weight = $&weight"
else
  echo "summer: an input step did not move the output the right way"
  quit 1
end
.endc
.end
