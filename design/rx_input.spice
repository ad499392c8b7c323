* Receiver input network
.subckt rx_input padp padn inp inn vcm vss

* Coupling capacitors
* The bottom plate (MINUS) faces the pad, where its substrate capacitance is driven by the channel.
XC1 inp padp cap_cmim w=7.25u l=7.25u ; 80 fF coupling capacitor
XC2 inn padn cap_cmim w=7.25u l=7.25u ; 80 fF coupling capacitor

* Termination to the common mode
XR1 inp vcm vss rppd w=2u l=4.89u b=0 ; 669 ohm, 70 ps decay with 105 fF on the input node
XR2 inn vcm vss rppd w=2u l=4.89u b=0 ; 669 ohm, 70 ps decay with 105 fF on the input node

* Common-mode decoupling
XC3 vcm vss cap_cmim w=16.28u l=16.28u ; 400 fF vcm decoupling
.ends rx_input
