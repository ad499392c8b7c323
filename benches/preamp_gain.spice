* Pre-amp replica for its DC gain
* The receiver's input is AC coupled, so a copy of the three stages and path_coupling on its own bias measures the
* DC gain that refers pulses at the paths' input to the receiver input. Its own supply keeps it out of the power.
Vgain_supply gain_vdda 0 {vdd}
Igain_bias gain_vdda gain_ibias 50u
Rgain_bias gain_vdda gain_ibias 1meg
xgain_bias gain_ibias gain_vbn gain_vdda 0 bias
xgain_line gain_vbn gain_servo gain_servo gain_vbg gain_vdda 0 gain_bias
Vgain_cm gain_cm 0 {vdd - 0.2}
Vgain_p gain_p gain_cm 0
Vgain_n gain_cm gain_n 0
xgain1 gain_p gain_n gain1_p gain1_n gain_vbg gain_vdda 0 preamp_stage
xgain2 gain1_p gain1_n gain2_p gain2_n gain_vbg gain_vdda 0 preamp_stage
xgain3 gain2_p gain2_n gain3_p gain3_n gain_vbg gain_vdda 0 preamp_stage
xgain_load gain3_p gain3_n gain_path_p gain_path_n 0 path_coupling

.control
* Measure the replica's DC gain
dc Vgain_p -1m 1m 2m
let gain_out = v(gain3_p) - v(gain3_n)
let gain_in = v(gain_p) - v(gain_n)
let preamp_gain = (gain_out[1] - gain_out[0]) / (gain_in[1] - gain_in[0])
echo "preamp_gain = $&preamp_gain"
.endc
