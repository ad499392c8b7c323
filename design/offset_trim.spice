* Offset trim DAC
.subckt offset_trim trim0 trim1 trim2 trim3 trim4 latp latn vbn vddd vss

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

* Weighted sources on vbn
XMC0 node0 vbn vss vss sg13_lv_nmos w=0.39u l=0.5u ng=1 as=1.326e-13 ad=1.326e-13 ps=1.46e-06 pd=1.46e-06 ; 1 unit of 1.85 uA on vbn, tail length so it tracks gm1's tail
XMC1 node1 vbn vss vss sg13_lv_nmos w=0.78u l=0.5u ng=2 as=2.652e-13 ad=1.482e-13 ps=2.92e-06 pd=1.54e-06 ; 2 units of 1.85 uA on vbn, tail length so it tracks gm1's tail
XMC2 node2 vbn vss vss sg13_lv_nmos w=1.56u l=0.5u ng=4 as=4.134e-13 ad=2.964e-13 ps=4.46e-06 pd=3.08e-06 ; 4 units of 1.85 uA on vbn, tail length so it tracks gm1's tail
XMC3 node3 vbn vss vss sg13_lv_nmos w=3.12u l=0.5u ng=8 as=7.098e-13 ad=5.928e-13 ps=7.54e-06 pd=6.16e-06 ; 8 units of 1.85 uA on vbn, tail length so it tracks gm1's tail
XMC4 node4 vbn vss vss sg13_lv_nmos w=6.24u l=0.5u ng=16 as=1.303e-12 ad=1.186e-12 ps=1.37e-05 pd=1.232e-05 ; 16 units of 1.85 uA on vbn, tail length so it tracks gm1's tail
XMCF node_fixed vbn vss vss sg13_lv_nmos w=0.39u l=0.5u ng=1 as=1.326e-13 ad=1.326e-13 ps=1.46e-06 pd=1.46e-06 ; fixed unit of 1.85 uA, centres the code range on zero

* Steer each source to one latch node
* A high bit sinks its current from latp. The switches sit on both latch nodes, so keep them small.
XMSP0 latp code_p0 node0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; steers 1.8 uA at gm/ID 10, narrow to keep the latch node light
XMSN0 latn code_n0 node0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; steers 1.8 uA at gm/ID 10, narrow to keep the latch node light
XMSP1 latp code_p1 node1 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=6.12e-14 ad=6.12e-14 ps=1.04e-06 pd=1.04e-06 ; steers 3.7 uA at gm/ID 10, narrow to keep the latch node light
XMSN1 latn code_n1 node1 vss sg13_lv_nmos w=0.18u l=0.13u ng=1 as=6.12e-14 ad=6.12e-14 ps=1.04e-06 pd=1.04e-06 ; steers 3.7 uA at gm/ID 10, narrow to keep the latch node light
XMSP2 latp code_p2 node2 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=1.224e-13 ad=1.224e-13 ps=1.4e-06 pd=1.4e-06 ; steers 7.4 uA at gm/ID 10, narrow to keep the latch node light
XMSN2 latn code_n2 node2 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=1.224e-13 ad=1.224e-13 ps=1.4e-06 pd=1.4e-06 ; steers 7.4 uA at gm/ID 10, narrow to keep the latch node light
XMSP3 latp code_p3 node3 vss sg13_lv_nmos w=0.72u l=0.13u ng=2 as=2.448e-13 ad=1.368e-13 ps=2.8e-06 pd=1.48e-06 ; steers 14.8 uA at gm/ID 10, narrow to keep the latch node light
XMSN3 latn code_n3 node3 vss sg13_lv_nmos w=0.72u l=0.13u ng=2 as=2.448e-13 ad=1.368e-13 ps=2.8e-06 pd=1.48e-06 ; steers 14.8 uA at gm/ID 10, narrow to keep the latch node light
XMSP4 latp code_p4 node4 vss sg13_lv_nmos w=1.44u l=0.13u ng=2 as=4.896e-13 ad=2.736e-13 ps=4.24e-06 pd=2.2e-06 ; steers 29.5 uA at gm/ID 10, narrow to keep the latch node light
XMSN4 latn code_n4 node4 vss sg13_lv_nmos w=1.44u l=0.13u ng=2 as=4.896e-13 ad=2.736e-13 ps=4.24e-06 pd=2.2e-06 ; steers 29.5 uA at gm/ID 10, narrow to keep the latch node light
XMSPF latp vss node_fixed vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; fixed unit's switch pair, loads both latch nodes like a bit
XMSNF latn vddd node_fixed vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=5.1e-14 ad=5.1e-14 ps=9.8e-07 pd=9.8e-07 ; fixed unit's switch pair, loads both latch nodes like a bit
.ends offset_trim
