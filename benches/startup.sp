* Receiver bias at power-up
.include ../design/acrx.spice

* Supply ramps of 1 ns and 1 us, one whole receiver each
.param t_fast=2n t_slow=1.001u
Vfast supply_fast 0 PWL(0 0 1n 0 {t_fast} {vdd})
Rfast_a supply_fast vdda_fast 0.1
Efast_d digital_fast 0 supply_fast 0 {vddd / vdd}
Rfast_d digital_fast vddd_fast 0.1
Vslow supply_slow 0 PWL(0 0 1n 0 {t_slow} {vdd})
Rslow_a supply_slow vdda_slow 0.1
Eslow_d digital_slow 0 supply_slow 0 {vddd / vdd}
Rslow_d digital_slow vddd_slow 0.1

* Bias current and input common mode as in the receiver benches
* The reference source gives its 50 uA only with headroom below vdda, as a PMOS source does, because an ideal one drives ibias far above a supply at 0 V.
Bbias_fast vdda_fast ibias_fast I = 50u * (1 - exp(-max(v(vdda_fast, ibias_fast), 0) / 0.05))
Rbias_fast vdda_fast ibias_fast 1meg
Ecm_fast cm_fast 0 supply_fast 0 {(vdd - 0.2) / vdd}
Rcm_fast cm_fast vcm_fast 1k
Bbias_slow vdda_slow ibias_slow I = 50u * (1 - exp(-max(v(vdda_slow, ibias_slow), 0) / 0.05))
Rbias_slow vdda_slow ibias_slow 1meg
Ecm_slow cm_slow 0 supply_slow 0 {(vdd - 0.2) / vdd}
Rcm_slow cm_slow vcm_slow 1k

* Pads floating as at wafer sort, self-test parked, trim at the mid code
Cpadp_fast padp_fast 0 30f
Cpadn_fast padn_fast 0 30f
Rpadp_fast padp_fast 0 1g
Rpadn_fast padn_fast 0 1g
Cpadp_slow padp_slow 0 30f
Cpadn_slow padn_slow 0 30f
Rpadp_slow padp_slow 0 1g
Rpadn_slow padn_slow 0 1g
Rlow_fast low_fast 0 1k
Rhigh_fast vddd_fast high_fast 1k
Rlow_slow low_slow 0 1k
Rhigh_slow vddd_slow high_slow 1k

* Receivers under test
* The settled currents come from the last 50 ns, about 2 us after the start-up path has turned itself off.
xfast padp_fast padn_fast vcm_fast ibias_fast low_fast low_fast
+ low_fast low_fast low_fast low_fast low_fast low_fast low_fast low_fast high_fast
+ out_fast vdda_fast vddd_fast 0 acrx
xslow padp_slow padn_slow vcm_slow ibias_slow low_slow low_slow
+ low_slow low_slow low_slow low_slow low_slow low_slow low_slow low_slow high_slow
+ out_slow vdda_slow vddd_slow 0 acrx
Cout_fast out_fast 0 20f
Cout_slow out_slow 0 20f

* One finger of every tail on vbn, vbt and vbg in each receiver
.include ../build/startup/probes.spice
.save v(xfast.vbn) v(xfast.vbt) v(xfast.vbg) v(xslow.vbn) v(xslow.vbt) v(xslow.vbg) v(xfast.xbias.ready) v(xslow.xbias.ready)
.save @n.xfast.xbias.xm5.nsg13_lv_pmos[ids] @n.xslow.xbias.xm5.nsg13_lv_pmos[ids]
.save @n.xfast.xbias.xm14.nsg13_lv_nmos[ids] @n.xslow.xbias.xm14.nsg13_lv_nmos[ids]

.control
option method=gear reltol=1e-4
set wr_singlescale
set wr_vecnames
tran 0.5n 6u 0 2n
wrdata startup.dat all
.endc
.end
