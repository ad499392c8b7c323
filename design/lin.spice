* Linear path
.subckt lin inp inn fbp fbn outp outn vbn vbt vdda vss

* Input pair gm1
XM1 latn inp tail1 vss sg13_lv_nmos w=10.74u l=0.13u ng=6 as=2.578e-12 ad=2.041e-12 ps=1.72e-05 pd=1.302e-05 ; gm1, gm/ID 9 at 0.60 mA, small to spare stage 3
XM2 latp inn tail1 vss sg13_lv_nmos w=10.74u l=0.13u ng=6 as=2.578e-12 ad=2.041e-12 ps=1.72e-05 pd=1.302e-05 ; gm1, gm/ID 9 at 0.60 mA, small to spare stage 3

* Feedback pair gm3
XM3 latn fbp tail3 vss sg13_lv_nmos w=6.56u l=0.13u ng=4 as=1.738e-12 ad=1.246e-12 ps=1.196e-05 pd=8.08e-06 ; gm3, gm/ID 12 at 0.15 mA, sets the loop gain and T with gm1
XM4 latp fbn tail3 vss sg13_lv_nmos w=6.56u l=0.13u ng=4 as=1.738e-12 ad=1.246e-12 ps=1.196e-05 pd=8.08e-06 ; gm3, gm/ID 12 at 0.15 mA, sets the loop gain and T with gm1

* Output pair gm2
XM5 driven latp tail2 vss sg13_lv_nmos w=11.22u l=0.13u ng=6 as=2.693e-12 ad=2.132e-12 ps=1.784e-05 pd=1.35e-05 ; gm2, gm/ID 7 at 1.20 mA, swings the summer pair fully
XM6 drivep latn tail2 vss sg13_lv_nmos w=11.22u l=0.13u ng=6 as=2.693e-12 ad=2.132e-12 ps=1.784e-05 pd=1.35e-05 ; gm2, gm/ID 7 at 1.20 mA, swings the summer pair fully

* Tails
XM7 tail1 vbn vss vss sg13_lv_nmos w=127.68u l=0.5u ng=48 as=2.506e-11 ad=2.426e-11 ps=0.0001518 pd=0.0001459 ; gm1 tail, 0.60 mA
XM8 tail3 vbt vss vss sg13_lv_nmos w=31.92u l=0.5u ng=12 as=6.863e-12 ad=6.065e-12 ps=4.24e-05 pd=3.648e-05 ; gm3 tail, 0.15 mA
XM9 tail2 vbn vss vss sg13_lv_nmos w=255.36u l=0.5u ng=96 as=4.932e-11 ad=4.852e-11 ps=0.0002978 pd=0.0002918 ; gm2 tail, 1.20 mA

* Latch node load RL1
XR1 vdda latp vss rppd w=4u l=7.95u b=0 ; RL1, 0.2 V drop at the latch node, 533 ohm
XR2 vdda latn vss rppd w=4u l=7.95u b=0 ; RL1, 0.2 V drop at the latch node, 533 ohm

* Split output load RL2 and RL3
* The output is tapped near the drain, because gm2's Miller capacitance sees the gain at the drain.
XR3 driven outn vss rppd w=10u l=3.13u b=0 ; RL2, between gm2 drain and the output tap, 88 ohm
XR4 drivep outp vss rppd w=10u l=3.13u b=0 ; RL2, between gm2 drain and the output tap, 88 ohm
XR5 vdda outn vss rppd w=4u l=7.43u b=0 ; RL3, 0.3 V output common-mode drop, 500 ohm
XR6 vdda outp vss rppd w=4u l=7.43u b=0 ; RL3, 0.3 V output common-mode drop, 500 ohm
.ends lin
