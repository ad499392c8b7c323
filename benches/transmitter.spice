* Bench transmitter
.subckt transmitter data_p data_n padp padn vddd vss rseries=950

* Drive the inverters through a source impedance
Rgate_p data_p gate_p 50
Rgate_n data_n gate_n 50

* Output inverters
XMNp drive_p gate_n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMPp drive_p gate_n vddd vddd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
XMNn drive_n gate_p vss vss sg13_lv_nmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u
XMPn drive_n gate_p vddd vddd sg13_lv_pmos w=8u l=0.13u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* Attenuate to the pads, about 50 ohm behind each pad
Rseries_p drive_p padp {rseries}
Rshunt_p padp vss 50
Rseries_n drive_n padn {rseries}
Rshunt_n padn vss 50

* Bump capacitance
Cbump_p padp vss 30f
Cbump_n padn vss 30f
.ends transmitter
