* acrx receiver top
.subckt acrx padp padn vcm ibias test_en test_data trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rx_out vdda vddd vss

* Input network and self-test injection
xinput padp padn inp inn vcm vss rx_input
xinject test_data test_en inp inn vddd vss inj_driver

* Bias
xbias ibias vbn vdda vss bias
xtrack vbn vbt vdda vss track_bias
* gain_bias's servo loop closes through gain_line
xgain vbn gain_line gain_line vbg vdda vss gain_bias

* Pre-amplifier
* The tails take vbg, whose current holds the stages' gain over the corners
xstage1 inp inn pre1_p pre1_n vbg vdda vss preamp_stage
xstage2 pre1_p pre1_n pre2_p pre2_n vbg vdda vss preamp_stage
xstage3 pre2_p pre2_n pre3_p pre3_n vbg vdda vss preamp_stage

* AC coupling to both paths
xcoupling pre3_p pre3_n path_p path_n vss path_coupling

* Dual path
* The feedback pair of hyst sees its own output straight (positive loop), lin's sees it swapped (negative loop)
* hyst's pairs take vbg as the pre-amp does, its gm3 tail the tracking line vbt, and lin stays on vbn to keep its loop gain fixed
xhyst path_p path_n hyst_p hyst_n hyst_p hyst_n lat_p lat_n vbg vbt vdda vss hyst
xlin path_p path_n lin_n lin_p lin_p lin_n vbn vbn vdda vss lin

* Offset trim into hyst's latch nodes
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 lat_p lat_n vbn vddd vss offset_trim

* Summer and buffer
xsummer hyst_p hyst_n lin_p lin_n sum_p sum_n vbn vdda vss summer
xbuffer sum_p sum_n rx_out vbn vdda vddd vss cml2cmos

* Estimated wire loads
* Input nodes carry about 30 um of Metal2 each, the pre-amp nets 20 um, and stage 3 fans out to both paths.
* The latch nodes run about 15 um from hyst to the trim DAC.
* hyst, lin and summer are drawn, so their output wiring comes from extraction instead.
XCwire_inp inp vss cparasitic c=4f
XCwire_inn inn vss cparasitic c=4f
XCwire_pre1_p pre1_p vss cparasitic c=3f
XCwire_pre1_n pre1_n vss cparasitic c=3f
XCwire_pre2_p pre2_p vss cparasitic c=3f
XCwire_pre2_n pre2_n vss cparasitic c=3f
XCwire_pre3_p pre3_p vss cparasitic c=6f
XCwire_pre3_n pre3_n vss cparasitic c=6f
XCwire_path_p path_p vss cparasitic c=4f
XCwire_path_n path_n vss cparasitic c=4f
XCwire_lat_p lat_p vss cparasitic c=2f
XCwire_lat_n lat_n vss cparasitic c=2f
XCwire_rx_out rx_out vss cparasitic c=2f
.ends acrx
