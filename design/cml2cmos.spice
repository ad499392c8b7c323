* CML to CMOS buffer
.subckt cml2cmos inp inn out vbn vdda vddd vss

* Equalizing gain stage
* Each source has its own tail, and R3 with C1 joins them. The stage gives less DC gain to the summer's long runs and keeps
* its gain for the single bits that follow them, which reach only about 45 mV at ss_hot.
XM1 gain_n inp source_n vss sg13_lv_nmos w=148.09u l=0.13u ng=59 as=2.851e-11 ad=2.851e-11 ps=0.0001733 pd=0.0001733 ; gm/ID 14 at 1 mA, low V_GS for the tail under the low input
XM2 gain_p inn source_p vss sg13_lv_nmos w=148.09u l=0.13u ng=59 as=2.851e-11 ad=2.851e-11 ps=0.0001733 pd=0.0001733 ; gm/ID 14 at 1 mA, low V_GS for the tail under the low input
XM3 source_n vbn vss vss sg13_lv_nmos w=212.8u l=0.5u ng=80 as=4.123e-11 ad=4.043e-11 ps=0.0002491 pd=0.0002432 ; 1 mA vbn mirror tail, one for each source
XM4 source_p vbn vss vss sg13_lv_nmos w=212.8u l=0.5u ng=80 as=4.123e-11 ad=4.043e-11 ps=0.0002491 pd=0.0002432 ; 1 mA vbn mirror tail, one for each source
XR1 vdda gain_n vss rppd w=2u l=1.43u b=0 ; 220 ohm, a 0.22 V drop leaves the next tail its headroom
XR2 vdda gain_p vss rppd w=2u l=1.43u b=0 ; 220 ohm, a 0.22 V drop leaves the next tail its headroom
XR3 source_n source_p vss rppd w=1u l=2.44u b=0 ; 0.7 kohm, DC gain down by 6 against the summer's long runs
XC1 source_n source_p cap_cmim w=15.22u l=15.22u ; 350 fF, zero at 0.65 GHz restores the gain of single bits
XCplate source_p vss cparasitic c=3.73f ; Metal5 bottom plate of C1, which the model leaves out

* Second gain stage
XM5 second_n gain_p tail_second vss sg13_lv_nmos w=65.52u l=0.13u ng=26 as=1.32e-11 ad=1.245e-11 ps=8.104e-05 pd=7.54e-05 ; gm/ID 12 at 0.75 mA, gain about 2.6
XM6 second_p gain_n tail_second vss sg13_lv_nmos w=65.52u l=0.13u ng=26 as=1.32e-11 ad=1.245e-11 ps=8.104e-05 pd=7.54e-05 ; gm/ID 12 at 0.75 mA, gain about 2.6
XM7 tail_second vbn vss vss sg13_lv_nmos w=319.2u l=0.5u ng=120 as=6.145e-11 ad=6.065e-11 ps=0.0003707 pd=0.0003648 ; 1.5 mA vbn mirror tail
XR4 vdda second_n vss rppd w=2u l=1.99u b=0 ; 293 ohm, a 0.22 V drop leaves the next tail its headroom
XR5 vdda second_p vss rppd w=2u l=1.99u b=0 ; 293 ohm, a 0.22 V drop leaves the next tail its headroom

* Third gain stage
* Its drop is larger than the others', because the mirror-stage tail below is in triode at the slow corners anyway. The lower
* low level keeps the mirror pair's off side off with low rppd, and a larger drop loses the narrowest pulses of weak dies at ss_hot.
XM8 third_n second_p tail_third vss sg13_lv_nmos w=65.52u l=0.13u ng=26 as=1.32e-11 ad=1.245e-11 ps=8.104e-05 pd=7.54e-05 ; gm/ID 12 at 0.75 mA, gain about 3.1
XM9 third_p second_n tail_third vss sg13_lv_nmos w=65.52u l=0.13u ng=26 as=1.32e-11 ad=1.245e-11 ps=8.104e-05 pd=7.54e-05 ; gm/ID 12 at 0.75 mA, gain about 3.1
XM10 tail_third vbn vss vss sg13_lv_nmos w=319.2u l=0.5u ng=120 as=6.145e-11 ad=6.065e-11 ps=0.0003707 pd=0.0003648 ; 1.5 mA vbn mirror tail
XR6 vdda third_n vss rppd w=2u l=2.4u b=0 ; 347 ohm, a 0.26 V drop lowers the mirror pair's low level with low rppd
XR7 vdda third_p vss rppd w=2u l=2.4u b=0 ; 347 ohm, a 0.26 V drop lowers the mirror pair's low level with low rppd

* Mirror stage
XM11 mirror third_p tail_stage vss sg13_lv_nmos w=13.86u l=0.13u ng=6 as=3.326e-12 ad=2.633e-12 ps=2.136e-05 pd=1.614e-05 ; gm/ID 5 at 1.5 mA, small gate load on the third gain stage
XM12 stage third_n tail_stage vss sg13_lv_nmos w=13.86u l=0.13u ng=6 as=3.326e-12 ad=2.633e-12 ps=2.136e-05 pd=1.614e-05 ; gm/ID 5 at 1.5 mA, small gate load on the third gain stage
XM13 mirror mirror vdda vdda sg13_lv_pmos w=21.2u l=0.13u ng=8 as=4.823e-12 ad=4.028e-12 ps=3.014e-05 pd=2.424e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM14 stage mirror vdda vdda sg13_lv_pmos w=21.2u l=0.13u ng=8 as=4.823e-12 ad=4.028e-12 ps=3.014e-05 pd=2.424e-05 ; gm/ID 4 at 1.5 mA, fast mirror pole
XM15 tail_stage vbn vss vss sg13_lv_nmos w=638.4u l=0.5u ng=240 as=1.221e-10 ad=1.213e-10 ps=0.0007355 pd=0.0007296 ; 3 mA vbn mirror tail, slews the stage node through weak pulses

* Inverters
XM16 middle stage vss vss sg13_lv_nmos w=6u l=0.13u ng=6 as=1.44e-12 ad=1.14e-12 ps=1.088e-05 pd=8.28e-06 ; first inverter, sized against the stage node's slew
XM17 middle stage vddd vddd sg13_lv_pmos w=7.52u l=0.13u ng=8 as=1.711e-12 ad=1.429e-12 ps=1.304e-05 pd=1.056e-05 ; 1.25:1 evens out the stage node's rise and fall
XM18 out middle vss vss sg13_lv_nmos w=8u l=0.13u ng=8 as=1.82e-12 ad=1.52e-12 ps=1.364e-05 pd=1.104e-05 ; output inverter into the flip-flop D pin and 20 fF
XM19 out middle vddd vddd sg13_lv_pmos w=12u l=0.13u ng=12 as=2.58e-12 ad=2.28e-12 ps=1.916e-05 pd=1.656e-05 ; 1.5:1 for equal output edges
.ends cml2cmos
