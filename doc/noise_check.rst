Noise check of hyst's decisions
===============================

The model's decision error ratio of hyst (Receiver model, Decision errors of hyst) is checked against the whole receiver at ss_hot. The receiver runs with seeded noise added at the paths' input and scaled up until hyst makes errors, and the errors are counted against what the model expects at the same scale. The check runs outside CI.

Method
------

The noise enters acrx in series at the inputs of hyst and lin, as two voltage-controlled sources of half the noise each, so path_coupling's output itself stays clean and both paths see the same noise. Its density is that of the model bench's .noise spectrum at the paths' input, multiplied by the square of the scale. The noise is a seeded PWL source with a point every 20 ps, because each point is a breakpoint of the transient. The density is raised by the loss of linear interpolation between points (sinc⁴) and ends at their Nyquist frequency of 25 GHz, which leaves out 4% of the power of the .noise run. The noise is held at zero for the operating point and ramps in over the lead-in, so that it cannot set hyst at rest.

The pattern holds 592 bits at 5 Gb/s and 100 mVp-p: 16 lead-in bits, two PRBS7 periods and the run-length pattern after its lead-in, with runs of up to 15 equal bits and 290 edges in all. hyst's output is sampled at the centre of its own eye. A missed flip is counted where hyst leaves the sent state at an edge, and a flip within a run where it leaves it without one. Errors at rx_out are counted as the receiver benches count them.

The model is evaluated with its own noise scaled the same way. It expects the sum of Q((P_i − T_pulse) / σ_p) over the pattern's pulses at zero offset, once with its own pulses and once with the run's pulses, which are read at the paths' input ahead of the noise. Flips within runs are given by the model's bound from Rice's rate.

To run the check, use:

```
make noise-check
```

It runs the model bench at ss_hot for the block figures and the spectrum, and then the noisy receiver at scales 3, 4 and 5 (seeds 100, 101 and 102), two at a time. `make noise-check-runs NOISE_CHECK_MODEL=FOLDER` reuses an existing model bench run, and NOISE_SCALES in the environment sets other scales. Each run takes about 5 to 6 minutes of one core.

Results
-------

The runs below were made at ss_hot on the working tree on top of revision 65a24d8, with hyst, lin and summer extracted, against the model bench's figures of a run at ss_hot on the same circuit. The model's pulse-equivalent noise is 0.549 mV at scale 1, referred to the receiver input, and the noise at the paths' input between the PWL points is 1.252 mV rms at scale 1. The receiver is a nominal die at the trim's mid code, whose offset is zero.

.. list-table::
   :header-rows: 1

   * - Scale
     - Noise at the paths' input (mV rms)
     - Missed flips at hyst
     - Errors at rx_out
     - Model, own pulses
     - Model, the run's pulses
     - Flips within runs
     - Model bound for flips within runs
   * - 3
     - 3.76
     - 0
     - 0
     - 1.32
     - 3.17
     - 0
     - 0.0004
   * - 4
     - 5.01
     - 2
     - 2
     - 6.25
     - 10.53
     - 0
     - 0.038
   * - 5
     - 6.26
     - 7
     - 4
     - 13.73
     - 19.71
     - 0
     - 0.34

The model expects more missed flips than the receiver makes, by a factor of 2 to 3 on its own pulses and 3 to 5 on the run's pulses. The run's weakest pulses (22.3 to 22.7 mV referred to the input) are 1.0 to 1.4 mV weaker than the model's (23.74 mV), so the model's pulses alone would make it optimistic, and its pulse-equivalent noise makes it conservative by more. The 9 missed flips of the three runs match the model with its noise scaled by about 0.81 (0.75 to 0.87 for one sigma of the count). With that factor the trimmed die's ratio at ss_hot would be about 1e-13 per bit instead of the model's 4.4e-10, but this is an extrapolation from counts at 3 to 5 times the noise, and the ber_hyst row is judged on the model's own figure. Some missed flips cost no bit at rx_out, because lin's pulse still carries the first bit of the run. No run flipped hyst within a run, which agrees with the model's bound.

Failures met
------------

The first runs of the check failed or misled, and each was mended before the runs above:

- With a noise point every 5 ps, 60 bits took 134 s, so the 592-bit pattern would have taken about 20 minutes a run. The points are now 20 ps apart.
- The first density raised by sinc⁴ ran up to 50 GHz, where sinc⁴ falls to zero, and gave 19 mV rms instead of 5 mV at scale 4. The density now ends at 25 GHz.
- The pulses of the run were first read with the project's pulse measurement, which takes an edge's direction from the first sample at or after its midpoint. The sent PWL has a sample exactly there, so every falling edge read a peak near zero. The check now reads the direction 20 ps after the midpoint.
- The record of the runs above (noise_check.json) holds the model's bound for flips within runs under the key of the counted flips, because both results used one key. The counts in the table come from the printed log, and the keys are now apart.
