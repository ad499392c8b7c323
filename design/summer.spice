* Weighted summer
.subckt summer hp hn lp ln outp outn vbn vdda vss

* Latch path pair
XM1 outn hp tail_hyst vss sg13_lv_nmos w=9.9u l=0.13u ng=6 as=2.376e-12 ad=1.881e-12 ps=1.608e-05 pd=1.218e-05 ; hyst pair, gm/ID 6, half width to lighten hyst's outputs, still switched by the latch swing
XM2 outp hn tail_hyst vss sg13_lv_nmos w=9.9u l=0.13u ng=6 as=2.376e-12 ad=1.881e-12 ps=1.608e-05 pd=1.218e-05 ; hyst pair, gm/ID 6, half width to lighten hyst's outputs, still switched by the latch swing

* Linear path pair
XM3 outn lp tail_lin vss sg13_lv_nmos w=18.3u l=0.13u ng=10 as=4.026e-12 ad=3.477e-12 ps=2.636e-05 pd=2.21e-05 ; lin pair, gm/ID 10, weight 0.50 of the hyst pair
XM4 outp ln tail_lin vss sg13_lv_nmos w=18.3u l=0.13u ng=10 as=4.026e-12 ad=3.477e-12 ps=2.636e-05 pd=2.21e-05 ; lin pair, gm/ID 10, weight 0.50 of the hyst pair

* Tails in the ratio of the path weights
XM5 tail_hyst vbn vss vss sg13_lv_nmos w=319.2u l=0.5u ng=120 as=6.145e-11 ad=6.065e-11 ps=0.0003707 pd=0.0003648 ; hyst pair tail, 1.50 mA
XM6 tail_lin vbn vss vss sg13_lv_nmos w=159.6u l=0.5u ng=60 as=3.112e-11 ad=3.032e-11 ps=0.0001883 pd=0.0001824 ; lin pair tail, 0.75 mA

* Shared loads
XR1 vdda outp vss rppd w=4u l=2.47u b=0 ; shared load, 0.2 V drop at 178 ohm
XR2 vdda outn vss rppd w=4u l=2.47u b=0 ; shared load, 0.2 V drop at 178 ohm
.ends summer
