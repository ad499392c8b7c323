Runs outside CI
===============

Some cases are too long or too far from the locked corners to run in every CI job. Each is run by a make target, and its result is recorded here with the run that made it. Every figure on this page comes from ``signoff sim`` with hyst, lin and summer simulated from their extracted layouts (parallel fingers merged, see the design notes) and every other block from its schematic.

Crossings
---------

``make crossings`` runs the block benches, prbs5g and the run-length bench at three crossings of the specification's ranges. The configuration ``signoff/crossings/acrx_crossings.toml`` adds these corners to the locked ones.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply, temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V, 125 °C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V, 125 °C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V, −40 °C
     - wcs

Every bench was run on revision 56a5a0f, with hyst's gm3 tail on the tracking bias. The pre-amp and buffer figures are the same as on revision 0d6e79c, before the tracking bias.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - preamp, gain (dB)
     - 6.5
     - 5.6
     - 16.2
   * - preamp, bandwidth (GHz)
     - 5.21
     - 5.36
     - 3.84
   * - latch, T (mV)
     - 1.57
     - 0.80
     - 4.30
   * - latch, T_pulse (mV)
     - 18.9
     - 17.9
     - 9.6
   * - latch, P (mV)
     - 31.3
     - 31.6
     - 27.0
   * - paths, delay difference (ps)
     - 57.0
     - 52.7
     - 25.3
   * - loop, phase margin (degrees)
     - 180 (loop gain under unity)
     - 180 (loop gain under unity)
     - 149
   * - buffer, delay (ps)
     - 160
     - 202
     - 122
   * - buffer, duty-cycle error (UI)
     - 0.092
     - 0.151
     - 0.056
   * - prbs5g, errors at rx_out (at the summer)
     - 0 (0)
     - 1 (0)
     - 0 (0)
   * - prbs5g, summer eye and rx_out eye (UI)
     - 0.87, 0.68
     - 0.84, 0
     - 0.81, 0.72
   * - runs, errors at rx_out (at the summer)
     - 0 (0)
     - 0 (0)
     - 0 (0)
   * - runs, summer eye and rx_out eye (UI)
     - 0.86, 0.69
     - 0.84, 0.05
     - 0.81, 0.73

With the gm3 tail on vbn, T fell to 0.12 mV at ff_hot_low and to 0 mV at ss_bcs (revision 3c910a9), where the pre-amp's gain is only 5.6 to 6.5 dB and hyst's loop gain drops below unity, and the run-length bench lost 13 and 54 bits at rx_out. The tracking bias keeps some hysteresis there, and the summer output is now error-free at every crossing. At ss_bcs the buffer still loses a bit in prbs5g and closes the eye at rx_out, because its duty-cycle error is 0.15 UI at that crossing, and T stays below hyst's 1.2 mV baseline. That crossing stands in the pending list. Later changes to the buffer's third stage and to track_bias's vbn copy were run at the crossings on their own revisions (design notes, Buffer duty-cycle error with low rppd at ss_bcs, and vbn copy of the tracking bias held at the reference's V_DS), and the crossings were not run again on the final revision. The lin loop with wcs passives keeps 149 degrees of phase margin.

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

``make trim-yield`` runs the trim bench on 30 fixed-seed mismatch samples at ss_hot through the configuration ``signoff/trim/acrx_trim.toml``, which adds the rows trimmed_yield_5g and trimmed_offset to the receiver's. Each sample searches its own nine-bit trim code from its pulse thresholds and then receives PRBS7 at 5 Gb/s and 100 mVp-p. It was run on revision c989684, with hyst, lin and summer drawn side by side as on that revision, in 38 minutes of wall time at four runs at once, on a machine shared with other runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
   * - trimmed_yield_5g
     - 0 errors on every sample
     - 0 errors on all 30, at rx_out and at the summer
   * - trimmed_offset
     - within ±2 mV
     - −0.13 to 1.03 mV, 29 of 30 within ±0.14 mV

The codes run from 146 to 395, and each search took 24 to 64 trials. Sample 29 keeps 1.03 mV at the binary code's major carry (design notes, Major carry of the binary trim on a mismatch die).

Untrimmed yield
---------------

``make yield`` runs prbs5g on 30 fixed-seed mismatch samples at tt and at ss_hot at the trim's mid code through the configuration ``signoff/yield/acrx_yield.toml``, which adds the row yield_5g to the receiver's. The row stays unmet, because hyst's static threshold cannot exceed its own offset at ss_hot (design review, D1), and its three recorded attempts stand in the row as out_of_reach. Its last count, 27 of 30 error-free at tt and 17 of 30 at ss_hot, comes from the clean-clone CI run of revision 926a855, before the fine trim and the half-width summer pair. The row was not run on the final revision.

Block records
-------------

``make records`` runs the latch_offset bench on 30 fixed-seed mismatch samples at tt and the buffer bench at every corner through the configuration ``signoff/records/acrx_records.toml``, which holds the stretch rows hyst_offset_sigma and buffer_duty. The buffer's row moved there after the CI run of revision 5a3e2da, which read 0.013 to 0.036 UI against 0.05 UI. The bench sweeps the paths' input quasi-statically with path_coupling blocking the pre-amp's offset, so it reads hyst's own offset, referred to the receiver input by the pre-amp's gain. On revision cbaebcc it reads 1.41 mV sigma against the budget of 1.5 mV, with midpoints from −3.20 to 2.22 mV and half-windows of 3.76 to 4.93 mV. That offset run was made with the target's earlier form, which ran the latch_offset bench alone, and took about 6 minutes at eight runs at once while other runs shared the machine. The buffer record was not run outside CI yet.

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
