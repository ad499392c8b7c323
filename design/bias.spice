* Bias reference
.subckt bias ibias vbn vdda vss

* Reference with its drain at a tail's V_DS
* M2 copies a CML input device at the CML common mode, so M1 sits where the tails sit and the mirror error stays small at the slow corners.
XM1 replica ibias vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; reference, 50 uA at gm/ID 13, V_ov 0.10 V, L 0.5 um for output resistance
XM2 ibias level replica vss sg13_lv_nmos w=4.37u l=0.13u ng=1 as=1.486e-12 ad=1.486e-12 ps=9.42e-06 pd=9.42e-06 ; replica input device at gm/ID 12, holds M1's drain near the tails' V_DS

* Common-mode level for the replica
* A divider sets the level, because a vbn mirror here closed a loop with a stable state at full current.
XR2 vdda level vss rppd w=0.5u l=38.65u b=0 ; 20 kohm, level 0.2 V below vdda at 1.08 V
XR3 level vss vss rppd w=0.5u l=170.99u b=0 ; 88 kohm, lower leg of the level divider

* Filter the gate line
XR1 ibias line vss rppd w=1u l=7.47u b=0 ; 2 kohm between diode and vbn, filters reference noise with the line capacitance
XC1 vbn vss cap_cmim w=25.77u l=25.77u ; 1 pF vbn decoupling against tail kickback

* Start-up charge path
* A follower copies ibias onto vbn after power-up, because the reference's 50 uA alone charges the tails' gates in about 200 ns.
* The kick capacitor holds it on, the timer drains the kick once ibias is up, and the chain then opens the output switch, closes R1 and stops the tail in that order.
* Once off, it draws no current and leaves the reference as it was.
XC2 vdda kick cap_cmim w=31.57u l=31.57u ; 1.5 pF kick from vdda, holds the path on through a 1 us ramp
XM3 kick ibias vss vss sg13_lv_nmos w=0.3u l=7u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; timer, drains the kick once ibias is up, about 3 us
XM4 kick_n kick vdda vdda sg13_lv_pmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; slow first inverter on the kick
XM10 kick_n kick vss vss sg13_lv_nmos w=0.5u l=1u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; slow first inverter on the kick
XM12 kick_p kick_n vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; sharpening inverter
XM13 kick_p kick_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; sharpening inverter
XM18 ready kick_p vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; ready, one inverter after the output switch opens
XM19 ready kick_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; ready, one inverter after the output switch opens
XM22 ready_n ready vdda vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; turns the follower's tail off last
XM23 ready_n ready vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; turns the follower's tail off last

* Follower tail from a copy of the reference
XM14 copy ibias vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; copy of M1, 50 uA for the follower's tail
XM15 pdiode ready_n copy vss sg13_lv_nmos w=2u l=0.13u ng=1 as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06 ; cuts the copy once the path is off
XM16 pdiode pdiode vdda vdda sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05 ; PMOS diode of the copy
XM20 pdiode ready_n vdda vdda sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 ; pulls the PMOS diode up, so the tail stops at once
XM5 amp_s pdiode vdda vdda sg13_lv_pmos w=96u l=0.3u ng=12 as=2.064e-11 ad=1.824e-11 ps=0.0001172 pd=0.0001006 ; follower tail, 12 times the copy, slews the line in about 20 ns

* Follower, ibias in and vbn out
XM6 amp_x ibias amp_s vdda sg13_lv_pmos w=160u l=0.13u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 ; input pair, wide for headroom under the tail at 1.08 V and -40 C
XM7 amp_o vbn amp_s vdda sg13_lv_pmos w=160u l=0.13u ng=16 as=3.34e-11 ad=3.04e-11 ps=0.0001867 pd=0.0001661 ; input pair, wide for headroom under the tail at 1.08 V and -40 C
XM8 amp_x amp_x vss vss sg13_lv_nmos w=63.84u l=0.5u ng=24 as=1.293e-11 ad=1.213e-11 ps=7.888e-05 pd=7.296e-05 ; mirror at the reference's current density, so its diode sits at vbn and the mirror matches
XM9 amp_o amp_x vss vss sg13_lv_nmos w=63.84u l=0.5u ng=24 as=1.293e-11 ad=1.213e-11 ps=7.888e-05 pd=7.296e-05 ; mirror at the reference's current density, so its diode sits at vbn and the mirror matches
XM11 amp_x ready vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06 ; clamps the mirror once the path is off
XM21 vbn kick_p amp_o vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3e-12 ad=3.8e-12 ps=3.212e-05 pd=2.152e-05 ; output switch, opens first
XM17 line ready vbn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06 ; opens R1 while the follower drives vbn, so ibias sits at its own level
.ends bias
