* CML to CMOS buffer
.subckt cml2cmos inp inn out vbn vdda vddd vss

* First gain stage
XM1 gain_n inp tail_first vss sg13_lv_nmos w=26u l=0.13u ng=10 as=5.72e-12 ad=4.94e-12 ps=3.56e-05 pd=2.98e-05 ; gm/ID 8 at 1 mA, gain about 2.4
XM2 gain_p inn tail_first vss sg13_lv_nmos w=26u l=0.13u ng=10 as=5.72e-12 ad=4.94e-12 ps=3.56e-05 pd=2.98e-05 ; gm/ID 8 at 1 mA, gain about 2.4
XM3 tail_first vbn vss vss sg13_lv_nmos w=425.6u l=0.5u ng=160 as=8.166e-11 ad=8.086e-11 ps=0.0004923 pd=0.0004864 ; 2 mA vbn mirror tail
XR1 vdda gain_n vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V drop keeps the next pair in saturation
XR2 vdda gain_p vss rppd w=2u l=2.04u b=0 ; 300 ohm, 0.3 V drop keeps the next pair in saturation

* Second gain stage
* The weakest summer pulses (+70 mV for 150 ps at ss_hot) only switch the mirror stage after two gain stages.
XM4 second_n gain_p tail_second vss sg13_lv_nmos w=19.52u l=0.13u ng=8 as=4.441e-12 ad=3.709e-12 ps=2.804e-05 pd=2.256e-05 ; gm/ID 8 at 0.75 mA, gain about 2.4
XM5 second_p gain_n tail_second vss sg13_lv_nmos w=19.52u l=0.13u ng=8 as=4.441e-12 ad=3.709e-12 ps=2.804e-05 pd=2.256e-05 ; gm/ID 8 at 0.75 mA, gain about 2.4
XM6 tail_second vbn vss vss sg13_lv_nmos w=319.2u l=0.5u ng=120 as=6.145e-11 ad=6.065e-11 ps=0.0003707 pd=0.0003648 ; 1.5 mA vbn mirror tail
XR3 vdda second_n vss rppd w=2u l=2.82u b=0 ; 400 ohm, 0.3 V drop keeps the next pair in saturation
XR4 vdda second_p vss rppd w=2u l=2.82u b=0 ; 400 ohm, 0.3 V drop keeps the next pair in saturation

* Mirror stage
* The gain stages switch this pair fully, so its tail can leave saturation near the crossing without moving the edges.
XM7 mirror second_p tail_stage vss sg13_lv_nmos w=13.86u l=0.13u ng=6 as=3.326e-12 ad=2.633e-12 ps=2.136e-05 pd=1.614e-05 ; gm/ID 5 at 1.5 mA, small gate load on the second gain stage
XM8 stage second_n tail_stage vss sg13_lv_nmos w=13.86u l=0.13u ng=6 as=3.326e-12 ad=2.633e-12 ps=2.136e-05 pd=1.614e-05 ; gm/ID 5 at 1.5 mA, small gate load on the second gain stage
XM9 mirror mirror vdda vdda sg13_lv_pmos w=21.2u l=0.13u ng=8 as=4.823e-12 ad=4.028e-12 ps=3.014e-05 pd=2.424e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM10 stage mirror vdda vdda sg13_lv_pmos w=21.2u l=0.13u ng=8 as=4.823e-12 ad=4.028e-12 ps=3.014e-05 pd=2.424e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM11 tail_stage vbn vss vss sg13_lv_nmos w=638.4u l=0.5u ng=240 as=1.221e-10 ad=1.213e-10 ps=0.0007355 pd=0.0007296 ; 3 mA vbn mirror tail, slews the stage node through weak pulses

* Inverters
XM12 middle stage vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44e-12 ad=1.14e-12 ps=1.088e-05 pd=8.28e-06 ; first inverter, sized against the stage node's slew
XM13 middle stage vddd vddd sg13_lv_pmos w=6.93u l=0.13u ng=7 as=1.465e-12 ad=1.465e-12 ps=1.088e-05 pd=1.088e-05 ; 1.15:1 evens out the stage node's rise and fall
XM14 out middle vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82e-12 ad=1.52e-12 ps=1.364e-05 pd=1.104e-05 ; output inverter into the flip-flop D pin and 20 fF
XM15 out middle vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58e-12 ad=2.28e-12 ps=1.916e-05 pd=1.656e-05 ; 1.5:1 for equal output edges
.ends cml2cmos
