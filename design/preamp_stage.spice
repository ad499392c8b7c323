* Pre-amplifier stage
.subckt preamp_stage inp inn outp outn vbn vdda vss

* Input pair
XM1 outn inp tail vss sg13_lv_nmos w=51.68u l=0.13u ng=8 as=1.176e-11 ad=9.819e-12 ps=6.824e-05 pd=5.472e-05 ; gm/ID 9.6 at 1.2 mA, low V_GS leaves the tail 50 mV above V_DSsat at ss_hot, 2.1 mV pair offset sigma
XM2 outp inn tail vss sg13_lv_nmos w=51.68u l=0.13u ng=8 as=1.176e-11 ad=9.819e-12 ps=6.824e-05 pd=5.472e-05 ; gm/ID 9.6 at 1.2 mA, low V_GS leaves the tail 50 mV above V_DSsat at ss_hot, 2.1 mV pair offset sigma

* Tail
XM3 tail vbn vss vss sg13_lv_nmos w=510.72u l=0.5u ng=192 as=9.783e-11 ad=9.704e-11 ps=0.0005896 pd=0.0005837 ; 2.4 mA from the vbn unit

* Loads
XR1 vdda outn vss rppd w=2u l=0.82u b=0 ; 142 ohm for 0.17 V drop at 1.2 mA, 2 um wide for current density
XR2 vdda outp vss rppd w=2u l=0.82u b=0 ; 142 ohm for 0.17 V drop at 1.2 mA, 2 um wide for current density
.ends preamp_stage
