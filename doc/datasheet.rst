acrx datasheet
==============

acrx is a 5 Gb/s clockless receiver front end for an 80 fF capacitively coupled die-to-die link in IHP SG13G2. The channel passes only edges, so the receiver sees a positive pulse at each rising bit edge and a negative pulse at each falling one. A three-stage CML pre-amplifier feeds two matched paths through path_coupling, which AC-couples them to stage 3 so that the offsets of the input network and the pre-amp never reach the latch. A hysteresis latch (hyst) turns each pulse into a level and holds it through runs of equal bits, and a linear amplifier of the same topology (lin), with its feedback nodes swapped, passes the pulses themselves. A weighted summer adds the two paths, so the linear pulses sharpen the latch's slow edges, and a CML-to-CMOS buffer (cml2cmos) gives rail-to-rail data at rx_out. The receiver takes no clock. A nine-bit current DAC (offset_trim) steers current between hyst's latch nodes, so you can trim hyst's own offset, which sets the yield at the slow corner.

A production self-test, acrx_bist, runs on a 625 MHz tester clock. It injects a PRBS7 pattern through two small capacitors onto the receiver input and checks what arrives at rx_out, so a tester can screen the receiver at wafer sort without a high-speed source.

::

    padp ─┤├─┬─ inp ─► preamp ─► preamp ─► preamp ─► path_coupling ─┬─► hyst (feedback straight) ─┐
    padn ─┤├─┼─ inn    stage 1   stage 2   stage 3   (series C,     └─► lin  (feedback swapped) ──┴► summer ─► cml2cmos ─► rx_out
    80 fF    ├─ rppd termination to vcm              R to centre tap)                                                    │
             └─┤├─ inj_driver ◄── test_data ◄── acrx_bist (SystemVerilog, 625 MHz) ◄── rx_data ◄──────────────────────────┘

Every analog block is a SPICE subcircuit on the PDK's sg13_lv devices, rppd resistors and cap_cmim capacitors. The pre-amp's tails and hyst's input and output pairs take their current from gain_bias, a servo that holds a replica stage's gain at a ratio of rppd resistors, so on a nominal die the pre-amp's gain and hyst's own gains stay near their typical values over supply, temperature and process. Over mismatch each die's gain follows the offset of the replica's pair, from 1.95 to 4.55 at ss_hot over 8 dies, which costs yield after trim (Offset trim). hyst's feedback pair takes its current from track_bias, whose line follows the loss of the latch's loop gain. hyst, lin and summer are drawn with each pair as two mirrored halves side by side, not about one centroid, because the interleaved drawings tried so far slowed hyst at the slow corner. The figures below simulate their extracted netlists.

.. image:: layout_hyst.png
   :alt: Layout of hyst

.. image:: layout_lin.png
   :alt: Layout of lin

.. image:: layout_summer.png
   :alt: Layout of summer

Ports
-----

acrx is the subcircuit ``acrx`` in design/acrx.spice.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - padp, padn
     - in
     - differential channel input, each through an 80 fF cap_cmim coupling capacitor to inp and inn
   * - vcm
     - in
     - common-mode reference of the rppd termination (669 Ω from inp and inn), decoupled inside by 400 fF
   * - ibias
     - in
     - bias reference, a current into the pin that the bias block's NMOS reference sinks and mirrors to every tail
   * - test_en
     - in
     - unparks inj_driver when high. Hold it low in mission mode.
   * - test_data
     - in
     - self-test data from acrx_bist's tx_data, injected onto inp and inn through 2.13 fF when test_en is high
   * - trim8
     - in
     - most significant bit of the offset trim code, CMOS level on vddd, high at the mid code (256)
   * - trim7 to trim0
     - in
     - lower bits of the trim code, low at the mid code (see Offset trim)
   * - rx_out
     - out
     - received data, CMOS levels on vddd
   * - vdda
     - supply
     - analog supply of the bias, pre-amp, paths, summer and the buffer's CML stages
   * - vddd
     - supply
     - supply of inj_driver and the buffer's CMOS output
   * - vss
     - ground
     - common ground

acrx_bist is the SystemVerilog module ``acrx_bist`` in rtl/acrx_bist.sv, built from sg13g2_stdcell cells. Every register is reset asynchronously by rst_n.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - tester clock, 625 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - test_en
     - in
     - runs the PRBS7 generator and the checker. Connect it to acrx's test_en as well.
   * - rx_data
     - in
     - acrx's rx_out
   * - tx_data
     - out
     - PRBS7 bit (x^7 + x^6 + 1) to acrx's test_data
   * - locked
     - out
     - the checker has predicted 16 bits in a row from a history that is not all zero
   * - err_flag
     - out
     - sticky, set by an error after lock or by a lock time-out 64 cycles after test_en
   * - err_count[7:0]
     - out
     - count of errors among the bits checked after lock
   * - checked[7:0]
     - out
     - count of bits checked after lock, which stops at 127

Operating conditions
--------------------

Every figure on this page was simulated under the conditions below, which the receiver benches apply. The results give the nine corners that CI runs. They hold 125 °C at both ends of the supply with tt, ss and ff transistors, and −40 °C with ss at 1.08 V and with ff at 1.32 V. The four other crossings of supply and temperature at −40 °C, and ss transistors with bcs passives and ff transistors with wcs passives, are on the Runs outside CI page (Crossings).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - vdda
     - 1.08 to 1.32 V (1.2 V typical)
   * - vddd
     - equal to vdda
   * - Junction temperature
     - −40 to 125 °C (27 °C typical)
   * - Bias current into ibias
     - 50 µA from vdda, from a source of 1 MΩ output resistance. During power-up the source must give its current as soon as vdda stands about 0.15 V above ibias (95% of it at 0.15 V), as the startup and selftest benches apply it.
   * - vcm
     - vdda − 0.2 V through 1 kΩ
   * - Input amplitude
     - 100 mVp-p differential at inp and inn, over the checked bits
   * - Data rate
     - 5 Gb/s NRZ
   * - Channel
     - an inverter transmitter with edges of about 25 ps, about 50 Ω behind each pad, and 30 fF of bump capacitance a pad
   * - Load at rx_out
     - the D pin of an sg13g2_dfrbp_1 flip-flop and 20 fF of wire
   * - Trim code
     - the mid code (256) in every bench but the trim bench, which searches each die's own code

The amplitude is defined at the pre-amp input, after the coupling capacitors, and each run calibrates the transmitter so that every corner sees 100 mVp-p there. The benches make the common mode and the bias current with ideal sources behind the resistances given. Your references should give the same level and current, with at least that much source resistance for the current. During the self-test at wafer sort the pads float with their bump capacitance, and in the package they are held by the idle transmitter.

Results
-------

The figures below come from the clean-clone CI run of revision a2a9494 (``.ci/run`` with an empty HOME, 39 min 23 s on 8 cores, over the 30-minute aim). In every receiver bench hyst, lin and summer are simulated from their layouts, extracted by Magic with their parallel fingers merged (see the design notes), and every other block from its schematic with estimated wire loads. This is what "extracted core" means below. The input is calibrated in each run to 100 mVp-p differential at the pre-amp input, and the trim pins sit at the mid code (256). The run ended in SIGNOFF OPEN for the receiver's configuration, where every failing row is on the pending list, and in SIGNOFF PASS for hyst, lin and summer, and the three planted faults of the receiver's configuration are caught. That clone had no locked limits beside it, so the run did not compare them, and ``signoff lock`` on the same revision reads LOCK PASS. After that run the offset record's sweep range, which CI does not run, and documents changed.

CI runs nine corners. They hold 125 °C at both ends of the supply with tt, ss and ff transistors, and −40 °C with ss at 1.08 V and ff at 1.32 V. The other six crossings run outside CI (``make crossings``), and so does the model bench at the five hot corners at both supply ends (``make hot-margins``).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst corner
     - Status
   * - PRBS7 errors at 5 Gb/s, typical
     - 0
     - 0
     - tt
     - met (extracted core)
   * - PRBS7 errors at 5 Gb/s, every corner
     - 0
     - 0
     - all nine
     - met (extracted core)
   * - Eye opening at the summer output
     - at least 0.55 UI
     - 0.555 UI
     - ss_hot_high
     - met (extracted core)
   * - Supply power at tt
     - at most 29 mW
     - 21.3 mW
     - tt
     - met (extracted core)
   * - Sensitivity at tt
     - at most 80 mVp-p
     - 65 mVp-p
     - tt
     - met (extracted core)
   * - Offset sigma, 30 samples
     - at most 8 mV
     - 2.00 mV
     - tt
     - met (extracted core)
   * - Self-test errors, every corner
     - 0
     - 0, with hyst started low at every corner and started high at tt and ff_hot_low
     - all nine
     - met (extracted core, RTL in d_cosim)
   * - Phase margin of the linear path
     - at least 60 degrees
     - 173 degrees
     - ss_cold
     - met (extracted core)
   * - Model against transistors, horizontal eye at 5 Gb/s
     - at most 0.1 UI
     - 0.006 UI
     - tt
     - met (model against extracted core)
   * - Test logic bench and reset
     - 0 failures, 0 unknown outputs
     - 0, 0
     -
     - met (RTL)
   * - Flow violations and slack
     - 0, slack at least 0
     - 0, setup 0.049 ns, hold 0.151 ns
     - slow and fast
     - met (routed layout)
   * - 8 Gb/s errors (stretch)
     - 0
     - 14
     - tt
     - missed (extracted core)
   * - Model sensitivity at 5 Gb/s (stretch)
     - at most 50 mVp-p
     - 73 mVp-p
     - tt
     - missed (model)

The project's own rows, from the same run. The model bench's rows are judged at tt, ss_hot, ss_cold and ff_cold in CI, and the second figure in each of those rows comes from ``make hot-margins`` on the same revision at the five hot corners.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Worst corner
     - Status
   * - hyst's decision error ratio, trimmed die
     - at most 1e-12 per bit
     - 10^-34.1, and 10^-12.1 at the hot corners
     - ss_hot, ff_hot_low
     - met (model on extracted core figures)
   * - Flip margin on the weakest data pulse, trimmed die
     - at least 0
     - 4.13 mV, and 0.61 mV at the hot corners
     - ss_hot, ss_hot_high
     - met (model on extracted core figures)
   * - Flip margin on the weakest self-test pulse, trimmed die
     - at least 0
     - 6.47 mV, and 3.38 mV at the hot corners
     - ss_hot, ff_hot_low
     - met (model on extracted core figures)
   * - Hold margin, trimmed die
     - at least 0
     - 0.80 mV, and 0.08 mV at the hot corners
     - ss_hot, ff_hot_low
     - met (model on extracted core figures)
   * - Runs of up to 15 bits, every corner
     - 0 errors
     - 0
     - all nine
     - met (extracted core)
   * - Eye at rx_out, PRBS7 and runs
     - at least 0.5 UI
     - 0.637 and 0.652 UI
     - ss_hot_high
     - met (extracted core)
   * - Tails within 10% 50 ns after a 1 ns and a 1 us ramp, whole receiver
     - within 10%
     - 7.3%
     - tt_hot_low
     - met (schematic bias, extracted core)
   * - Phase margin of gain_bias's servo loop
     - at least 45 degrees
     - 50.0 degrees
     - ff_cold
     - met (schematic)
   * - Quasi-static latch threshold T
     - 10 to 13 mV
     - 3.33 to 4.41 mV, and 2.52 to 6.23 mV at the hot corners
     - ss_hot, ff_hot_low
     - out of reach, listed (extracted core)
   * - Path delay match
     - within 15 ps
     - 46 to 60 ps, and 48 to 70 ps at the hot corners
     - ss_hot, ss_hot_high
     - missed (extracted core)
   * - Tail margin above V_DSsat
     - at least 50 mV
     - −152 mV, at the buffer's mirror-stage tail
     - ss_hot
     - missed (extracted core)
   * - Tail current against design
     - within 10%
     - 53.6%, at the same tail
     - ss_hot
     - missed (extracted core)

The records outside CI, each with the run that made it (Runs outside CI page):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Result
     - Status
   * - PRBS7, runs and the self-test at the six crossings that CI does not run
     - 0 errors, eyes as in CI
     - 0 errors everywhere, summer eye at least 0.76 UI, rx_out eye at least 0.67 UI (revision a2a9494)
     - met (extracted core)
   * - Buffer's duty-cycle error at ss with bcs passives
     - at most 0.05 UI
     - 0.155 UI (revision a2a9494)
     - missed, listed (schematic)
   * - PRBS7 on 30 mismatch samples at ss_hot, each trimmed with the nine-bit code
     - 0 errors in every sample
     - 24 of 30 error-free (revision a2a9494), against 30 of 30 on revision 2e7c1f7
     - missed, listed (extracted core)
   * - Offset left after trim, 30 samples at ss_hot
     - within ±2 mV
     - −0.73 to 0.70 mV on 22 samples, not measured on 8 (revision a2a9494)
     - not measured, listed (extracted core)
   * - hyst's own offset, 30 samples at tt
     - at most 1.5 mV sigma
     - 2.12 mV (revision 48b6a8f), against 1.41 mV on revision 2e7c1f7
     - missed, listed (extracted core)
   * - Buffer's duty-cycle error at CI's corners
     - at most 0.05 UI
     - 0.087 UI at ff_hot_low and 0.061 UI at tt_hot_low (revision a2a9494)
     - missed, listed (schematic)
   * - PRBS7 on 30 mismatch samples at the mid code, tt and ss_hot
     - 0 errors in every sample
     - 27 and 17 of 30 (CI run of revision 926a855, before the fine trim)
     - out of reach, listed
   * - Seeded noise against the model's decision ratio, ss_hot
     - counts near the model
     - 0, 1 and 7 missed flips against 0.07, 1.08 and 4.17 expected at 3, 4 and 5 times the noise (revision ea26fd1)
     - recorded

The untrimmed yield and the seeded noise check were not run again on revision a2a9494. On that revision each die's pre-amp gain follows the offset of gain_bias's replica, from 1.95 to 4.55 at ss_hot over 8 mismatch samples, which costs the trimmed yield six dies (design notes, Pre-amp gain spread over mismatch).

The same CI run gives these figures at each corner. The latency runs from the edge at the transmitter's input to the edge at rx_out. T, T_pulse and the weakest pulses are referred to the receiver input, the pulses from the prbs5g run and the self-test bench. T and T_pulse come from the model bench, in CI at the first four corners and from ``make hot-margins`` at the other five.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply, temperature
     - Summer eye (UI)
     - rx_out eye (UI)
     - Power (mW)
     - Latency (ps)
     - T (mV)
     - T_pulse (mV)
     - Weakest data pulse (mV)
     - Weakest self-test pulse (mV)
     - Input noise (mV rms)
     - Self-test amplitude (mVp-p)
   * - tt
     - 1.2 V, 27 °C
     - 0.82
     - 0.77
     - 21.3
     - 268
     - 4.29
     - 14.7
     - 24.0
     - 27.1
     - 0.37
     - 103.7
   * - ss_hot
     - 1.08 V, 125 °C
     - 0.74
     - 0.65
     - 17.5
     - 324
     - 3.33
     - 16.7
     - 23.7
     - 26.5
     - 0.44
     - 87.3
   * - ss_cold
     - 1.08 V, −40 °C
     - 0.77
     - 0.71
     - 15.9
     - 303
     - 4.41
     - 13.3
     - 22.9
     - 25.7
     - 0.32
     - 90.8
   * - ff_cold
     - 1.32 V, −40 °C
     - 0.87
     - 0.79
     - 25.8
     - 237
     - 4.18
     - 14.0
     - 23.8
     - 26.4
     - 0.32
     - 114.8
   * - tt_hot_low
     - 1.08 V, 125 °C
     - 0.81
     - 0.71
     - 19.4
     - 294
     - 2.67
     - 15.6
     - 25.0
     - 24.4
     - 0.44
     - 83.6
   * - tt_hot_high
     - 1.32 V, 125 °C
     - 0.79
     - 0.74
     - 27.0
     - 278
     - 5.31
     - 19.3
     - 24.4
     - 30.8
     - 0.43
     - 116.2
   * - ff_hot_low
     - 1.08 V, 125 °C
     - 0.87
     - 0.77
     - 21.6
     - 269
     - 2.52
     - 15.7
     - 25.7
     - 22.1
     - 0.44
     - 79.3
   * - ff_hot_high
     - 1.32 V, 125 °C
     - 0.90
     - 0.81
     - 29.6
     - 259
     - 4.96
     - 19.8
     - 25.1
     - 27.7
     - 0.43
     - 107.8
   * - ss_hot_high
     - 1.32 V, 125 °C
     - 0.555
     - 0.64
     - 24.5
     - 297
     - 6.23
     - 19.6
     - 23.6
     - 33.5
     - 0.44
     - 123.3

The slow corners use worst-case passives and the fast ones best-case passives. The power row is judged at tt only. At ff_hot_high the receiver draws 29.6 mW, above the 29 mW that the specification states at tt. hyst's static threshold stays far below the 10 mV that holding a run against its own offset would need, and no latch tried with more threshold still flips on the 100 mVp-p pulse at ss_hot, so every die is trimmed. One code of the nine-bit trim moves hyst's pulse thresholds by 0.05 mV at tt, 0.06 mV at ss_hot and at most 0.08 mV at ff_hot_low referred to the input, and the model's margins and decision error ratio above are those of a die trimmed to within half a code. Every row that is not met stands in the pending list with its reason, and CI prints that list after the sign-off.

The model bench fits the model to its own block runs at each corner and compares it with its own transistor prbs5g run there. Its figures are given below, with hyst's decision error ratio and the margins of a die trimmed to within half a code, from the same CI run at the first four corners and from ``make hot-margins`` on revision a2a9494 at the other five. The sign-off judges the eye's agreement at tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Summer eye, model against transistors (eye_delta_ui)
     - Sensitivity, model (mVp-p)
     - Decision error ratio, log10 per bit
     - Hold margin (mV)
     - Flip margin, data and self-test (mV)
   * - tt
     - 0.006
     - 73
     - −85.8
     - 2.07
     - 6.55 and 9.61
   * - ss_hot
     - 0.032
     - 84
     - −34.1
     - 0.80
     - 4.13 and 6.47
   * - ss_cold
     - 0.030
     - 67
     - −109.9
     - 2.34
     - 7.48 and 9.98
   * - ff_cold
     - 0.000
     - 65
     - −86.9
     - 2.13
     - 7.70 and 10.06
   * - tt_hot_low
     - 0.016
     - 77
     - −17.8
     - 0.19
     - 6.11 and 5.66
   * - tt_hot_high
     - 0.023
     - 90
     - −35.2
     - 2.76
     - 2.28 and 8.16
   * - ff_hot_low
     - 0.021
     - 75
     - −12.1
     - 0.08
     - 6.96 and 3.38
   * - ff_hot_high
     - 0.109
     - 92
     - −30.2
     - 2.47
     - 2.25 and 4.68
   * - ss_hot_high
     - 0.065
     - 98
     - −15.8
     - 3.68
     - 0.61 and 10.76

``make sweeps`` records the model over supply, temperature, rate and offset on the Model sweeps page, from an earlier revision, and it was not run again on this one.

Curves
------

The eyes below are the transistor prbs5g run at tt, 1.2 V and 27 °C on the extracted core, made by the model bench in ``make sweeps`` on revision ee782c3. Each bit after the lead-in is drawn from one bit before its sampling instant to one bit after it, where the sampling instant is the one that the error count found.

.. image:: eye_summer.png
   :alt: Eye at the summer output, PRBS7 at 5 Gb/s, tt, extracted core

.. image:: eye_rx_out.png
   :alt: Eye at rx_out, PRBS7 at 5 Gb/s, tt, extracted core

The bathtub is the model's, from the block figures of the same run and the input-referred noise of the noise bench. It is an estimate from .noise, because ngspice has no periodic noise analysis, and hyst's own noise near its flips is not counted.

.. image:: bathtub_tt.png
   :alt: Bathtub at 5 Gb/s, tt, model

The sensitivity over rate is the model's on the block figures measured at tt at 5 Gb/s. The blocks were not measured at any other rate, so treat the points away from 5 Gb/s as the model's estimate. The sensitivity over supply and temperature is also the model's, each point on block figures measured at that point (tt transistors and passives).

.. image:: sensitivity_rate.png
   :alt: Sensitivity over rate, tt, model

.. image:: sensitivity_points.png
   :alt: Sensitivity over supply and temperature, tt, model

The tables behind these curves, and the yield over hyst's offset, are on the Model sweeps page.

Self-test
---------

The self-test is run at wafer sort with the pads floating. acrx_bist drives a PRBS7 pattern on tx_data at the tester's clock, acrx injects each edge onto its input, and the checker predicts each received bit from the seven before it, so it needs no alignment to the sent pattern. The checker samples rx_data on the rising edge after each launch, which leaves the analog round trip about 1 ns at 625 MHz. While test_en is low, inj_driver rests at a data 0, with one injection plate low and the other high. The seed's first bit is a 1, so the first injected edge is a full differential one and sets hyst whatever state it powered up in.

After power-up, a start-up path in bias drives vbn to the reference's level and turns itself off 3 to 5 µs later. With a bias current that reaches 50 µA as soon as vdda has about 0.15 V of headroom above ibias (Operating conditions), every tail is within 10% of its settled current 50 ns after the supplies reach their level, for a ramp of 1 ns or 1 µs at every corner of CI (startup bench). The self-test must not start before that. A reference whose current ramps up with the supply was not run, so if yours does, allow for its own settling before you start the self-test.

To run the test:

1. Ramp vdda and vddd, and apply the bias current and vcm as in Operating conditions, with test_en and rst_n low.
2. Wait at least 60 ns after vdda and vddd have reached their level.
3. Run clk at 625 MHz, hold rst_n low for at least one clock cycle, then release it. The bench starts the clock five cycles before test_en and releases reset two cycles before it.
4. Assert test_en. The driver unparks and the generator starts on the next rising edge.
5. Keep test_en high until checked reads 127, or for 199 cycles (318.4 ns) at most. A working receiver asserts locked about 25 cycles after test_en, because the checker needs one cycle to sample, seven to fill its history and 16 correct predictions. It must lock within 64 cycles. The checker then checks exactly 127 bits, one PRBS7 period, and stops counting.
6. Deassert test_en, which parks the driver, and read locked, err_flag, err_count and checked. They hold their values until the next reset.

.. list-table::
   :header-rows: 1

   * - Outputs
     - Result
   * - locked = 1, err_flag = 0, err_count = 0, checked = 127
     - pass
   * - locked = 0 (err_flag is then set by the time-out)
     - fail, no lock within 64 cycles of test_en
   * - err_flag = 1 or err_count > 0
     - fail, errors after lock or a lock after the time-out
   * - checked < 127
     - fail, the run was too short to check a full PRBS7 period

A receiver stuck low would fill the history with zeros, which the recurrence predicts. The checker therefore refuses to lock on an all-zero history and counts a seventh zero in a row as an error, since this PRBS7 never sends more than six. A receiver stuck high or inverting never locks, so the time-out sets err_flag.

The selftest bench runs this sequence from power-up with the pads floating, after a 1 ns supply ramp and a 60 ns wait, with hyst held low or high until just before the clock starts. It stops once checked reads 127. Every run reached that 151 cycles after test_en and read the figures below (selftest bench, extracted core, acrx_bist in d_cosim through Verilator). The first nine corners come from the clean-clone CI run of revision a2a9494, which starts hyst high at tt and ff_hot_low only, and the other six from ``make crossings`` on the same revision. vin_pp_mv is the injected amplitude at the pre-amp input and p_mv the weakest injected pulse at the paths' input referred to the receiver input.

.. list-table::
   :header-rows: 1

   * - Corner
     - Errors, hyst low / high
     - vin_pp_mv
     - p_mv
   * - tt
     - 0 / 0
     - 103.7
     - 27.1
   * - ss_hot
     - 0 / not run
     - 87.3
     - 26.5
   * - ss_cold
     - 0 / not run
     - 90.8
     - 25.7
   * - ff_cold
     - 0 / not run
     - 114.8
     - 26.4
   * - tt_hot_low
     - 0 / not run
     - 83.6
     - 24.4
   * - tt_hot_high
     - 0 / not run
     - 116.2
     - 30.8
   * - ff_hot_low
     - 0 / 0
     - 79.3
     - 22.1
   * - ff_hot_high
     - 0 / not run
     - 107.8
     - 27.7
   * - ss_hot_high
     - 0 / not run
     - 123.3
     - 33.5
   * - ss_bcs
     - 0 / 0
     - 68.6
     - 21.5
   * - ff_wcs
     - 0 / 0
     - 141.1
     - 30.8
   * - tt_cold_low
     - 0 / 0
     - 86.9
     - 23.8
   * - tt_cold_high
     - 0 / 0
     - 123.1
     - 29.2
   * - ff_cold_low
     - 0 / 0
     - 82.8
     - 21.5
   * - ss_cold_high
     - 0 / 0
     - 131.6
     - 31.7

The injection capacitors are sized for 100 mVp-p at the input at tt with the pads floating. In the package the idle transmitter holds the pads and the injected amplitude falls to about two thirds (64.4 mVp-p at tt, selftest bench with the pads held, revision 3c910a9, extracted core). The selftest bench found no error at tt and ss_hot with the pads held on revision 3c910a9, so you can repeat the self-test after assembly. At the slow corners the wafer-sort screen is stricter than data reception, which can cost yield at test and never passes a bad die.

Offset trim
-----------

hyst's own offset, not the pre-amp's, decides whether a die holds a run and flips on the weakest pulse at the slow corner, because path_coupling blocks the pre-amp's offset. offset_trim sinks a fixed current from hyst's two latch nodes and steers part of it from one node to the other. The code is one binary number on nine static pins. The five upper bits switch sources of 1, 2, 4, 8 and 16 coarse units of about 2.3 µA on vbn. The four lower bits split one more coarse unit into sixteenths and steer 1, 2, 4 or 8 of them, and one sixteenth always goes to latn. A high bit sinks its current from latp and a low bit from latn, so the mid code (256) leaves no difference, and every code sinks the same current in all.

.. list-table::
   :header-rows: 1

   * - Code
     - Pins trim8 to trim0
     - Effect
   * - 0
     - 000000000
     - lowest midpoint of hyst's thresholds
   * - 256
     - 100000000
     - mid code, no differential current
   * - 511
     - 111111111
     - highest midpoint of hyst's thresholds

One code moves the midpoint of hyst's quasi-static thresholds by 0.029 mV at tt and 0.037 mV at ss_hot, referred to the receiver input, so the codes reach about ±9.4 mV at ss_hot, four times hyst's own offset sigma there. Referred the same way, one code moves the pulse thresholds, which decide a flip, by 0.043 mV at tt and 0.078 mV at ss_hot (latch bench at codes 256 and 272, extracted core, revision 8faa77b). At the pins, where the trim search reads them, that is about 0.18 mV a code at ss_hot. Each latch node carries about 5.9 fF of switch drains and about 2 fF of wire to the DAC.

The trim bench finds each die's code as you would with a pulse source of adjustable amplitude at the pads. At the mid code it searches the smallest rising and falling pulses that flip hyst and hold it, takes the midpoint of the two as the offset, and steps the code by the offset over one code's move. It repeats this at the new code, with the die's own step once two codes have given one, for at most six passes, and keeps the code with the smallest offset left. A die whose hyst holds one state only at the mid code has no midpoint there, so the search first moves 154 codes towards the other state. Then it receives PRBS7 at 5 Gb/s and 100 mVp-p with that code. A search that uses only the self-test's pass and fail over the codes is not built yet.

.. list-table::
   :header-rows: 1

   * - Figure (trim bench, 30 fixed-seed dies at ss_hot)
     - Result
   * - Error-free dies after trim, at rx_out
     - 24 of 30
   * - Offset left after trim at the pins (mV)
     - −0.73 to 0.70 on 22 dies, not measured on 8
   * - Codes chosen
     - 151 to 374
   * - Summer eye and rx_out eye of the error-free dies (UI)
     - 0.295 to 0.749 and 0.378 to 0.681
   * - Trials a die
     - 14 to 84

These figures come from ``make trim-yield`` on revision a2a9494 (extracted core). Each die's pre-amp gain follows the offset of gain_bias's replica, so the pulse thresholds spread from under 18 to 39 mV at the pre-amp input. Four dies hold one state both at the mid code and 154 codes away and keep the mid code, two trimmed dies with the highest thresholds lose 1 and 3 bits, and on four dies the search's weakest pulse already flips hyst (Runs outside CI, Trimmed yield). On revision 2e7c1f7, before gain_bias, all 30 dies were error-free after trim. On revision c989684 one die (sample 29) kept 1.03 mV, because its offset steps by 2.9 mV between codes 251 and 256, where the most significant bit takes over from every lower bit. Its mismatch there was about 11 codes' worth, so no code between the two lay near zero. The binary code has this major carry at its middle, where most dies trim. A unary upper segment would bound the step at one coarse unit's mismatch, and it is not built.

Tie the pins to the mid code if you do not trim. The trim's fixed current of about 33 µA on each latch node at ss_hot lowers them by about 20 mV, which lowers T at every corner (design notes, Common-mode current of the trim lowers T).

Items not met and open
----------------------

Each item below is not met or still open, and stands in the project's pending list with the reason given. The figures come from the clean-clone CI run of revision a2a9494 unless another run is named.

.. list-table::
   :header-rows: 1

   * - Item
     - Status
     - Reason
   * - Quasi-static latch threshold T
     - out of reach, listed (extracted core)
     - 3.33 to 4.41 mV against 10 to 13 mV at the four corners of the model bench in CI, and 2.52 to 6.23 mV at the hot corners (``make hot-margins``), after three recorded attempts and two trials. No latch with T above 6.5 mV flipped on the 100 mVp-p pulse at ss_hot, so every die is trimmed, and a trimmed die meets the hold and flip rules at all nine corners (Latch margins page).
   * - PRBS7 on 30 mismatch samples at the mid code
     - out of reach, listed (extracted core)
     - 27 of 30 error-free at tt and 17 of 30 at ss_hot in the CI run of revision 926a855, before the fine trim. It runs outside CI (``make yield``) and was not run again. With each die trimmed, all 30 at ss_hot are error-free (Offset trim).
   * - Path delay match
     - missed (extracted core)
     - hyst lags lin by 46 to 60 ps on the 100 mVp-p one-bit pulse at the four corners of the model bench (worst ss_hot), and by 48 to 70 ps at the hot corners (worst ss_hot_high). The summer eye stays at 0.555 UI or more.
   * - Tail margin above V_DSsat
     - missed (extracted core)
     - −152 mV at ss_hot, at the mirror-stage tail of cml2cmos, which cannot stay saturated with a vbn tail while its stage node swings below the first inverter's threshold (oppoint bench). Five other output stages were tried (design notes). At ss_hot eleven other tails keep less than 50 mV, down to −109 mV at hyst's output pair.
   * - Tail current against design
     - missed (extracted core)
     - 53.6% at ss_hot at the same tail, and at least 20.3% at every corner.
   * - Common-centroid pairs
     - not built
     - hyst, lin and summer are drawn with each pair as two mirrored halves side by side. Two interleaved drawings signed off but raised hyst's T_pulse at ss_hot by 2.7 to 3.9 mV through their wiring, and the better one lost 15 bits in the run-length bench there (design notes, Pairs drawn as side-by-side halves).
   * - Trim code through the self-test
     - not built
     - The tester is to find each die's code through the self-test alone, because wafer sort has no pulse source of adjustable amplitude. The trim bench still searches with such a source.
   * - Trimmed yield and offset at ss_hot
     - missed (extracted core, ``make trim-yield`` on revision a2a9494)
     - 24 of 30 dies are error-free after trim, against 30 of 30 on revision 2e7c1f7, because gain_bias's replica offset spreads each die's pre-amp gain from 1.95 to 4.55 (design notes, Pre-amp gain spread over mismatch). The offset left is not measured on 8 dies. hyst's own offset record reads 2.12 mV sigma against 1.5 mV.
   * - Major carry of the binary trim
     - missed on one die (extracted core, revision c989684)
     - One of 30 dies at ss_hot keeps 1.03 mV after trim, because its carry from code 255 to 256 moves the pulse thresholds by 2.2 mV (Offset trim).
   * - Crossing ss with bcs passives, 1.08 V, 125 °C
     - buffer budget missed (buffer bench on the schematic, ``make crossings`` on revision a2a9494)
     - The buffer bench reads a duty-cycle error of 0.155 UI there against the buffer's 0.05 UI budget. In the same run prbs5g and the run-length bench read 0 errors at rx_out and at the summer output, with rx_out eyes of 0.67 and 0.68 UI.
   * - Extraction with one device a finger
     - fails at ss_hot (per-finger netlists, revision 9e21251)
     - Magic's netlists of one device a finger give 0 errors at tt and 1 error at ss_hot in prbs5g, where the merged netlists that the benches simulate give none, because the kit's card divides the outer fringe capacitance of a device by its number of fingers.
   * - 8 Gb/s errors (stretch)
     - missed (extracted core)
     - 14 errors at tt, because the latch and the buffer are too slow for 125 ps bits.
   * - Sensitivity of 50 mVp-p (stretch)
     - missed (model)
     - 73 mVp-p at tt, set by hyst's decision error ratio on a trimmed die's weakest pulses.
   * - Pre-amp bandwidth and pulse ratio budgets
     - missed (extracted core)
     - 3.91 to 4.87 GHz against 5 GHz and 0.469 to 0.522 against 0.5 (preamp bench, worst ss_cold, the pulse ratio met at tt_hot_low, ff_hot_low and ff_hot_high) after four recorded attempts.
   * - CI time
     - over the aim
     - The CI run took 39 min 23 s against 30 minutes, with the receiver's rows at nine corners.
