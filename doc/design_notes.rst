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

Comparison read as a redirection
--------------------------------

The first offset bench with a pulse search moved its bisection the wrong way after every trial that did not flip the latch, and read thresholds of 3.3 mV. In ngspice's control language ``>`` redirects a command's output, so ``let flipped = state > 0`` wrote to a file named 0 and left ``flipped`` equal to ``state``, which is true whatever its sign. The bench now compares with ``gt`` and ``lt``, and the thresholds at tt read 29 mV of input pulse peak in the offset bench's nominal run.

Buffer lost bits of long runs at ss_hot
---------------------------------------

The first run of the run-length bench at ss_hot, with the first cut's blocks and path_coupling added, gave 25 errors at rx_out while the summer output had none and an eye of 0.63 UI. The buffer is the block that loses the bits there, and the run-length row keeps the case in CI.
Replica level taken from vbn latched at full current
----------------------------------------------------

The first replica reference set the gate of its replica device from a vbn mirror into a resistor. That closed a loop with a second stable state, in which a high vbn starved the replica device through the lower level and so raised vbn further. The oppoint bench at ss_hot and ss_cold found every tail at several times its design current. The level now comes from a resistor divider of vdda, which has no such state. With the replica device at gm/ID of 12, every tail that is in saturation stays within -4% to +4% of design at ss_hot and ss_cold (oppoint bench, schematic), where the plain diode gave -10% to -18%. At ff_cold the reference's drain cannot rise above its own gate (about 0.38 V) while the tails sit at 0.4 to 0.5 V, so tails run 6% to 15% high, about 1.5% more than with the plain diode.

Bias line slow at power-up
--------------------------

The gates of every vbn tail hold about 10 pF, which the 50 uA reference charges alone. In the coupling bench vbn was still rising at 100 ns after power-up at ss_cold, and the pre-amp's common mode with it, so path_coupling's inputs followed a moving centre tap. A line driver was tried: a copy of the reference, six units wide, fed a PMOS mirror into a six-unit line diode with its own replica. The coupling bench then settled within 1 mV in 41 ns at tt and 47 ns at ss_cold, but the tails ran 15% to 25% high at ff_cold, with a cascoded PMOS mirror too. The copy keeps its replica V_DS of about 0.6 V at ff_cold, while the reference diode's drain cannot rise above its own gate (about 0.38 V), so the copy carries more than the reference. The plain replica reference is kept, and the start-up time stays a listed case.

Pre-amp bandwidth against tail headroom
---------------------------------------

With path_coupling on stage 3, the first pre-amp gives 8.7 dB and 4.43 GHz at ss_hot (preamp bench, schematic), and its tails keep only 16 mV above V_DSsat there. A vbn tail needs about 200 mV of V_DS at ss_hot before its margin even starts, so the pair's V_GS must fall. A higher gm/ID lowers V_GS but also the fT, and the wider pair loads the stage before it. Neutralisation does not help at a stage gain near 1.5, because the cross-coupled capacitor costs the output as much as it saves the input. The attempts are listed below (ss_hot, schematic).

=====================================  ======  ==========  =====  =================  =======================
Pre-amp stage                          Gain    Bandwidth   P      Stage-1 margin     prbs5g at ss_hot
=====================================  ======  ==========  =====  =================  =======================
first cut, gm/ID 8.5, 1.2 mA, 0.2 V    8.7 dB  4.43 GHz    0.489  16 mV              1 error at rx_out
gm/ID 10.5, 1.2 mA, 0.2 V              14.4    2.77        0.351  84                 not run
gm/ID 9.6, 2.4 mA, 0.17 V              10.2    4.76        0.471  51                 transmitter short
gm/ID 9.8, 1.2 mA, 0.18 V              11.2    3.68        0.431  51                 3 errors, rseries 174
=====================================  ======  ==========  =====  =================  =======================

The first row was run with the plain diode reference and the others with the replica reference, under which the first cut reads 9.6 dB, 4.39 GHz, a P of 0.486 and a stage-2 margin of -7 mV. The first cut is kept, because every variant with 50 mV of margin lost bandwidth or input signal.

Wider pre-amp pairs starve the bench transmitter
------------------------------------------------

Stage 1 shares its cell with stages 2 and 3, so its input capacitance grows with every stage's pair. At 2.4 mA per stage each input node carried about 137 fF instead of 105 fF, and the termination fell from 669 to 512 ohm. In prbs5g at ss_hot the bench transmitter then fell short of 100 mVp-p at the pre-amp input, its calibration drove the series resistor below zero, and the run stopped. At 1.6 mA the same happened, and at 1.2 mA with gm/ID of 9.8 the calibration needed 174 ohm instead of 417 ohm. A stage 1 of its own, with a small pair, would remove this coupling between input loading and pre-amp bandwidth.

Buffer mirror stage cannot keep its tail
----------------------------------------

The mirror stage of cml2cmos stacks the PMOS diode, the input pair and the tail under 1.08 V. In either resting state the conducting pair device pulls its drain towards the tail, because the PMOS diode at gm/ID of 4 takes up to 0.95 V at ss_hot. The tail then keeps 49 mV of V_DS against 201 mV of V_DSsat and carries 47% of its current (oppoint bench, ss_hot, schematic). Every variant that keeps the tail in saturation needs a large PMOS at a low V_SG and a large pair at a low V_GS, and their capacitance slows the stage node. The attempts below come from the buffer bench (delay and weak pulse) and the oppoint bench (worst margin of the buffer's tails), all on the schematic.

=====================================================  =========  ============  ==========  ===========================
Buffer                                                 Delay tt   Delay ss_hot  Weak pulse  Worst buffer tail margin
=====================================================  =========  ============  ==========  ===========================
first cut                                              126 ps     179 ps        63 ps       -152 mV
gain gm/ID 11 at 0.2 V, pair gm/ID 12, PMOS gm/ID 10   227        265           not run     +78
gain gm/ID 10 at 0.2 V, pair gm/ID 8, PMOS gm/ID 9     156        199           46 (one)    -15
pair and PMOS at gm/ID 10, mirror stage at 0.75 mA     not run    234           0 (one)     +53
three gain stages, pair and PMOS at gm/ID 10           not run    238           0           +52
three gain stages, first-cut mirror stage              not run    198           57          -145
first cut with the first inverter at 1.1:1             129        179           75          -152
mirror stage at 3 mA, first inverter 6 um at 1.15:1    118        166           96          -152
the same with gain stages at gm/ID 10 and 0.2 V         not run    188           0           not run
=====================================================  =========  ============  ==========  ===========================

The weak pulse is the narrower of the output pulses for a weak one and a weak zero of 75 mV for 150 ps at the buffer input, at ss_hot. Rows marked (one) were run before the weak zero was added to the bench. The first inverter at 1.1:1 balances the weak one (75 ps) against the weak zero (99 ps), where 1.25:1 gives 63 ps and 110 ps, but it raises the duty-cycle error from 0.020 to 0.059 UI at ss_cold and from 0.059 to 0.079 UI at ff_cold, and prbs5g at ss_hot still loses the same bit. The row with the mirror stage at 3 mA is kept, as the next note describes.

One bit lost at rx_out at ss_hot with path_coupling
---------------------------------------------------

With path_coupling in the receiver, prbs5g at ss_hot read one error at rx_out while the summer output had none. The lost bit was an isolated one inside 10101001 whose summer pulse reached only 74 mV for 139 ps, which the buffer did not pass. The summer eye was 0.76 UI with the plain diode reference and 0.70 UI with the replica reference. The mirror stage now runs at 3 mA instead of 1.5 mA, with the first inverter at 6 um and 1.15:1, so the stage node slews through the weak pulses. The buffer bench then reads a weak pulse of 96 ps at ss_hot (63 ps before), duty-cycle errors of 0.003 to 0.047 UI and delays of 100 to 166 ps over the corners, and prbs5g is error-free at all four corners with summer eyes of 0.70 to 0.87 UI (schematic). The buffer draws about 1 mA more at tt. A mirror stage at 4 mA with an 8 um inverter gave no further gain and 0.067 UI of duty-cycle error at ss_hot.
Latch thresholds measured behind the real pre-amp
-------------------------------------------------

The latch bench now drives hyst the way the receiver does, through three pre-amp stages and path_coupling, with lin, the summer and cml2cmos as its load. T comes from a DC sweep of a current through path_coupling's own bias resistors, up from the low state and back down from the high one, and is referred to the input by the pre-amp's DC gain from a DC sweep in the same deck. T_pulse is bisected in eight runs of a channel-like one-bit pulse pair. A symmetric latch has a metastable operating point, so a current into hyst's outputs sets the low state at the operating point and is released 0.4 ns before the pulse, far from the input. On the first cut the bench read T as 3.80 mV at tt, 2.37 mV at ss_hot, 4.42 mV at ss_cold and 4.06 mV at ff_cold, against 6.2 to 7.1 mV from the old ramp, and T_pulse as 16.8, 19.7, 14.7 and 15.3 mV (schematic, latch bench, every corner).

Stronger latch misses one-bit pulses at ss_hot
----------------------------------------------

A latch with gm2 at gm/ID of 8, a 0.35 V output drop and a 0.32 mA gm3 tail held T between 10.4 and 12.0 mV at every corner, but its T_pulse was 23.7 mV at tt and it did not flip at all on the 100 mVp-p pulse at ss_hot (P of 30.3 mV). With the gm3 tail lowered to 0.26 mA (T of 6.2 to 7.1 mV) the receiver lost an isolated bit inside a 0101 run at ss_hot (prbs5g, 6 errors, eye 0 UI), where the smallest pulse at the paths' input is about 23 mV referred to the input. The latch node and the output node each settle in about 30 ps, and at ss_hot gm2's tail sits 67 mV below its V_DSsat and carries 0.94 mA instead of 1.2 mA, so regeneration is too slow for a pulse that stays near its peak for about 40 ps. The loop strength of the first cut was kept (T of 2.5 to 4.4 mV), because every stronger latch tried broke reception at ss_hot (trial sizings of the latch bench and prbs5g, schematic).

Headroom-first latch is slower still
------------------------------------

Drops of 0.22 V at the latch node and 0.25 V at the output, with every pair at gm/ID of 10 to 12, put each tail of hyst and the summer 50 mV or more above V_DSsat at ss_hot, but T_pulse rose to 25.6 mV at tt at a T of 10 mV and passed P at ss_hot. A gm2 pair at gm/ID of 12 with a 0.28 V latch drop, which would clear gm2's tail, gave 46 errors in prbs5g at ss_hot. The wider pairs load the latch node more than the full tail current gains back (trial sizings, latch bench and prbs5g, schematic, ss_hot).

Neutralising capacitors slowed the latch
----------------------------------------

Cross-coupled capacitors that copy a pair's Cgd were tried across gm1, gm2 and gm3. Those across gm2 and gm3 lowered the summer eye at ss_hot from 0.76 to 0.71 UI (trial sizing, prbs5g, schematic). The pair across gm1 alone cut the baseline b from 0.93 to 1.28 mV to 0.07 to 0.67 mV (latch bench, every corner), but at 80 mVp-p at tt it narrowed the summer eye from 0.66 to 0.35 UI and gave 2 errors at rx_out (prbs5g with the amplitude set to 80 mVp-p, schematic), because each capacitor adds to the latch node. Every neutralising capacitor was removed. b is now 1.1 to 1.5 mV, inside its 2 mV budget (schematic, latch bench, every corner).

Linear path below unity gain
----------------------------

lin's closed-loop gain read -2.4 to -3.6 dB over the corners, below the 0 to 6 dB target, because its feedback pair took 0.3 mA against a gm1·RL1 of about 1. The feedback tail went to 0.15 mA, gm2 to gm/ID of 7 and the output drop to 0.3 V, which gives 1.3 to 2.8 dB at 8.7 to 10.7 GHz. Its loop gain now stays below unity, so the loop bench prints a margin of 180 degrees (schematic, loop bench, every corner).

Summer weight drifted above 0.7
-------------------------------

The summer's latch-pair tail leaves saturation at ss_hot and carried 1.30 mA against the linear tail's 0.92 mA, a weight of 0.70 at the edge of its range. The linear tail went from 1.0 to 0.9 mA, which gives 0.58 to 0.60 at every corner (schematic, latch bench).

Latch offset above its budget
-----------------------------

hyst's own offset, the midpoint of its quasi-static thresholds with path_coupling blocking the pre-amp's offset, read 1.98 mV sigma referred to the input over 30 samples at tt, against 1.5 mV. Shifting one gate by 1 mV at a time moved the midpoint by 0.25 mV for gm1, 0.17 mV for gm2 and 0.08 mV for gm3, and a 1% shorter RL1 moved it by 0.50 mV. With the kit's threshold mismatch of 3.9 mV·um over the square root of the gate area, gm1 at 1 um² was the largest share (about 1.4 mV), ahead of gm2 and gm3 (about 0.55 mV each). A gm1 of 17 um gave 1.56 mV but one error at rx_out at ss_hot (trial sizing, prbs5g, schematic). gm1 is now 10.7 um at gm/ID of 9 with the gm3 tail at 0.26 mA, which gives 1.78 mV (schematic, latch_offset bench, 30 samples at tt).

Untrimmed yield lost at ss_hot
------------------------------

prbs5g at 100 mVp-p on 30 fixed-seed mismatch samples was error-free at rx_out in 23 samples at tt and in none at ss_hot. At the summer output 25 and 12 samples were error-free. At ss_hot the latch holds a run only while its own offset stays below T of 2.5 mV, which is about 1.4 offset sigma, and a latch strong enough to raise T loses one-bit pulses there (see the notes above). Most samples that fail at rx_out but not at the summer show 3 to 16 errors, which points at the CML-to-CMOS buffer's own offset (schematic, prbs5g with 30 samples at tt and at ss_hot).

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

lin gain below its budget
-------------------------

The lin bench reads a closed-loop gain of -2.6 to -3.6 dB (worst at ss_hot) on the extracted layout (-2.79 dB at tt on the schematic too), against the budget of 0 to 6 dB. lin's gm2 pair then moved to gm/ID of 7 with a 0.3 V output drop, which gives 1.58 to 2.58 dB on the extracted layout (lin configuration, tt, ss_hot and ff_cold), so the row is met.

Summer weight above its budget
------------------------------

The summer bench switches each input pair fully in turn and reads the ratio of the two output steps. It gives 0.736 to 0.738 at tt, ss_hot and ff_cold on the extracted layout against the budget of 0.3 to 0.7. The linear pair's step is 351 mV against 477 mV for the latch pair at tt, so the linear pair delivers more than the 0.67 that the ratio of the tail widths sets. The linear tail then fell to 0.9 mA, which gives 0.676 to 0.684 on the extracted layout (summer configuration, tt, ss_hot and ff_cold), so the row is met with little room.

Receiver errors at ss_hot
-------------------------

prbs5g at ss_hot makes 33 errors with no eye when hyst, lin and summer are extracted from the final layout, and 1 error at rx_out (eye 0.747 UI at the summer output, 13.86 mW) on the schematic, which now carries no wire load on hyst_p, hyst_n, lin_p, lin_n, sum_p and sum_n. Both runs were made with ``signoff sim`` on the same netlists. The slow corner needs the speed that the redesign of hyst, lin and the buffer is to bring, sized against the extracted loads in the wiring table above.

Per-finger extracted devices run slower than merged ones
--------------------------------------------------------

Magic writes every finger of a drawn device as a device of its own, so the extracted hyst, lin and summer hold about 700 MOS instances against 24 in their schematics. With them, prbs5g at tt took about six times as long and gave 2 errors at rx_out with a summer eye of 0.38 UI, while the same extracted netlist with the parallel fingers of each device merged into one device (ng fingers, junctions summed, every extracted capacitor kept) gave 0 errors and 0.78 UI. A standalone run of the extracted hyst with a 100 mV differential step showed the same split with every capacitor removed (output crossing at 222 ps per-finger against 195 ps merged, tt), so the difference comes from the device model and not from the wiring. The receiver benches simulate the merged netlist, which layout/merge_fingers.py writes from Magic's, because it matches the schematic's own form of a multi-finger device.

The cause is the kit's outer fringe capacitance. The kit's parameter set divides the fringe term (cfrw, 0.2 fF a micron of gate edge on each side for sg13_lv_nmos and 0.1 fF for sg13_lv_pmos) by ng, so a device written with ng fingers carries 1/ng of the fringe that the same fingers carry as single devices. The fringe bench (benches/fringe.sp, run by ``make per-finger``) reads it on hyst's gm1 device. Written as one device with six fingers, the gate takes 10.11 fF at tt, and written as six single fingers it takes 13.67 fF, with the same drain current of 795.5 uA. The difference of 3.56 fF matches the kit's term, 2 x 0.2 fF/um x 10.74 um x 5/6 = 3.58 fF, and is the same at ss_hot. Two linear capacitors of that size from gate to drain and from gate to source make the merged device match the split one within 0.02 fF of gate capacitance at every bias tried. At each of hyst's latch nodes the split form adds about 10.6 fF (gm2's gate, gm1's and gm3's drains) to the 15 fF of wiring.

The layout draws separate fingers, so the split form counts the fringe of every gate edge, while the merged form follows the kit's own card for a multi-finger device, which the schematics use as well. Which of the two the silicon follows is the kit's to say. On revision 9e21251 the per-finger record (``make per-finger``, schematic with hyst, lin and summer from Magic's per-finger netlists) gives 0 errors and a summer eye of 0.679 UI in prbs5g at tt, and 1 error at the summer output at ss_hot. The merged netlists of the same circuits gave 0 errors and summer eyes of 0.825 UI at tt and 0.675 UI at ss_hot in the clean-clone CI run of revision 9879f21. The latch regenerates too slowly at ss_hot with the extra load, as in the attempts on the latch threshold. The per-finger figures stand in the pending list.

Single ones after long runs of zeros lost in the buffer
--------------------------------------------------------

The run-length bench at ss_hot gave 18 errors at rx_out with the buffer of the previous note, while the summer output had none and an eye of 0.50 UI (runs bench, ss_hot, schematic). Every lost bit was a single one after a run of zeros. Its summer pulse reached only 45 to 50 mV for 100 to 110 ps, and single zeros of the same width after runs of ones were passed. After a run of zeros the mirror stage rests with its stage node low. The pair device on that side then has no current source above it, so the mirror-stage tail falls below 20 mV of V_DS (buffer bench at ss_hot) and the next single one must restart the tail and the mirror first. When the recorded summer output of the failing run was replayed into the buffer through 50 ohm, the two gain stages passed only about +0.1 V of that pulse to the mirror pair.

The first gain stage now has split sources, each with its own 1 mA tail, joined by R3 and C1. This lowers the stage's DC gain against the long runs while the single bits keep their gain, and a third gain stage makes up the gain. The attempts below come from the run-length deck at ss_hot (schematic), with plain R and C elements for the degeneration in every row above the kit-device rows. Lost single bits were counted from the summer and rx_out crossings. Errors and eyes come from the bench's own post-processing.

=========================================================  ==================  ==============
Buffer                                                     Lost bits, errors   rx eye, ss_hot
=========================================================  ==================  ==============
previous note (two gain stages, mirror stage at 3 mA)      18 errors           0 UI
second stage with a 0.45 V load drop                       13 lost             not run
three gain stages                                          9 lost              not run
three gain stages, degeneration 200 ohm and 300 fF         5 lost              not run
degeneration 500 ohm and 200 fF                            0 errors            0.45
degeneration 700 ohm and 200 fF                            0 errors            0.59
degeneration 500 ohm and 300 fF                            0 errors            0.60
degeneration 700 ohm and 300 fF                            0 errors            0.68
degeneration 1 kohm and 250 fF                             0 errors            0.72
degeneration 1 kohm and 400 fF                             0 errors            0.73
degeneration 1.5 kohm and 250 fF                           0 errors            0.75
kit devices, 1 kohm and 250 fF, gain pairs at gm/ID 8      0 errors            0.74
=========================================================  ==================  ==============

The kit-device row was run at every corner. runs and prbs5g were error-free with rx eyes of 0.74 to 0.84 UI, and the buffer bench gave delays of 82 to 145 ps and duty-cycle errors of 0.017 to 0.055 UI (0.055 at ff_cold). Its gain-stage tails were short of headroom at ss_hot, as the next table shows. Stronger degeneration opens the eye further, but it also cuts the DC gain that holds the runs, so 1 kohm was the upper end tried in the kit-device design.

Buffer gain-stage tails short at ss_hot
---------------------------------------

With three gain stages at gm/ID 8 and a 0.3 V load drop, the second-stage tail kept -82 mV of margin over its V_DSsat and the low-side tail of the first stage -71 mV at ss_hot (oppoint bench, schematic). The first stage sees the summer's common mode of vdda - 0.2 V, and at rest its low-side gate sits about 0.1 V lower still, so its V_GS must be small. Wider pairs at a higher gm/ID and a lower load drop, which raises the next stage's common mode, fixed the later stages. The attempts below come from the runs and oppoint benches at ss_hot (schematic), and every row was error-free in runs.

==============================================================  ======================  ==============
Gain stages                                                     Worst gain-stage tail   rx eye, ss_hot
==============================================================  ======================  ==============
first gm/ID 8, later gm/ID 8, 0.3 V drop, 1 kohm and 250 fF     -82 mV (second)         0.74
later stages at gm/ID 10                                        -72 mV (first, low)     0.72
first gm/ID 10, later gm/ID 12                                  -22 mV (first, low)     0.69
the same with a 0.25 V drop                                     -18 mV (first, low)     0.69
first and later gm/ID 12, 0.22 V drop                           +28 mV (first, low)     0.66
the same with 700 ohm and 350 fF                                +32 mV (first, low)     0.66
first gm/ID 14, later gm/ID 12, 0.22 V drop, 700 ohm, 350 fF    +58 mV (second)         0.61
==============================================================  ======================  ==============

The last row is kept. The wider first pair loads the summer, whose eye in the run-length bench at ss_hot fell from 0.52 to 0.50 UI. The buffer's delay rose from 145 to 176 ps at ss_hot. The low-side tail of the first stage keeps only 26.5 mV at ss_cold. A first stage at 1.5 mA instead of 2 mA, with 930 ohm and 260 fF for the same zero and boost, gave the same margins, a summer eye of 0.51 UI and an rx eye of 0.56 UI at ss_hot, and a delay of 182 ps, so it was not kept. At ff_cold the gain-stage tails keep 0.36 to 0.50 V of margin and carry 13% to 21% above design, because their drains sit far above the replica reference's drain (see the note on the replica level).

The kept buffer gives these figures (schematic, runs of the benches named in the header).

=====================================  ======  ======  =======  =======
Figure                                 tt      ss_hot  ss_cold  ff_cold
=====================================  ======  ======  =======  =======
runs errors at rx_out                  0       0       0        0
runs rx eye (UI)                       0.75    0.61    0.71     0.80
prbs5g errors at rx_out                0       0       0        0
prbs5g rx eye (UI)                     0.75    0.65    0.71     0.79
prbs5g latency (ps)                    280     339     299      249
receiver power in prbs5g (mW)          21.4    17.4    17.4     26.1
buffer delay (ps)                      137     176     165      122
buffer duty-cycle error (UI)           0.010   0.022   0.031    0.046
buffer weak pulse at the output (ps)   172     183     174      159
buffer supply current (mA)             7.7     6.5     6.3      8.7
mirror-stage tail margin (mV)          -42     -146    -97      118
mirror-stage tail current              -18%    -49%    -50%     -5%
=====================================  ======  ======  =======  =======

Mirror-stage tail cannot stay in saturation
-------------------------------------------

When the stage node is low, M12 conducts with no current source above it, so its drain follows the tail's drain. A tail kept in saturation therefore holds the stage node at or above its own drain voltage, which is the third stage's common mode less V_GS. At ff_cold that level rises with the supply and with the lower V_GS, so a stage node held there cannot swing clearly below the first inverter's threshold. This holds for every sizing of a mirror stage with a vbn tail. The output stages below were tried to avoid it. Unless a line says otherwise, their figures come from copies of the buffer bench's PRBS run at ss_hot (schematic), with each candidate in place of cml2cmos and the weak-pulse chain left out.

- Both pair drains into PMOS diodes, with the pull-down side mirrored again through an NMOS diode (a push-pull stage). The tail kept at least 246 mV of V_DS during the run, but the delay was 229 ps rising and 280 ps falling, a duty-cycle error of 0.26 UI. At 3 mA the delays were 195 and 256 ps and the tail fell to 171 mV.
- The mirror stage without a tail, its pair sources on vss and its gates on the gain stages. The delay was 183 and 177 ps, and the stage's current is set only by the gain stages' common mode less V_th.
- Each pair drain into an inverter with a resistor from its output to its input, so that the input rests at the inverter's own threshold, with resistor pull-ups carrying half the tail. At ss_hot the inverters are too weak to hold their inputs. In the replay of the recorded summer output their outputs swung only 0.32 to 0.77 V, and the output showed 21 of 45 edges.
- A capacitively compensated divider that moves the third stage's outputs down to the inverter threshold. The inverters then saw only about 80 mV of overdrive at ss_hot, and only 3 to 8 of 20 output edges appeared.

The mirror stage is kept, and its tail stays the worst tail of the receiver at ss_hot and ss_cold.

Buffer in the mismatch run at ss_hot
------------------------------------

The 30-sample prbs5g run at ss_hot was made with both buffers (schematic, fixed seeds). With the buffer of the earlier note, 3 of 30 samples were error-free at rx_out. With the equalizing buffer, 6 of 30 were, and every sample had fewer errors at rx_out than before. In 23 of the 24 failing samples the summer output itself had errors, so the yield is set by the paths' offset, not by the buffer. In the remaining sample (sample 22) the summer was error-free with an eye of 0.13 UI, and rx_out had 7 errors (13 with the earlier buffer).

Skewed parasitics on the differential nets
------------------------------------------

The first layout loaded the two halves of each differential net of hyst unequally. The shared tail's track lay beside the p half only, the strips of the n half crossed the vss track, and the three tails were interleaved over all eight tail rows. Extracted, latn carried 8.0 fF to vss against 5.7 fF on latp, latp 3.0 fF to tail1 against 1.7 fF on latn, and drivep 4.5 fF to tail2 against 3.2 fF on driven. The skew moved the crossings with the pattern, so prbs5g with the extracted hyst, lin and summer made 2 errors at tt and 42 at ss_hot, where the schematic made none.

Every pair that has a row of its own is now drawn as two mirror images. The first device of the pair in the placement table fills the left half of its row and its partner the right half, so each net on the left is the mirror of its partner on the right (latn, drivep, outp, inp and fbp in hyst and lin, and outn, hp and lp in summer). Both halves of a differential net share one track height, each over its own half, and their trunks take mirror-image places about the axis. Any other net takes the axis, or a mirror-image pair of trunks where the axis is taken. The extracted capacitance of every differential net now equals its partner's to every other net within 0.01 fF, so each half crosses the same neighbours. You can check the balance in the netlist that ``signoff extract`` writes for the cell.

These changes then made the nets lighter:

1. The split rows take their dummies and their shared diffusion down to the gate side, so only the drains rise to the tracks above and the drain strips no longer run beside the tail strips up to the tracks. The diffusions of a dummy are joined to its gate contact in Metal1, because three Via1 side by side on the bulk track would break the Via1 spacing.
2. Each tail has rows of its own, in the order tail3, tail1, tail2 in hyst and lin and tail_lin, tail_hyst in summer, instead of all tails sharing every row.
3. The current sources and the shared diffusions of the pairs have two contacts at the end toward their track, which shortens the strips that run side by side. A tail finger carries at most 25 uA and a shared diffusion of a pair at most 200 uA. Note that extraction with parasitics "c" does not see the diffusion resistance this adds.
4. The trunks of the tails and of vbn keep 1.5 um from each other instead of 0.6 um, which took tail1 to tail2 from 5.1 fF to below 1 fF.

The table lists the wiring that extraction adds on the final layout (``signoff extract`` of each cell's configuration), for one half of each differential net.

========================  ============  ============  ============
Net                       hyst          lin           summer
========================  ============  ============  ============
outputs                   3.5 fF        3.4 fF        5.2 fF
latch nodes (latp, latn)  7.8 fF        6.1 fF
gm2 drains (drivep, n)    4.4 fF        3.7 fF
inputs                    1.9 fF        1.9 fF        3.1, 3.8 fF
feedback inputs           1.2 fF        1.2 fF
tails                     27, 44, 10    27, 40, 8     48, 35 fF
whole cell                212 fF        203 fF        207 fF
========================  ============  ============  ============

The tails of hyst and lin are listed as tail1, tail2 and tail3, those of summer as tail_hyst and tail_lin. Taking the shared diffusion down costs the inputs 0.5 fF. In gm2's row, keeping it above made the latch nodes 1.1 fF lighter but the gm2 drains 1.7 fF heavier, and run 6 below shows that this gained only 0.004 UI, so the final layout takes it down.

Every run below was made with ``signoff sim`` on the receiver with hyst, lin and summer extracted, and the eye is the summer's. On the schematic, in the same tree, prbs5g gives 0 errors with an eye of 0.823 UI at tt and 0.664 UI at ss_hot, and runs gives 0 errors and 0.837 UI at tt, and 18 errors at rx_out with none at the summer and 0.556 UI at ss_hot.

====  =========================================  ==============  ======  ======  ========
Run   Layout                                     Bench, corner   rx_out  Summer  Eye (UI)
====  =========================================  ==============  ======  ======  ========
0     first layout                               prbs5g tt       2       0       0.38
0     first layout                               prbs5g ss_hot   42      21      0
0     first layout                               runs tt         40      0       0.20
0     first layout                               runs ss_hot     161     161     0
1     mirror-image halves                        prbs5g tt       0       0       0.557
1     mirror-image halves                        prbs5g ss_hot   2       0       0.480
1     mirror-image halves                        runs tt         0       0       0.518
1     mirror-image halves                        runs ss_hot     46      21      0
2     run 1, step 1                              prbs5g ss_hot   2       0       0.470
3     run 2, step 2                              prbs5g ss_hot   1       0       0.536
3     run 2, step 2                              runs ss_hot     44      18      0
4     run 3, step 3                              prbs5g tt       0       0       0.619
4     run 3, step 3                              prbs5g ss_hot   1       0       0.560
4     run 3, step 3                              runs ss_hot     39      13      0
5     run 4, step 4                              prbs5g ss_hot   1       0       0.569
5     run 4, step 4                              prbs5g tt       0       0       0.624
5     run 4, step 4                              prbs5g ss_cold  0       0       0.802
5     run 4, step 4                              prbs5g ff_cold  0       0       0.734
5     run 4, step 4                              runs tt         0       0       0.567
5     run 4, step 4                              runs ss_hot     35      10      0
6     run 5, gm2's shared diffusion above        prbs5g ss_hot   1       0       0.573
====  =========================================  ==============  ======  ======  ========

The summer output is error-free in prbs5g at every corner, and its eye meets the 0.55 UI of eye_5g at every corner, with 0.569 UI at ss_hot as the worst. The single error at rx_out at ss_hot arises between the summer and rx_out, where the schematic's own rx_out eye is only 0.210 UI at ss_hot. In the runs bench at ss_hot the extracted core still loses 10 bits at the summer output, where the schematic loses none. The extracted eye also stays below the schematic's at tt (0.624 against 0.823 UI).

lin gain and summer weight within budget
----------------------------------------

On the mirrored layout, ``signoff run signoff/lin.toml`` reads a closed-loop gain of 1.58 to 2.58 dB (extracted, worst at ss_hot), and ``signoff run signoff/summer.toml`` a weight of 0.676 to 0.684 (extracted, every corner). Both are within their budgets of 0 to 6 dB and 0.3 to 0.7, so signoff now reports the pending rows lin:spec:gain and summer:spec:weight as rows that no longer fail and asks for them to be removed from the pending list.

Odd tail finger count refused by the layout
-------------------------------------------

After the latch was resized, hyst's gm3 tail came out of size.py with 21 fingers, and layout/draw.py stopped, because interleaved units need an even count. Tail finger counts are now rounded to the nearest even number, which moved no tail current by more than half a finger.

Latch bench read device parameters that extraction renames
----------------------------------------------------------

The first whole sign-off with hyst, lin and summer extracted left the rows latch_threshold and path_delay_match unmeasured, because the latch bench also read each tail's V_DSsat from device parameters such as ``@n.xhyst.xm7.nsg13_lv_nmos[vdss]``, and the extracted cells name their devices differently. The latch bench now reads only nets, and the tails are left to the operating-point bench, whose probe devices sit in the bench itself.

gm3 tail on a tracking bias
---------------------------

hyst's threshold sits where its loop gain barely exceeds unity. At tt the quasi-static threshold at the paths' input is about 17 mV, a sixth of the 96 mV that the gm3 tail current over gm1 would allow with a strong loop, so T moves steeply with anything that changes the loop gain. That gain is gm3·RL1 times gm2·RL3. With fixed tail currents it falls with the square of rppd's sheet resistance (about -19% with bcs passives) and with gm/ID at 125 °C, so the two crossings with hot transistors and bcs passives lose the hysteresis (T of 0.12 mV at ff_hot_low and 0 mV at ss_bcs on revision 3c910a9, Runs outside CI).

To find the current that the gm3 tail must follow, a copy of the latch bench's DC sweep fed the gm3 tail from a diode of its own and swept its current (extracted hyst, lin and summer). For T of 4.4 mV the tail needs, relative to its vbn design, 1.06 at tt, 1.19 at ss_hot, 1.14 at ss_cold, 1.07 at ff_cold, 1.45 at ff_hot_low and 1.7 at ss_bcs. A constant-gm reference with an rppd resistor holds gm·R of its own device, but an operating-point run of a trial cell (NMOS pair of 1:2 at L of 0.5 um, about 1.1 kohm, PMOS mirror, schematic) gave 0.55 of its tt current at ss_cold, because its devices run near moderate inversion, where the current is about proportional to absolute temperature. Read off the same sweep, that current gives about 1.4 mV at ss_cold, so the constant-gm reference was not used.

The bias cell track_bias instead takes the difference of the overdrives of a strongly inverted diode (gm/ID of 5) and a wide, weakly inverted follower across an rppd resistor. The threshold voltage cancels, the difference grows as the mobility falls with temperature, and the resistor makes the current follow 1/R like the loop gain's loss. A PMOS mirror sums this current with a fixed copy of the vbn current into a line diode of tail fingers, whose drain a replica gm3 device holds at the gm3 tail's V_DS. The replica restores the extra current that the slow corners get from the vbn reference's own replica, which lifts T at ss_cold. hyst's gm3 tail takes the new line vbt, and lin's gm3 tail port is wired to vbn in the receiver, because lin's loop gain stays below unity and its phase margin needs no tracking. The cell follows vbn and has no self-biased loop, so it needs no start-up device. The startup bench still holds its power-up to a row of its own (gm3_line_startup): 50 ns after vdda ramps up in 1 ns or in 1 us, a copy of hyst's gm3 tail is within 2.6% of its settled current at every corner (worst ss_hot, schematic). The copy carries 265 uA at tt, 288 uA at ss_hot, 250 uA at ss_cold and 270 uA at ff_cold, and 325 uA at ff_hot_low and 329 uA at ss_bcs, against 260 uA on vbn.

The line current must not rise too far at the hot corners. A stronger loop raises T_pulse faster than T there, because regeneration near a loop gain of one is slow, and hyst then misses the weaker one-bit pulses. The attempts below come from the latch bench (T and T_pulse in mV referred to the input, extracted core) and from the runs and prbs5g benches at the corners named.

=====================================  =======  =======  =======  =======  ==========  =======
Line, revision                         tt       ss_hot   ss_cold  ff_cold  ff_hot_low  ss_bcs
=====================================  =======  =======  =======  =======  ==========  =======
vbn, T                                 4.44     3.45     4.90     4.44     0.12        0
overdrive difference only (9db89d3)    4.65     3.74     2.33     5.23     3.45        0.99
  T_pulse                              15.3     18.9     7.2      14.8     24.9        18.8
with the replica (775dca4)             4.91     5.06     3.49     4.88     3.54        2.91
  T_pulse                              15.7     22.2     9.2      14.2     25.2        26.4
kept line (595707d)                    4.22     3.82     3.61     4.53     1.57        0.80
  T_pulse                              14.5     19.1     9.5      13.5     18.9        17.9
=====================================  =======  =======  =======  =======  ==========  =======

The vbn row comes from the clean-clone CI run of revision a0e86d6 and from the crossings on revision 3c910a9. With the overdrive difference alone the run-length bench lost 136 bits at ff_hot_low (no edges at the summer, because hyst stayed latched), and with the replica 150 bits. With the replica prbs5g at ss_hot was error-free, but its summer eye fell to 0.534 UI against the 0.55 UI of eye_5g. The kept line mixes a 0.65 share of the tracking current with 16 uA from vbn. It holds T between 3.61 and 4.53 mV at the four corners, and the run-length bench reads 0 errors at ff_hot_low (rx_out eye 0.69 UI) and at ss_bcs (summer eye 0.84 UI). At ss_bcs the eye at rx_out is only 0.05 UI, which is the buffer's duty-cycle error at that crossing. prbs5g and the run-length bench stay error-free at the four corners, with summer eyes of 0.673 UI or more and rx_out eyes of 0.637 UI or more (worst ss_hot), and the receiver draws 21.33 mW at tt, 0.3 mW more than with vbn. track_bias's vbn copy (M1) has its drain on the PMOS diode, 0.53 to 0.85 V above vss, so it carries 60 to 67 uA instead of 50 uA (oppoint bench, every corner, +34% at ff_cold). The line was tuned with this error in place, and a replica device over M1, like the one over the line diode, is the next step for that row. prbs5g on 30 fixed-seed mismatch samples is error-free in 28 of 30 at tt and 18 of 30 at ss_hot (21 of 30 at the summer output), against 27 and 16 on vbn.

The line now carries 0.96 of the tracking current alone, with no share from vbn, and hyst's input and output pairs take vbg (Self-test and summer eye lost at 125 °C away from ss at 1.08 V).

Pre-amp tails on a gain-holding bias
------------------------------------

With every tail on the fixed 50 µA reference, the pre-amp's three-stage DC gain (inp to pre3, first DC sweep of the latch bench) was 3.76 at tt but 2.49 at tt_hot_low, 2.12 at ff_hot_low, 3.04 at ss_hot and 5.57 at ss_cold, because gm/ID falls with temperature and the gain is gm·R with rppd loads. hyst then missed the self-test's pulses at the hot corners. The three stages' tails now take vbg from gain_bias, a servo that holds the gain of a replica stage.

The replica is an eighth of a stage: one finger of the pre-amp pair on each side, eight of the stage's own load resistors in series on each side and 12 tail fingers. Scaling by whole devices matters. An earlier replica at a sixteenth, with half-width pairs and single long load resistors, was off the real stage by up to 3.9% over the corners, because rppd's contact resistance (tc1rc of −950 ppm/K) is a tenth of a pre-amp load and a hundredth of a long resistor. A copy of one diode's current sets both a step of about 90 mV between the replica's gates and a level shift of the target gain times that step, so the target is a ratio of rppd resistors. The replica's gates hang from taps two load units above its outputs, and the step current's drop in the tap resistors brings their mean back to the outputs' common mode, as in stages 2 and 3. An NMOS error amplifier compares side a's output with side b's shifted output and drives a PMOS output stage with a vbn sink, Miller-compensated by 0.3 pF, onto the line, and vbg follows the line through a 1.5 kohm filter resistor. The loop closes outside the cell, from the line to the replica tail's gate (ports line and sense), so that the servo bench can break it there with every vbg tail as its load. That bench reads a phase margin of 50.0 to 60.3 degrees at the nine corners of CI (clean-clone CI run of revision a2a9494, worst ff_cold). The first cut had a Miller capacitor of 0.6 pF and carried the pre-amp's tails only. A copy of that cell broken at the error amplifier's input gave a loop gain of 36 to 46 dB with 53 to 63 degrees of phase margin and a crossover of 12 to 41 MHz at thirteen corners (ngspice on the kit's corner libraries). The error amplifier's tail and every small current come from vbn, so no self-biased state exists, and a DC sweep of a forced line from 0 to 1.1 V crosses the balance once at each of those corners.

The gain that the tails' headroom allows limits ss_hot. There a three-stage gain of 3.4 needs a stage-2 tail of about 1212 µA, where that tail keeps only −28 to −31 mV of V_DS above V_DSsat. A limiter (M4, from the line to the replica tail's drain, with its drain on out_a) turns on as the replica tail nears triode and lowers the target. It holds ss_hot at a gain of 3.45 and a worst margin of −33.3 mV, and it lowers tt_hot_low and ff_hot_low a little. Far above the operating point it pulls out_a down hard, so the servo has no second state at full current, where a replica's gain falls again.

The table gives the pre-amp's DC gain, the stage-2 tail current and the worst V_DS less V_DSsat of the three pre-amp tails on revision a2a9494, with hyst's pairs on vbg. The gains come from the latch deck of the model bench in the clean-clone CI run and in ``make hot-margins``, and from the latch bench in ``make crossings``. The tails come from the oppoint bench of the CI run, which the crossings do not run.

=============  =====  =========  ===========
Corner         Gain   Tail (µA)  Margin (mV)
=============  =====  =========  ===========
tt             3.76   1210       164.3
ss_hot         3.45   1220       −33.3
ss_cold        3.80   926        46.2
ff_cold        3.88   1282       321.2
tt_hot_low     3.45   1411       −19.1
tt_hot_high    3.67   1502       182.7
ff_hot_low     3.46   1627       −2.2
ff_hot_high    3.64   1715       202.1
ss_hot_high    3.70   1307       168.0
tt_cold_low    3.74   not run    not run
tt_cold_high   3.93   not run    not run
ff_cold_low    3.71   not run    not run
ss_cold_high   4.02   not run    not run
ss_bcs         3.05   not run    not run
ff_wcs         4.17   not run    not run
=============  =====  =========  ===========

With the pre-amp alone on vbg (revision df97dd2), the startup bench read every pre-amp tail within 4.9% of its settled current 50 ns after a 1 ns ramp and within 0.7% after a 1 µs ramp (worst ss_cold and ss_hot, at ss_cold, ss_hot, tt and ff_cold). gain_bias drew 323 µA at tt, and prbs5g was error-free at tt, ss_hot, ff_hot_low and tt_hot_low with summer eyes of 0.82, 0.74, 0.79 and 0.79 UI, at 21.2 mW at tt. The selftest bench, which lost 326 bits at tt_hot_low and at ff_hot_low on vbn in both start states, was error-free there and at ss_hot in both. At ss_hot the latch bench read T of 3.17 mV and T_pulse of 16.4 mV (3.46 and 18.3 mV on vbn), and the model bench a hold margin of 0.32 mV, flip margins of 3.01 mV on the data and 5.92 mV on the self-test pulse, and a decision error ratio of 10^-25.6. At tt_hot_low and ff_hot_low the hold margin stayed below zero, at −0.73 and −1.42 mV against −0.59 and −1.26 mV on vbn, because the pulses' baseline and the noise at the paths' input grew with the gain faster than hyst's T there. The flip margin on the data pulse rose there from 0.92 and −0.76 mV to 5.14 and 7.35 mV, and the decision error ratio was 10^-8.3 and 10^-1.3 against 10^-12.3 and 10^-0.3 on vbn (model bench, extracted core).

Several forms were tried first. track_bias's own law (vbt on a diode of pre-amp tail fingers) gave gains of 2.71 to 4.96, and a closed beta multiplier on replica devices tracked the hot corners only half as far as needed. A servo on a replica's gm alone, with ideal parts, held the gain within 3.42 to 4.09 and lost it at the hot corners through the pair's output resistance, which the gain servo includes because its drains sit apart by the target as in a stage. A PMOS step source with 0.2 V below vdda left saturation. A share of the line's current in the step current gave extra operating points at several corners. Sink mirrors at L of 4 µm charged their gates too slowly and held the line low for 90 ns after the 1 ns ramp at ss_cold, and a diode-loaded output stage gave only 13 to 22 dB of loop gain. vbn copies narrower than a tail finger ran 22% off at ss_cold_high and ff_hot_high, so the only vbn copies in the cell are whole tail fingers, and a local diode feeds the small sinks.

Linear path moves the crossings, not their spread, at tt
--------------------------------------------------------

With lin wired into the summer with its outputs swapped, so that its pulses subtract from the latch level, prbs5g at tt still gave no error and a summer eye of 0.831 UI against 0.832 UI as wired. Only the latency changed, from 267 to 306 ps (schematic with hyst, lin and summer extracted, revision ecee5c0). hyst's flip sets every crossing, and lin's pulse shifts each crossing by about the same time, so at tt the linear path changes the latency and not the eye. The receiver model agrees, since halving or doubling lin's weight in it moves the summer eye by under 0.02 UI at tt. The weight was left as it is, because the slow corners, where the latch is slowest, were not run with lin swapped.

Coupling time constant read from the common-mode path
-----------------------------------------------------

path_coupling's bias resistors were sized for a 10 ns time constant with the two centre-tap resistors counted in series. That holds for the common mode only. For a differential pulse the centre tap is a virtual ground, and the passives run of the model bench reads 19.8 kohm and 302 fF for R1 and C1 at tt, which give 5.98 ns, and about 6.6 ns with the paths' 33 fF of input added (schematic of path_coupling, model bench at tt on revision 9fa21b6). The resistors were kept. A pulse of about 100 ps sees the same divider with either time constant, and the kick b of each flip decays with the differential time constant, so the shorter one helps the hold rule. Power-up settling follows the common-mode time constant of 10 ns. size.py now states both time constants.

Mismatch yield below the hold rule's prediction at ss_hot
---------------------------------------------------------

The latch bench on 30 fixed-seed mismatch samples at ss_hot (extracted core, revision 9879f21, with hyst's gm3 tail on the tracking line) reads T of 3.12 to 4.52 mV, b of 0.28 to 1.52 mV and hyst's offset, the midpoint of its quasi-static thresholds, of 1.84 mV sigma, all referred to the receiver input. Only 3 of those 30 samples have an offset larger than T less b, so the hold rule without noise predicts about 27 of 30 error-free samples. prbs5g on 30 samples at ss_hot gives 18 in the clean-clone CI run of the same revision. The receiver model, with an offset added at hyst alone, agrees with the hold rule (Model sweeps, yield over hyst's offset). Of the 12 failing samples, 3 are error-free at the summer output and lose 3 to 5 bits in the buffer, and 9 have errors at the summer output, 7 of them 12 bits or more. The same prbs5g run was repeated at ss_hot for the first 17 samples with hyst's outputs and the paths' input saved as well (outside CI, revision ee7b24d, the receive control script given a longer save list and nothing else changed). It reproduced every sample's error count. In the 7 failing samples hyst made 22 to 64 flips where the data has 66 edges, while the paths' input averaged within 1.1 mV of zero. In sample 17, the worst, hyst sat low for 96% of the pattern and fell back after each upward flip, so inside the receiver that sample's latch holds one state only, although none of the 30 latch bench samples at ss_hot does. The next note traces the difference to the set of dies that 30 seeds draw, not to the receiver.

Hyst inside the receiver against the latch bench
------------------------------------------------

hyst's quasi-static window was measured inside the receiver on copies of the prbs5g decks at ss_hot (revision c85d682, hyst, lin and summer extracted, runs outside CI). Each copy keeps the run's header, seed and cells, so every device keeps its mismatch draw. The transmitter stays parked, a current through path_coupling's bias resistors sweeps the paths' input up and back down as in the latch bench, and a differential current into the input network gives the pre-amp's DC gain. The receiver and the latch bench read the same window for the same devices. Without mismatch both give a gain of 3.044, a vbt of 406.8 mV, T of 3.817 mV and a midpoint of 0, and 1 mV added at one gm1 gate moves the midpoint by -0.328 mV in both (copies of the prbs5g and latch_offset decks with the mismatch libraries removed, one with a source in series with the gate).

The samples whose saved waveforms showed hyst holding one state have no window around zero inside the receiver. The figures are referred to the receiver input, and the errors come from prbs5g on 30 samples at ss_hot on the same revision.

======  ======  ===========  ======  =============  ===============================
Sample  T (mV)  Offset (mV)  Errors  At the summer  Window at the paths' input (mV)
======  ======  ===========  ======  =============  ===============================
17      4.29    5.57         47      57             3.9 to 30.2
11      4.12    -5.76        26      55             -31.5 to -5.2
13      3.56    3.90         26      33             1.0 to 23.1
5       4.38    0.00         0       0              -13.4 to 13.4
======  ======  ===========  ======  =============  ===============================

The offset here is hyst's own. The pre-amp's offset stops at path_coupling (sample 17 has -9.06 mV at stage 3 and 7 nV at the paths' input at the operating point), and the bias lines, lin and the summer reach the window only through common-mode levels, which the runs without mismatch show to be equal in both benches. What differs is the set of dies. Over seeds 1 to 50 in the receiver the offset is 2.22 mV sigma, with 4 dies beyond T (11, 13, 17 and 32), and T runs from 2.96 to 4.88 mV. The latch_offset bench at ss_hot gives 1.84 mV sigma over its own seeds 1 to 30, 2.30 mV over seeds 31 to 63 and 2.10 mV over all 63, with 2 dies beyond T (33 and 47). With a sigma near 2.1 mV and T near 3.8 mV about 7% of dies have no window around zero, so a set of 30 without one, as in the latch bench, is not unusual.

Taken die by die, hyst's offset explains the yield. The model's error-free range at ss_hot (-1.96 to 2.17 mV, Model sweeps, yield over hyst's offset) holds the in-situ offset of 18 of the 30 prbs5g dies, and 18 are error-free. It misclassifies 4, each within 0.35 mV of an edge: 3 and 20 (-2.29 and -2.24 mV) pass, while 9 and 19 (1.96 and 2.01 mV) lose 5 and 3 bits in the buffer with none at the summer. Every die with T less the offset's magnitude at 1.0 mV or less failed (6 of 6), every die above 2.6 mV passed (10 of 10), and 6 of the 14 between failed. The earlier reading, that mismatch outside hyst costs more yield than hyst's own offset, therefore does not hold. The shortfall comes from an offset sigma of 1.84 mV at ss_hot (and 1.47 mV from tt) that is too small. With 2.1 to 2.2 mV the model predicts 19 to 20 error-free dies of 30.

Two runs on the receiver copy without mismatch show a term that the offset budget of gm1 left out. The kit draws each device's length with 2 nm sigma regardless of its area, and 1 nm more on one gm1 device moves the midpoint by -0.256 mV, or 1 nm on one gm2 device by -0.218 mV. At L of 0.13 um this gives about 0.72 mV sigma from gm1 and 0.62 mV from gm2, which no added width reduces. In sample 17 the gm1 pair differs by 7.5 mV in threshold and 5.2 nm in length.

The fixes that follow are these. The offset sigma in the margins and in the yield prediction must come from more than 30 seeds at the corner where it is used, or from the in-situ sweep described here. For the circuit, hyst's offset must shrink against T, and a longer gm1 and gm2 is the step that reduces the length term. It was not tried, and it slows regeneration, so T_pulse at ss_hot must be checked with it. A run that turned mismatch off outside hyst in the receiver copy is void, because it changed the draws of hyst's own devices. Noise, b inside the receiver and the flip rule were not measured here.

Input pulse decays slower than the termination's sizing
-------------------------------------------------------

rx_input's termination is sized for a 70 ps decay on an estimated 105 fF at each input node. The input_edge run of the model bench reads a decay of 86 ps at tt (clean-clone CI run of revision 9879f21, schematic of rx_input), which the model takes as 49 fF at the input node besides the 80 fF coupling capacitor. The estimate leaves out the pad side of the coupling capacitor. In the benches each pad carries 30 fF of bump capacitance behind the transmitter's attenuator of about 950 ohm, so the pad does not stay at AC ground during the pulse. The termination was kept, because the one-bit pulse that reaches the latch (P) is set by the pre-amp's bandwidth far more than by this decay, and the longer decay leaves about 10% of a pulse one bit (200 ps) later, against 6% for 70 ps.

Longer latch pairs against the length mismatch
----------------------------------------------

The kit's length mismatch does not fall with area, so hyst's gm1 (M1, M2) and gm2 (M5, M6) pairs were lengthened from 0.13 to 0.2 um at the same gm/ID of 9 and the same currents. The gm/ID tables give 12.88 um in 8 fingers for gm1 (was 10.74 um) and 25.76 um in 14 fingers for gm2 (was 21.48 um). gm3 stays at 0.13 um, and lin keeps every size, because each pair has a row of its own in the shared floor plan. hyst passes its own sign-off with the new rows (area 2593 um²). If the length term scales as 1/L, it should fall to about 0.47 mV sigma from gm1 and 0.40 mV from gm2, which was not measured.

The attempt failed at the second step, prbs5g at ss_hot without mismatch, so neither the yield nor the other corners were run. The figures below come from the latch and prbs5g benches at ss_hot without mismatch (hyst, lin and summer extracted, runs outside CI). T, T_pulse and P are referred to the receiver input. The 0.13 um column is revision e3df69d, which repeats the clean-clone CI run of revision 9879f21 (T 3.82 mV, T_pulse 19.1 mV, summer eye 0.675 UI and rx_out eye 0.637 UI at ss_hot).

=============================  ===========  =========  ==============
Figure at ss_hot               Bench        L 0.13 um  L 0.2 um
                                            (e3df69d)  (09fd740)
=============================  ===========  =========  ==============
T (mV)                         latch        3.82       3.89
T_pulse (mV)                   latch        19.14      24.06
P (mV)                         latch        29.21      28.12
Delay (ps)                     latch        92.1       139.1
Errors, rx_out and summer      prbs5g       0 and 0    1 and 1
Summer eye (UI)                prbs5g       0.675      0 (bit error)
rx_out eye (UI)                prbs5g       0.637      0 (bit error)
Latency (ps)                   prbs5g       327        342
Power (mW)                     prbs5g       17.30      17.36
=============================  ===========  =========  ==============

The longer pairs slow hyst's flip. The margin between P and T_pulse falls from 10.1 to 4.1 mV, and the latch bench's delay rises by 47 ps. In prbs5g every sent edge still gets its crossing at the summer output, but the crossings spread over 188 ps about their edges instead of about 65 ps. The latest one, into a run of four ones that follows alternating bits, is sampled on the wrong side, so the summer output and rx_out each lose that bit. The added gate area of gm1 on the paths' input and of gm2 on the latch nodes is the likely cause of the lower P and the slower regeneration. The change does not meet prbs5g at ss_hot, so it cannot be taken, and the receiver's yield stays at 18 of 30 at ss_hot and 28 of 30 at tt (clean-clone CI run of revision 9879f21). A longer gm1 alone, which carries the larger length term and leaves gm2's load on the latch nodes as it is, was not tried.

Longer input pair alone at 0.16 um
----------------------------------

hyst's gm1 pair (M1, M2) was lengthened from 0.13 to 0.16 um at the same gm/ID of 9 and the same 0.60 mA, to reduce the length term while gm2's load on the latch nodes stays as it is. The gm/ID tables, which now hold a sweep at 0.16 um, give 11.64 um in 6 fingers (was 10.74 um). gm2, gm3 and every size in lin are unchanged. hyst passes its own sign-off with the new pair (area 2599.2 um², revision 4f7e885). If the length term scales as 1/L, gm1's share should fall from about 0.72 to 0.59 mV sigma, which was not measured.

The figures below come from the latch and prbs5g benches at ss_hot (hyst, lin and summer extracted, runs outside CI). T, T_pulse and P are referred to the receiver input. The 0.13 um column is the clean-clone CI run of revision 9879f21, except for the delay, latency and power, which come from revision e3df69d (Longer latch pairs against the length mismatch).

==============================  =================  =========  =========
Figure at ss_hot                Bench              L 0.13 um  L 0.16 um
                                                   (9879f21)  (4f7e885)
==============================  =================  =========  =========
T (mV)                          latch              3.82       3.82
T_pulse (mV)                    latch              19.14      19.37
P (mV)                          latch              29.21      28.72
Delay (ps)                      latch              92.1       96.4
Errors, rx_out and summer       prbs5g             0 and 0    0 and 0
Summer eye (UI)                 prbs5g             0.675      0.659
rx_out eye (UI)                 prbs5g             0.637      0.632
Latency (ps)                    prbs5g             327        330
Power (mW)                      prbs5g             17.30      17.31
Error-free dies, rx_out         prbs5g, 30 dies    18         16
Error-free dies, summer output  prbs5g, 30 dies    21         22
==============================  =================  =========  =========

Without mismatch the shorter step costs little. T holds, the margin between P and T_pulse falls from 10.1 to 9.3 mV, the delay rises by 4 ps, and both eyes stay well above their limits. The latch bench's latch_threshold row stays missed, as before. On 30 mismatch samples at ss_hot, however, 16 dies are error-free at rx_out against 18. Eight dies have errors at the summer output (1 to 52 bits), and six lose 2 to 4 bits in the buffer alone (samples 1, 7, 10, 13, 17 and 29). A difference of two dies in 30 is within the spread of a 30-die set, so the run shows no gain rather than a proven loss. hyst's in-situ offset was not measured with the longer pair, and the dies were not compared one by one with the 0.13 um run.

Because the yield at ss_hot did not improve, prbs5g, runs and latch at tt, ss_cold and ff_cold and the yield at tt were not run. The 0.16 um pair gives no reason to leave the 0.13 um pair, and the receiver's yield stays at 18 of 30 at ss_hot and 28 of 30 at tt (clean-clone CI run of revision 9879f21).

Longer input pair alone at 0.2 um
---------------------------------

hyst's gm1 pair (M1, M2) alone was lengthened from 0.13 to 0.2 um at the same gm/ID of 9 and 0.60 mA, which the gm/ID tables turn into 12.88 um in 8 fingers (was 10.74 um in 6). gm2, gm3 and lin keep every size, so gm2's load on the latch nodes is unchanged. hyst passes its own sign-off with the new pair (area 2592 um²).

The attempt passed the latch bench and prbs5g at ss_hot without mismatch but did not improve the yield at ss_hot, so tt, ss_cold and ff_cold were not run. The figures below come from revision a51a802 with hyst, lin and summer extracted (runs outside CI). T, T_pulse and P are referred to the receiver input. The 0.13 um column is the clean-clone CI run of revision 9879f21, except for the delay, latency and power, which come from its repeat at revision e3df69d (Longer latch pairs against the length mismatch).

=============================  ===========  =========  ==========
Figure at ss_hot               Bench        L 0.13 um  L 0.2 um
                                            (9879f21)  (a51a802)
=============================  ===========  =========  ==========
T (mV)                         latch        3.82       3.89
T_pulse (mV)                   latch        19.1       19.92
P (mV)                         latch        29.2       27.93
Delay (ps)                     latch        92.1       104.5
Errors, rx_out and summer      prbs5g       0 and 0    0 and 0
Summer eye (UI)                prbs5g       0.675      0.621
rx_out eye (UI)                prbs5g       0.637      0.634
Latency (ps)                   prbs5g       327        335
Power (mW)                     prbs5g       17.30      17.31
Error-free samples of 30       yield_5g     18         11
=============================  ===========  =========  ==========

Without mismatch the longer gm1 costs less than the longer gm1 and gm2 together. The margin between P and T_pulse falls from 10.1 to 8.0 mV instead of 4.1 mV, and the delay rises by 12 ps instead of 47 ps. The summer eye still loses 0.054 UI at ss_hot.

With mismatch, 11 of the 30 dies are error-free (samples 1, 12, 13, 14, 16, 21, 23, 25, 26, 27 and 29). To rule out a difference from the CI machine, the yield was run again on the unchanged tree (revision e33d560, outside CI). It reproduces 18 of 30 and the per-sample errors given in Hyst inside the receiver against the latch bench (sample 17 loses 47 bits, 11 and 13 lose 26). Note that the two sets of dies are not the same dies. The extracted hyst lists its devices in another order and with one more dummy, so a fixed seed gives each device a different draw. Sample 17, for example, loses 9 bits with the longer pair, and samples 3 to 8, 10 and 15, which were error-free, now fail. A drop from 18 to 11 between two independent sets of 30 dies is not conclusive by itself (two-sided Fisher test, p of 0.12), but the change shows no gain, and its lower P and slower flip at ss_hot go against it. The change cannot be taken, and the receiver's yield stays at 18 of 30 at ss_hot and 28 of 30 at tt (clean-clone CI run of revision 9879f21). The length term of gm1 was not measured with the new pair, and hyst's offset inside the receiver was not read for the new dies.

vbn copy of the tracking bias held at the reference's V_DS
----------------------------------------------------------

track_bias's vbn copy (M1) had its drain on the PMOS diode, 0.53 to 0.85 V above vss, while the reference's drain sits at 0.22 to 0.35 V. It carried 62.2 uA at tt, 60.3 uA at ss_hot, 63.0 uA at ss_cold and 66.7 uA at ff_cold against 50 uA (oppoint bench, revision 9e21251, schematic with hyst, lin and summer extracted, as every figure in this note).

A copy of bias's replica device (M11) over M1, with its gate on a tap of the level divider at the same level as in bias, was tried first (trial netlist on revision 9e21251). It left the copy 5.4% high at tt, 3.2% at ss_hot, 2.9% at ss_cold and 12.3% at ff_cold, because M1's drain then sat at 385 and 491 mV at tt and ff_cold against the reference's 332 and 347 mV. In bias the replica device has its drain on M1's gate, so it runs out of saturation at tt and ff_cold, while M11 with its drain on the PMOS diode saturates.

A follower (M12) now holds M11's drain at about vbn. Its gate sits one V_GS of a matched finger (M13) above a diode at the reference's current density (M14), which a 10 uA copy of the PMOS diode (M15) feeds. M1's drain then sits at 320, 258, 210 and 347 mV against the reference's 332, 270, 218 and 347 mV, and the copy carries 50.6, 50.5, 51.0 and 51.3 uA (+1.2%, +0.9%, +2.1% and +2.5%) at tt, ss_hot, ss_cold and ff_cold (oppoint bench, revision cb2798d). The oppoint bench lists the copy as the tail xrx.xtrack.copy. The stack has no loop of its own, since every branch follows vbn.

The line was tuned with the copy's error in place, so the PMOS diode (M2) was narrowed to give its copies the currents they carried before. The old error ran from +20.7% at ss_hot to +33.5% at ff_cold, so no single ratio restores every corner. A ratio of 1.25 centred the gm3 tail on its old value at tt and raised it by 2.4% at ss_hot. The kept ratio of 1.23, with 20 uA of fixed current, holds tt and ss_cold and leaves ss_hot 1.9% high and ff_cold 3.2% low. The table gives the gm3 tail copy of the startup bench and T and T_pulse of the latch bench, in mV referred to the input.

========================  ====================  ====================  ====================
Figure                    Copy on the diode     Held copy, 1.25       Held copy, 1.23
                          (9e21251)             (2a8dcbd)             (cb2798d)
========================  ====================  ====================  ====================
gm3 tail (uA)             265.2, 287.5,         266.7, 294.4,         265.5, 293.1,
                          250.3, 269.9          251.4, 262.2          250.4, 261.2
T                         4.22, 3.82,           4.28, 4.11,           4.23, 4.04,
                          3.61, 4.53            3.65, 4.18            3.61, 4.13
T_pulse                   14.49, 19.14,         14.60, 19.82,         14.49, 19.70,
                          9.47, 13.54           9.47, 13.08           9.47, 12.96
========================  ====================  ====================  ====================

Each cell lists tt, ss_hot, ss_cold and ff_cold in that order. At tt nothing else moves. prbs5g reads 0 errors and eyes of 0.825 and 0.788 UI at the summer output and rx_out, the run-length bench 0 errors and 0.828 and 0.785 UI, and the receiver draws 21.33 mW, with the eyes within 0.001 UI and the power within 0.01 mW of revision 9e21251, and the noise bench reads 0.368 mV rms as before. At ss_hot prbs5g stays error-free, with eyes of 0.655 and 0.636 UI against 0.675 and 0.637 UI on revision 9e21251 (0.647 and 0.636 UI with the ratio of 1.25). The run-length bench at ss_hot is error-free with eyes of 0.624 and 0.636 UI against 0.673 and 0.638 UI. The higher gm3 current at ss_hot slows hyst's flip, which costs the summer eye but not rx_out, and in the paths bench hyst lags lin by 68.5 ps there against 65.5 ps (25.6 to 42.1 ps at the other corners). The noise bench reads 0.460 mV rms at ss_hot.

The held copy adds five devices and a resistor ahead of the pre-amp and hyst in the netlist, so a fixed seed draws other dies than before. prbs5g on 30 fixed-seed mismatch samples at ss_hot is error-free in 14 of 30 (revision cb2798d). A control run of revision cb2798d with the old track_bias and inert copies of the added devices at the end of the cell, so that every later block gets the same draws, is error-free in 15 of 30 (outside CI). The same dies fail in both runs except samples 4 and 16, which lose 2 and 4 bits with the held copy, and sample 5, which loses 1 bit without it. The change from the 18 of 30 of the clean-clone CI run of revision 9879f21 therefore comes from the new set of dies, not from the held copy.

At the hot crossings (revision cb2798d, outside CI) the gm3 tail copy carries 325.0 uA at ff_hot_low and 335.3 uA at ss_bcs, against 325 and 329 uA before. The latch bench reads T of 1.57 and 1.09 mV with T_pulse of 18.8 and 19.0 mV, against 1.57 and 0.80 mV and 18.9 and 17.9 mV on revision 56a5a0f (Runs outside CI, Crossings). prbs5g and the run-length bench are error-free at both crossings. At ss_bcs their rx_out eyes are 0.237 and 0.339 UI, where revision 56a5a0f lost one bit at rx_out in prbs5g and read 0.05 UI in the run-length bench, and their summer eyes are 0.869 and 0.886 UI. At ff_hot_low the rx_out eyes are 0.676 and 0.690 UI against 0.68 and 0.69 UI. ss_bcs stays below hyst's 1.2 mV baseline, and its rx_out eyes stay below the 0.5 UI of the eye rows, because the buffer, which sits on vbn, keeps its duty-cycle error of 0.151 UI there.

Power-up settling of path_coupling against the bias line
--------------------------------------------------------

The coupling bench reads 46.81 ns at tt, 53.39 ns at ss_hot, 52.94 ns at ss_cold and 40.43 ns at ff_cold with the held vbn copy (revision cb2798d, schematic), against 46.37, 52.99 and 55.41 ns at tt, ss_hot and ss_cold on revision 9e21251. The paths' common mode starts about 20 mV below the centre tap when the supply has risen, and this step decays with path_coupling's common-mode time constant, which reads about 13 ns at tt and 16 ns at ss_hot and ss_cold from the decay. The pre-amp's common mode falls by about 0.18 V while vbn rises, which adds a smaller shift of the other sign.

Two start-up boosts were tried in bias. Each drives the vbn line from vdda through an NMOS follower (M3, 200 uA at gm/ID 8), whose gate (ready) a 300 kohm rppd pulls up until a detector at the reference's current density (M4, gate on the reference's gate) pulls it down. The detector cannot sit on vbn itself, because the oppoint bench would count it as a tail.

=====================================  ========  ========  ==========================
Attempt, revision                      tt (ns)   ss_cold   oppoint and startup
                                                 (ns)
=====================================  ========  ========  ==========================
Follower and detector (e90698d)        46.82     52.96     no operating point at
                                                           ss_cold
With 100 fF from vdda to ready         43.90     50.62     no operating point at
(497d7d7)                                                  ss_cold
=====================================  ========  ========  ==========================

Without a kick, ready rose through the resistor's own capacitance to only 0.66 V at ss_cold, and the follower never conducted. The capacitor lifted ready to 0.85 V with the 2 ns supply ramp, and vbn reached 0.30 V at 10 ns instead of 0.23 V. With either boost the oppoint bench stopped at its initial operating point at ss_cold (timestep too small), while at tt it read the same currents as without the boost. The startup bench held the gm3 tail copy within 0.62% at ss_cold and 0.03% at tt 50 ns after power-up, as before. Each boost also draws about 4 uA through the pull-up once settled. Both were removed (revision eb5f567).

A copy of the coupling deck with vbn held by an ideal source at its settled level from the start of the ramp sets a bound for any change to the bias cells. It settles in about 43.1 ns at tt, 50.3 ns at ss_hot and ss_cold and 36.7 ns at ff_cold (revision cb2798d, schematic, outside CI). Even an ideal bias line therefore misses 50 ns at the slow corners, and a faster vbn can take at most 3 ns off the coupling bench's figure. No third attempt was made in the bias cells. The row needs a shorter common-mode time constant in path_coupling, for example smaller centre-tap resistors (R3, R4), which leave the differential time constant as it is but load stage 3 more.

Shorter path_coupling time constant for power-up settling
---------------------------------------------------------

The third attempt at coupling_settling changes path_coupling itself. Each path input relaxes towards the centre tap through its bias resistor, so the bias resistors R1 and R2 set the tail of the settling, and the centre-tap resistors only move the centre with stage 3. R1 and R2 went from 20 kohm to 16 kohm, which sizes the common-mode time constant at 8.5 ns instead of 10 ns and the differential one at 5.2 ns instead of 6.7 ns. The input pulses last about 90 ps and the longest run of the run-length bench 3 ns, so the shorter differential time constant leaves the data path as it was.

The figures below come from ``signoff sim`` with hyst, lin and summer extracted and the other blocks from their schematics, on the held vbn copy of the tracking bias.

==================================  ==========  ==========  ==========  ==========
Figure                              tt          ss_hot      ss_cold     ff_cold
==================================  ==========  ==========  ==========  ==========
coupling settling, 20 kohm (ns)     46.81       53.39       52.94       40.43
coupling settling, 16 kohm (ns)     40.31       45.81       46.03       34.95
prbs5g summer eye, 16 kohm (UI)     0.825       0.655       not run     not run
runs summer eye, 16 kohm (UI)       not read    0.619       not run     not run
input noise, 16 kohm (mV rms)       0.314       0.462       not run     not run
==================================  ==========  ==========  ==========  ==========

prbs5g and the run-length bench stay error-free at tt and ss_hot with rx_out eyes of 0.787 and 0.637 UI (prbs5g) and 0.783 and 0.637 UI (runs). The model bench reads an eye_delta_ui of 0.011 at tt. The change is kept, and coupling_settling is met at the four corners.

path_coupling now has 600 fF series capacitors and 10 kohm bias resistors (Self-test and summer eye lost at 125 °C away from ss at 1.08 V).

Buffer duty-cycle error with low rppd at ss_bcs
-----------------------------------------------

At the ss_bcs crossing the buffer bench read a rising delay of 202 ps against a falling delay of 172 ps, a duty-cycle error of 0.151 UI, and prbs5g lost 1 bit at rx_out with no eye while the summer output was error-free (revision 56a5a0f, Runs outside CI). ss_bcs differs from ss_hot only in its passives. With rppd at 234 ohm per square instead of 286, each gain stage loses about a fifth of its gain, and the third stage's outputs swung only ±0.27 V differential against ±0.44 V at ss_hot, with their low level at 0.73 V (a copy of the buffer bench's PRBS run on revision 9e21251, schematic of cml2cmos). The mirror-stage tail sat at 40 to 70 mV, deep in triode, so the mirror pair worked as two common-source devices and its off side kept conducting. The stage node then rose slowly, because the PMOS mirror at gm/ID of 4 leaves saturation as the node nears the inverter threshold while M12 still sinks current. The stage node crossed 0.54 V 104 ps after the input when rising and 71 ps after it when falling.

The third stage's 0.22 V load drop was chosen to keep the next tail in saturation, but that tail is the mirror stage's, which stays in triode at the slow corners with any drop (Mirror-stage tail cannot stay in saturation). A larger drop lowers the low level of the third stage, so the off side of the mirror pair carries less. It also lowers the mirror stage's current and slows the third stage's recovery from a long run, which costs the narrowest summer pulses of the weaker mismatch dies. The third stage now has a 0.26 V drop (347 ohm), and the first inverter is at 1.25:1 instead of 1.15:1, because the larger drop made the rising edge early at every corner.

The trials below ran copies of the buffer bench's decks with each candidate in place of cml2cmos (schematic, revision 9e21251). The duty-cycle error is given in UI with the sign of rising less falling delay. The last column replays prbs5g at ss_hot for mismatch samples 3 and 20 with each candidate (copies of those samples' decks, hyst, lin and summer extracted). Both samples are error-free at the summer output with eyes of 0.24 to 0.30 UI, and in sample 20 the weakest summer pulses are 48 to 70 ps wide with peaks of 15 to 29 mV.

=============================================  =======  =======  =======  =======  =====================
Buffer                                         ss_bcs   ss_hot   ss_cold  ff_cold  Errors, samples 3, 20
=============================================  =======  =======  =======  =======  =====================
third stage 293 ohm, inverter 1.15:1 (before)  +0.151   +0.018   -0.032   -0.047   0, 0
the same with the inverter at 1.25:1           not run  not run  not run  not run  0, 0
third stage 400 ohm                            +0.024   -0.029   -0.031   -0.048   1, 2
third stage 467 ohm                            -0.006   -0.033   -0.014   -0.043   4, 4
third stage 533 ohm                            -0.022   -0.021   +0.005   -0.037   not run
350 ohm, inverter 1.25:1                       +0.087   +0.005   -0.019   -0.039   0, 0
375 ohm, inverter 1.25:1                       +0.063   not run  not run  -0.039   1, 1
400 ohm, inverter 1.25:1                       +0.045   -0.010   -0.013   -0.038   1, 1
467 ohm, inverter 1.25:1                       +0.012   -0.015   +0.004   -0.034   4, 4
293 ohm below a shared 87 ohm                  +0.018   -0.035   -0.030   -0.048   2, 2
293 ohm below a shared 130 ohm, 1.25:1         +0.009   -0.016   +0.019   -0.035   5, 4
467 ohm, 1.25:1, mirror pair and PMOS 1.5x     -0.015   -0.038   -0.021   -0.067   5, 5
467 ohm, 1.25:1, mirror-stage tail at 1.5 mA   -0.028   -0.039   -0.011   -0.101   5, 5
mirror-stage tail at 1.5 mA                    +0.019   -0.050   -0.070   -0.135   1, 2
PMOS mirror 1.5x                               +0.029   -0.040   -0.061   -0.090   not run
PMOS mirror 2x                                 -0.023   -0.068   -0.074   -0.112   not run
fourth gain stage like the second              +0.063   -0.013   -0.039   -0.054   not run
fourth gain stage, inverter 1.25:1             +0.083   +0.006   -0.020   -0.044   not run
30 fF from third_n to the mirror gate          +0.153   +0.017   -0.039   -0.043   0, 0
=============================================  =======  =======  =======  =======  =====================

A fourth gain stage raised the swing at the mirror pair without lowering its common mode and left most of the error at ss_bcs, so the low level matters more than the swing. A feed-forward capacitor that speeds the mirror gate changed nothing, so the mirror's delay is not the cause. A wider PMOS mirror stays in saturation higher up and helps ss_bcs, but it moves ff_cold out by as much.

The 467 ohm stage with the inverter at 1.25:1 was committed first (revision 4c6eedf). It held the duty-cycle error to 0.034 UI or less at the four corners and 0.013 UI at ss_bcs, and gave rx_out eyes of 0.699 UI in prbs5g and 0.696 UI in the run-length bench at ss_bcs. prbs5g on 30 fixed-seed mismatch samples at ss_hot then gave 16 error-free dies against 18 on revision 9e21251 with the same seeds (runs outside CI). Only the buffer differs between the two runs, and it is the last instance of the receiver netlist, so the other blocks keep their draws. Samples 3 and 20 lost 4 bits each in the buffer. The 0.26 V drop keeps those dies and still opens the eye at ss_bcs, so it is kept, and the buffer's duty-cycle error at ss_bcs stays above its 0.05 UI budget.

The kept buffer gives these figures from ``signoff sim`` on revision 99aeb81, with cml2cmos from its schematic and hyst, lin and summer extracted. The last three columns use the crossings configuration.

=====================================  ======  ======  =======  =======  ======  ==========  ======
Figure                                 tt      ss_hot  ss_cold  ff_cold  ss_bcs  ff_hot_low  ff_wcs
=====================================  ======  ======  =======  =======  ======  ==========  ======
buffer delay (ps)                      137     179     167      121      192     156         121
buffer duty-cycle error (UI)           0.003   0.006   0.019    0.039    0.091   0.059       0.043
buffer weak pulse at the output (ps)   172     183     175      158      160     163         170
buffer supply current (mA)             7.45    6.32    6.16     8.55     6.72    7.68        8.22
prbs5g errors at rx_out (summer)       0 (0)   0 (0)   0 (0)    0 (0)    0 (0)   0 (0)       0 (0)
prbs5g summer eye (UI)                 0.825   0.677   0.824    0.874    0.840   0.869       0.811
prbs5g rx_out eye (UI)                 0.785   0.643   0.753    0.817    0.555   0.721       0.739
runs errors at rx_out (summer)         0 (0)   0 (0)   0 (0)    0 (0)    0 (0)   0 (0)       0 (0)
runs rx_out eye (UI)                   0.780   0.643   0.761    0.822    0.555   0.732       0.740
receiver power in prbs5g (mW)          21.01   17.12   17.19    25.74    17.97   19.73       25.11
=====================================  ======  ======  =======  =======  ======  ==========  ======

Before the change the buffer's duty-cycle error was 0.092 UI at ff_hot_low and 0.056 UI at ff_wcs (Runs outside CI). prbs5g on 30 fixed-seed mismatch samples at ss_hot gives 19 error-free dies on revision 99aeb81 against 18 on revision 9e21251. Sample 19, which lost 3 bits in the buffer alone, is now error-free, and samples 9, 21 and 27 still lose 3 or 4 bits in the buffer with none at the summer output. At tt the same run on revision 99aeb81 gives 29 error-free dies of 30 (28 in the clean-clone CI run of revision 9879f21), and the failing sample 11 has its 1 error at the summer output too.

The lower common mode of the third stage lowers the mirror stage's current, and its tail keeps less V_DS. The oppoint bench (schematic, four corners) gives these figures for that tail on revision 9e21251 before the change and 99aeb81 after it.

==============================  ======  ======  =======  =======
Mirror-stage tail               tt      ss_hot  ss_cold  ff_cold
==============================  ======  ======  =======  =======
margin before (mV)              -42     -146    -97      117
margin after (mV)               -57     -152    -98      99
current before                  -18%    -49%    -50%     -5%
current after                   -22%    -54%    -51%     -6%
==============================  ======  ======  =======  =======

The third-stage tail keeps 78 mV at ss_hot and 131 mV at ss_cold (83 and 138 mV before). The other tails of the buffer moved by less than 5 mV and 1% at every corner. The first stage's low-side tail still keeps only 31 mV at ss_cold, and at ff_cold the gain-stage tails still run 12.5% to 21.7% high.

Supply-tracking sinks against the ff_cold tail currents
-------------------------------------------------------

The buffer's gain-stage tails carry 12.5% to 21.7% above design at ff_cold (oppoint bench, schematic, revision 99aeb81), because their V_DS of 0.49 to 0.64 V sits far above the replica reference's own (Replica level taken from vbn latched at full current). Over the receiver's tails at ff_cold the error grows by about 0.6% for every 10 mV of V_DS, so a tail needs about 0.44 V or less to stay within 10%. Their V_DS follows the stage inputs' common mode, which rises with vdda from ss_hot to ff_cold, while the second- and third-stage tails keep only 58 and 78 mV over V_DSsat at ss_hot. A resistor or MOS load drops less at ff_cold than at ss_hot, so the extra drop at ff_cold has to come from a current that grows with vdda.

One such current was tried. An NMOS at L of 0.5 um on each output of the first and second stages, with its gate at vdda / 2 from a divider of two 20 kohm rppd, pulls extra current through the loads (7.2 um on the first stage, 5.4 um on the second, for about 0.1 V more drop at ff_cold). A DC sweep of one such device at V_DS of 0.6 V gives only about 4 times more current at ff_cold than at ss_hot for any gate level from 0.3 to 0.7 of vdda, because the threshold falls with temperature at ss_hot. The oppoint bench (schematic, revision 99aeb81 with the sinks added, not committed) read these figures.

==================================  ==============  ==============
Figure                              Kept            With sinks
==================================  ==============  ==============
second-stage tail, ff_cold current  +13.6%          +7.8%
third-stage tail, ff_cold current   +15.9%          +11.0%
first-stage tails, ff_cold current  +21.7%, +12.5%  +21.3%, +12.1%
second-stage tail, ss_hot margin    58 mV           35 mV
second-stage tail, ss_cold margin   61 mV           43 mV
third-stage tail, ss_hot margin     78 mV           59 mV
==================================  ==============  ==============

The sinks bring the second-stage tail within 10% at ff_cold and the third-stage tail to 11.0%, but they take the second-stage tail below 50 mV of margin at ss_hot and ss_cold. The first-stage tails follow the summer's common mode and do not move. The sinks were not kept. The ff_cold currents need a reference whose drain sits nearer the tails' V_DS at the fast corners, which is a change to the bias cell.

Offset trim at hyst's latch node
--------------------------------

hyst's own offset sets the yield at ss_hot, so an offset trim DAC (offset_trim) steers a differential current into hyst's latch nodes, which hyst brings out as the ports latp and latn. The code arrives on five static CMOS pins on vddd, listed below. Each bit switches a binary-weighted NMOS source of 1, 2, 4, 8 or 16 units to latp when it is high and to latn when it is low, and a fixed unit always sinks from latn. Every code therefore sinks 32 units in all, one code moves one unit from latn to latp, and the mid code (16) sinks 16 units from each node. The unit is a vbn mirror at the tails' length of 0.5 um, so the current step follows gm1's tail, and the step at the receiver input follows gm1's gm/ID and the pre-amp's gain over the corners. It is sized for 0.45 mV at the receiver input (1.85 uA a unit, referred through gm1 at tt and a pre-amp gain of 3.04). Two inverters buffer each bit, so a pin loads one small gate. Every switch runs at one current density, so each source sees the same drain voltage.

=========  ============================================================
Pin        Function
=========  ============================================================
trim4      most significant bit, high at the mid code
trim3..0   lower bits, low at the mid code
=========  ============================================================

A high code sinks more current from latp, which moves the midpoint of hyst's thresholds upwards. Every bench that does not search the code ties the pins to the mid code.

The trim_dac bench (schematic, tt, revision e201171) settles every code with the latch nodes held at hyst's common mode and reads the figures below. The common-mode current is the same at every code to the bench's resolution.

======================================  =========
Figure                                  tt
======================================  =========
Step, differential (uA)                 3.62
Current at the mid code (uA)            -0.068
Worst step against the mean (LSB)       0.065
Common-mode current, both nodes (uA)    58.0
Load on latp at the mid code (fF)       2.75
======================================  =========

The latch bench at codes 12 and 20 (extracted core, revision 3ecb1c1) gives the step referred to the receiver input through the pre-amp's DC gain. It is 0.358 mV a code at tt and 0.465 mV at ss_hot, where gm/ID and the gain are lower. Codes 0 to 31 therefore cover -5.7 to +5.4 mV at tt and -7.4 to +7.0 mV at ss_hot, which is 3.1 to 3.3 times the in-situ offset sigma of 2.22 mV at ss_hot. The pulse thresholds, which the trim search reads, move by about 1.5 mV a code at tt and by 2.4 to 3.7 mV at ss_hot. T stays within 0.03 mV of its mid-code value at codes 12 and 20.

Each latch node carries 2.75 fF of switch drains and about 2 fF of estimated wire to the DAC. At the mid code the receiver keeps its figures against the clean-clone CI run of revision 9879f21, except T, which the common-mode current lowers (see Common-mode current of the trim lowers T). The figures below come from revision 3ecb1c1 with hyst, lin and summer extracted. A dash marks a figure that the CI record does not give.

=============================  ========  =========  ==========  =========  ==========
Figure                         Bench     tt         tt          ss_hot     ss_hot
                                         (9879f21)  (3ecb1c1)   (9879f21)  (3ecb1c1)
=============================  ========  =========  ==========  =========  ==========
Errors, rx_out and summer      prbs5g    0 and 0    0 and 0     0 and 0    0 and 0
Summer eye (UI)                prbs5g    0.82       0.813       0.675      0.688
rx_out eye (UI)                prbs5g    0.79       0.781       0.637      0.639
Latency (ps)                   prbs5g    266        268         327        328
Power (mW)                     prbs5g    21.3       21.4        17.3       17.3
Errors, rx_out and summer      runs      0 and 0    0 and 0     0 and 0    0 and 0
Summer eye (UI)                runs      -          0.817       -          0.648
rx_out eye (UI)                runs      -          0.782       0.638      0.641
T (mV)                         latch     4.22       4.12        3.82       3.38
T_pulse (mV)                   latch     14.5       15.0        19.1       19.4
P (mV)                         latch     29.2       29.3        29.2       29.3
Delay (ps)                     latch     -          68.7        92.1       95.0
=============================  ========  =========  ==========  =========  ==========

The delay of 92.1 ps at ss_hot comes from the repeat of revision 9879f21 at revision e3df69d (Longer latch pairs against the length mismatch). At ss_cold and ff_cold the latch bench reads T of 3.41 and 4.42 mV (3.61 and 4.53 mV in 9879f21), T_pulse of 9.8 and 13.9 mV and P of 27.4 and 29.4 mV. hyst passes its own sign-off with the new ports at revision 3ecb1c1 (DRC clean, LVS match, swing 391.6 mV at ss_hot).

The trim bench searches each sample's code from its own pulse thresholds, taken as the offset bench takes them, and then receives PRBS7 at 5 Gb/s and 100 mVp-p as prbs5g does. The pattern's first edge sets and its second edge resets hyst, so each trial runs only to 2.2 or 3.4 ns. A first pass at the mid code bisects both thresholds from the strongest pulse, which must flip unless hyst holds one state only. In that case the search jumps 12 codes towards the other state and starts again. Each later pass steps the code by the offset over the sample's own slope (2.5 mV a code until two passes give one) and bisects both thresholds in brackets of 5 mV either side of their predicted values. The search stops when the code would not move or would return to the code before, keeps the code with the smallest bracketed offset and prints it with the offset left. It takes at most five passes.

On 30 fixed-seed mismatch samples at ss_hot (revision 3ecb1c1, extracted core), every sample receives PRBS7 with no error at rx_out or at the summer output after its trim. On the same dies at the mid code, prbs5g is error-free at rx_out in 15 of the 30 (samples 2, 3, 9, 11 to 14, 16 to 19, 21, 27, 28 and 29 fail), and sample 20 also has 8 errors at the summer. The codes run from 4 to 29. Samples 11, 13 and 17 hold one state only at the mid code, and they reach codes 29, 7 and 4. The offset left after trim runs from -1.67 to 1.21 mV with a sigma of 0.80 mV, against 0.48 to 12.9 mV in magnitude at the mid code in the 16 samples whose first pass bracketed both thresholds there. After trim the summer eye runs from 0.41 to 0.70 UI and the rx_out eye from 0.55 to 0.67 UI. The search took 14 to 52 trials, and the whole run 54 minutes of one core, 108 s a sample. At tt (same revision, extracted core) every one of the 30 trimmed samples is error-free too, with codes from 3 to 28, an offset left of -1.07 to 1.05 mV (sigma 0.57 mV), a summer eye of 0.78 to 0.84 UI and an rx_out eye of 0.73 to 0.79 UI. The search costs more there, 14 to 64 trials and 80 minutes of one core for the 30 samples (160 s a sample), because the starting step of 2.5 mV a code is the ss_hot figure and because the wide range's weakest pulse (0.3 mS, about 20 mV at tt) lies above some samples' set threshold, which costs a second wide pass. On the same dies at the mid code prbs5g is error-free in 28 of the 30 at tt, as in revision 9879f21 (samples 11 and 17 lose 8 and 16 bits). The row trimmed_yield_5g is judged at ss_hot only, to keep CI near its time.

Trim DAC's mid code off zero
----------------------------

The first offset_trim ran its steering switches at gm/ID of 8 with no switch narrower than 0.3 um, so the least significant switch ran near gm/ID of 14. The sources' drains then sat up to 0.16 V apart, and at L of 0.5 um channel-length modulation moved the unit currents apart. The trim_dac bench (schematic, tt) read -0.41 uA at the mid code, 0.12 of a step, and a worst step of 0.26 LSB. Every switch now runs at gm/ID of 10 with 0.15 um as the floor, and the two widest are folded about a shared drain. The mid code gives -0.068 uA, the worst step 0.065 LSB, and the load on a latch node rises from 2.53 to 2.75 fF.

Trim search loops that ran once
-------------------------------

The first trim bench gave each bisection ``repeat $count`` with the count set just before, inside the pass loop. ngspice answered "count: no such variable" and ran each bisection once, so both thresholds read the strongest pulse (trim bench, schematic, tt). In this nesting ngspice reads the count before the ``set`` above it has run. The bisection now repeats a literal seven times and skips the trials past its own count.

Trim search that lost its bracket at ss_hot
-------------------------------------------

The first 30-sample run of the trim bench at ss_hot was stopped after 8 samples. It stepped the code by 1.5 mV a code, the tt figure, while one code moves the thresholds' midpoint by 2.4 to 3.7 mV at ss_hot, and it mapped its narrow brackets of 3 mV to the attenuator's conductance through the origin, which the transmitter's output resistance bends. Sample 2 missed both brackets at code 23, took the bracket's edge as its offset, stepped on a wrong slope and ended at the mid code with 6 errors at rx_out. A second run, which searched a code again wide after a missed bracket, repeated the wide pass at the mid code when a threshold lay outside the wide range itself (sample 3) and took 44 trials on sample 1. The search now starts from 2.5 mV a code, maps brackets of 5 mV through the last pulses either side of each threshold, searches wide again only after a narrow miss, and steps from a wide miss on its bound. Samples 1 to 4 then took 22 to 36 trials and received with no error (trim bench, extracted core, ss_hot, revision 3ecb1c1).

Common-mode current of the trim lowers T
----------------------------------------

offset_trim sinks 29 uA from each latch node at every code, against hyst's 430 uA, so the latch nodes sit about 20 mV lower (29 uA through RL1's 698 ohm at tt). With the DAC at the mid code the latch bench reads T of 4.12 mV at tt, 3.38 mV at ss_hot, 3.41 mV at ss_cold and 4.42 mV at ff_cold, against 4.22, 3.82, 3.61 and 4.53 mV in the clean-clone CI run of revision 9879f21 (extracted core, revision 3ecb1c1). ss_hot loses 0.44 mV, the most. The DAC's range fixes its common-mode current, because a sink-only DAC needs as much current in all as its widest differential output. A PMOS pair from vdda that returns the 29 uA to each node, mirrored from a copy of the DAC's 32 units on vbn, would cancel it, but it adds its drains to the latch nodes and its own mismatch, and it is not built. The trim more than pays for the loss at ss_hot (30 of 30 trimmed samples error-free against 15 of 30 at the mid code), and the latch_threshold row was missed before by a wider margin. The loss shows in the untrimmed yield too. The fixed seeds draw the same dies as in revision 9879f21 (samples 9 and 19 lose 5 and 3 bits in the buffer in both runs), and at the mid code sample 3, which passed there, now loses 1 bit, while samples 11, 13 and 17 lose 36, 29 and 50 bits against 26, 26 and 47. prbs5g on 30 samples at ss_hot is error-free in 15 at the mid code against 18 in revision 9879f21 (extracted core, revision 3ecb1c1).

Zero-current state in the held vbn copy
---------------------------------------

The first held copy of track_bias fed its diode stack (M13, M14) from M15, a copy of the PMOS diode M2. M2 carries the current that M12 passes, and M12's gate is the top of that stack, so M2, M15, the stack and M12 formed a loop with a second state at zero current. The clean-clone CI run of revision 013beb3 found no operating point at ss_cold in prbs5g, runs and selftest (gmin and source stepping and the transient fallback all failed, with every node voltage NaN), while the same tree with the earlier track_bias found one. The startup bench had passed, because the supply ramp kicks the loop into its working state. The stack now takes its 10 uA from vbn through a copy of its own (M16 into the PMOS diode M17, mirrored by M15), so no loop is left. prbs5g is error-free at tt, ss_hot, ss_cold and ff_cold (summer eyes 0.818, 0.672, 0.815 and 0.869 UI), the startup bench reads 2.34% at ss_hot and under 1% at the other corners, the held copy M1 is within 1.4% to 4.0% of 50 uA, and the latch bench reads T of 3.43 to 4.17 mV (``signoff sim`` of prbs5g, oppoint, startup and latch at the four corners, extracted core, after revision 013beb3). The stack's own vbn copy has its drain on the PMOS diode and runs 16% to 28% high in the oppoint bench. Its current only sets the level of M12's gate, and it stands in the tail_current row with the buffer's tails.

Trimmed yield moved out of CI
-----------------------------

The clean-clone CI run of revision 013beb3 ran the trimmed rows in CI and took 36 min 23 s, over the 30-minute aim. Its trim bench took 135 s of one core a sample (median) and 72 core-minutes for the 30 samples at ss_hot, beside longer receiver runs (prbs5g 64 s a run against 40 s in revision 9879f21). The rows trimmed_yield_5g and trimmed_offset now stand in their own configuration, run by ``make trim-yield``. In that CI run every one of the 30 trimmed samples at ss_hot was error-free and the offset left after trim ran from −1.13 to 1.25 mV.

Self-test errors at ss_hot after the diode stack's new bias
-----------------------------------------------------------

The clean-clone CI run of revision 926a855 read 4 errors in the selftest bench at ss_hot, where the injected amplitude is 87 mVp-p with the pads floating, and none at tt, ss_cold and ff_cold (extracted core). The run of revision 013beb3, whose track_bias still fed its diode stack from M2, read none at ss_hot. The two runs differ little at ss_hot. The latch bench reads T_pulse of 20.14 mV against 20.02 mV, and the startup bench's copy of the gm3 tail carries 293.6 uA against 293.1 uA. The flip rule keeps only 0.23 mV there in the run of 926a855 (Latch margins page), so the self-test's smaller pulse sits at the latch's flip threshold in both revisions, and a small shift tips it. T_pulse at ss_hot was 19.1 mV in revision 9879f21, before the trim DAC's common-mode current and the held copy. The cause has not been traced further, and the row stands in the pending list. The next step is to win back flip margin at ss_hot, for example by returning the trim DAC's common-mode current to the latch nodes.

Fine trim from a split coarse unit
----------------------------------

One code of the five-bit trim moved hyst's pulse-threshold midpoint by 2.4 to 3.7 mV at ss_hot, so a trimmed die kept 1.2 to 1.8 mV of its offset on the weakest pulse (design review, D1). offset_trim now takes nine static pins, trim0 to trim8, as one binary code. The five upper bits (trim4 to trim8) switch vbn sources of 1 to 16 coarse units, as before, with the unit raised by 1.25 to 2.31 uA, so the 512 codes reach about 4 sigma of hyst's in-situ offset either side. The four lower bits split one more coarse unit among 16 equal switch units on a shared source node. Each bit steers 1, 2, 4 or 8 of them to latp or latn, and one fixed unit always goes to latn. A fine unit is therefore a sixteenth of a coarse unit by width alone, at every corner, and the mid code 256 (trim8 high, every other pin low) gives no differential current.

=========  ==============================================================
Pin        Function
=========  ==============================================================
trim8      most significant bit, high at the mid code
trim7..4   coarse bits, low at the mid code
trim3..0   fine bits, low at the mid code
=========  ==============================================================

The trim_dac bench settles all 512 codes in one DC sweep of a decoded code voltage and reads the figures below (schematic, revision 8faa77b). The step is differential and the worst step is taken against the mean step over the whole range.

======================================  ======  ======  =======  =======
Figure                                  tt      ss_hot  ss_cold  ff_cold
======================================  ======  ======  =======  =======
Step, differential (uA)                 0.285   0.263   0.225    0.337
Current at the mid code (uA)            0.110   0.209   0.182    -0.003
Worst step against the mean (LSB)       0.79    1.60    1.64     0.96
Common-mode current, both nodes (uA)    72.9    67.2    57.7     86.2
Load on latp at the mid code (fF)       5.59    5.86    5.55     5.40
======================================  ======  ======  =======  =======

The latch bench reads the code's step at codes 256 and 272 (extracted core, revision 8faa77b). Referred to the receiver input like T_pulse, one code moves the static thresholds by 0.029 mV at tt and 0.037 mV at ss_hot, and the set pulse threshold by 0.043 mV at tt and 0.078 mV at ss_hot. At the pins, where the trim search reads the pulse thresholds, the trim bench on a nominal die at ss_hot found about 0.18 mV a code, and it stopped at code 251 with 0.11 mV left.

Fine units divided at their own drain voltage
---------------------------------------------

The first fine trim mirrored one coarse unit into a diode of 15 fine units (0.3 um by 1 um each) and copied it into the fine sources. At gm/ID of about 20 the fine sources, whose drains sit near 0.75 V behind the switches, carried 34% more than the diode at its own V_GS of 0.3 V, and the trim_dac bench read a worst step of 5.7 LSB at tt. A follower that lifted the diode's drain to about the sources' V_DS brought tt to 1.2 LSB, but the division then drifted from 0.78 of its design at ss_cold, where the follower starved the PMOS copy, to 1.14 at ff_cold, which left gaps of up to 5 LSB at every coarse step (trim_dac bench, schematic, working tree on top of revision 83ae27f). The fine bits now split one coarse unit by the width of equal switch units on one source node, so no mirror sets their ratio. Two smaller causes remained and were mended. The split node sits higher than the coarse nodes, because its units run in weak inversion, so the split source carries more through channel-length modulation and its width is 0.92 of a unit's. The one-unit coarse switch sat at the 0.15 um floor while the wider ones ran at gm/ID 10, so the coarse nodes sat at different drain voltages. Every coarse switch now scales from the one-unit switch.

Trim DAC bench settled each code with a reset
---------------------------------------------

The first nine-bit trim_dac bench altered the code parameter and reset the circuit for each of the 512 codes, and took 5 min 49 s at tt, since every reset parses the deck again. The code pins now follow one swept code voltage through behavioural decoders in the bench, so one DC sweep settles every code in about 9 s (trim_dac bench, schematic, revision 8faa77b).

Pulse calibration short of 100 mVp-p at ss_hot
----------------------------------------------

When the latch and paths benches moved from their own exponential pulses to the bench transmitter through rx_input, their pulse pair was first scaled by one secant step on the attenuator's conductance. At ss_hot that gave 92 mVp-p, because the transmitter's output resistance bends the swing against the conductance (latch bench, extracted core, revision 8faa77b). The shared calibration now takes two secant steps after its first guess.

hyst's decision errors at ss_hot on a trimmed die
-------------------------------------------------

The model's decision error ratio of hyst reads 4.4e-10 per bit at ss_hot for a die whose residual offset is half a trim code, against the limit of 1e-12, and the flip rule on the weakest data pulse misses by 0.09 mV with the model's weakest pulse and by 0.62 mV with the transistor prbs5g run's (model bench at ss_hot on the circuit and model of revision 65a24d8, extracted core, with trim_step_mv and trim_pulse_step_mv measured by a copy of the latch bench at codes 15 and 17). The weakest PRBS7 pulse at 100 mVp-p reaches 23.74 mV at the paths' input in the model and 23.21 mV in the transistor run, referred to the receiver input, against T_pulse of 20.17 mV. The latch's pulse decision sees 0.55 mV rms of pulse-equivalent noise, and half a code moves the pulse thresholds by 0.52 mV, so the weakest pulses clear their threshold by only 5.6 sigma. A die at zero offset reads 1.2e-12. The self-test's pulse, which is isolated at the tester's rate, keeps 2.1 mV of flip margin, and hyst's flips within runs stay far below the limit (1e-27). The circuit has not been changed for it yet. Flip margin at ss_hot must be won back with the levers of the architecture's hysteresis budget (a smaller summer pair on hyst, a termination up to 780 ohm, less kickback b and more pre-amp bandwidth), or with a finer trim step in pulse terms. The seeded noise check at ss_hot finds the model's pulse noise about a fifth too high, which would put the trimmed die near 1e-13 (Noise check of hyst's decisions), but that is an extrapolation from 3 to 5 times the noise, and the row is judged on the model's own figure.

Major carry of the binary trim on a mismatch die
------------------------------------------------

The trimmed yield at ss_hot on 30 fixed-seed dies (``make trim-yield``, revision c989684, extracted core) is error-free on every die, and 29 dies keep within ±0.14 mV of offset at the pins. Sample 29 keeps 1.03 mV. Its offset reads +1.03 mV at code 256 and −1.90 mV at code 251, so the five codes across the carry from 255 to 256 move it by 2.9 mV, where about 0.9 mV is expected. At that carry the most significant source (16 coarse units) replaces every lower source, and on this die their mismatch is worth about 11 codes, so no code lies nearer zero. Most dies trim near the middle of the range, where this carry sits. A unary upper segment, with its own decoder, would bound every coarse step at one unit's mismatch, and it is not built. The die still receives with its residual, and the model's margins for a trimmed die assume half a nominal code, so this die is outside what the model states.

Self-test verdict set by hyst's start state
-------------------------------------------

The selftest bench read 4 errors at ss_hot in the clean-clone CI run of revision 926a855, with err_count at 0 and err_flag low. inj_driver parked both outputs low, so the first 1 after test_en raised drvp alone. That single-ended half step is about 13 mV referred to the input at ss_hot and does not set hyst. A die that started low then read the seed's seven ones as zeros and locked eight cycles late, and the bench's fixed window of 155 cycles left only 123 checked bits, which it counts as 4 errors (Design review, D2, which found the same at tt with hyst started low).

Three changes remove the dependence. inj_driver now parks at a data 0, with the inverted side behind a NOR gate, so drvn rests high and the first 1 moves both plates at once. acrx_bist checks exactly 127 bits from lock and then stops counting, so the count no longer depends on when lock came, and a lock after the 64-cycle time-out still sets err_flag. The selftest bench starts from power-up, holds hyst in a chosen state with a 50 µA current on one latch node until 10 ns before the clock starts, confirms that state, and stops once ``checked`` reads 127. The selftest row runs hyst started low, and the row selftest_hyst_high runs the same deck with hyst started high (``hyst_start = 1``). The logic bench adds a die that reads its first eight bits as zeros and a lock within eight cycles of the time-out, both of which must pass with ``checked`` at exactly 127.

The first NOR gate had the NAND's device widths mirrored, and the selftest bench read 0 errors at every corner in both start states, but the injected amplitude fell to 96.7, 80.0, 81.3 and 108.3 mVp-p at tt, ss_hot, ss_cold and ff_cold, against 103.1, 87.0, 88.3 and 113.5 mVp-p in the CI run of revision 926a855 (working tree on top of revision 83ae27f, extracted core). The driver alone into 54 fF and 700 ohm showed drvn rising 16 ps after drvp fell at tt and 29 ps at ss_hot, because the NOR's single pull-down also discharges the drains of its wide stacked PMOS, and the data inverter now drives that PMOS too. The NOR's pull-down is now 1.6 times the unit and the data inverter's NMOS 2.6 times, which brings both edges within 5 ps at tt and ss_hot and the driver's own swing back to that of the old NAND pair (112.8 against 112.3 mVp-p at tt, 90.9 against 90.1 mVp-p at ss_hot).

With the final driver the selftest bench reads 0 errors at tt, ss_hot, ss_cold and ff_cold with hyst started low and with it started high, and every run reaches 127 checked bits 151 cycles after test_en (working tree on top of revision 83ae27f, extracted core). The injected amplitude is 103.7, 87.9, 89.6 and 114.5 mVp-p, and the weakest injected pulse referred to the input (p_mv) 25.7, 25.4, 22.2 and 25.3 mV, within 0.05 mV between the two start states. A run now takes 412 to 550 s of one core (median 465 s), against a median of 514 s in the CI run of revision 926a855 with its fixed 155 cycles, because it stops at the 127th checked bit. The eight runs of the two rows take 63 core-minutes, against 33 for the four runs before. A maximum step of 50 ps instead of 20 ps cut a run at tt by about a fifth, but moved p_mv by 0.65 mV (two runs at tt with the first NOR gate and a 450 ns wait), so the step was kept at 20 ps.

The parked driver now holds the n plate on vddd through its output PMOS instead of on vss. prbs5g at ss_hot reads summer and rx_out eyes of 0.721 and 0.667 UI with the new driver, against 0.672 and 0.652 UI with the old driver, with or without the start-up follower, and 0 errors in each case (working tree on top of revision 83ae27f, extracted core). vddd's ripple now reaches inn through 2.13 fF, which is the likely cause. It has not been traced further, and the other receiver rows were not rerun with the new driver. The coupling bench reads 37.2 ns at tt and 43.1 ns at ss_cold, against 40.3 and 46.0 ns, with the faster bias line.

Ideal reference source at a supply of 0 V
-----------------------------------------

The first start-up run on the whole receiver began with vbn at 2.35 V and took 300 ns to come down to 0.39 V at tt (startup bench, working tree on top of revision 83ae27f, extracted core). The bench's ideal 50 µA source kept pushing into ibias while vdda was still at 0 V, so the node rose until a junction conducted. A real reference has no such headroom. The startup and selftest benches now give the 50 µA through a source that falls off as ibias comes within about 0.1 V of vdda, beside the same 1 MΩ.

Bias line slow at power-up on the whole receiver
------------------------------------------------

The startup bench used to load vbn with bias, track_bias and one copy of hyst's gm3 tail only, and read 2.3% at ss_hot. It now ramps vdda and vddd in 1 ns and in 1 µs on two whole receivers, and reads one finger of every tail on vbn and vbt, with its drain held at the tail's own drain, 50 ns after each ramp. A tail that settles below half the reference's current density is listed and left out, because its current follows its drain and not the line. That is cml2cmos's mirror-stage tail at ss_hot and ss_cold (tail_margin and tail_current rows).

The table gives the worst tail 50 ns after each ramp and the time after the 1 ns ramp until every tail stays within 10%, before any start-up path (working tree on top of revision 83ae27f, extracted core).

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Worst tail, 1 ns ramp           70.4%       73.9%       100.0%      65.5%
gm3 tail, 1 ns ramp             49.8%       55.5%       100.0%      42.5%
Worst tail, 1 µs ramp           5.7%        10.9%       16.3%       4.1%
Within 10%, 1 ns ramp (ns)      194         234         236         174
==============================  ==========  ==========  ==========  ==========

The reference's 50 µA alone charges every tail gate on vbn, and once near its level the line settles with a time constant of about 70 ns through R1 and the diode (read from vbn's decay at tt in the first trial below). After a slow ramp vbn starts high, because the replica reference sits higher at a low supply, and it comes down with the same time constant. The 64-cycle lock time-out is 102 ns, so a self-test started right after power-up would fail a good die.

Start-up follower on vbn
------------------------

bias now contains a follower that copies ibias onto vbn after power-up and then turns itself off. A 1.5 pF capacitor from vdda lifts a kick node with the supply. While it is high, R1 is opened, so ibias settles on its own small node to the reference's level, and a PMOS-input stage with its output on vbn drives the line to ibias. Its tail is 12 times a copy of the reference, and its NMOS mirror runs at the reference's current density, so the mirror's diode sits at vbn and the stage's own offset stays within a few millivolts. A timer device with its gate on ibias drains the kick in 3 to 5 µs, which is longer than a 1 µs ramp, so the path also holds vbn through the end of a slow ramp. An inverter chain then opens the stage's output switch first, one inverter later closes R1 and clamps the mirror, and last stops the tail. Once off it draws only leakage and has no loop of its own, and the oppoint bench reads the same tail currents within 0.1 µA and the same drain voltages within 0.1 mV at tt and ss_hot as without it.

The trials below ran the startup bench (working tree on top of revision 83ae27f, extracted core). The figures are the worst tail 50 ns after the 1 ns ramp, except where the vbn error is given.

================================================  ==================================================
Trial                                             Result
================================================  ==================================================
NMOS follower from vdda, gate on the kick,        vbn 24 mV high at tt, up to 90 mV low at ss_cold
turned off by a detector on ibias                 and 74 mV high at ff_cold, then the 70 ns settling
Stage on ibias and vbn with a PMOS output         vbn 44 mV high at tt, because the stage's offset
device, tail on the kick                          pulled ibias up through R1
Stage with its output on vbn, tail on the kick    vbn 31 mV high at tt with a 1.5 mA tail, and with
                                                  a longer tail offsets of +4.4, −3.6 and +9.3 mV at
                                                  tt, ss_cold and ff_cold (26% at ff_cold)
Tail from a copy of the reference, R1 opened      0.5 to 7.7%, but a 9 mV step on vbn at ff_cold
                                                  when the path turned off
Same, input pair twice as wide                    5.6% at ss_cold, but 10.5% later at ss_cold,
                                                  because the falling tail node coupled through the
                                                  pair into ibias while the stage still drove vbn
Same, tail fading slowly with the kick            19% at ss_cold after 50 ns, during the fade
Same, stronger turn-off devices                   11.6% later at ss_cold
Output switch opened first (kept)                 5.7% at ss_cold, at most 6.5% later
================================================  ==================================================

With the kept path the startup bench reads the figures below. The row gm3_line_startup now takes the worst tail of both ramps.

==============================  ==========  ==========  ==========  ==========
Figure                          tt          ss_hot      ss_cold     ff_cold
==============================  ==========  ==========  ==========  ==========
Worst tail, 1 ns ramp           0.24%       1.64%       5.69%       0.93%
Worst tail, 1 µs ramp           0.25%       1.63%       5.62%       0.93%
gm3 tail, 1 ns ramp             0.13%       1.04%       3.58%       0.47%
Worst tail from 50 ns on        1.9%        2.9%        6.5%        1.5%
Path off, 1 ns ramp (µs)        3.83        4.59        3.11        3.05
Path peak current (µA)          743         668         618         862
Path current once off (nA)      0.56        14.4        0.002       0.06
Tails judged                    24 of 24    23 of 24    23 of 24    24 of 24
==============================  ==========  ==========  ==========  ==========

The largest error is the stage's offset at ss_cold, where its tail has little headroom at 1.08 V. The self-test therefore waits 60 ns after the supplies are up.

Pairs drawn as side-by-side halves
----------------------------------

The drawing of revision 83ae27f placed each pair that has a row of its own as two mirrored halves side by side, the first device on the left and its partner on the right, and the load resistors side by side. The two devices of a pair then have their centroids half a row apart (3.06 um for hyst's gm1, 5.60 um for RL1), so a linear gradient across a row gives the pair an offset. A 1% shift in RL1 moves hyst's midpoint by 0.5 mV, against T of 3.4 to 4.2 mV.

The interleaved drawing of revisions 8a1eb61 and 3698709, the latter the final attempt, drew every pair and every load pair over two rows of its own. The first row holds the first device's half on the left and its partner's half on the right, and the second row is the mirror image of the first, so each device has one half in each row on opposite sides and both devices share one centroid. In hyst and lin, gm3 and gm1 share one pair of rows, gm3's halves outside gm1's, so the drains that form one latch node lie on one side of each row and share one track. A load is drawn as two parallel rppd segments of half its width, one in each row. One row of each pair is turned upside down, so the two track bands of the nets that appear in the most rows face each other, with a vss track between them as a shield. Each row keeps mirror-symmetric wiring, with both halves of a differential net at one track height. Where one band holds two differential nets (the gates of gm3 and gm1), the bulk track runs between them.

Between the rows, the net that is on the left in the first row crosses to the right on Metal5 and its partner crosses the other way on Metal3, in mirror-image paths. The two paths overlap along the lower track, so a vss plate on Metal4 lies between them there, and a Metal4 riser on the axis joins the plates of a pair to its vss shield. A net that lies in one pair of rows needs no trunk. Any other takes a trunk beyond its partner's halves on the same side, so that it crosses none of them, with its partner's trunk in the mirror-image place. A pair device must have a multiple of four fingers, since each row takes half of its two-finger units on one side. The sizing rounds a pair's finger count up to a multiple of four, which moved hyst's and lin's gm1 and lin's gm2 from 6 to 8 fingers, the summer's hyst pair from 6 to 8 and its lin pair from 10 to 12, with the finger width snapped as before.

With that drawing the centroid test (tests/test_centroid.py) reads each GDS, takes every gate as poly over Activ and every load segment as its PolyRes body, matches them to the record that layout/draw.py writes beside the GDS, and checks that the two devices of every mirrored pair of the netlist have their area centroids within 5 nm. Every pair of hyst, lin and summer passes, the nested gm3 and gm1 included. The finger positions of hyst's gm1 and RL1 in the side-by-side drawing (tests/cases/centroid_side_by_side.json) fail the same check.

Wiring of the drawings
~~~~~~~~~~~~~~~~~~~~~~

You can print a cell's wiring with ``python3 layout/couplings.py build/extracted/hyst.merged.spice``, and compare two drawings with ``--reference``. The tables give one half of each differential net and the coupling between the two halves, from ``signoff extract`` of each cell's configuration. The side-by-side drawing is that of revision 1f3a9e2, the first interleaved drawing that of revision 8a1eb61 and the final one that of revision 3698709, all three with the sizes of revision 3698709 except the side-by-side one, which keeps its own.

========================  ===============  ===============  ===============
Net, total / to half      side-by-side     first cut        final
========================  ===============  ===============  ===============
hyst latch nodes          7.8 / 0.33 fF    17.6 / 1.71 fF   16.1 / 0.87 fF
hyst gm2 drains           4.4 / 0.10 fF    10.7 / 1.00 fF   10.4 / 0.93 fF
hyst outputs              3.5 / 0.01 fF    7.3 / 1.01 fF    7.3 / 0.66 fF
hyst inputs               1.9 / 0.04 fF    4.2 / 0.33 fF    7.8 / 0.25 fF
hyst feedback inputs      1.2 / 0.04 fF    3.5 / 0.31 fF    3.9 / 0.11 fF
summer outputs            4.1 / 0.24 fF    10.8 / 1.35 fF   10.4 / 1.00 fF
summer hyst inputs        1.8 / 0.04 fF    4.1 / 0.33 fF    4.3 / 0.27 fF
========================  ===============  ===============  ===============

The couplings between different nets of hyst's loop are given for one side. The halves of a net are not exactly balanced, since one crosses on Metal5 and the other on Metal3. The latch nodes differ by 0.08 fF. Two couplings differ from their mirror images by more than 0.1 fF: inn to latn reads 0.22 fF against 0.06 fF for inp to latp, and fbp to inp 0.65 fF against 0.52 fF for fbn to inn. Every other one differs by 0.09 fF or less.

==============================================  ============  =========  =======
Coupling in hyst                                side-by-side  first cut  final
==============================================  ============  =========  =======
latn to drivep, gate to drain of gm2            0.64 fF       0.99 fF    0.78 fF
latp to drivep, across gm2                      0.01 fF       0.83 fF    0.79 fF
inp to latn, gate to drain of gm1               0.25 fF       0.61 fF    0.20 fF
inn to latn, across gm1                         0.00 fF       0.13 fF    0.22 fF
fbp to latn, gate to drain of gm3               0.11 fF       0.50 fF    0.39 fF
fbp to inp, gates of gm3 and gm1                0.00 fF       0.01 fF    0.65 fF
all couplings between signal nets               4.2 fF        14.2 fF    11.6 fF
==============================================  ============  =========  =======

Receiver with the final drawing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first interleaved drawing (revision 8a1eb61) closed the summer eye at ss_hot to 0.327 UI, lost 19 bits at rx_out in the runs bench and raised T_pulse to 24.0 mV, on the benches of revision 83ae27f. The final drawing still costs hyst its speed at ss_hot. The figures below are from ``signoff sim`` with hyst, lin and summer extracted and merged. The side-by-side reference is revision 1f3a9e2, and the final drawing was run on working trees whose extracted netlists are those of revision 3698709.

=======  =========  =================  ===================================  ===================================
Corner   Bench      Figure             side-by-side (1f3a9e2)               final (3698709)
=======  =========  =================  ===================================  ===================================
ss_hot   latch      T_pulse, delay     18.36 mV, 98 ps                      21.02 mV, 128 ps
ss_hot   runs       errors, eyes       0, summer 0.682 UI, rx_out 0.667 UI  15 (23 at the summer), no eye
ss_hot   prbs5g     errors, eyes       not run                              0, summer 0.625 UI, rx_out 0.670 UI
tt       prbs5g     errors, eyes       not run                              0, summer 0.767 UI, rx_out 0.730 UI
tt       runs       errors, eyes       not run                              0, summer 0.776 UI, rx_out 0.725 UI
ss_cold  prbs5g     errors, eyes       not run                              0, summer 0.760 UI, rx_out 0.692 UI
ss_cold  runs       errors, eyes       not run                              0, summer 0.764 UI, rx_out 0.701 UI
ff_cold  prbs5g     errors, eyes       not run                              0, summer 0.869 UI, rx_out 0.793 UI
ff_cold  runs       errors, eyes       not run                              0, summer 0.871 UI, rx_out 0.806 UI
=======  =========  =================  ===================================  ===================================

The drawing was to keep T_pulse within 0.5 mV of the side-by-side drawing's at ss_hot, the runs bench free of errors with an rx_out eye of at least 0.5 UI, and prbs5g's summer eye at 0.65 UI or more, so all three are missed at ss_hot. prbs5g at ss_hot stays free of errors and above the eye_5g row's 0.55 UI, and tt, ss_cold and ff_cold are free of errors in both benches.

Runs of the latch bench at ss_hot on intermediate drawings locate the loss, all on working trees on top of revisions 46b8aac and 3698709.

===  ================================================================================  =======  =====
Run  Drawing                                                                           T_pulse  Delay
===  ================================================================================  =======  =====
A    gm1 and gm3 apart, crossings shielded, vss trunks beside the outputs' trunks      22.10    131
B    gm1 and gm3 nested, vss trunks beside the partner trunks, 1.1 um Metal4 riser     21.48    133
C    run B with the couplings among hyst's latch, drive, output and feedback nets cut   20.24    122
D    run B with the couplings to hyst's inputs cut                                      21.56    132
E    final (run B without the vss trunks, riser as wide as a crossing wire)            21.02    128
F    run E with gm1 and gm3 apart again and the first cut's crossing step              21.95    129
G    final hyst, side-by-side lin and summer of revision 1f3a9e2                       20.89    122
H    side-by-side hyst of revision 1f3a9e2, final lin and summer                       18.62    103
===  ================================================================================  =======  =====

T_pulse is in mV and the delay in ps. Runs G and H show that hyst's own drawing costs about 2.5 mV and lin and summer 0.1 to 0.3 mV. Run C shows that the couplings within hyst's loop account for 1.2 mV of run B's loss, and run D that those to its inputs do not matter. Run F keeps T_pulse 0.9 mV above run E's, and the same drawing with run B's wide riser reads a summer eye of 0.730 UI in prbs5g at ss_hot but loses 128 bits at rx_out in the runs bench, so the final drawing nests gm3 and gm1. Run E, which has less wire to ground than run B and more coupling, gains 0.46 mV on it, so hyst's nets do not take load to ground for free at the pulse threshold. Shields therefore trade one loss for the other, and the remaining loss lies in the length of hyst's latch, drive and output wiring, which is about twice the side-by-side drawing's. Meeting these figures at ss_hot needs a hyst drawing with about half its wire, for example a cross-coupled quad of each pair whose crossing lies inside the row instead of between two rows, or more flip margin in hyst's design.

Two interleaved drawings and the intermediate runs above did not keep hyst's speed at ss_hot, so the submitted revision draws hyst, lin and summer side by side again, as on revision 1f3a9e2, and the centroid test's check of the drawn cells stands as a listed miss (pair_centroid in the pending list). Interleaving lin and summer alone costs 0.1 to 0.3 mV of T_pulse (run H), but it needs the interleaved script for those two cells beside the side-by-side one for hyst, which was not built. The next attempt is a hyst drawing with about half the wire of run E, for example a cross-coupled quad that crosses inside its row, or more flip margin in hyst's design at ss_hot.

.. image:: layout_hyst.png
.. image:: layout_lin.png
.. image:: layout_summer.png

The views show the side-by-side drawing of this revision, rendered by layout/views.py.

Summer weight over its limit at ss_hot
--------------------------------------

With the interleaved drawing's rounding of pair fingers to a multiple of four, the summer's weight row read 0.7029 at ss_hot against its maximum of 0.7 (``signoff run`` of signoff/summer.toml, revision 3698709), while the side-by-side drawing of revision 1f3a9e2, whose hyst pair keeps six fingers, reads 0.6966. The drawing is not the cause. The same sizes drawn side by side read 0.7029 too, and the lin pair at its earlier 10 fingers leaves the figure unchanged (``signoff sim`` of the summer bench at ss_hot, working trees on top of revision 3698709). The four-finger rounding gives the summer's hyst pair 8 fingers of 1.24 um instead of 6 of 1.65 um, which lowers its switched step from 441.8 to 436.5 mV. The row stays missed until the hyst pair's size is settled together with hyst's flip margin at ss_hot, since a wider pair loads hyst's outputs.

Offset row voided by the pulse thresholds
-----------------------------------------

The offset bench searched each sample's set and reset pulse thresholds by bisection on the transmitter's amplitude and took their midpoint as the offset. In the clean-clone CI run of revision 926a855, 6 of 30 samples at tt held one state only, because a pulse threshold moves 4 to 8 times as far as a static one under offset and their strongest pulse no longer flipped hyst, so the bench stopped on them and the row had no value. The specification's offset is the midpoint of the two static hysteresis thresholds.

The bench now sweeps a differential voltage behind two 1 Mohm resistors into the paths' input (path_p and path_n), which loads path_coupling's 16 kohm bias resistors by under 2%, with the whole receiver and its mismatch in place. One DC sweep rises from the low state and one falls from the high state, and the post script checks that each started latched on the right side and flipped. It refers both thresholds to the receiver input by the same sample's pre-amp DC gain, from a small DC step at the input, and path_coupling's divider, from an AC run at 1 GHz in the state each sweep starts from. The offset is their midpoint, and window_mv is half the window. The pulse thresholds are still searched and printed apart, since they govern flips, in six trials each from an edge at 0.6 ns. A sample whose strongest pulse does not flip hyst is named in the log and keeps its static figures, while a sample with no static threshold fails the run.

On 30 samples at tt (``signoff sim`` of offset, extracted core, drawing of revision 5a438ce) the offset reads a sigma of 1.87 mV against the row's 8 mV, from −4.68 to 3.39 mV, with window_mv from 3.48 to 5.47 mV and the pre-amp's DC gain from 3.56 to 4.22. Sample 26, at −4.68 mV, has no reset pulse threshold. A sample takes 57 s of one core (median, 36 to 62 s) against 98 s before, about 11 s of it for the static part. Without mismatch the bench reads an offset of 0.0001 mV and window_mv of 4.70 mV.

Self-test and summer eye lost at 125 °C away from ss at 1.08 V
--------------------------------------------------------------

The receiver's corners used to put 125 °C only with ss transistors and wcs passives at 1.08 V. At the other hot corners revision 2e7c1f7 failed. The selftest bench never locked at tt and ff at 1.08 V or at ff at 1.32 V, and counted all 326 bits in both start states, and prbs5g at ff, 1.32 V and 125 °C lost 11 bits with no summer eye (extracted core). With the hot corners added to the receiver's configuration and path_coupling's larger capacitors below, the CI run of revision 081b9c5 still read 326 self-test errors at ff_hot_low, a summer eye of 0.451 UI at ff_hot_high and 151 errors in the run-length bench there.

Two trends met at those corners. With every tail on the fixed 50 µA reference, gm/ID falls with temperature and the rppd loads fall with bcs passives, so the pre-amp's DC gain went from 3.76 at tt to 2.49 at tt_hot_low, 2.12 at ff_hot_low and 3.04 at ss_hot (latch bench, revision 2e7c1f7). The pulses at the paths' input shrank with it. hyst's own threshold, on the other hand, rose with the supply, because every tail's current rises by about 10% from 1.08 to 1.32 V. bias's replica cascode has its drain on the diode's gate, so the reference's V_DS stays near 0.3 V while the tails sit at 0.44 to 0.50 V, and a pre-amp tail carried 1191 µA at tt_hot_low against 1305 µA at tt_hot_high (oppoint bench, revision 2e7c1f7). track_bias's line rose the same way. The self-test's injected amplitude follows vddd and is lowest at 1.08 V, and with bcs passives its pulse is also narrower.

Four changes mend it.

- gain_bias makes a new line, vbg, whose current holds a replica stage's gain (Pre-amp tails on a gain-holding bias). The pre-amp's tails take vbg.
- hyst's input and output pairs (gm1 and gm2) take vbg too, so the latch's own gains follow the pre-amp's. With the pre-amp alone on vbg, the model bench kept hold margins of −0.73 and −1.42 mV at tt_hot_low and ff_hot_low (Pre-amp tails on a gain-holding bias).
- path_coupling's series capacitors went from 300 to 600 fF, with 10 kohm instead of 16 kohm to the centre tap. The divider to the paths' input loses less of each pulse, and the baseline that a flip leaves there, b, falls. 10 kohm keeps the common-mode time constant at 12.7 ns, so coupling_settling holds.
- track_bias's line carries 0.96 of its tracking current alone, without the fixed share from vbn. That raises T at the hot corners of 1.08 V, where the hold margin needs it, more than at ss_hot_high, where T slows the flips.

With hyst's pairs on vbg, several mixes of track_bias's line were run through the latch bench (T in mV referred to the input, extracted core).

=============================================  ==========  ==========  ========  ========  ===========
gm3 line, run                                  ff_hot_low  tt_hot_low  ss_hot    tt        ss_hot_high
=============================================  ==========  ==========  ========  ========  ===========
0.65 share and 20 µA from vbn (7b67b7b)        1.83        2.12        2.95      4.15      5.50
0.70 share and 21.6 µA (01c157c)               2.49        2.83        3.71      5.08      6.61
0.675 share and 20.8 µA (01c157c)              2.15        2.47        3.33      4.62      6.05
0.96 share alone (01c157c)                     2.52        2.67        3.33      4.29      6.23
=============================================  ==========  ==========  ========  ========  ===========

Each run is the working tree on top of the revision named. With 0.70 and 21.6 µA, prbs5g at ss_hot_high kept only a 0.494 UI summer eye. With 0.675 and 20.8 µA, the model bench read a hold margin of −0.24 mV and a decision error ratio of 10^-6.8 at ff_hot_low. The ratio of T at ff_hot_low to T at ss_hot_high moves little with the mix (0.33, 0.38, 0.36 and 0.40 in the rows above), because T's rise with the supply comes from hyst's own tails. The tracking current alone gives the highest ratio, and the share sets the level.

With hyst's pairs on vbg the line carries more gates, and with gain_bias's Miller capacitor of 0.6 pF vbg settled too slowly after a fast ramp. The startup bench read the worst tail 17.1% off its settled current at tt_hot_high and 16.3% at ss_cold 50 ns after the 1 ns ramp (working tree on top of revision ff2a674). A Miller capacitor of 0.3 pF with 1.5 kohm in vbg's filter holds every tail within 7.3% of its settled current 50 ns after either ramp at the nine corners (worst tt_hot_low), and the servo bench reads a phase margin of 50.0 to 60.3 degrees (clean-clone CI run of revision a2a9494).

On revision a2a9494 prbs5g, the run-length bench and the self-test are error-free at the nine corners of CI and at the six crossings of ``make crossings``. The thinnest summer eye is 0.555 UI at ss_hot_high, and the thinnest margins of the model are a hold margin of 0.08 mV and a decision error ratio of 10^-12.1 at ff_hot_low (``make hot-margins``). The datasheet's Results give every corner, the Latch margins page the margins' terms, and the Runs outside CI page the crossings. Over mismatch gain_bias costs yield (Pre-amp gain spread over mismatch).

Latch and paths benches without an operating point at ss, 1.32 V and −40 °C
---------------------------------------------------------------------------

The first ``make crossings`` on the mended receiver (revision b876a00) left the latch and paths benches unmeasured at ss_cold_high. At the cold corners gain_bias lowers the current of hyst's output pair, and the 200 µA that the benches drive into hyst's outputs to start it latched then lifted one output above vdda, so the paths bench found no operating point. The latch bench's DC sweep in 2 nA steps lost its operating point at hyst's flip at the same corner. The hold current is now 100 µA and the sweep steps 1 nA. Both benches then ran at the six crossings and at tt, ss_hot and ff_hot_high, and T at tt moved by 0.004 mV.

Pre-amp gain spread over mismatch
---------------------------------

gain_bias holds a replica stage at a target gain, so any error in what the replica measures becomes an error in every stage's gain, and the three stages multiply it. The replica's pair has one finger a side at L of 0.13 µm, and its offset is several millivolts against the 90 mV step between its gates. The latch bench on 8 fixed-seed mismatch samples reads a pre-amp DC gain of 2.04 to 5.38 at tt and 1.95 to 4.55 at ss_hot, against 3.76 and 3.45 on the nominal die (revision 48b6a8f). Three of the eight dies at ss_hot had no flip on any pulse of the bench's bracket at code 272.

The trimmed yield shows it. ``make trim-yield`` on revision a2a9494 finds 24 of 30 dies error-free at ss_hot, against 30 of 30 on revision 2e7c1f7 in a run of the same day. The pulse thresholds at the pre-amp input spread from under 18 mV to 39 mV, against 25.5 to 31.0 mV on revision 2e7c1f7. Four dies hold one state both at the mid code and 154 codes away, so the search keeps the mid code and they lose 55 to 64 bits. Two trimmed dies with the highest thresholds, 36 and 39 mV, lose 1 and 3 bits. On four dies with low thresholds the search's weakest pulse already flips hyst, so their offset is not measured, and they receive without error at the mid code. hyst's own offset record moves from 1.41 to 2.12 mV sigma at tt, on dies that the added devices draw differently.

By the spread above, one stage's gain varies by about 10% (one sigma), and bringing that under 1% would take about a hundred times the replica pair's area and current. A bias whose mismatch enters the tails only as a current error, as the fixed reference's does, would not multiply it by the stages' gain. It has not been built, and the trimmed yield, the trimmed offset and hyst's own offset stand in the pending list.

