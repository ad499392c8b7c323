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
XR1 ibias vbn vss rppd w=1u l=7.47u b=0 ; 2 kohm between diode and vbn, filters reference noise with the line capacitance
XC1 vbn vss cap_cmim w=25.77u l=25.77u ; 1 pF vbn decoupling against tail kickback
.ends bias
