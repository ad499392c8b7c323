* Bias reference
.subckt bias ibias vbn vdda vss

* Reference diode
XM1 ibias ibias vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; 50 uA at gm/ID 13 (V_ov 0.10 V), L 0.5 um sets every tail's unit and output resistance

* Filter the gate line
XR1 ibias vbn vss rppd w=1u l=7.47u b=0 ; 2 kohm isolation, the diode stays quiet when tails kick the line
XC1 vbn vss cap_cmim w=25.77u l=25.77u ; 1 pF decoupling of vbn
.ends bias
