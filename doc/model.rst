Receiver model
==============

The model in ``model/`` rebuilds the receiver from the figures of short block runs at one corner and receives the benches' own bit patterns with them. It is written with numpy, one module a block, and the project's eye and error measurements judge its traces exactly as they judge a transistor run. A PRBS7 run takes about 0.1 to 0.2 s once the latch has been fitted, and the fit about 0.2 s.

Blocks
------

Each block is a small set of equations on a uniform time grid of 40 steps a bit.

.. list-table::
   :header-rows: 1

   * - Block
     - Model
   * - Channel
     - NRZ of unit swing with linear edges of the measured 20 to 80 % rise, through the coupling capacitor into the termination and the input node's own capacitance (a high-pass of τ = R (C_c + C_in) scaled by C_c / (C_c + C_in)). The input is then scaled to vin_pp peak to peak over the checked bits, as the benches calibrate it.
   * - Pre-amp
     - DC gain and preamp_stages equal poles, each at preamp_bandwidth_hz / sqrt(2^(1/n) − 1).
   * - path_coupling
     - The divider times a high-pass of coupling_tau_s.
   * - hyst
     - A cubic latch, τ dx/dt = (2 / 3√3) u / T + x − x³, with output swing times x. It leaves the low state exactly at the quasi-static T. τ is fitted so that the latch bench's own pulse pair (a rise of 8 ps to the peak, a decay of 70 ps and the opposite pulse 200 ps later, scaled to vin_pp at the pre-amp input), whatever the rate of the pattern flips it from T_pulse up. Each flip kicks the paths' input against the new state by enough to leave b after 1 ns, and the kick decays with coupling_tau_s. A transport delay makes up what the regeneration leaves short of hyst_delay_s on the same pulse pair.
   * - lin
     - Gain and one pole at lin_bandwidth_hz, plus a transport delay that makes up lin_delay_s on the same pulse.
   * - Summer
     - Both weights and one pole at summer_bandwidth_hz.
   * - cml2cmos
     - A comparator at zero, buffer_delay_s late, with rising and falling edges split by the duty-cycle error. Both signs of the error are run and the worse result is kept.

The fitted τ is not the regeneration time constant of the block runs, because the cubic has a single time scale while the transistor latch regenerates slowly near its fold and follows a large input quickly. The model bench therefore measures the fitted latch's own delay against overdrive, exactly as hyst_tau_s is defined, and prints it as model_hyst_tau_ps. It reads 31.8 ps against the measured 31.2 ps at tt and 33.8 ps against 32.7 ps at ss_hot. A latch fitted on the channel's own pulse instead, which decays more slowly than the bench's, came out too slow and gave a summer eye 0.09 UI below the transistor run at ss_hot.

Noise and bathtub
-----------------

The input-referred noise from the noise bench is carried to the summer output through the pre-amp, the divider and the linear path, and divided by the summer's slope at each crossing to give each crossing its own timing sigma. A crossing makes an error in the bit after it when it lands after the sampling instant, and in the bit before it when it lands before that bit's instant. Summing both tails over every crossing gives the bathtub curve. hyst's own decision errors (below) are added to every instant of it, and its width below 1e-12 is printed as model_bathtub_ui. This is an estimate from .noise, because ngspice has no periodic noise analysis.

Decision errors of hyst
-----------------------

hyst makes errors of its own when noise decides for it: a pulse that should flip the latch fails to, or noise flips the latch within a run. The model gives both as a probability per bit, in closed form, from its fitted normal form and three figures of the .noise run. Each is given for a die at zero offset and for a trimmed die, whose residual offset is taken as half a trim code.

The noise bench's circuit is run once more with its spectrum written out. noise_rms_v is the whole input-referred noise from 1 MHz to 50 GHz, noise_slow_rms_v the part below 1 GHz, and noise_slow_hz the rms frequency of that part, the square root of ∫f²S df / ∫S df. The model rebuilds a density from these three figures: flat from 0 to √3 × noise_slow_hz, which gives that rms frequency, and the rest of the power above 1 GHz shaped by the pre-amp's poles. The noise below 1 GHz is slow against the latch, so it is what a held run sees. A pulse decision sees the whole noise, each frequency weighted by the latch's own response. The rebuilt density gives nearly the same pulse-equivalent noise as the measured spectrum itself, 0.549 against 0.539 mV at ss_hot and 0.388 against 0.387 mV at tt (model bench runs on the circuit of revision 65a24d8), so the three figures carry what the latch sees of the spectrum.

**Missed flips.** The normal form is integrated on the latch bench's pulse pair just above its own pulse threshold, up to the instant at which x crosses zero, and the sensitivity of that crossing is carried back to each instant of the input through the linearised equation, τ dδx/dt = (1 − 3x²) δx + (2 / 3√3) δu / T. These weights w(t) turn a disturbance n(t) into an equivalent change of the pulse's peak, ∫w n dt / ∫w p dt, where p is the pulse divided by its peak. Its rms over the density S is σ_p = (∫S \|W\|² df)^½ / ∫w p dt. A static offset counts ∫w dt / ∫w p dt times, and the model bench prints this gain beside the ratio of the trim's two steps, which measures the same thing on the transistors. Each pulse of PRBS7 at the paths' input misses its flip with probability Q((P_i − T_pulse − δ) / σ_p), where Q is the Gaussian tail and δ is 0 or half of trim_pulse_step_v. The sum over the pattern's pulses, divided by its checked bits, is the ratio per bit. Note that the rule compares every pulse with T_pulse, which is measured on the latch bench's pulse shape.

**Flips within runs.** hyst flips within a run when slow noise lifts its input past the quasi-static threshold T. The model runs the run-length pattern through the fitted latch, with its kick and with an offset of 0 or of half of trim_step_v either way, and takes the margin m(t) to T from one bit after each flip to one bit before the next. Each held span flips with the chance that the noise starts past its margin, plus Rice's rate of upcrossings, noise_slow_hz × exp(−m² / 2σ²), integrated over the span. The worst span divided by its length in bits is the ratio per bit. The latch needs time to leave its state near the fold, so this bounds the normal form's own rate from above. Seeded runs of the fitted normal form held 0.5 and 1 sigma below T for 3 ns flip in about 6% and 0.5% of their trials at tt, where the bound gives 1.

The worst of the four ratios is printed as ber_hyst_log10. Both closed forms are checked against seeded runs of the normal form, driven by noise of the model's own density (tests/test_model_decisions.py). At 1 and 2 sigma above its threshold, the missed flips of 3000 seeded trials match Q(1) and Q(2) within their statistics. A seeded transient of the whole receiver checks the ratio at ss_hot (Noise check of hyst's decisions).

Sensitivity and margins
-----------------------

The sensitivity is the smallest vin_pp, in steps of 1 mVp-p, at which PRBS7 arrives with no error at the summer or at rx_out and the bathtub, hyst's ratio included, lies below 1e-12 at the eye centre. A large input can fail too, because its pulses' tails and hyst's kick eat into the hold margin (at ss_hot the run-flip bound passes 1e-12 near 300 mVp-p with the test case's figures), so the search is bracketed by the first of 1, 1.25, 1.5, 2 and 3 times vin_pp and 500 mVp-p that is received. When none is, the model bench prints no sens_mv and says why, so a row that reads it fails while its other figures stand.

The hold and flip margins follow Latch margins for a trimmed die. Every term is taken at the paths' input and divided by the pre-amp's DC gain. The hold margin is T − b − half a static trim code − 7 × noise_slow_rms_v, and the flip margin is P − T_pulse − half a code in pulse terms − 7 × noise_rms_v, with the noise carried to the paths' input by the pre-amp's gain and the divider. For the data pulse P is the weakest of the model's smallest pulse over PRBS7, the smallest pulse at the paths' input in the model bench's own transistor prbs5g run, and the measured path_pulse_v. For the self-test's pulse it is injected_pulse_v.

``model.run`` and ``model.sensitivity`` take a bench pattern by name, or a ``Pattern`` of any bits at any rate. ``model.run`` also takes ``offset_v``, an offset added at hyst's input alone and given at the paths' input like T. The Model sweeps page uses both for its rate and offset sweeps.

Block figures
-------------

The model takes one dict of floats in SI units with exactly the keys below, and ``model.validate`` rejects a missing, non-numeric, non-finite or out-of-range value, an unknown key, a T_pulse below T and a noise below 1 GHz above the whole noise.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - vdd, vin_pp
     - supply, and the calibrated differential input amplitude at the pre-amp input
   * - coupling_f, termination_ohm, input_node_f, transmitter_rise_s
     - coupling capacitor, termination, the input node's other capacitance, and the transmitter's 20 to 80 % edge at the pad
   * - preamp_gain, preamp_bandwidth_hz, preamp_stages
     - pre-amp DC gain, loaded bandwidth and number of equal poles
   * - coupling_divider, coupling_tau_s
     - path_coupling's divider and time constant
   * - hyst_threshold_v, hyst_threshold_pulse_v
     - T and T_pulse at the paths' input
   * - hyst_tau_s, hyst_delay_s, hyst_swing_v, hyst_baseline_v
     - regeneration time constant from two overdrives, delay at P − T_pulse, settled half swing, and b at the paths' input
   * - lin_gain, lin_bandwidth_hz, lin_delay_s
     - lin's closed-loop gain, bandwidth and pulse delay
   * - summer_weight_hyst, summer_weight_lin, summer_bandwidth_hz
     - small-signal gains from each path's output to the summer output, and its bandwidth
   * - path_pulse_v
     - P at the paths' input
   * - buffer_delay_s, buffer_duty_error_ui
     - cml2cmos delay and duty-cycle error
   * - noise_rms_v, noise_slow_rms_v, noise_slow_hz
     - input-referred noise from 1 MHz to 50 GHz, its part below 1 GHz, and the rms frequency of that part
   * - trim_step_v, trim_pulse_step_v
     - the move of the static thresholds' midpoint and of the pulse thresholds' midpoint for one trim code, at the paths' input
   * - injected_pulse_v
     - the weakest injected pulse of the self-test at the paths' input, with the pads floating

The summer bench switches each pair fully with a 0.8 V step, so its step_hyst_mv and step_lin_mv over that step are large-signal ratios (0.643 and 0.426 at tt) and not the small-signal weights (0.910 and 0.671 from an AC run of the extracted summer into cml2cmos at tt, each pair driven through 150 ohm). At tt the model's eye moves by only 0.001 UI between the two, but a weight taken from the step understates lin's share.

Model bench
-----------

The command bench ``benches/model.py`` runs once a corner. It starts one transistor prbs5g run and the block runs together, checks the figures, and prints the figures below. Two block runs are the model's own. The noise bench's circuit is closed by benches/noise_spectrum.spice, which writes the input-referred density, and benches/injected.sp runs the receiver with the pads floating (30 fF and 1 GΩ each), enables the self-test at 2 ns and toggles test_data seven times at the tester's 1.6 ns bit. The transistor prbs5g run also writes the paths' input, from which its own weakest pulse is read. The latch bench must print trim_step_mv and trim_pulse_step_mv, and the model bench stops and names the figure when either is missing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - eye_delta_ui
     - the model's summer eye less the transistor run's, absolute value
   * - model_eye_ui, transistor_eye_ui, model_rx_eye_ui, transistor_rx_eye_ui
     - both eyes of both runs
   * - model_errors, transistor_errors, model_runs_errors, model_runs_rx_eye_ui
     - errors of PRBS7 on both sides, and the model's errors and rx_out eye on the run-length pattern
   * - sens_mv
     - the model's sensitivity at 5 Gb/s
   * - hold_margin_mv, flip_margin_data_mv, flip_margin_injected_mv
     - both latch rules for a trimmed die, the flip rule on the data pulse and on the self-test's pulse
   * - ber_hyst_log10
     - log10 of the worst of hyst's four decision error ratios per bit
   * - ber_missed_flip_log10, ber_missed_flip_trimmed_log10, ber_run_flip_log10, ber_run_flip_trimmed_log10
     - missed flips and flips within runs, at zero offset and at half a trim code
   * - model_bathtub_ui, model_p_mv, transistor_p_mv, injected_p_mv, model_hyst_tau_ps
     - bathtub width at 1e-12, the weakest PRBS7 pulse of the model and of the transistor run and the weakest injected pulse, each referred to the input, and the fitted latch's delay against overdrive

The model was compared with prbs5g on the same revision (ecee5c0, schematic with hyst, lin and summer extracted) at two corners, with the block figures of the test cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model summer eye (UI)
     - prbs5g summer eye (UI)
     - eye_delta_ui
     - Model rx_out eye (UI)
     - prbs5g rx_out eye (UI)
     - sens_mv
   * - tt
     - 0.830
     - 0.832
     - 0.002
     - 0.822
     - 0.781
     - 62
   * - ss_hot
     - 0.672
     - 0.686
     - 0.015
     - 0.653
     - 0.642
     - 72

Both runs are error-free on both sides. The sensitivity bench gave 65.1 mVp-p at tt in the CI run of revision a0e86d6. The model's P at tt (24.0 mV) matches the pre-amp bench's 23.99 mV on revision ecee5c0. The model's rx_out eye runs ahead of the transistors', because its comparator passes every summer crossing, while the real buffer narrows weak pulses.

Decision errors at the corners
------------------------------

The model bench was run at the four corners on the circuit and model of revision 65a24d8, with hyst, lin and summer extracted. The latch bench does not print the trim's two steps yet, so these runs used a copy of it that measures them at codes 15 and 17 (its static midpoints, and the pulse thresholds up and down bisected nine times each). That copy added 4 to 7 minutes to the latch run, and the latch run then set the bench's wall time (6 to 9 minutes on a shared machine). The figures below are referred to the receiver input. A ratio printed as −300 is zero in double precision.

.. list-table::
   :header-rows: 1

   * - Corner
     - T_pulse (mV)
     - Weakest model P (mV)
     - σ_p (mV)
     - Trim step, static and pulse (mV)
     - Offset gain, model and trim
     - Missed flips, zero offset and trimmed (log10)
     - Flips within runs, zero offset and trimmed (log10)
     - ber_hyst_log10
     - sens_mv
   * - tt
     - 15.18
     - 24.08
     - 0.388
     - 0.367, 0.662
     - 1.84, 1.80
     - −118.2, −109.8
     - −80.7, −72.2
     - −72.2
     - 75
   * - ss_hot
     - 20.17
     - 23.74
     - 0.549
     - 0.481, 1.036
     - 2.22, 2.15
     - −11.96, −9.36
     - −32.7, −27.3
     - −9.36
     - 103
   * - ss_cold
     - 9.80
     - 22.81
     - 0.297
     - 0.180, 0.305
     - 1.62, 1.70
     - −300, −300
     - −58.5, −54.3
     - −54.3
     - 53
   * - ff_cold
     - 13.55
     - 22.96
     - 0.307
     - 0.373, 0.639
     - 1.77, 1.71
     - −207.9, −194.2
     - −121.8, −108.2
     - −108.2
     - 70

The model's own offset gain of the pulse threshold agrees with the ratio of the trim's measured steps within 5% at every corner, which supports the latch's fitted response that σ_p is built on. At ss_hot a trimmed die misses the 1e-12 limit on its weakest pulses. Its flip margin on the data pulse is −0.09 mV with the model's weakest pulse and −0.62 mV with the transistor run's, which is 0.53 mV weaker (Latch margins, and the design notes). The transistor run's weakest pulse is 0.06 to 0.99 mV below the model's at the four corners (23.09, 23.21, 21.94 and 22.90 mV at tt, ss_hot, ss_cold and ff_cold), read from a prbs5g run of the model bench's deck on the same circuit. The ratio itself is taken on the model's own pulses. Because hyst's ratio is added to the bathtub, the bathtub width at ss_hot is 0 UI at 100 mVp-p, and the sensitivity there rises to 103 mVp-p. The sensitivity at tt rises to 75 mVp-p, against 64 mVp-p in the CI run of revision 926a855, because hyst's missed flips on a trimmed die now set it, and no longer the summer's timing noise. The seeded noise check at ss_hot finds the model conservative (Noise check of hyst's decisions).
