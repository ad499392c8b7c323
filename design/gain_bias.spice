* Gain-holding bias for the pre-amp tails
.subckt gain_bias vbn line sense vbg vdda vss

* Replica of one pre-amp stage at an eighth of its current
* A loop moves the line until this replica's gain equals a ratio of rppd resistors, so the stages on vbg hold their gain over the corners.
* The loop closes outside the cell, from line to sense, so the servo bench can break it there.
XM1 out_a gate_top replica_tail vss sg13_lv_nmos w=2.29u l=0.13u ng=1 as=7.786e-13 ad=7.786e-13 ps=5.26e-06 pd=5.26e-06 ; replica input device, one finger of the pre-amp pair, gate at the top of the step
XM2 out_b gate_foot replica_tail vss sg13_lv_nmos w=2.29u l=0.13u ng=1 as=7.786e-13 ad=7.786e-13 ps=5.26e-06 pd=5.26e-06 ; replica input device, one finger of the pre-amp pair, gate at the foot of the step
XM3 replica_tail sense vss vss sg13_lv_nmos w=31.92u l=0.5u ng=12 as=6.863e-12 ad=6.065e-12 ps=4.24e-05 pd=3.648e-05 ; replica tail, 12 fingers of the pre-amp tail on the line
XR1 vdda load_a1 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR2 load_a1 load_a2 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR3 load_a2 load_a3 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR4 load_a3 load_a4 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR5 load_a4 load_a5 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR6 load_a5 load_a6 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR7 load_a6 load_a7 vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR8 load_a7 out_a vss rppd w=2u l=2.3u b=0 ; load unit of side a, one pre-amp load resistor
XR9 vdda load_b1 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR10 load_b1 load_b2 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR11 load_b2 load_b3 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR12 load_b3 load_b4 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR13 load_b4 load_b5 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR14 load_b5 load_b6 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR15 load_b6 load_b7 vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor
XR16 load_b7 out_b vss rppd w=2u l=2.3u b=0 ; load unit of side b, one pre-amp load resistor

* Limiter
* The target falls as M4 turns on, which happens as the tails near triode, so the loop gives up some gain at ss_hot to hold the tails' headroom.
* Far above the operating point it pulls out_a down hard, so no second operating point exists at full current.
XM4 out_a sense replica_tail vss sg13_lv_nmos w=2.5u l=1u ng=1 as=8.5e-13 ad=8.5e-13 ps=5.68e-06 pd=5.68e-06 ; limiter, conducts once the replica tail nears triode and lowers the gain the loop holds

* Small currents from one vbn finger
* M8 to M10 mirror a local diode fed from M6, so the step and the level shift track each other.
XR24 pdiode copy_drain vss rppd w=0.5u l=54.22u b=0 ; 28 kohm, drops 0.35 V so M5 runs near the reference's V_DS
XM5 copy_drain vbn vss vss sg13_lv_nmos w=2.66u l=0.5u ng=1 as=9.044e-13 ad=9.044e-13 ps=6e-06 pd=6e-06 ; vbn copy, 12.5 uA into the PMOS diode
XM6 pdiode pdiode vdda vdda sg13_lv_pmos w=25u l=0.5u ng=5 as=5.5e-12 ad=5.5e-12 ps=3.22e-05 pd=3.22e-05 ; PMOS diode of the small currents, 5 fingers of M18
XM18 sink_gate pdiode vdda vdda sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05 ; 2.5 uA copy of one finger of M6 into the local sink diode
XM19 sink_gate sink_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; local sink diode, gate of M8 to M10

* Input step
XR19 gate_top gate_foot vss rppd w=0.5u l=54.22u b=0 ; 28 kohm, input step of the replica at M8's current
XR20 gate_foot step_sink vss rppd w=0.5u l=14.32u b=0 ; 7.5 kohm, holds M8's drain near the level of M9 and M10
XM8 step_sink sink_gate vss vss sg13_lv_nmos w=1u l=1u ng=1 as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06 ; copy of M19, sinks the step current

* Replica gates at the output common mode
* The step current flows from taps two load units above the outputs, and its drop in R17, R18 and half of R19 brings the gates' mean down to the outputs' common mode, as in stages 2 and 3.
XR17 load_a6 gate_top vss rppd w=1u l=66.67u b=0 ; 17.3 kohm from side a's tap, 2 units above out_a, to the replica gates
XR18 load_b6 gate_top vss rppd w=1u l=66.67u b=0 ; 17.3 kohm from side b's tap, 2 units above out_b, to the replica gates

* Target gain as a level shift
* The step and the shift come from copies of one diode, so the target is a ratio of resistors.
XR21 out_a measured vss rppd w=0.5u l=14.32u b=0 ; 7.5 kohm, lowers side a's output into the error amplifier's range
XM9 measured sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 ; 4 copies of M19, level current of side a
XR22 out_b target vss rppd w=0.5u l=33.75u b=0 ; 17.48 kohm, side b's output lowered by the target gain times the step more
XM10 target sink_gate vss vss sg13_lv_nmos w=4u l=1u ng=4 as=1.06e-12 ad=7.6e-13 ps=8.12e-06 pd=5.52e-06 ; 4 copies of M19, level current of side b

* Error amplifier
* Its tail comes from vbn, so the loop starts from zero current without help.
XM11 amp_out measured amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; error amplifier input, side a
XM12 amp_mirror target amp_tail vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36e-12 ad=7.6e-13 ps=9.36e-06 pd=4.76e-06 ; error amplifier input, side b
XM13 amp_tail vbn vss vss sg13_lv_nmos w=10.64u l=0.5u ng=4 as=2.82e-12 ad=2.022e-12 ps=1.808e-05 pd=1.216e-05 ; vbn copy, 50 uA error amplifier tail, slews the Miller capacitor at power-up
XM14 amp_mirror amp_mirror vdda vdda sg13_lv_pmos w=20u l=1u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 ; PMOS mirror diode
XM15 amp_out amp_mirror vdda vdda sg13_lv_pmos w=20u l=1u ng=2 as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05 ; PMOS mirror output

* Output stage
XM16 line amp_out vdda vdda sg13_lv_pmos w=60u l=1u ng=6 as=1.44e-11 ad=1.14e-11 ps=8.288e-05 pd=6.228e-05 ; output stage, 3 times M14 at the sink's current, so the mirror sits balanced
XM17 line vbn vss vss sg13_lv_nmos w=15.96u l=0.5u ng=6 as=3.83e-12 ad=3.032e-12 ps=2.416e-05 pd=1.824e-05 ; vbn copy, 75 uA output sink, its gm puts the line pole above the loop's crossover
XC1 amp_out line cap_cmim w=14.09u l=14.09u ; 0.3 pF Miller compensation across the output stage

* Bottom plate of the Miller capacitor
* cap_cmim's model has none, so the Metal5 plate's area and fringe to substrate are added on the line side.
XCplate line vss cparasitic c=3.35f

* Filter the gate line
XR23 line vbg vss rppd w=1u l=5.53u b=0 ; 1.5 kohm between line and vbg, filters with the line capacitance
XC2 vbg vss cap_cmim w=25.77u l=25.77u ; 1 pF vbg decoupling against tail kickback
.ends gain_bias
