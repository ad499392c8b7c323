* Receiver front and both paths under a pulse pair
.include transmitter.spice
.param conductance=1e-3 second=1 hold=0 trim_code=256

* Supplies and bias
Vsupply_a vdda_src 0 {vdd}
Ra vdda_src vdda 0.1
Vsupply_d vddd_src 0 {vddd}
Rd vddd_src vddd 0.1
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
xbias ibias vbn vdda 0 bias
xtrack vbn vbt vdda 0 track_bias
xgain vbn gain_line gain_line vbg vdda 0 gain_bias

* Trim code pins, mid code unless a run alters trim_code
Vtrim0 trim0 0 {vddd*(trim_code-2*floor(trim_code/2))}
Vtrim1 trim1 0 {vddd*(floor(trim_code/2)-2*floor(trim_code/4))}
Vtrim2 trim2 0 {vddd*(floor(trim_code/4)-2*floor(trim_code/8))}
Vtrim3 trim3 0 {vddd*(floor(trim_code/8)-2*floor(trim_code/16))}
Vtrim4 trim4 0 {vddd*(floor(trim_code/16)-2*floor(trim_code/32))}
Vtrim5 trim5 0 {vddd*(floor(trim_code/32)-2*floor(trim_code/64))}
Vtrim6 trim6 0 {vddd*(floor(trim_code/64)-2*floor(trim_code/128))}
Vtrim7 trim7 0 {vddd*(floor(trim_code/128)-2*floor(trim_code/256))}
Vtrim8 trim8 0 {vddd*(floor(trim_code/256)-2*floor(trim_code/512))}

* One-bit pulse pair from the bench transmitter through the receiver's input network
* The data rises at 1.5 ns and falls a bit later unless second is 0, and the attenuator's conductance sets the size.
Vdata_p data_p 0 PWL(0 0 1.49n 0 1.51n {vddd} 1.69n {vddd} 1.71n {vddd*(1-second)})
Vdata_n data_n 0 PWL(0 {vddd} 1.49n {vddd} 1.51n 0 1.69n 0 1.71n {vddd*second})
Vtransmitter vtx 0 {vddd}
xtx data_p data_n padp padn vtx 0 transmitter rseries={1/conductance-50}
Vcm vcm_src 0 {vdd-0.2}
Rcm vcm_src vcm 1k
xinput padp padn inp inn vcm 0 rx_input

* Self-test injection, parked as in every bench but the self-test
Vtest_en test_en 0 0
Vtest_data test_data 0 0
xinject test_data test_en inp inn vddd 0 inj_driver

* DC differential input across the termination for the gain sweep, 0 A in every transient
Igain inn inp DC 0

* Pre-amp and coupling as in the receiver
xstage1 inp inn pre1_p pre1_n vbg vdda 0 preamp_stage
xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda 0 preamp_stage
xstage3 pre2_p pre2_n pre3_p pre3_n vbg vdda 0 preamp_stage
xcoupling pre3_p pre3_n path_p path_n 0 path_coupling

* Both paths, summer and buffer
xhyst path_p path_n hyst_p hyst_n hyst_p hyst_n lat_p lat_n vbg vbt vdda 0 hyst
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 lat_p lat_n vbn vddd 0 offset_trim
XCwire_lat_p lat_p 0 cparasitic c=2f
XCwire_lat_n lat_n 0 cparasitic c=2f
xlin path_p path_n lin_n lin_p lin_p lin_n vbn vbn vdda 0 lin
xsummer hyst_p hyst_n lin_p lin_n sum_p sum_n vbn vdda 0 summer
xbuffer sum_p sum_n rx_out vbn vdda vddd 0 cml2cmos
Cload rx_out 0 22f

* Wire loads of the top level
XCwire_inp inp 0 cparasitic c=4f
XCwire_inn inn 0 cparasitic c=4f
XCwire_pre1_p pre1_p 0 cparasitic c=3f
XCwire_pre1_n pre1_n 0 cparasitic c=3f
XCwire_pre2_p pre2_p 0 cparasitic c=3f
XCwire_pre2_n pre2_n 0 cparasitic c=3f
XCwire_pre3_p pre3_p 0 cparasitic c=9f
XCwire_pre3_n pre3_n 0 cparasitic c=9f
XCwire_path_p path_p 0 cparasitic c=4f
XCwire_path_n path_n 0 cparasitic c=4f
XCwire_hyst_p hyst_p 0 cparasitic c=3f
XCwire_hyst_n hyst_n 0 cparasitic c=3f
XCwire_lin_p lin_p 0 cparasitic c=3f
XCwire_lin_n lin_n 0 cparasitic c=3f
XCwire_sum_p sum_p 0 cparasitic c=3f
XCwire_sum_n sum_n 0 cparasitic c=3f

* Quasi-static input, a current through path_coupling's own bias resistors
Iinject path_n path_p DC 0

* Start the transients latched low
* The operating point of a symmetric latch is metastable, so a current into the outputs holds it low and is released before the pulse, far from the input.
Ihold hyst_p hyst_n PWL(0 {hold} 0.4n {hold} 1.1n 0)

