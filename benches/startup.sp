* Tracking bias at power-up

* Supply ramps of 1 ns and 1 us, one receiver bias each
Vfast vdda_fast 0 PWL(0 0 1n 0 2n {vdd})
Vslow vdda_slow 0 PWL(0 0 1n 0 1.001u {vdd})

* Bias current from a high-impedance source, as in the receiver benches
Ibias_fast vdda_fast ibias_fast 50u
Rbias_fast vdda_fast ibias_fast 1meg
xbias_fast ibias_fast vbn_fast vdda_fast 0 bias
xtrack_fast vbn_fast vbt_fast vdda_fast 0 track_bias
Ibias_slow vdda_slow ibias_slow 50u
Rbias_slow vdda_slow ibias_slow 1meg
xbias_slow ibias_slow vbn_slow vdda_slow 0 bias
xtrack_slow vbn_slow vbt_slow vdda_slow 0 track_bias

* Copies of hyst's gm3 tail, drains held near the tail's V_DS through a meter
Vdrain drain 0 0.35
Vmeter_fast drain tail_fast 0
XMtail_fast tail_fast vbt_fast 0 0 sg13_lv_nmos w=55.4u l=0.5u ng=20 as=1.136e-11 ad=1.053e-11 ps=6.914e-05 pd=6.3e-05
Vmeter_slow drain tail_slow 0
XMtail_slow tail_slow vbt_slow 0 0 sg13_lv_nmos w=55.4u l=0.5u ng=20 as=1.136e-11 ad=1.053e-11 ps=6.914e-05 pd=6.3e-05

.control
save i(vmeter_fast) i(vmeter_slow)
tran 0.5n 3u 0 2n

* Read each tail 50 ns after its ramp ends and once settled
meas tran fast_early find i(vmeter_fast) at=52n
meas tran fast_settled find i(vmeter_fast) at=2.9u
meas tran slow_early find i(vmeter_slow) at=1.051u
meas tran slow_settled find i(vmeter_slow) at=2.9u
if (fast_settled eq 0) | (slow_settled eq 0)
  echo "startup: a tail carries no current"
  quit 1
end

* Print the worse error
let fast_error = 100 * abs(fast_early / fast_settled - 1)
let slow_error = 100 * abs(slow_early / slow_settled - 1)
let error_pct = (fast_error + slow_error + abs(fast_error - slow_error)) / 2
let tail_ua = 1e6 * fast_settled
echo "tail_ua = $&tail_ua"
echo "fast_error_pct = $&fast_error"
echo "slow_error_pct = $&slow_error"
echo "error_pct = $&error_pct"
.endc
.end
