* Weighted summer
.subckt summer hp hn lp ln outp outn vbn vdda vss

* Latch path pair
XM1 outn hp tail_hyst vss sg13_lv_nmos w=20.79u l=0.13u ng=12 as=4.47e-12 ad=3.95e-12 ps=2.941e-05 pd=2.535e-05 ; hyst pair, gm/ID 8, switched fully by the latch swing
XM2 outp hn tail_hyst vss sg13_lv_nmos w=20.79u l=0.13u ng=12 as=4.47e-12 ad=3.95e-12 ps=2.941e-05 pd=2.535e-05 ; hyst pair, gm/ID 8, switched fully by the latch swing

* Linear path pair
XM3 outn lp tail_lin vss sg13_lv_nmos w=19.48u l=0.13u ng=10 as=4.286e-12 ad=3.701e-12 ps=2.778e-05 pd=2.328e-05 ; lin pair, gm/ID 10, weight 0.50 of the hyst pair
XM4 outp ln tail_lin vss sg13_lv_nmos w=19.48u l=0.13u ng=10 as=4.286e-12 ad=3.701e-12 ps=2.778e-05 pd=2.328e-05 ; lin pair, gm/ID 10, weight 0.50 of the hyst pair

* Tails in the ratio of the path weights
XM5 tail_hyst vbn vss vss sg13_lv_nmos w=340.48u l=0.5u ng=128 as=6.549e-11 ad=6.469e-11 ps=0.000395 pd=0.0003891 ; hyst pair tail, 1.60 mA
XM6 tail_lin vbn vss vss sg13_lv_nmos w=170.24u l=0.5u ng=64 as=3.314e-11 ad=3.235e-11 ps=0.0002005 pd=0.0001946 ; lin pair tail, 0.80 mA

* Shared loads
XR1 vdda outp vss rppd w=4u l=2.3u b=0 ; shared load, 0.2 V drop at 167 ohm
XR2 vdda outn vss rppd w=4u l=2.3u b=0 ; shared load, 0.2 V drop at 167 ohm
.ends summer
