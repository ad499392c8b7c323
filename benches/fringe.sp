* Gate capacitance of merged and split fingers

* gm1 device of hyst as the schematic writes it, six fingers in one device
Vgate_merged gate_merged 0 DC 0.75 AC 1
Vdrain_merged drain_merged 0 DC {vdd-0.4}
Xmerged drain_merged gate_merged 0 0 sg13_lv_nmos w=10.74u l=0.13u ng=6 as=2.0406p ad=2.0406p ps=13.02u pd=13.02u pre_layout=0

* The same device as Magic writes it, one device a finger
Vgate_split gate_split 0 DC 0.75 AC 1
Vdrain_split drain_split 0 DC {vdd-0.4}
Xfinger1 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0
Xfinger2 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0
Xfinger3 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0
Xfinger4 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0
Xfinger5 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0
Xfinger6 drain_split gate_split 0 0 sg13_lv_nmos w=1.79u l=0.13u as=0.3401p ad=0.3401p ps=2.17u pd=2.17u pre_layout=0

.control
* Compare drain currents at the bias
op
let current_merged_ua = -1e6 * i(vdrain_merged)
let current_split_ua = -1e6 * i(vdrain_split)
echo "current_merged_ua = $&current_merged_ua"
echo "current_split_ua = $&current_split_ua"

* Read the gate capacitance at 1 GHz
ac lin 1 1g 1g
let gate_merged_ff = -1e15 * imag(i(vgate_merged)) / (2 * pi * 1e9)
let gate_split_ff = -1e15 * imag(i(vgate_split)) / (2 * pi * 1e9)
let difference_ff = gate_split_ff - gate_merged_ff

* Predict the difference from the kit's outer fringe, 0.2 fF a micron of gate edge, divided by ng
let predicted_ff = 2 * 0.2 * 10.74 * (1 - 1 / 6)
echo "gate_merged_ff = $&gate_merged_ff"
echo "gate_split_ff = $&gate_split_ff"
echo "difference_ff = $&difference_ff"
echo "predicted_ff = $&predicted_ff"
.endc
.end
