* Self-test pulse at the paths' input with the pads floating

* Supplies
Vsupply_a vdda_src 0 {vdd}
Ra vdda_src vdda 0.1
Vsupply_d vddd_src 0 {vddd}
Rd vddd_src vddd 0.1

* Bias current and input common mode
Ibias vdda ibias 50u
Rbias vdda ibias 1meg
Vcm vcm_src 0 {vdd-0.2}
Rcm vcm_src vcm 1k

* Pads floating at wafer sort, 30 fF of bump and a 1 Gohm leak each
Cpadp padp 0 30f
Cpadn padn 0 30f
Rpadp padp 0 1g
Rpadn padn 0 1g

* Enable at 2 ns, then edges at the tester's 1.6 ns bit, runs of one, two and three bits
.param bit=1.6n edge=30p
Vtest_en test_en 0 PWL(0 0 2n 0 {2n+edge} {vddd})
Vtest_data test_data 0 PWL(0 0 {4n} 0 {4n+edge} {vddd}
+ {4n+bit} {vddd} {4n+bit+edge} 0
+ {4n+3*bit} 0 {4n+3*bit+edge} {vddd}
+ {4n+4*bit} {vddd} {4n+4*bit+edge} 0
+ {4n+5*bit} 0 {4n+5*bit+edge} {vddd}
+ {4n+8*bit} {vddd} {4n+8*bit+edge} 0
+ {4n+9*bit} 0 {4n+9*bit+edge} {vddd}
+ {4n+10*bit} {vddd} {4n+10*bit+edge} 0)
.csparam first_edge={4n}
.csparam stop_time={4n+11*bit}

* Receiver with the trim pins at the mid code, as the self-test bench holds them
.include ../design/acrx.spice
Rtrim0 trim0 0 1k
Rtrim1 trim1 0 1k
Rtrim2 trim2 0 1k
Rtrim3 trim3 0 1k
Rtrim4 trim4 0 1k
Rtrim5 trim5 0 1k
Rtrim6 trim6 0 1k
Rtrim7 trim7 0 1k
Rtrim8 trim8 vddd 1k
xrx padp padn vcm ibias test_en test_data trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rx_out vdda vddd 0 acrx
Crx rx_out 0 20f

.control
set wr_singlescale
set wr_vecnames
save test_data xrx.path_p xrx.path_n xrx.inp xrx.inn
tran 1p $&stop_time 0 5p
let vpath = v(xrx.path_p) - v(xrx.path_n)
let vin = v(xrx.inp) - v(xrx.inn)
let window = time ge first_edge
let vin_window = vin * window
let injected_pp_mv = (vecmax(vin_window) - vecmin(vin_window)) * 1000
echo "injected_pp_mv = $&injected_pp_mv"
wrdata injected.dat v(test_data) vpath
.endc
.end
