* Linear path
.subckt lin inp inn fbp fbn outp outn vbn vdda vss

* Input pair gm1
XM1 latn inp tail1 vss sg13_lv_nmos w=7.8u l=0.13u ng=4 as=2.067e-12 ad=1.482e-12 ps=1.382e-05 pd=9.32e-06 ; gm1, gm/ID 8 at 0.60 mA, small to spare stage 3
XM2 latp inn tail1 vss sg13_lv_nmos w=7.8u l=0.13u ng=4 as=2.067e-12 ad=1.482e-12 ps=1.382e-05 pd=9.32e-06 ; gm1, gm/ID 8 at 0.60 mA, small to spare stage 3

* Feedback pair gm3
XM3 latn fbp tail3 vss sg13_lv_nmos w=13.12u l=0.13u ng=8 as=2.985e-12 ad=2.493e-12 ps=2.004e-05 pd=1.616e-05 ; gm3, gm/ID 12 at 0.3 mA, sets the loop gain and T with gm1
XM4 latp fbn tail3 vss sg13_lv_nmos w=13.12u l=0.13u ng=8 as=2.985e-12 ad=2.493e-12 ps=2.004e-05 pd=1.616e-05 ; gm3, gm/ID 12 at 0.3 mA, sets the loop gain and T with gm1

* Output pair gm2
XM5 driven latp tail2 vss sg13_lv_nmos w=29.28u l=0.13u ng=16 as=6.112e-12 ad=5.563e-12 ps=3.962e-05 pd=3.536e-05 ; gm2, gm/ID 10 at 1.20 mA, swings the summer pair fully
XM6 drivep latn tail2 vss sg13_lv_nmos w=29.28u l=0.13u ng=16 as=6.112e-12 ad=5.563e-12 ps=3.962e-05 pd=3.536e-05 ; gm2, gm/ID 10 at 1.20 mA, swings the summer pair fully

* Tails
XM7 tail1 vbn vss vss sg13_lv_nmos w=127.68u l=0.5u ng=48 as=2.506e-11 ad=2.426e-11 ps=0.0001518 pd=0.0001459 ; gm1 tail, 0.60 mA
XM8 tail3 vbn vss vss sg13_lv_nmos w=63.84u l=0.5u ng=24 as=1.293e-11 ad=1.213e-11 ps=7.888e-05 pd=7.296e-05 ; gm3 tail, 0.3 mA
XM9 tail2 vbn vss vss sg13_lv_nmos w=255.36u l=0.5u ng=96 as=4.932e-11 ad=4.852e-11 ps=0.0002978 pd=0.0002918 ; gm2 tail, 1.20 mA

* Latch node load RL1
XR1 vdda latp vss rppd w=4u l=6.58u b=0 ; RL1, 0.2 V drop at the latch node, 444 ohm
XR2 vdda latn vss rppd w=4u l=6.58u b=0 ; RL1, 0.2 V drop at the latch node, 444 ohm

* Split output load RL2 and RL3
* The output is tapped near the drain, because gm2's Miller capacitance sees the gain at the drain.
XR3 driven outn vss rppd w=10u l=1.99u b=0 ; RL2, between gm2 drain and the output tap, 59 ohm
XR4 drivep outp vss rppd w=10u l=1.99u b=0 ; RL2, between gm2 drain and the output tap, 59 ohm
XR5 vdda outn vss rppd w=4u l=4.87u b=0 ; RL3, 0.2 V output common-mode drop, 333 ohm
XR6 vdda outp vss rppd w=4u l=4.87u b=0 ; RL3, 0.2 V output common-mode drop, 333 ohm
.ends lin
