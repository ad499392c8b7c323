* Injection driver
.subckt inj_driver test_data test_en inp inn vddd vss

* Complementary data
XMINV dn test_data vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1 as=4.42e-13 ad=4.42e-13 ps=3.28e-06 pd=3.28e-06 ; 2.6 times the unit, so the inverted path keeps up with the pass gate on a rising edge
XMPINV dn test_data vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; data inverter, balanced edges
* An always-on pass gate gives the true data the inverter's delay, so the two injected steps line up
XMPASS dp vddd test_data vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; always-on pass gate, matches the inverter's delay
XMPPASS dp vss test_data vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; always-on pass gate, matches the inverter's delay

* Gate with test_en
* The true side parks low through a NAND and the inverted side parks high through a NOR, so the driver rests at a data 0 and the first 1 after test_en is a full differential edge.
XMENINV test_en_n test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06 ; enable inverter, static while the test runs
XMPENINV test_en_n test_en vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=3.808e-13 ad=3.808e-13 ps=2.92e-06 pd=2.92e-06 ; enable inverter, static while the test runs
XMNANDP1 ap dp xp vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06 ; stacked pair at twice the width, fan-out 3
XMNANDP2 xp test_en vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=2.516e-13 ad=2.516e-13 ps=2.16e-06 pd=2.16e-06 ; stacked pair at twice the width, fan-out 3
XMPNANDP1 ap dp vddd vddd sg13_lv_pmos w=0.82u l=0.13u ng=1 as=2.788e-13 ad=2.788e-13 ps=2.32e-06 pd=2.32e-06 ; output inverter over fan-out 3
XMPNANDP2 ap test_en vddd vddd sg13_lv_pmos w=0.82u l=0.13u ng=1 as=2.788e-13 ad=2.788e-13 ps=2.32e-06 pd=2.32e-06 ; output inverter over fan-out 3
XMNORN1 an dn vss vss sg13_lv_nmos w=0.59u l=0.13u ng=1 as=2.006e-13 ad=2.006e-13 ps=1.86e-06 pd=1.86e-06 ; 1.6 times the unit, also discharges the stacked PMOS
XMNORN2 an test_en_n vss vss sg13_lv_nmos w=0.59u l=0.13u ng=1 as=2.006e-13 ad=2.006e-13 ps=1.86e-06 pd=1.86e-06 ; 1.6 times the unit, also discharges the stacked PMOS
XMPNORN1 an dn xn vddd sg13_lv_pmos w=1.65u l=0.13u ng=1 as=5.61e-13 ad=5.61e-13 ps=3.98e-06 pd=3.98e-06 ; stacked pair at twice the width, fan-out 3
XMPNORN2 xn test_en_n vddd vddd sg13_lv_pmos w=1.65u l=0.13u ng=1 as=5.61e-13 ad=5.61e-13 ps=3.98e-06 pd=3.98e-06 ; stacked pair at twice the width, fan-out 3

* Output inverters, drvp low and drvn high while parked
XMOUTP drvp ap vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 as=3.74e-13 ad=2.09e-13 ps=3.56e-06 pd=1.86e-06 ; 15 ps edge into 4.1 fF
XMPOUTP drvp ap vddd vddd sg13_lv_pmos w=2.48u l=0.13u ng=2 as=8.432e-13 ad=4.712e-13 ps=6.32e-06 pd=3.24e-06 ; matched to the NMOS by current per um at gm/ID 3
XMOUTN drvn an vss vss sg13_lv_nmos w=1.1u l=0.13u ng=2 as=3.74e-13 ad=2.09e-13 ps=3.56e-06 pd=1.86e-06 ; 15 ps edge into 4.1 fF
XMPOUTN drvn an vddd vddd sg13_lv_pmos w=2.48u l=0.13u ng=2 as=8.432e-13 ad=4.712e-13 ps=6.32e-06 pd=3.24e-06 ; matched to the NMOS by current per um at gm/ID 3

* Injection capacitors, top plate on the input node
XCP inp drvp cap_cmim w=1.14u l=1.14u ; 2.13 fF, smallest cap_cmim, for 100 mVp-p with the pads floating
XCN inn drvn cap_cmim w=1.14u l=1.14u ; 2.13 fF, smallest cap_cmim, for 100 mVp-p with the pads floating
.ends inj_driver
