* CML to CMOS buffer
.subckt cml2cmos inp inn out vbn vdda vddd vss

* Input pair
XM1 mirror inp tail vss sg13_lv_nmos w=9.33u l=0.13u ng=4 as=2.472e-12 ad=1.773e-12 ps=1.612e-05 pd=1.085e-05 ; gm/ID 7 at 0.5 mA, steers most of the tail at 0.3 V differential
XM2 stage inn tail vss sg13_lv_nmos w=9.33u l=0.13u ng=4 as=2.472e-12 ad=1.773e-12 ps=1.612e-05 pd=1.085e-05 ; matched to M1

* Mirror load
XM3 mirror mirror vdda vdda sg13_lv_pmos w=12.46u l=0.13u ng=6 as=2.99e-12 ad=2.367e-12 ps=1.949e-05 pd=1.474e-05 ; gm/ID 5.5 at 0.5 mA, small drain capacitance on the slewing output node
XM4 stage mirror vdda vdda sg13_lv_pmos w=12.46u l=0.13u ng=6 as=2.99e-12 ad=2.367e-12 ps=1.949e-05 pd=1.474e-05 ; matched to M3

* Tail
XM5 tail vbn vss vss sg13_lv_nmos w=212.8u l=0.5u ng=80 as=4.123e-11 ad=4.043e-11 ps=0.0002491 pd=0.0002432 ; 1.0 mA from the vbn unit

* Inverters
XM6 middle stage vss vss sg13_lv_nmos w=3u l=0.13u ng=3 as=7.2e-13 ad=7.2e-13 ps=5.44e-06 pd=5.44e-06 ; fastest of the sizes tried on the slewing mirror output
XM7 middle stage vddd vddd sg13_lv_pmos w=6u l=0.13u ng=3 as=1.44e-12 ad=1.44e-12 ps=9.44e-06 pd=9.44e-06 ; 2:1 for a mid-rail threshold
XM8 out middle vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44e-12 ad=1.14e-12 ps=1.088e-05 pd=8.28e-06 ; fan-out of two into the flip-flop D pin and 20 fF
XM9 out middle vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88e-12 ad=2.28e-12 ps=1.888e-05 pd=1.428e-05 ; 2:1 for equal edges
.ends cml2cmos
