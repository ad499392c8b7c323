* Hysteresis latch
.subckt hyst inp inn fbp fbn outp outn vbn vdda vss

* Input pair gm1
XM1 latn inp tail1 vss sg13_lv_nmos w=19.48u l=0.13u ng=10 as=4.286e-12 ad=3.701e-12 ps=2.778e-05 pd=2.328e-05 ; gm1, gm/ID 10 at 0.80 mA, small to spare stage 3
XM2 latp inn tail1 vss sg13_lv_nmos w=19.48u l=0.13u ng=10 as=4.286e-12 ad=3.701e-12 ps=2.778e-05 pd=2.328e-05 ; gm1, gm/ID 10 at 0.80 mA, small to spare stage 3

* Feedback pair gm3
XM3 latn fbp tail3 vss sg13_lv_nmos w=16.62u l=0.13u ng=10 as=3.656e-12 ad=3.158e-12 ps=2.434e-05 pd=2.042e-05 ; gm3, gm/ID 12 at 0.38 mA, sets the loop gain and T with gm1
XM4 latp fbn tail3 vss sg13_lv_nmos w=16.62u l=0.13u ng=10 as=3.656e-12 ad=3.158e-12 ps=2.434e-05 pd=2.042e-05 ; gm3, gm/ID 12 at 0.38 mA, sets the loop gain and T with gm1

* Output pair gm2
XM5 driven latp tail2 vss sg13_lv_nmos w=29.22u l=0.13u ng=16 as=6.1e-12 ad=5.552e-12 ps=3.955e-05 pd=3.53e-05 ; gm2, gm/ID 10 at 1.20 mA, swings the summer pair fully
XM6 drivep latn tail2 vss sg13_lv_nmos w=29.22u l=0.13u ng=16 as=6.1e-12 ad=5.552e-12 ps=3.955e-05 pd=3.53e-05 ; gm2, gm/ID 10 at 1.20 mA, swings the summer pair fully

* Tails
XM7 tail1 vbn vss vss sg13_lv_nmos w=170.24u l=0.5u ng=64 as=3.314e-11 ad=3.235e-11 ps=0.0002005 pd=0.0001946 ; gm1 tail, 0.80 mA
XM8 tail3 vbn vss vss sg13_lv_nmos w=80.86u l=0.5u ng=30 as=1.617e-11 ad=1.536e-11 ps=9.825e-05 pd=9.226e-05 ; gm3 tail, 0.38 mA
XM9 tail2 vbn vss vss sg13_lv_nmos w=255.36u l=0.5u ng=96 as=4.932e-11 ad=4.852e-11 ps=0.0002978 pd=0.0002918 ; gm2 tail, 1.20 mA

* Latch node load RL1
XR1 vdda latp vss rppd w=4u l=7.56u b=0 ; RL1, 0.3 V drop at the latch node, 508 ohm
XR2 vdda latn vss rppd w=4u l=7.56u b=0 ; RL1, 0.3 V drop at the latch node, 508 ohm

* Split output load RL2 and RL3
* The output is tapped near the drain, because gm2's Miller capacitance sees the gain at the drain.
XR3 driven outn vss rppd w=10u l=0.57u b=0 ; RL2, between gm2 drain and the output tap, 22 ohm
XR4 drivep outp vss rppd w=10u l=0.57u b=0 ; RL2, between gm2 drain and the output tap, 22 ohm
XR5 vdda outn vss rppd w=4u l=6.15u b=0 ; RL3, 0.25 V output common-mode drop, 417 ohm
XR6 vdda outp vss rppd w=4u l=6.15u b=0 ; RL3, 0.25 V output common-mode drop, 417 ohm
.ends hyst
