* Tracking bias for the gm3 tail
.subckt track_bias vbn vbt vdda vss

* Copy of the vbn current
XM1 pdiode vbn vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; vbn copy, 50 uA into the PMOS mirror
XM2 pdiode pdiode vdda vdda sg13_lv_pmos w=42.68u l=0.5u ng=4 as=1.131e-11 ad=8.109e-12 ps=6.614e-05 pd=4.42e-05 ; PMOS diode, gm/ID 12 at the larger current for headroom
XM3 strong pdiode vdda vdda sg13_lv_pmos w=42.68u l=0.5u ng=4 as=1.131e-11 ad=8.109e-12 ps=6.614e-05 pd=4.42e-05 ; copy of M2, feeds the strong diode

* Overdrive difference across R1
* M4 runs strongly inverted and M5 weakly, so R1 carries the difference of their overdrives. It grows as the mobility falls with temperature, and R1 is rppd, so the current also follows 1/R as hyst's loop gain does.
XM4 strong strong vss vss sg13_lv_nmos w=1.11u l=0.5u ng=1 as=3.774e-13 ad=3.774e-13 ps=2.9e-06 pd=2.9e-06 ; strong diode, gm/ID 5, its overdrive grows with temperature
XM5 track strong follow vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 ; weak follower, V_GS near V_th, so the overdrive difference falls across R1
XR1 follow vss vss rppd w=1u l=18.69u b=0 ; 4.9 kohm, sets the current from the overdrive difference

* Tracking and fixed shares into the line diode
XM6 track track vdda vdda sg13_lv_pmos w=42.68u l=0.5u ng=4 as=1.131e-11 ad=8.109e-12 ps=6.614e-05 pd=4.42e-05 ; PMOS diode of the tracking current
XM7 line track vdda vdda sg13_lv_pmos w=27.72u l=0.5u ng=4 as=7.346e-12 ad=5.267e-12 ps=4.37e-05 pd=2.924e-05 ; copy of M6 at 0.65 into the line diode
XM10 line pdiode vdda vdda sg13_lv_pmos w=13.64u l=0.5u ng=4 as=3.615e-12 ad=2.592e-12 ps=2.258e-05 pd=1.516e-05 ; copy of M2, 16 uA of fixed current into the line diode
XM8 replica line vss vss sg13_lv_nmos w=15.96u l=0.5u ng=6 as=3.83e-12 ad=3.032e-12 ps=2.416e-05 pd=1.824e-05 ; line diode, tail fingers, holds T at tt near its value under vbn
XM9 line level replica vss sg13_lv_nmos w=3.8u l=0.13u ng=2 as=1.292e-12 ad=7.22e-13 ps=8.96e-06 pd=4.56e-06 ; replica gm3 device at gm/ID 10, holds M8's drain near the gm3 tail's V_DS

* Level of hyst's output common mode
XR3 vdda level vss rppd w=0.5u l=48.38u b=0 ; 25 kohm, level at hyst's output common mode
XR4 level vss vss rppd w=0.5u l=161.26u b=0 ; 83 kohm, lower leg of the level divider

* Filter the gate line
XR2 line vbt vss rppd w=1u l=7.47u b=0 ; 2 kohm between diode and vbt, filters with the line capacitance
XC1 vbt vss cap_cmim w=25.77u l=25.77u ; 1 pF vbt decoupling against tail kickback
.ends track_bias
