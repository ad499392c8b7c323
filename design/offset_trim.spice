* Offset trim DAC
.subckt offset_trim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 latp latn vbn vddd vss

* Buffer the code
* Each bit is inverted twice, so the pins see one small gate and both switch gates are driven here.
XMNA0 code_n0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA0 code_n0 trim0 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB0 code_p0 code_n0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB0 code_p0 code_n0 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA1 code_n1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA1 code_n1 trim1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB1 code_p1 code_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB1 code_p1 code_n1 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA2 code_n2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA2 code_n2 trim2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB2 code_p2 code_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB2 code_p2 code_n2 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA3 code_n3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA3 code_n3 trim3 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB3 code_p3 code_n3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB3 code_p3 code_n3 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA4 code_n4 trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA4 code_n4 trim4 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB4 code_p4 code_n4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB4 code_p4 code_n4 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA5 code_n5 trim5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA5 code_n5 trim5 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB5 code_p5 code_n5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB5 code_p5 code_n5 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA6 code_n6 trim6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA6 code_n6 trim6 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB6 code_p6 code_n6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB6 code_p6 code_n6 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA7 code_n7 trim7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA7 code_n7 trim7 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB7 code_p7 code_n7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB7 code_p7 code_n7 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNA8 code_n8 trim8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPA8 code_n8 trim8 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3
XMNB8 code_p8 code_n8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; code inverter, static
XMPB8 code_p8 code_n8 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; code inverter, matched to the NMOS at gm/ID 3

* Coarse sources on vbn
XMC4 node4 vbn vss vss sg13_lv_nmos w=0.49u l=0.5u ng=1 as=1.666e-13 ad=1.666e-13 ps=1.66e-06 pd=1.66e-06 ; 1 coarse unit of 2.31 uA on vbn
XMC5 node5 vbn vss vss sg13_lv_nmos w=0.98u l=0.5u ng=2 as=3.332e-13 ad=1.862e-13 ps=3.32e-06 pd=1.74e-06 ; 2 coarse units of 2.31 uA on vbn
XMC6 node6 vbn vss vss sg13_lv_nmos w=1.96u l=0.5u ng=4 as=5.194e-13 ad=3.724e-13 ps=5.06e-06 pd=3.48e-06 ; 4 coarse units of 2.31 uA on vbn
XMC7 node7 vbn vss vss sg13_lv_nmos w=3.92u l=0.5u ng=8 as=8.918e-13 ad=7.448e-13 ps=8.54e-06 pd=6.96e-06 ; 8 coarse units of 2.31 uA on vbn
XMC8 node8 vbn vss vss sg13_lv_nmos w=7.84u l=0.5u ng=16 as=1.637e-12 ad=1.49e-12 ps=1.55e-05 pd=1.392e-05 ; 16 coarse units of 2.31 uA on vbn

* Steer each coarse source to one latch node
* A high bit sinks its current from latp.
XMSP4 latp code_p4 node4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; steers 2.31 uA at the one-unit switch's density, narrow to keep the latch node light
XMSN4 latn code_n4 node4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; steers 2.31 uA at the one-unit switch's density, narrow to keep the latch node light
XMSP5 latp code_p5 node5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; steers 4.62 uA at the one-unit switch's density, narrow to keep the latch node light
XMSN5 latn code_n5 node5 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06 ; steers 4.62 uA at the one-unit switch's density, narrow to keep the latch node light
XMSP6 latp code_p6 node6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; steers 9.23 uA at the one-unit switch's density, narrow to keep the latch node light
XMSN6 latn code_n6 node6 vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=2.04e-13 ad=2.04e-13 ps=1.88e-06 pd=1.88e-06 ; steers 9.23 uA at the one-unit switch's density, narrow to keep the latch node light
XMSP7 latp code_p7 node7 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=4.08e-13 ad=2.28e-13 ps=3.76e-06 pd=1.96e-06 ; steers 18.47 uA at the one-unit switch's density, narrow to keep the latch node light
XMSN7 latn code_n7 node7 vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=4.08e-13 ad=2.28e-13 ps=3.76e-06 pd=1.96e-06 ; steers 18.47 uA at the one-unit switch's density, narrow to keep the latch node light
XMSP8 latp code_p8 node8 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=8.16e-13 ad=4.56e-13 ps=6.16e-06 pd=3.16e-06 ; steers 36.94 uA at the one-unit switch's density, narrow to keep the latch node light
XMSN8 latn code_n8 node8 vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=8.16e-13 ad=4.56e-13 ps=6.16e-06 pd=3.16e-06 ; steers 36.94 uA at the one-unit switch's density, narrow to keep the latch node light

* Split one coarse unit into sixteenths
* Every split unit that is on shares the same source and gate level, so the unit divides by width alone.
* The fixed unit on latn balances the sixteenth coarse unit, so the mid code (256) gives no differential current.
XMCF split vbn vss vss sg13_lv_nmos w=0.45u l=0.5u ng=1 as=1.53e-13 ad=1.53e-13 ps=1.58e-06 pd=1.58e-06 ; one coarse unit of 2.31 uA on vbn, split among the fine switches
XMSP0 latp code_p0 split vss sg13_lv_nmos w=0.15u l=2u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; 1 of 16 split units, 144 nA, long for matching
XMSN0 latn code_n0 split vss sg13_lv_nmos w=0.15u l=2u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; 1 of 16 split units, 144 nA, long for matching
XMSP1 latp code_p1 split vss sg13_lv_nmos w=0.3u l=2u ng=2 as=1.02e-13 ad=5.7e-14 ps=1.96e-06 pd=1.06e-06 ; 2 of 16 split units, 289 nA, long for matching
XMSN1 latn code_n1 split vss sg13_lv_nmos w=0.3u l=2u ng=2 as=1.02e-13 ad=5.7e-14 ps=1.96e-06 pd=1.06e-06 ; 2 of 16 split units, 289 nA, long for matching
XMSP2 latp code_p2 split vss sg13_lv_nmos w=0.6u l=2u ng=4 as=1.59e-13 ad=1.14e-13 ps=3.02e-06 pd=2.12e-06 ; 4 of 16 split units, 577 nA, long for matching
XMSN2 latn code_n2 split vss sg13_lv_nmos w=0.6u l=2u ng=4 as=1.59e-13 ad=1.14e-13 ps=3.02e-06 pd=2.12e-06 ; 4 of 16 split units, 577 nA, long for matching
XMSP3 latp code_p3 split vss sg13_lv_nmos w=1.2u l=2u ng=8 as=2.73e-13 ad=2.28e-13 ps=5.14e-06 pd=4.24e-06 ; 8 of 16 split units, 1154 nA, long for matching
XMSN3 latn code_n3 split vss sg13_lv_nmos w=1.2u l=2u ng=8 as=2.73e-13 ad=2.28e-13 ps=5.14e-06 pd=4.24e-06 ; 8 of 16 split units, 1154 nA, long for matching
XMSF latn vddd split vss sg13_lv_nmos w=0.15u l=2u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; fixed split unit on latn, centres the code range on zero
.ends offset_trim
