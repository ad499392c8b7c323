* Receiver bench circuit
.include ../design/acrx.spice
.include transmitter.spice

.param rseries_bench=950

* Offset trim code, mid code unless a bench searches it
.param trim_code=256

* Supplies with their own meters
Vsupply_a vdda_src 0 {vdd}
Ra vdda_src vdda 0.1
Vsupply_d vddd_src 0 {vddd}
Rd vddd_src vddd 0.1
Vtransmitter vtx 0 {vddd}
Vload vload 0 {vddd}

* Bias current and input common mode
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Vcm vcm_src 0 {vdd-0.2}
Rcm vcm_src vcm 1k

* Transmitter and channel
xtx data_p data_n padp padn vtx 0 transmitter rseries={rseries_bench}

* Receiver with the self-test parked
* test_data toggles at the tester's rate, so a driver that leaks while parked shows up as errors.
Vtest_en test_en_src 0 0
Rtest_en test_en_src test_en 1k
Vtest_data test_data_src 0 PULSE(0 {vddd} 0.3n 30p 30p 1.57n 3.2n)
Rtest_data test_data_src test_data 1k
* Trim code pins, held static through the driver's resistance
Vtrim0 trim0_src 0 {vddd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1_src 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2_src 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim3 trim3_src 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim4 trim4_src 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim5 trim5_src 0 {vddd*(floor(trim_code/32)-2*floor(trim_code/64))}
Vtrim6 trim6_src 0 {vddd*(floor(trim_code/64)-2*floor(trim_code/128))}
Vtrim7 trim7_src 0 {vddd*(floor(trim_code/128)-2*floor(trim_code/256))}
Vtrim8 trim8_src 0 {vddd*(floor(trim_code/256)-2*floor(trim_code/512))}
Rtrim0 trim0_src trim0 1k
Rtrim1 trim1_src trim1 1k
Rtrim2 trim2_src trim2 1k
Rtrim3 trim3_src trim3 1k
Rtrim4 trim4_src trim4 1k
Rtrim5 trim5_src trim5 1k
Rtrim6 trim6_src trim6 1k
Rtrim7 trim7_src trim7 1k
Rtrim8 trim8_src trim8 1k
xrx padp padn vcm ibias test_en test_data trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rx_out vdda vddd 0 acrx

* Flip-flop D pin and wire
xload q qn vload rx_out vload vload 0 sg13g2_dfrbp_1
Cwire rx_out 0 20f
