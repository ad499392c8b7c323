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

The input-referred noise from the noise bench is carried to the summer output through the pre-amp, the divider and the linear path, and divided by the summer's slope at each crossing to give each crossing its own timing sigma. A crossing makes an error in the bit after it when it lands after the sampling instant, and in the bit before it when it lands before that bit's instant. Summing both tails over every crossing gives the bathtub curve, and its width below 1e-12 is printed as model_bathtub_ui. This is an estimate from .noise, because ngspice has no periodic noise analysis, and hyst's own noise near its flips is not counted.

Sensitivity and margins
-----------------------

The sensitivity is the smallest vin_pp, in steps of 1 mVp-p, at which PRBS7 arrives with no error at the summer or at rx_out and the bathtub lies below 1e-12 at the eye centre. The hold and flip margins follow Latch margins, referred to the receiver input by the pre-amp's DC gain, with P the weaker of the model's smallest pulse over PRBS7 and the measured path_pulse_v. When offset_sigma_v is 0 the margins leave hyst's offset out, and the bench says so.

``model.run`` and ``model.sensitivity`` take a bench pattern by name, or a ``Pattern`` of any bits at any rate. ``model.run`` also takes ``offset_v``, an offset added at hyst's input alone and given at the paths' input like T. The Model sweeps page uses both for its rate and offset sweeps.

Block figures
-------------

The model takes one dict of floats in SI units with exactly the keys below, and ``model.validate`` rejects a missing, non-numeric, non-finite or out-of-range value, an unknown key, and a T_pulse below T.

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
   * - noise_rms_v, offset_sigma_v
     - input-referred noise and hyst's own input-referred offset sigma

The summer bench switches each pair fully with a 0.8 V step, so its step_hyst_mv and step_lin_mv over that step are large-signal ratios (0.643 and 0.426 at tt) and not the small-signal weights (0.910 and 0.671 from an AC run of the extracted summer into cml2cmos at tt, each pair driven through 150 ohm). At tt the model's eye moves by only 0.001 UI between the two, but a weight taken from the step understates lin's share.

Model bench
-----------

The command bench ``benches/model.py`` runs once a corner. It starts one transistor prbs5g run and the block runs together, checks the figures, and prints the figures below.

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
   * - hold_margin_mv, flip_margin_mv
     - both latch rules
   * - model_bathtub_ui, model_p_mv, model_hyst_tau_ps
     - bathtub width at 1e-12, the model's P referred to the input, and the fitted latch's delay against overdrive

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
