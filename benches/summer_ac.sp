* Summer bandwidth into the buffer
.include ../design/bias.spice
.include ../design/cml2cmos.spice

* Supplies and bias
Vsupply supply 0 {vdd}
Rsupply supply vdda 0.1
Vdigital digital 0 {vddd}
Rdigital digital vddd 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Xbias ibias vbn vdda 0 bias

* Drive the latch pair, 150 ohm behind each input, the linear pair held at the common mode
Vcm cm 0 {vdd-0.2}
Vhystp hsourcep cm DC 0 AC 0.5
Vhystn hsourcen cm DC 0 AC 0.5 180
Rhystp hsourcep hp 150
Rhystn hsourcen hn 150
Rlinp cm lp 150
Rlinn cm ln 150

* Summer into the buffer with wire loads
Xsummer hp hn lp ln outp outn vbn vdda 0 summer
XCwire_outp outp 0 cparasitic c=3f
XCwire_outn outn 0 cparasitic c=3f
Xbuffer outp outn rx_out vbn vdda vddd 0 cml2cmos
Cload rx_out 0 22f

.control
save v(hp) v(hn) v(outp) v(outn)
ac dec 40 10meg 200g

* Read the gain at the gates and its 3 dB bandwidth
let gain = db((v(outp) - v(outn)) / (v(hp) - v(hn)))
let gain_db = -100
let bandwidth_hz = 0
meas ac gain_db find gain at=10meg
let corner_db = gain_db - 3
meas ac bandwidth_hz when gain=corner_db fall=1
if bandwidth_hz <= 0
  echo "summer_ac: no 3 dB corner below 200 GHz"
  quit 1
end
let bandwidth_ghz = bandwidth_hz / 1e9
echo "gain_db = $&gain_db"
echo "bandwidth_ghz = $&bandwidth_ghz"
.endc
.end
