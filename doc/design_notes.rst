Design notes
============

Each note below records a failure met while the receiver was designed, with its cause and the fix taken. Figures come from schematic runs of the named bench through ``signoff sim`` unless the note says otherwise.

Gate capacitance missing from the sizing tables
-----------------------------------------------

The first gm/ID tables gave 0.37 fF/um of gate capacitance and an fT of 88 GHz for sg13_lv_nmos at L = 0.13 um and gm/ID of 10. An AC run of one device measured 1.25 fF/um, so every bandwidth estimate was three times too optimistic. The PSP model reports its intrinsic charges apart from the overlap capacitances ``cgsol`` and ``cgdol``, and the sweep had saved only the former. The sweep now saves both, and the tables add them, which gives an fT of 26 GHz at gm/ID of 10 and 37 GHz at gm/ID of 8.

Latch missed the real pulse
---------------------------

The first hysteresis latch had a static threshold of 50 mV at its input, yet it did not flip on a 105 mV pulse with a 70 ps decay. The latch node carried about 130 fF, mostly the Miller capacitance of the gm2 pair, so regeneration was slower than the pulse. gm1 and gm3 were made smaller, gm2 moved to gm/ID of 7, and RL2 was shortened.

Isolated one-bit pulses lost at ss_hot
--------------------------------------

With the first dual path the summer output read the pattern 0101 as 0000 at ss_hot, 36 errors in 127 bits. An isolated one-bit pulse reached about 61 mV at the latch input against a threshold of 34 mV, and the falling pulse arrived before the latch had finished regenerating. The fix lowered the threshold to 18 mV at ss_hot, moved gm2 to gm/ID of 7 to shorten the regeneration, and raised the weight of the linear path from 0.5 to 0.67, so the summer follows the pulse while the latch is still turning. Raising the gm3 tail to 0.45 mA to lift the threshold at tt closed the ss_hot eye to 0.15 UI, so the tail stays at 0.42 mA.

Middlebrook probe copies coupled through one driver
---------------------------------------------------

The first loop bench gave a wrong loop gain because the voltage-injected and current-injected copies of the linear path shared one pre-amp driver. The large AC swing of the current-injected copy coupled through the Miller capacitance into the other copy. Each copy now has its own driver.

Transmitter swing bent against the attenuator
---------------------------------------------

Calibrating the input amplitude by scaling the attenuator once gave 79 mVp-p instead of 100 mVp-p, because the output resistance of the transmitter's inverters adds to the series resistor and changes with the current. The inverters were made twice as wide, and the bench now fits the swing twice by secant on the first two pulses of the lead-in, which lands within 0.5% of 100 mVp-p at every corner.

Calibration values lost across runs
-----------------------------------

In ngspice, the vectors made by ``let`` belong to the plot of the analysis that made them, so after ``reset`` and a new ``tran`` they are gone, and an ``echo`` of them fails. The benches keep values that cross analyses in variables made by ``set``. Braces are not evaluated in a control section either, so the pre-amp and buffer benches carry stimulus parameters into it through 0 V sources read at the operating point.

Buffer swallowed narrow summer pulses
-------------------------------------

The first cml2cmos, an NMOS pair with a PMOS mirror load and two inverters, gave 9 errors at tt and 5 at ss_cold while the summer output itself had none. Its delay was about 140 ps, spent mostly in slewing the high-impedance mirror node, and its first inverter, sized 2 to 1, switched near 0.85 V. One-bit summer pulses 75 to 100 ps wide were lost. A resistively loaded gain stage now drives the mirror stage, and the inverters are sized nearer to equal strength, which cleared the errors at tt, ss_cold and ff_cold.

Resistive stage into inverters does not reach the rails
-------------------------------------------------------

A buffer made of one resistively loaded stage with a large load, driving inverters directly, was tried to avoid the mirror. With the input common mode at vdd - 0.2 V the pair's source sits near 0.4 V, so the low output level cannot fall below about 0.45 V at tt before the off device conducts. The stage's common mode then sits above any plain inverter threshold, and the gap moves by about 50 mV over the corners, which gave duty-cycle errors of 0.10 to 0.2 UI. Cross-coupled keepers between the two sides added hysteresis that dropped short pulses. The mirror stage was kept.

Buffer bench drove the buffer too well
--------------------------------------

The first buffer bench drove cml2cmos from a pre-amp stage fed with 25 ps PRBS7 edges, so its delay and duty-cycle figures were better than in the receiver. The bench now drives it from a summer instance whose edges are slowed to the summer's own in the prbs5g run.

vlnggen names its library after a .v source
-------------------------------------------

ngspice's vlnggen takes the name of its shared library from a Verilog source ending in .v, and with only SystemVerilog sources it writes a library named .so. The make rule renames it to build/cosim/acrx_bist_cosim.so.

Test logic missed timing at the slow corner
-------------------------------------------

The first routed acrx_bist missed setup by 0.20 ns on tx_data and by 0.13 ns on the error counter, and hold by 0.03 ns on rx_data. The constraints now split the 1.6 ns round trip as the receiver uses it (tx_data within 1.1 ns of the clock, rx_data arriving 0.5 to 1.5 ns after it), and each check is registered one cycle before it reaches the counters.

Side pin against the power ring
-------------------------------

A Metal3 clk pin on the side of the block gave one spacing violation against the via stack of the power ring that the router could not clear. The pins are now placed on the top and bottom edges only.

One gain stage could not resolve weak summer pulses
---------------------------------------------------

At ss_hot the summer's weakest bits, isolated ones inside 0101 runs, reach only 70 to 80 mV differential for about 150 ps, while ordinary bits swing about 250 mV. The buffer with one resistive gain stage ahead of its mirror stage read 1 to 3 of them wrong at rx_out while the summer output itself had none. A lower gain-stage drop of 0.22 V, a mirror pair at gm/ID of 8 to 10, and a push-pull converter with an NMOS mirror each did worse (up to 10 errors, or duty-cycle errors of 0.13 to 0.4 UI). A second resistive gain stage, for a gain of about 5 ahead of a mirror stage of half the size, cleared every corner. The buffer now draws 4.45 mA at tt against the 1.2 mA of the first budget.

Latch threshold falls steeply at ss_hot
---------------------------------------

The threshold T referred to the receiver input is set by the gm3 tail against the gm1 pair, and it is far steeper in the gm3 current at ss_hot than at tt. With 0.42 mA it is 10 mV at tt and 6.9 mV at ss_hot, with 0.355 mA it is 8.9 mV and 6.2 mV. A gm3 tail that tracks the pre-amp gain, as the plan describes, is the fix and is not built yet. Meanwhile the gm2 pair moved to gm/ID of 9 with the gm3 tail at 0.245 mA, which flattens T over the corners (6.2 mV at ss_hot, 6.8 mV at tt, 7.1 mV at ss_cold) and let the sensitivity reach 75 mVp-p at tt. T at ss_hot sits at about 1.1 offset sigma, so the untrimmed yield at 100 mVp-p still has to be measured.

Lower gm/ID on gm2 collapsed the threshold at ss_hot
----------------------------------------------------

Moving the latch's gm2 pair to gm/ID of 5 made 70 to 80 mVp-p error-free at tt, but T at ss_hot fell to 0.95 mV. The pair had less gain and its tail lost headroom at ss_hot, so the loop gain of the latch collapsed there, and raising the gm3 current to compensate raised T at tt far faster than at ss_hot. The pair went the other way, to gm/ID of 9, with less gm3 current.

Replica level taken from vbn latched at full current
----------------------------------------------------

The first replica reference set the gate of its replica device from a vbn mirror into a resistor. That closed a loop with a second stable state: a high vbn starved the replica device through the lower level, which raised vbn further. The oppoint bench at ss_hot and ss_cold found every tail at several times its design current. The level now comes from a resistor divider of vdda, which has no such state. With the replica device at gm/ID of 12, tails in saturation stay within -7% to +4% of design at ss_hot and ss_cold (oppoint bench, schematic), where the plain diode gave -10% to -18%. At ff_cold the divider sits lower than a CML common mode, so tails run 6% to 15% high.

Pre-amp bandwidth against tail headroom
---------------------------------------

With path_coupling on stage 3 the first pre-amp gives 8.7 dB and 4.43 GHz at ss_hot, and its tails keep only 16 mV above V_DSsat there, because a vbn tail needs about 200 mV of V_DSsat at ss_hot. Raising the pair's gm/ID lowers V_GS and restores the margin, but the fT falls with it. At 1.2 mA per stage, gm/ID 10.5 gave 84 mV of margin with 2.77 GHz. At 2.4 mA, gm/ID 9.6 and a 0.17 V drop gave 51 to 55 mV, 10.2 dB and 4.76 GHz (preamp and oppoint benches, ss_hot, schematic). Neutralisation does not help at a stage gain near 1.5, because the cross-coupled capacitor costs the output as much as it saves the input.

Wider pre-amp pairs starve the bench transmitter
------------------------------------------------

Stage 1 shares its cell with stages 2 and 3, so a pre-amp at 2.4 mA per stage put 50 fF on each input node instead of about 18 fF, and the termination fell from 669 to 512 ohm. In prbs5g at ss_hot the bench transmitter then fell short of 100 mVp-p at the pre-amp input, its calibration drove the series resistor below zero, and the run stopped. At 1.6 mA the same happened. The pre-amp stays at the first cut's size until stage 1 can be a cell of its own.

Buffer mirror stage does not fit 1.08 V
---------------------------------------

The mirror stage of cml2cmos stacks the PMOS diode, the pair and the tail. At ss_hot the tail keeps 49 mV of V_DS against 201 mV of V_DSsat and carries 47% of its current (oppoint bench, schematic). A pair at gm/ID of 12, a PMOS mirror at gm/ID of 10 and 0.2 V gain-stage drops gave 96 to 131 mV of margin at ss_hot and ss_cold, but the buffer bench delay rose from 126 to 227 ps at tt with 0.34 UI of duty-cycle error. A PMOS mirror at gm/ID of 4 with the same pair left the tail at -72 mV, because the diode pulled the pair into triode. The original mirror stage behind 0.2 V gain stages gave 149 ps at tt and no margin, and a pair at gm/ID of 10 with a PMOS mirror at 7 gave -3.5 mV with 184 ps. The first cut's buffer is kept.

One bit lost at rx_out at ss_hot with path_coupling
---------------------------------------------------

With path_coupling in the receiver and the first pre-amp, prbs5g at ss_hot reads one error at rx_out while the summer output has none. The summer eye is 0.76 UI with the plain diode reference and 0.70 UI with the replica reference, and tt stays error-free with 0.81 to 0.82 UI (prbs5g, schematic). The buffer's weak-pulse margin at ss_hot is the cause, as in the first cut, and the buffer's mirror stage above is where it must be mended.
