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

Tail diffusion lumped onto the row-end dummies
----------------------------------------------

The first layout of hyst ended each pair row with a dummy whose gate, drain and source sat on the pair's tail. Magic then gave each such dummy the tail net's whole diffusion as its source junction (84 um² and 679 um of perimeter on the gm2 tail against 57 um² drawn), so the extracted netlist carried more than twice the real tail junction. The dummies of a pair row now stand on their own Activ islands with the gate and both ends on vss, where a lumped junction does no harm. The extracted tail junctions of hyst then match the schematic's ``as`` and ``ad``. The lump shows in the netlist that ``signoff run signoff/hyst.toml`` extracts.

Wiring load of the drawn cells
------------------------------

The first layout ran every net on Metal2 tracks across the whole row and on adjacent Metal3 trunks in one channel beside the rows. Extracted, hyst's latch nodes carried 39 fF each (14 fF of it from latn to latp), the gm2 drains 35 fF and the outputs 14 fF, and prbs5g at tt with the extracted hyst, lin and summer made 64 errors where the schematic made none. These changes, in order, brought the receiver back to 0 errors:

1. Tracks end at the last strip of their net, the n half of every differential net has its trunk in a second channel, and the two halves never run on adjacent tracks or trunks.
2. Dummies sit on the bulk, as in the note above, and the tail rows are split into eight (ten in summer) to narrow the cell.
3. A net with a single track in the cell (inp, inn, fbp and fbn of hyst and lin, and every input of summer) gets no trunk, and its port label sits on the Metal2 track. The receiver's path nodes sit behind the series capacitors of path_coupling, so every femtofarad there takes pulse away. The input pair must not share a row with the gm3 pair either, because 2 fF then coupled inp to fbp, which is hyst's own output.
4. The shared diffusion's track comes nearest the devices, and the Metal1 strips over the contacts are 0.16 um wide, widened only under the Via1, which lowers the drain-to-tail coupling by about 15%.
5. Each trunk runs over its own net's tracks inside the cell instead of in a channel beside it, which narrowed hyst from 40 um to 24 um.

Every run below is prbs5g at tt with the drawn cells extracted. Power was 17.24 mW in each run but the first (16.66 mW, with the receiver stuck), against 17.25 mW on the schematic, where the eye is 0.817 UI.

====  ===================================================  ======  ========
Run   Layout                                               Errors  Eye (UI)
====  ===================================================  ======  ========
1     first layout                                         64      0
2     step 1                                               7       0
3     step 2                                               3       0
4     step 2, tighter pitches, gm1 and gm3 pairs in a row  5       0
5     step 2, tighter pitches                              3       0
6     step 3                                               2       0.346
7     step 4, shared diffusion's track nearest             2       0.267
8     step 4, with the thin strips too                     2       0.353
9     step 5                                               0       0.469
====  ===================================================  ======  ========

The eye of the last run is still below the 0.55 UI of the eye_5g row, so the latch and buffer need more speed than the first cut has. In the runs from step 3 on, the summer output itself is error-free, and the errors arise between the summer and rx_out, in the buffer that an earlier note found sensitive to narrow summer pulses. The paths bench at tt put hyst's delay at 130 ps on the layout of step 2, against 75 ps on the schematic, and lin's at 34 ps against 25 ps.

The table lists the wiring that extraction now adds, from ``signoff run`` of each cell's configuration on the final layout. The estimated loads of 3 fF on hyst_p, hyst_n, lin_p, lin_n, sum_p and sum_n are gone from the receiver netlist, because extraction supplies them. The redesign of hyst, lin and summer must size against these loads.

========================  ========  ===============  ===============  ===============
Net                       Estimate  hyst             lin              summer
========================  ========  ===============  ===============  ===============
outputs (p, n)            3 fF      7.5, 7.9 fF      7.6, 8.0 fF      17.2, 16.7 fF
latch nodes (latp, latn)  none      15.1, 15.5 fF    19.0, 19.7 fF
gm2 drains (drivep, n)    none      11.2, 11.4 fF    13.5, 13.6 fF
inputs (p, n)             none      1.5, 1.7 fF      1.5, 1.7 fF      3.7 to 6.2 fF
whole cell                          295 fF           309 fF           287 fF
========================  ========  ===============  ===============  ===============

.. image:: layout_hyst.png
.. image:: layout_lin.png
.. image:: layout_summer.png

lin gain below its budget
-------------------------

The lin bench reads a closed-loop gain of -2.6 to -3.6 dB (worst at ss_hot) on the extracted layout (-2.79 dB at tt on the schematic too), against the budget of 0 to 6 dB. The row stands in the pending list until lin is resized.

Summer weight above its budget
------------------------------

The summer bench switches each input pair fully in turn and reads the ratio of the two output steps. It gives 0.736 to 0.738 at tt, ss_hot and ff_cold on the extracted layout against the budget of 0.3 to 0.7. The linear pair's step is 351 mV against 477 mV for the latch pair at tt, so the linear pair delivers more than the 0.67 that the ratio of the tail widths sets. The row stands in the pending list until the summer is resized.

Receiver errors at ss_hot
-------------------------

prbs5g at ss_hot makes 33 errors with no eye when hyst, lin and summer are extracted from the final layout, and 1 error at rx_out (eye 0.747 UI at the summer output, 13.86 mW) on the schematic, which now carries no wire load on hyst_p, hyst_n, lin_p, lin_n, sum_p and sum_n. Both runs were made with ``signoff sim`` on the same netlists. The slow corner needs the speed that the redesign of hyst, lin and the buffer is to bring, sized against the extracted loads in the wiring table above.
