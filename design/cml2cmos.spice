* CML to CMOS buffer
.subckt cml2cmos inp inn out vbn vdda vddd vss

* Gain stage
XM1 gain_n inp tail_gain vss sg13_lv_nmos w=25.99u l=0.13u ng=10 as=5.718e-12 ad=4.938e-12 ps=3.559e-05 pd=2.979e-05 ; gm/ID 8 at 1 mA, gain 2.4 lifts the summer's weakest pulses
XM2 gain_p inn tail_gain vss sg13_lv_nmos w=25.99u l=0.13u ng=10 as=5.718e-12 ad=4.938e-12 ps=3.559e-05 pd=2.979e-05 ; gm/ID 8 at 1 mA, gain 2.4 lifts the summer's weakest pulses
XM3 tail_gain vbn vss vss sg13_lv_nmos w=425.6u l=0.5u ng=160 as=8.166e-11 ad=8.086e-11 ps=0.0004923 pd=0.0004864 ; 2.0 mA vbn mirror tail
XR1 vdda gain_n vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V drop, swing enough to switch the mirror stage
XR2 vdda gain_p vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V drop, swing enough to switch the mirror stage

* Mirror stage
* The gain stage switches this pair fully, so its tail can leave saturation near the crossing without moving the edges.
XM4 mirror gain_p tail_stage vss sg13_lv_nmos w=13.83u l=0.13u ng=6 as=3.319e-12 ad=2.628e-12 ps=2.132e-05 pd=1.611e-05 ; gm/ID 5 at 1.5 mA, small gate load on the gain stage
XM5 stage gain_n tail_stage vss sg13_lv_nmos w=13.83u l=0.13u ng=6 as=3.319e-12 ad=2.628e-12 ps=2.132e-05 pd=1.611e-05 ; gm/ID 5 at 1.5 mA, small gate load on the gain stage
XM6 mirror mirror vdda vdda sg13_lv_pmos w=21.24u l=0.13u ng=8 as=4.832e-12 ad=4.036e-12 ps=3.019e-05 pd=2.428e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM7 stage mirror vdda vdda sg13_lv_pmos w=21.24u l=0.13u ng=8 as=4.832e-12 ad=4.036e-12 ps=3.019e-05 pd=2.428e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM8 tail_stage vbn vss vss sg13_lv_nmos w=638.4u l=0.5u ng=240 as=1.221e-10 ad=1.213e-10 ps=0.0007355 pd=0.0007296 ; 3.0 mA vbn mirror tail

* Inverters
XM9 middle stage vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 ; first inverter, sized against the stage node's slew
XM10 middle stage vddd vddd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 ; 1:1 puts the threshold mid-rail, the kit's pmos is strong
XM11 out middle vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82e-12 ad=1.52e-12 ps=1.364e-05 pd=1.104e-05 ; output inverter into the flip-flop D pin and 20 fF
XM12 out middle vddd vddd sg13_lv_pmos w=12u l=0.13u ng=8 as=2.73e-12 ad=2.28e-12 ps=1.864e-05 pd=1.504e-05 ; 1.5:1 for equal output edges
.ends cml2cmos
