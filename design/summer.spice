* Weighted summer
.subckt summer hp hn lp ln outp outn vbn vdda vss

* Latch path pair
XM1 outn hp tail_hyst vss sg13_lv_nmos w=19.44u l=0.13u ng=12 as=4.18e-12 ad=3.694e-12 ps=2.784e-05 pd=2.4e-05 ; hyst pair, gm/ID 8, switched fully by the latch swing
XM2 outp hn tail_hyst vss sg13_lv_nmos w=19.44u l=0.13u ng=12 as=4.18e-12 ad=3.694e-12 ps=2.784e-05 pd=2.4e-05 ; hyst pair, gm/ID 8, switched fully by the latch swing

* Linear path pair
XM3 outn lp tail_lin vss sg13_lv_nmos w=21.96u l=0.13u ng=12 as=4.721e-12 ad=4.172e-12 ps=3.078e-05 pd=2.652e-05 ; lin pair, gm/ID 10, weight 0.60 of the hyst pair
XM4 outp ln tail_lin vss sg13_lv_nmos w=21.96u l=0.13u ng=12 as=4.721e-12 ad=4.172e-12 ps=3.078e-05 pd=2.652e-05 ; lin pair, gm/ID 10, weight 0.60 of the hyst pair

* Tails in the ratio of the path weights
XM5 tail_hyst vbn vss vss sg13_lv_nmos w=319.2u l=0.5u ng=120 as=6.145e-11 ad=6.065e-11 ps=0.0003707 pd=0.0003648 ; hyst pair tail, 1.50 mA
XM6 tail_lin vbn vss vss sg13_lv_nmos w=191.52u l=0.5u ng=72 as=3.719e-11 ad=3.639e-11 ps=0.0002248 pd=0.0002189 ; lin pair tail, 0.90 mA

* Shared loads
XR1 vdda outp vss rppd w=4u l=2.3u b=0 ; shared load, 0.2 V drop at 167 ohm
XR2 vdda outn vss rppd w=4u l=2.3u b=0 ; shared load, 0.2 V drop at 167 ohm
.ends summer
