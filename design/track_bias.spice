* Tracking bias for the gm3 tail
.subckt track_bias vbn vbt vdda vss

* Copy of the vbn current
* M11 repeats bias's replica device at the same gate level, and M12 holds its drain at vbn, where the reference's replica has its drain, so M1 carries the reference's current.
XM1 copy vbn vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; vbn copy, 50 uA into the PMOS mirror
XM11 held reference_level copy vss sg13_lv_nmos w=4.37u l=0.13u ng=1 as=1.486e-12 ad=1.486e-12 ps=9.42e-06 pd=9.42e-06 ; replica input device as in bias, holds M1's drain at the reference's V_DS
XM12 pdiode hold_gate held vss sg13_lv_nmos w=9.45u l=0.13u ng=5 as=2.079e-12 ad=2.079e-12 ps=1.354e-05 pd=1.354e-05 ; follower, 5 fingers of M13, holds M11's drain at M14's V_GS
XM2 pdiode pdiode vdda vdda sg13_lv_pmos w=34.68u l=0.5u ng=4 as=9.19e-12 ad=6.589e-12 ps=5.414e-05 pd=3.62e-05 ; PMOS diode at 50 uA, M3 over 1.23, V_SG as when the line was tuned
XM3 strong pdiode vdda vdda sg13_lv_pmos w=42.68u l=0.5u ng=4 as=1.131e-11 ad=8.109e-12 ps=6.614e-05 pd=4.42e-05 ; 1.23 times M2, feeds the strong diode

* Gate of the follower, one V_GS above vbn
* The stack takes its current from vbn through M16, because a copy of M2 would close a loop through M12 with a state at zero current.
XM16 stack_diode vbn vss vss sg13_lv_nmos w=2.13u l=0.5u ng=1 as=7.242e-13 ad=7.242e-13 ps=4.94e-06 pd=4.94e-06 ; vbn copy, 10 uA for the diode stack from outside the copy's loop
XM17 stack_diode stack_diode vdda vdda sg13_lv_pmos w=6.94u l=0.5u ng=1 as=2.36e-12 ad=2.36e-12 ps=1.456e-05 pd=1.456e-05 ; PMOS diode of the stack current
XM15 hold_gate stack_diode vdda vdda sg13_lv_pmos w=6.94u l=0.5u ng=1 as=2.36e-12 ad=2.36e-12 ps=1.456e-05 pd=1.456e-05 ; copy of M17, 10 uA into the diode stack
XM13 hold_gate hold_gate vbn_level vss sg13_lv_nmos w=1.89u l=0.13u ng=1 as=6.426e-13 ad=6.426e-13 ps=4.46e-06 pd=4.46e-06 ; diode, gm/ID 15, one finger of M12, lifts M12's gate by its V_GS
XM14 vbn_level vbn_level vss vss sg13_lv_nmos w=2.13u l=0.5u ng=1 as=7.242e-13 ad=7.242e-13 ps=4.94e-06 pd=4.94e-06 ; diode at the reference's current density, V_GS at vbn

* Overdrive difference across R1
* M4 runs strongly inverted and M5 weakly, so R1 carries the difference of their overdrives. It grows as the mobility falls with temperature, and R1 is rppd, so the current also follows 1/R as hyst's loop gain does.
XM4 strong strong vss vss sg13_lv_nmos w=1.11u l=0.5u ng=1 as=3.774e-13 ad=3.774e-13 ps=2.9e-06 pd=2.9e-06 ; strong diode, gm/ID 5, its overdrive grows with temperature
XM5 track strong follow vss sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1e-12 ad=7.6e-12 ps=5.364e-05 pd=4.304e-05 ; weak follower, V_GS near V_th, so the overdrive difference falls across R1
XR1 follow vss vss rppd w=1u l=18.69u b=0 ; 4.9 kohm, sets the current from the overdrive difference

* Tracking current into the line diode
XM6 track track vdda vdda sg13_lv_pmos w=42.68u l=0.5u ng=4 as=1.131e-11 ad=8.109e-12 ps=6.614e-05 pd=4.42e-05 ; PMOS diode of the tracking current
XM7 line track vdda vdda sg13_lv_pmos w=40.96u l=0.5u ng=4 as=1.085e-11 ad=7.782e-12 ps=6.356e-05 pd=4.248e-05 ; copy of M6 at 0.96 into the line diode
XM8 replica line vss vss sg13_lv_nmos w=15.96u l=0.5u ng=6 as=3.83e-12 ad=3.032e-12 ps=2.416e-05 pd=1.824e-05 ; line diode, tail fingers, holds T at tt near its value under vbn
XM9 line level replica vss sg13_lv_nmos w=3.8u l=0.13u ng=2 as=1.292e-12 ad=7.22e-13 ps=8.96e-06 pd=4.56e-06 ; replica gm3 device at gm/ID 10, holds M8's drain near the gm3 tail's V_DS

* Levels of the copy's replica and of hyst's output common mode
XR3 vdda reference_level vss rppd w=0.5u l=38.65u b=0 ; 20 kohm, copy level at the bias replica's gate
XR5 reference_level level vss rppd w=0.5u l=9.46u b=0 ; 5 kohm, level at hyst's output common mode
XR4 level vss vss rppd w=0.5u l=161.26u b=0 ; 83 kohm, lower leg of the level divider

* Filter the gate line
XR2 line vbt vss rppd w=1u l=7.47u b=0 ; 2 kohm between diode and vbt, filters with the line capacitance
XC1 vbt vss cap_cmim w=25.77u l=25.77u ; 1 pF vbt decoupling against tail kickback
.ends track_bias
