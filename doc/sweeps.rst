.. Written by benches/sweeps.py from the runs of make sweeps. Run make sweeps to remake it.

Model sweeps
============

The runs on this page were made by ``make sweeps`` on revision ee782c3. At each point the model bench ran its block runs and one transistor prbs5g run on the extracted core (hyst, lin and summer from their extracted layouts, every other block from its schematic), and the model was fitted to that point's own block figures. Every transistor figure below is extracted, and every model figure is the model's. The input is 100 mVp-p at the pre-amp input, calibrated at each point.

Supply and temperature
----------------------

The points are tt transistors and typical passives at the supply and temperature given, and ss_hot for the offset sweep below. The sensitivity is the model's (PRBS7 at 5 Gb/s, 1 mVp-p steps, bathtub below 1e-12 at the eye centre).

.. list-table::
   :header-rows: 1

   * - Point
     - Supply, temperature
     - Extracted errors
     - Extracted summer eye (UI)
     - Extracted rx_out eye (UI)
     - Model errors, PRBS7 (runs)
     - Model summer eye (UI)
     - Model rx_out eye (UI)
     - eye_delta_ui
     - Model bathtub at 1e-12 (UI)
     - Model sensitivity (mVp-p)
   * - tt
     - 1.2 V, 27 °C
     - 0
     - 0.825
     - 0.788
     - 0 (0)
     - 0.837
     - 0.830
     - 0.012
     - 0.817
     - 61
   * - tt_1v08
     - 1.08 V, 27 °C
     - 0
     - 0.823
     - 0.786
     - 0 (0)
     - 0.829
     - 0.814
     - 0.005
     - 0.810
     - 60
   * - tt_1v32
     - 1.32 V, 27 °C
     - 0
     - 0.832
     - 0.771
     - 0 (0)
     - 0.845
     - 0.820
     - 0.013
     - 0.827
     - 61
   * - tt_cold
     - 1.2 V, -40 °C
     - 0
     - 0.850
     - 0.796
     - 0 (0)
     - 0.860
     - 0.850
     - 0.010
     - 0.845
     - 50
   * - tt_hot
     - 1.2 V, 125 °C
     - 0
     - 0.791
     - 0.721
     - 0 (0)
     - 0.765
     - 0.718
     - 0.026
     - 0.735
     - 84
   * - ss_hot
     - 1.08 V, 125 °C
     - 0
     - 0.675
     - 0.637
     - 0 (0)
     - 0.634
     - 0.615
     - 0.041
     - 0.602
     - 77

Rate
----

These figures come from the model alone, on the block figures measured at tt at 5 Gb/s. The blocks were not measured at any other rate, and the latch stays fitted on the latch bench's pulse pair, 200 ps apart. At each rate the input is calibrated to 100 mVp-p over the checked bits of PRBS7, and the input noise is the same.

.. list-table::
   :header-rows: 1

   * - Rate (Gb/s)
     - Model errors at rx_out (summer)
     - Model summer eye (UI)
     - Model rx_out eye (UI)
     - Model bathtub at 1e-12 (UI)
     - Model sensitivity (mVp-p)
   * - 2
     - 0 (0)
     - 0.993
     - 0.985
     - 0.985
     - 46
   * - 3
     - 0 (0)
     - 0.969
     - 0.962
     - 0.960
     - 48
   * - 4
     - 0 (0)
     - 0.919
     - 0.911
     - 0.905
     - 53
   * - 5
     - 0 (0)
     - 0.837
     - 0.830
     - 0.817
     - 61
   * - 6
     - 0 (0)
     - 0.737
     - 0.730
     - 0.715
     - 71
   * - 8
     - 6 (6)
     - 0.000
     - 0.000
     - 0.000
     - 121
   * - 10
     - 10 (10)
     - 0.000
     - 0.000
     - 0.000
     - 223

The sensitivity is searched up to 500 mVp-p, so a rate that fails at 100 mVp-p still has one. The prbs8g bench gave 11 errors at 8 Gb/s at tt (extracted core, clean-clone CI run of revision 9879f21), so the transistors fail there too.

Yield over hyst's offset
------------------------

An offset added at hyst's input alone (the model's latch, referred to the receiver input by the pre-amp's gain) was scanned from −10 to 10 mV in 0.25 mV steps with PRBS7 at 100 mVp-p, and each edge of the error-free range refined to 0.004 mV. The predicted untrimmed yield is the share of a normal offset of sigma 1.47 mV (hyst's own offset, latch_offset bench, extracted core, 30 samples at tt, clean-clone CI run of revision 9879f21) that falls in that range. The same sigma is used at ss_hot, where it was not measured. The measured yield is the prbs5g run on 30 mismatch samples of the same CI run (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Model error-free offset (mV)
     - Predicted yield (model)
     - Measured (extracted)
     - Chance of the measured count or fewer at the predicted yield
     - Sigma that would give the measured yield (mV)
   * - tt
     - -4.38 to 4.57
     - 99.76 %
     - 28 of 30
     - 0.0024
     - 2.44
   * - ss_hot
     - -1.96 to 2.17
     - 83.96 %
     - 18 of 30
     - 0.0014
     - 2.46

The measured yield lies far below the prediction at both corners. An offset at hyst of 2.4 to 2.5 mV sigma would give the measured counts, against the 1.47 mV that the latch_offset bench reads over its 30 seeds. Taken die by die inside the receiver, hyst's own offset and this error-free range account for the yield, so the shortfall lies in a sigma read from too few seeds (design notes, Hyst inside the receiver against the latch bench).

