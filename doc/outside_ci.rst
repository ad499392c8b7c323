Runs outside CI
===============

Some cases are too long or too far from the locked corners to run in every CI job. Each is run by a make target, and its result is recorded here with the run that made it. Every figure on this page comes from ``signoff sim`` with hyst, lin and summer simulated from their extracted layouts (parallel fingers merged, see the design notes) and every other block from its schematic.

Crossings
---------

``make crossings`` runs the block benches, prbs5g, the run-length bench and the self-test from power-up in both start states at six corners that CI does not run. The configuration ``signoff/crossings/acrx_crossings.toml`` adds them to the receiver's own corners. With the nine corners of CI they hold every crossing of 1.08 and 1.32 V with −40 and 125 °C for tt, ss and ff transistors, and the two crossings of transistors against passives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply, temperature
     - Passives
   * - ss_bcs
     - ss
     - 1.08 V, 125 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V, −40 °C
     - wcs
   * - tt_cold_low
     - tt
     - 1.08 V, −40 °C
     - typical
   * - tt_cold_high
     - tt
     - 1.32 V, −40 °C
     - typical
   * - ff_cold_low
     - ff
     - 1.08 V, −40 °C
     - bcs
   * - ss_cold_high
     - ss
     - 1.32 V, −40 °C
     - wcs

Every bench was run by ``make crossings`` on revision a2a9494, the design that the results of the datasheet describe.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_bcs
     - ff_wcs
     - tt_cold_low
     - tt_cold_high
     - ff_cold_low
     - ss_cold_high
   * - preamp, gain (dB)
     - 9.7
     - 12.4
     - 11.4
     - 11.9
     - 11.4
     - 12.0
   * - preamp, bandwidth (GHz)
     - 5.00
     - 3.81
     - 4.24
     - 4.15
     - 4.53
     - 3.81
   * - latch, pre-amp DC gain
     - 3.05
     - 4.17
     - 3.74
     - 3.93
     - 3.71
     - 4.02
   * - latch, T (mV)
     - 1.17
     - 5.14
     - 3.36
     - 4.48
     - 2.86
     - 5.53
   * - latch, T_pulse (mV)
     - 14.2
     - 14.3
     - 12.3
     - 13.6
     - 12.0
     - 14.5
   * - latch, P (mV)
     - 27.2
     - 27.4
     - 28.1
     - 27.1
     - 26.8
     - 28.1
   * - paths, delay difference (ps)
     - 43.8
     - 52.7
     - 38.9
     - 46.0
     - 36.7
     - 50.4
   * - loop, phase margin (degrees)
     - 180 (loop gain under unity)
     - 149
     - 180 (loop gain under unity)
     - 180 (loop gain under unity)
     - 180 (loop gain under unity)
     - 154
   * - buffer, delay (ps)
     - 210
     - 123
     - 155
     - 129
     - 145
     - 133
   * - buffer, duty-cycle error (UI)
     - 0.155
     - 0.042
     - 0.001
     - 0.027
     - 0.024
     - 0.022
   * - prbs5g, errors at rx_out (at the summer)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - prbs5g, summer eye and rx_out eye (UI)
     - 0.81, 0.67
     - 0.76, 0.67
     - 0.82, 0.77
     - 0.82, 0.74
     - 0.86, 0.82
     - 0.76, 0.70
   * - runs, errors at rx_out (at the summer)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - runs, summer eye and rx_out eye (UI)
     - 0.83, 0.68
     - 0.76, 0.68
     - 0.82, 0.77
     - 0.83, 0.75
     - 0.87, 0.82
     - 0.77, 0.71
   * - selftest, errors with hyst started low and high
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - selftest, injected amplitude (mVp-p)
     - 68.6
     - 141.1
     - 86.9
     - 123.1
     - 82.8
     - 131.6
   * - power while receiving PRBS7 (mW)
     - 19.5
     - 23.6
     - 17.4
     - 23.7
     - 18.8
     - 21.8

The receiver gets every bit right at every crossing, at the summer output and at rx_out, and the self-test locks and reads 0 errors from both start states. The summer eye is at least 0.76 UI and the rx_out eye at least 0.67 UI. The pre-amp's DC gain is lowest at ss_bcs, 3.05, and T there is 1.17 mV, only 0.27 mV above the baseline that a flip leaves at the paths' input. The buffer bench reads a duty-cycle error of 0.155 UI there, three times its 0.05 UI budget, while the eye at rx_out in the receiver stays at 0.67 UI. That crossing stands in the pending list. The pre-amp's bandwidth reaches its 5 GHz stretch budget only at ss_bcs, and its pulse ratio reaches 0.5 only at ss_bcs and ff_cold_low.

Model at the hot corners
------------------------

``make hot-margins`` runs the model bench at the five hot corners at both supply ends, where CI runs prbs5g, the run-length bench and the self-test but not the model bench. It was run on revision a2a9494 in 6 minutes. The margins are those of a die trimmed to within half a code, and the Latch margins page gives their terms.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_hot_low
     - tt_hot_high
     - ff_hot_low
     - ff_hot_high
     - ss_hot_high
   * - T (mV)
     - 2.67
     - 5.31
     - 2.52
     - 4.96
     - 6.23
   * - hyst's lag behind lin (ps)
     - 50
     - 67
     - 48
     - 68
     - 70
   * - Decision error ratio, log10 per bit
     - −17.8
     - −35.2
     - −12.1
     - −30.1
     - −15.8
   * - Hold margin (mV)
     - 0.19
     - 2.76
     - 0.08
     - 2.47
     - 3.68
   * - Flip margin, data (mV)
     - 6.11
     - 2.28
     - 6.96
     - 2.25
     - 0.61
   * - Flip margin, self-test (mV)
     - 5.66
     - 8.16
     - 3.38
     - 4.68
     - 10.76
   * - Summer eye, model against transistors (UI)
     - 0.016
     - 0.023
     - 0.021
     - 0.109
     - 0.065
   * - Sensitivity, model (mVp-p)
     - 77
     - 90
     - 75
     - 92
     - 98

Every margin row is met at the five corners. The thinnest are the hold margin of 0.08 mV and the decision error ratio of 10^-12.1 at ff_hot_low, where hyst's T is lowest, and the flip margin of 0.61 mV on the weakest data pulse at ss_hot_high, where T_pulse is 19.6 mV against 15.7 mV at ff_hot_low. T and the paths' delay difference stay outside their limits, as at every corner (pending list). The model's eye agrees with the transistors within 0.065 UI except at ff_hot_high, where it is 0.109 UI off. The specification compares model and transistors at tt only.

Self-test with the pads held
----------------------------

At wafer sort the pads float, and the injection capacitors are sized for that case. ``make selftest-assembled`` runs the selftest bench with each pad held by an idle transmitter (48 ohm to AC ground), as in the package. It was run on revision 3c910a9.

.. list-table::
   :header-rows: 1

   * - Corner
     - Injected amplitude (mVp-p)
     - Injected P (mV)
     - Errors
   * - tt
     - 64.4
     - 17.9
     - 0
   * - ss_hot
     - 54.7
     - 17.7
     - 0

The assembled part passes its self-test at both corners, with about two thirds of the wafer-sort amplitude.

Trimmed yield
-------------

``make trim-yield`` runs the trim bench on 30 fixed-seed mismatch samples at ss_hot through the configuration ``signoff/trim/acrx_trim.toml``, which adds the rows trimmed_yield_5g and trimmed_offset to the receiver's. Each sample searches its own nine-bit trim code from its pulse thresholds and then receives PRBS7 at 5 Gb/s and 100 mVp-p. It was run on revision a2a9494 in 29 minutes, sharing the machine with other runs, and on revision 2e7c1f7, before gain_bias, in 16 minutes alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Revision a2a9494
     - Revision 2e7c1f7
   * - trimmed_yield_5g, error-free dies at rx_out
     - 30 of 30
     - 24 of 30
     - 30 of 30
   * - trimmed_offset, left after trim (mV)
     - within ±2
     - −0.73 to 0.70 on 22 dies, not measured on 8
     - −1.11 to 0.30, 26 of 30 within ±0.14
   * - Pulse thresholds' half window at the pre-amp input (mV)
     -
     - under 18 to 38.7
     - 25.5 to 31.0
   * - Codes chosen
     -
     - 151 to 374
     - 172 to 377
   * - Summer eye and rx_out eye of the error-free dies (UI)
     -
     - 0.295 to 0.749 and 0.378 to 0.681
     - 0.494 to 0.710 and 0.459 to 0.663
   * - Trials a die
     -
     - 14 to 84
     - 28 to 72

On revision a2a9494 each die's pre-amp gain follows the offset of gain_bias's replica, so the pulse thresholds spread twice as wide (design notes, Pre-amp gain spread over mismatch). Samples 3, 11, 27 and 29 hold one state both at the mid code and 154 codes away, so their search keeps the mid code, and they lose 55 to 64 bits. Samples 4 and 26, with the highest thresholds, lose 1 and 3 bits after trim. On samples 1, 5, 16 and 19 the weakest pulse of the search's bracket already flips hyst, so their offset is not measured, and they receive without error. Both rows stand in the pending list.

Untrimmed yield
---------------

``make yield`` runs prbs5g on 30 fixed-seed mismatch samples at tt and at ss_hot at the trim's mid code through the configuration ``signoff/yield/acrx_yield.toml``, which adds the row yield_5g to the receiver's. The row stays unmet, because hyst's static threshold cannot exceed its own offset at ss_hot (design review, D1), and its three recorded attempts stand in the row as out_of_reach. Its last count, 27 of 30 error-free at tt and 17 of 30 at ss_hot, comes from the clean-clone CI run of revision 926a855, before the fine trim and the half-width summer pair. The row was not run on the final revision.

Block records
-------------

``make records`` runs the latch_offset bench on 30 fixed-seed mismatch samples at tt and the buffer bench at every corner of CI through the configuration ``signoff/records/acrx_records.toml``, which holds the stretch rows hyst_offset_sigma and buffer_duty. The bench sweeps the paths' input quasi-statically with path_coupling blocking the pre-amp's offset, so it reads hyst's own offset, referred to the receiver input by the pre-amp's gain. The buffer bench drives the buffer's schematic alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Run
   * - hyst_offset_sigma
     - at most 1.5 mV sigma
     - 2.12 mV, midpoints from −5.07 to 3.29 mV and half windows of 3.00 to 5.65 mV
     - revision 48b6a8f, 7.5 min at four runs at once
   * - hyst_offset_sigma
     - at most 1.5 mV sigma
     - 1.41 mV
     - revision 2e7c1f7, 4 min at four runs at once
   * - buffer_duty
     - at most 0.05 UI
     - 0.087 UI at ff_hot_low and 0.061 UI at tt_hot_low, 0.010 to 0.036 UI at the other seven corners
     - revision a2a9494, 3 min for the whole target

The run of revision a2a9494 lost the offset of one sample, whose lower threshold lay below the 30 mV that the sweep reached with path_coupling's 10 kohm resistors. Revision 48b6a8f sweeps to 50 mV and changes nothing else. Both rows stand in the pending list. The same seeds draw other dies on the two revisions, because gain_bias adds devices to the netlist, and the spread of the pre-amp's gain enters hyst_offset_sigma through the referral to the input (design notes, Pre-amp gain spread over mismatch). The buffer is on vbn and did not change. At ff_hot_low and tt_hot_low the receiver's rx_out eye is 0.767 and 0.711 UI in the CI run.

Per-finger netlists
-------------------

``make per-finger`` runs the fringe bench and prbs5g at tt and ss_hot on a copy of the receiver's configuration that takes Magic's netlists of one device a finger instead of the merged ones. It was run on revision 9e21251.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt
     - ss_hot
   * - fringe, gate of gm1 as one device with six fingers (fF)
     - 10.11
     - 9.69
   * - fringe, gate of gm1 as six single fingers (fF)
     - 13.67
     - 13.25
   * - prbs5g, errors at rx_out (at the summer)
     - 0 (0)
     - 1 (1)
   * - prbs5g, summer eye and rx_out eye (UI)
     - 0.679, 0.739
     - 0, 0

The split fingers carry the kit's outer fringe capacitance of every gate edge, which the kit's card divides by ng for a device with several fingers (design notes, per-finger extracted devices). With that load the latch loses one bit at ss_hot. The merged netlists, which CI simulates, give 0 errors at both corners. The case stands in the pending list.

Model sweeps
------------

``make sweeps`` runs the model bench at tt, at ss_hot and at four more tt points (1.08 V and 1.32 V at 27 °C, −40 °C and 125 °C at 1.2 V), two at a time, with the configuration ``signoff/sweeps/acrx_sweeps.toml``. ``benches/sweeps.py`` then writes the Model sweeps page from those runs, with the sweeps over rate and over hyst's offset, and ``make curves`` draws the datasheet's curves from the same runs.
