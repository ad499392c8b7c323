Design review
=============

The plan of acrx was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second reading of the plan and the specification added two more cases (S1 and S2). Each finding below is stated with its failing case, its severity, the fix taken into the plan, and the run or test that covers it. A finding marked "not yet covered" has no run that shows it yet, and the part that will cover it is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The hysteresis was budgeted against the pulse at the pins. The latch sees the pulse after the pre-amp, about half of the isolated peak for a one-bit pulse, and with fixed bench currents its threshold grows 1.6 to 2.3 times from tt to ss_hot, so errors appear at ss_hot and at 80 mVp-p.
     - high
     - The hold and flip conditions are written on P, the smallest pulse at the latch referred to the input, at every corner. The threshold T sits near 14 mV within 25% over the corners.
     - The preamp bench prints P at every corner, the latch bench prints T. Tracking of T by a gm3 tail that follows gm1 is not built yet and stands in signoff/pending.
   * - R2
     - With P of 22 to 25 mV and 6.4 mV of offset sigma, the best T tolerates under 2 sigma, so 5 to 7% of dies fail at 100 mVp-p while CI, without mismatch in the prbs rows, shows nothing.
     - high
     - The offset target is 3 mV sigma with a first pair of about 5 um2, and an offset trim is the first mode to add.
     - The offset row (30 samples). The 30-sample prbs5g yield run is not made yet and stands in signoff/pending.
   * - R3
     - A receiver stuck low fills the self-synchronising checker with zeros, which it predicts, so a dead die locks and passes. Stuck high never locks and raises no flag.
     - high
     - No lock from an all-zero history, seven zeros in a row count as an error, and a 64-cycle lock time-out sets err_flag. The selftest figure adds every checked bit when the checker never locked.
     - The logic bench drives stuck at 0, stuck at 1 and inverted data, and each must set err_flag.
   * - R4
     - With real interstage loads and a fan-out of two at stage 3, the pre-amp reaches 2.7 GHz against 4 GHz, and the one-bit pulse at the latch falls to 18 mV at ss_hot.
     - high
     - Every load is budgeted with the next stage's real capacitance. The pre-amp targets 6 GHz (5 GHz at ss_hot) at 10 to 18 dB with small path input pairs.
     - The preamp bench, with stage 3 loaded by both paths, prints gain and bandwidth at every corner.
   * - R5
     - The self-test at picosecond steps and a sequential sensitivity search would take about 290 core-minutes, far over the 30-minute aim.
     - high
     - CPU is budgeted from a measured cost per simulated nanosecond. The self-test runs reset, lock and one PRBS7 period, and sensitivity runs two rounds of four amplitudes in parallel.
     - The cost and schedule in the CI budget note, from the prbs5g run.
   * - R6
     - The linear path's loop gain rises 1.16 to 1.32 times from tt to ff_cold, so 60 degrees at tt becomes 52 to 55 degrees at ff_cold.
     - medium
     - The linear path targets 60 degrees at ff_cold. The ff with wcs passives crossing is a listed case.
     - The loop bench, row linear_stability, at every corner.
   * - R7
     - At wafer sort the bumps float, so the same injection capacitor gives 1.6 times the pulse of the assembled part, and a marginal die passes the screen.
     - medium
     - The screen is defined at wafer sort with floating pads, the injection capacitors are sized for 100 mVp-p there, and the selftest bench prints its injected amplitude. The assembled case is a listed case.
     - The selftest bench prints vin_pp_mv at every corner. The assembled case is not run yet and stands in signoff/pending.
   * - R8
     - The linear path's group delay of about 24 ps against up to 60 ps in the hysteresis path misses the 15 ps match by 31 ps.
     - medium
     - The hysteresis delay is specified at 2 mV of overdrive and must lie within 15 ps of the linear path's at every corner.
     - The paths bench prints the delay difference at every corner.
   * - S1
     - The flip condition left out noise. At ss_hot with P of 27 mV, T of 17.5 mV and 7.5 mV of offset the 2 mV of overdrive is met exactly, and a 4-sigma excursion of 0.5 mV rms noise removes it, so about 3e-5 of the weakest pulses are missed while no noiseless 127-bit transient shows it.
     - high
     - The flip condition carries seven times the input noise beside the 2 mV of overdrive, as the hold condition does. P, T and the offset are budgeted again on it, which leaves about 4 mV of offset room at the plan's figures.
     - Not yet covered. The input noise comes from the .noise runs of the error model, which is not built yet, and the case stands in signoff/pending.
   * - S2
     - A receiver that makes errors while its bias settles after test_en sets err_flag by the lock time-out, then locks late. err_count covers only errors after lock, so the selftest figure read zero while the chip reported a failure, and fewer than 127 bits were checked.
     - high
     - The selftest figure is non-zero whenever err_flag is set, whenever the checker never locked, and whenever fewer than 127 bits were checked after lock.
     - The logic bench's late-lock case.
