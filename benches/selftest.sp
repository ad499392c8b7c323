* acrx production self-test
.include ../design/acrx.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Power-up, the start-up wait, then reset and test_en
* The tester clock starts five cycles before test_en, and the run stops once 127 bits are checked or after the longest lock and window.
.param period=1.6n edge=30p ramp=1n
.param t_wait=60n t_enable={1n + ramp + t_wait} t_clock={t_enable - 5 * period} t_reset={t_enable - 2 * period}
.param cycles={64 + 127 + 8}
.param t_stop={t_enable + cycles * period}
.csparam period={period}
.csparam t_enable={t_enable}
.csparam t_stop={t_stop}
.csparam half={vddd / 2}
.csparam high={0.9 * vddd}

* Supplies ramping up from zero
vvdda vdda_src 0 pwl(0 0 1n 0 {1n + ramp} {vdd})
rvdda vdda_src vdda 0.1
vvddd vddd_src 0 pwl(0 0 1n 0 {1n + ramp} {vddd})
rvddd vddd_src vddd 0.1

* Bias reference and common mode
* The reference source gives its 50 uA only with headroom below vdda, as a PMOS source does, because an ideal one drives ibias far above a supply at 0 V.
bbias vdda ibias i = 50u * (1 - exp(-max(v(vdda, ibias), 0) / 0.05))
rbias vdda ibias 1meg
ecm_ref vcm_ref 0 vdda 0 {(vdd - 0.2) / vdd}
rcm vcm_ref vcm 1k

* Start state of hyst (1 high, -1 low)
* A differential current on the latch nodes sets the state while the supplies ramp, and is gone 10 ns before the clock starts.
.param hyst_start=-1 force=50u
.param t_release={t_clock - 15n}
ilatch_n xacrx.lat_n 0 pwl(0 0 1n {hyst_start > 0 ? force : 0} {t_release} {hyst_start > 0 ? force : 0} {t_release + 5n} 0)
ilatch_p xacrx.lat_p 0 pwl(0 0 1n {hyst_start < 0 ? force : 0} {t_release} {hyst_start < 0 ? force : 0} {t_release + 5n} 0)
.csparam t_clock={t_clock}
.csparam hyst_start={hyst_start}

* Floating pads at wafer sort, or held by an idle transmitter in the package (pads_held=1)
* A held pad sees the transmitter's 50 ohm shunt beside its attenuator to a rail, about 48 ohm to AC ground.
.param pads_held=0
.param pad_ohm={pads_held > 0 ? 48 : 1e9}
cpadp padp 0 30f
cpadn padn 0 30f
rpadp padp 0 {pad_ohm}
rpadn padn 0 {pad_ohm}

* Trim code pins at the mid code
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 0 1k
rtrim5 trim5 0 1k
rtrim6 trim6 0 1k
rtrim7 trim7 0 1k
rtrim8 trim8 vddd 1k

* Receiver under test
xacrx padp padn vcm ibias test_en test_data trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 rx_out vdda vddd 0 acrx

* rx_out into the sampling flip-flop and its wire
xsample rx_q rx_qn clk rx_out vddd vddd 0 sg13g2_dfrbp_1
crx rx_out 0 20f

* Tester clock, reset and enable
vclk clk_src 0 pulse(0 {vddd} {t_clock + period / 2} {edge} {edge} {period / 2 - edge} {period})
xclk clk clk_src vddd 0 sg13g2_buf_2
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + edge} {vddd})
vten ten_src 0 pwl(0 0 {t_enable} 0 {t_enable + edge} {vddd})
xten test_en ten_src vddd 0 sg13g2_buf_2

* Pre-amp replica for its DC gain, which refers the injected pulse to the input
.include preamp_gain.spice

* Bridges into the logic
aclk [clk rst_src test_en rx_out] [d_clk d_rst d_ten d_rx] to_logic
.model to_logic adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=1p fall_delay=1p)

* Test logic in Verilator
* tx_data leaves 600 ps after the clock edge, above the routed block's 0.5 ns slow-corner output delay less its clock latency.
abist [d_clk d_rst d_ten d_rx]
+ [d_tx d_locked d_flag d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] bist
.model bist d_cosim(simulation="$ROOT/build/cosim/acrx_bist_cosim.so" delay=600p)

* Bridges out of the logic
atx [d_tx] [tx_raw] from_logic
xtx test_data tx_raw vddd 0 sg13g2_buf_2
astatus [d_locked d_flag d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_e0 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [locked flag e7 e6 e5 e4 e3 e2 e1 e0 c7 c6 c5 c4 c3 c2 c1 c0] from_logic
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef=0 t_rise={edge} t_fall={edge})

.control
set wr_singlescale
set wr_vecnames
save v(xacrx.inp) v(xacrx.inn) v(locked) v(flag) v(e7) v(e6) v(e5) v(e4) v(e3) v(e2) v(e1) v(e0)
+ v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(rx_out) v(test_data) v(xacrx.path_p) v(xacrx.path_n)
+ v(xacrx.hyst_p) v(xacrx.hyst_n)

* Stop once the checker has counted 127 bits, which reads 127 on c6 to c0
stop when v(c0) > $&high when v(c1) > $&high when v(c2) > $&high when v(c3) > $&high when v(c4) > $&high when v(c5) > $&high when v(c6) > $&high
tran 20p $&t_stop 0 20p

* Confirm that hyst holds its start state after the release, as the clock starts
let hyst_out = v(xacrx.hyst_p) - v(xacrx.hyst_n)
let hyst_before = 0
meas tran hyst_before find hyst_out at=$&t_clock
if hyst_before * hyst_start le 0
  echo "selftest: hyst holds $&hyst_before V before the clock, not the start state $&hyst_start"
  quit 1
end
echo "selftest: hyst starts at $&hyst_before V, test_en at $&t_enable s"

* Read the status at the end of the run
let last = length(time) - 1
let t_end = time[last]
echo "selftest: stopped at $&t_end s"
let count = 0
let checked = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7
  let level = v(e$bit)
  let count = count + weight * (level[last] gt half)
  let level = v(c$bit)
  let checked = checked + weight * (level[last] gt half)
  let weight = weight * 2
end
let level = v(locked)
let is_locked = level[last] gt half
let level = v(flag)
let is_flagged = level[last] gt half

* Add every checked bit without lock, the bits short of one period, and a flag that counted nothing
let run_bits = floor((t_end - $&t_enable) / $&period)
let errors = count
if is_locked = 0
  let errors = errors + run_bits
end
if checked < 127
  let errors = errors + 127 - checked
end
if is_flagged & (count = 0)
  let errors = errors + 1
end

* Injected amplitude while enabled
let vin = v(xacrx.inp) - v(xacrx.inn)
let window = time ge t_enable
if vecmax(window) = 0
  echo "selftest: the run ended before test_en"
  quit 1
end
let vin_window = vin * window
let vin_pp_mv = (vecmax(vin_window) - vecmin(vin_window)) * 1000

echo "selftest: locked $&is_locked flag $&is_flagged count $&count checked $&checked"
echo "errors = $&errors"
echo "vin_pp_mv = $&vin_pp_mv"
wrdata injected.dat v(test_data) v(xacrx.path_p) v(xacrx.path_n)
.endc
