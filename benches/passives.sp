* Input network and path_coupling passives
* Drive the pad and hold the input node, for the coupling capacitor
Vcm_c vcm_c 0 {vdd-0.2}
Vpad_c pad_c 0 DC 0 AC 1
Vpadn_c padn_c 0 0
Vheld_c inp_c vcm_c 0
Vheldn_c inn_c vcm_c 0
xinput_c pad_c padn_c inp_c inn_c vcm_c 0 rx_input

* Drive the input node against the common mode and hold the pads, for the termination
Vcm_r vcm_r 0 {vdd-0.2}
Vdrive_r inp_r vcm_r DC 0 AC 1
Vheldn_r inn_r vcm_r 0
Vpad_r pad_r 0 0
Vpadn_r padn_r 0 0
xinput_r pad_r padn_r inp_r inn_r vcm_r 0 rx_input

* Drive path_coupling's path side differentially and hold its stage 3 side
* The centre tap stays at AC ground by symmetry, so each side reads its own resistor and capacitor.
Vmid mid 0 {vdd-0.2}
Vpath_p path_p mid DC 0 AC 0.5
Vpath_n path_n mid DC 0 AC 0.5 180
Vstage_p stage_p mid 0
Vstage_n stage_n mid 0
xcoupling stage_p stage_n path_p path_n 0 path_coupling

.control
save i(vheld_c) i(vdrive_r) i(vpath_p)
ac dec 10 1meg 1g

* Read the capacitors at 1 GHz and the resistors at 1 MHz
let coupling_vector = abs(imag(i(vheld_c))) / (2 * pi * frequency)
let termination_vector = 1 / abs(real(i(vdrive_r)))
let series_vector = abs(imag(i(vpath_p))) / 0.5 / (2 * pi * frequency)
let bias_vector = 0.5 / abs(real(i(vpath_p)))
let coupling = 0
let termination = 0
let series = 0
let bias = 0
meas ac coupling find coupling_vector at=1g
meas ac termination find termination_vector at=1meg
meas ac series find series_vector at=1g
meas ac bias find bias_vector at=1meg
if (coupling <= 0) | (termination <= 0) | (series <= 0) | (bias <= 0)
  echo "passives: a measurement failed"
  quit 1
end
let coupling_ff = coupling * 1e15
let series_ff = series * 1e15
let coupling_tau_ns = bias * series * 1e9
echo "coupling_ff = $&coupling_ff"
echo "termination_ohm = $&termination"
echo "series_ff = $&series_ff"
echo "bias_ohm = $&bias"
echo "coupling_tau_ns = $&coupling_tau_ns"
.endc
.end
