* Pre-amplifier stage
.subckt preamp_stage inp inn outp outn vbn vdda vss

* Input pair
XM1 outn inp tail vss sg13_lv_nmos w=18.32u l=0.13u ng=8 as=4.168e-12 ad=3.481e-12 ps=2.654e-05 pd=2.136e-05 ; gm/ID 8.5 at 0.6 mA, small because its gate and overlap load the stage before, 3.6 mV pair offset sigma
XM2 outp inn tail vss sg13_lv_nmos w=18.32u l=0.13u ng=8 as=4.168e-12 ad=3.481e-12 ps=2.654e-05 pd=2.136e-05 ; gm/ID 8.5 at 0.6 mA, small because its gate and overlap load the stage before, 3.6 mV pair offset sigma

* Tail
XM3 tail vbn vss vss sg13_lv_nmos w=255.36u l=0.5u ng=96 as=4.932e-11 ad=4.852e-11 ps=0.0002978 pd=0.0002918 ; 1.2 mA from the vbn unit

* Loads
XR1 vdda outn vss rppd w=2u l=2.3u b=0 ; 333 ohm for 0.2 V drop at 0.6 mA, 2 um wide for current density
XR2 vdda outp vss rppd w=2u l=2.3u b=0 ; 333 ohm for 0.2 V drop at 0.6 mA, 2 um wide for current density
.ends preamp_stage
