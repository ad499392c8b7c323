* Path coupling
.subckt path_coupling inp inn outp outn vss

* Series capacitors
* The bottom plate (MINUS) faces stage 3, which drives its substrate capacitance.
XC1 outp inp cap_cmim w=19.95u l=19.95u ; 600 fF, divider 0.95 against about 33 fF of path input
XC2 outn inn cap_cmim w=19.95u l=19.95u ; 600 fF, divider 0.95 against about 33 fF of path input

* Bias to the centre tap of stage 3
XR1 outp centre vss rppd w=0.5u l=19.31u b=0 ; 10 kohm, 6.4 ns differential and 12.7 ns common-mode time constant, 2.0% of the power-up step left after 50 ns
XR2 outn centre vss rppd w=0.5u l=19.31u b=0 ; 10 kohm, 6.4 ns differential and 12.7 ns common-mode time constant, 2.0% of the power-up step left after 50 ns
XR3 inp centre vss rppd w=0.5u l=38.65u b=0 ; 20 kohm, centre tap of stage 3 at a light load
XR4 inn centre vss rppd w=0.5u l=38.65u b=0 ; 20 kohm, centre tap of stage 3 at a light load

* Bottom plate parasitics
* cap_cmim's model has none, so the Metal5 plate's area and fringe to substrate are added here (5.52 fF each). The top plate is shielded by the bottom plate.
XCplate_p inp vss cparasitic c=5.52f
XCplate_n inn vss cparasitic c=5.52f
.ends path_coupling
