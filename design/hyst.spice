* Hysteresis latch
.subckt hyst inp inn fbp fbn outp outn latp latn vbn vbt vdda vss

* Input pair gm1
XM1 latn inp tail1 vss sg13_lv_nmos w=10.74u l=0.13u ng=6 as=2.578e-12 ad=2.041e-12 ps=1.72e-05 pd=1.302e-05 ; gm1, gm/ID 9 at 0.60 mA, small to spare stage 3
XM2 latp inn tail1 vss sg13_lv_nmos w=10.74u l=0.13u ng=6 as=2.578e-12 ad=2.041e-12 ps=1.72e-05 pd=1.302e-05 ; gm1, gm/ID 9 at 0.60 mA, small to spare stage 3

* Feedback pair gm3
XM3 latn fbp tail3 vss sg13_lv_nmos w=6.32u l=0.13u ng=4 as=1.675e-12 ad=1.201e-12 ps=1.16e-05 pd=7.84e-06 ; gm3, gm/ID 10 at 0.26 mA, sets the loop gain and T with gm1
XM4 latp fbn tail3 vss sg13_lv_nmos w=6.32u l=0.13u ng=4 as=1.675e-12 ad=1.201e-12 ps=1.16e-05 pd=7.84e-06 ; gm3, gm/ID 10 at 0.26 mA, sets the loop gain and T with gm1

* Output pair gm2
XM5 driven latp tail2 vss sg13_lv_nmos w=21.48u l=0.13u ng=12 as=4.618e-12 ad=4.081e-12 ps=3.022e-05 pd=2.604e-05 ; gm2, gm/ID 9 at 1.20 mA, swings the summer pair fully
XM6 drivep latn tail2 vss sg13_lv_nmos w=21.48u l=0.13u ng=12 as=4.618e-12 ad=4.081e-12 ps=3.022e-05 pd=2.604e-05 ; gm2, gm/ID 9 at 1.20 mA, swings the summer pair fully

* Tails
XM7 tail1 vbn vss vss sg13_lv_nmos w=127.68u l=0.5u ng=48 as=2.506e-11 ad=2.426e-11 ps=0.0001518 pd=0.0001459 ; gm1 tail, 0.60 mA
XM8 tail3 vbt vss vss sg13_lv_nmos w=55.4u l=0.5u ng=20 as=1.136e-11 ad=1.053e-11 ps=6.914e-05 pd=6.3e-05 ; gm3 tail, 0.26 mA
XM9 tail2 vbn vss vss sg13_lv_nmos w=255.36u l=0.5u ng=96 as=4.932e-11 ad=4.852e-11 ps=0.0002978 pd=0.0002918 ; gm2 tail, 1.20 mA

* Latch node load RL1
XR1 vdda latp vss rppd w=4u l=10.48u b=0 ; RL1, 0.3 V drop at the latch node, 698 ohm
XR2 vdda latn vss rppd w=4u l=10.48u b=0 ; RL1, 0.3 V drop at the latch node, 698 ohm

* Split output load RL2 and RL3
* The output is tapped near the drain, because gm2's Miller capacitance sees the gain at the drain.
XR3 driven outn vss rppd w=10u l=0.57u b=0 ; RL2, between gm2 drain and the output tap, 22 ohm
XR4 drivep outp vss rppd w=10u l=0.57u b=0 ; RL2, between gm2 drain and the output tap, 22 ohm
XR5 vdda outn vss rppd w=4u l=6.15u b=0 ; RL3, 0.25 V output common-mode drop, 417 ohm
XR6 vdda outp vss rppd w=4u l=6.15u b=0 ; RL3, 0.25 V output common-mode drop, 417 ohm
.ends hyst
