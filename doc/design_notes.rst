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
