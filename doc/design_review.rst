Design review
=============

The plan of acrx was reviewed before design work by reviewers who had no part in it, working concrete cases through it. A second reading of the plan and the specification added two more cases (S1 and S2). Each finding below is stated with its failing case, its severity, the fix taken into the plan, and the run or test that covers it.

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
     - The preamp bench prints P at every corner, the latch bench prints T. hyst's gm3 tail runs on the line of track_bias, which follows the loop gain's loss over the corners, and the startup bench (row gm3_line_startup) shows the line settled after power-up. The crossings are in Runs outside CI.
   * - R2
     - With P of 22 to 25 mV and 6.4 mV of offset sigma, the best T tolerates under 2 sigma, so 5 to 7% of dies fail at 100 mVp-p while CI, without mismatch in the prbs rows, shows nothing.
     - high
     - The offset target is 3 mV sigma with a first pair of about 5 um2, and an offset trim is the first mode to add.
     - The offset row, and the row yield_5g, prbs5g on 30 fixed-seed samples at tt and ss_hot at the trim's mid code (``make yield``), which is still missed and stands in the pending list. The offset trim at hyst's latch node is built (offset_trim), and the trim bench searches each sample's code before it receives PRBS7. Its rows trimmed_yield_5g and trimmed_offset run outside CI (``make trim-yield``), because the search costs about two minutes of one core a sample.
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
     - The selftest bench prints vin_pp_mv and the injected P at every corner. The assembled case is run by ``make selftest-assembled`` and recorded in Runs outside CI.
   * - R8
     - The linear path's group delay of about 24 ps against up to 60 ps in the hysteresis path misses the 15 ps match by 31 ps.
     - medium
     - The hysteresis delay is specified at 2 mV of overdrive and must lie within 15 ps of the linear path's at every corner.
     - The paths bench prints the delay difference at every corner.
   * - S1
     - The flip condition left out noise. At ss_hot with P of 27 mV, T of 17.5 mV and 7.5 mV of offset the 2 mV of overdrive is met exactly, and a 4-sigma excursion of 0.5 mV rms noise removes it, so about 3e-5 of the weakest pulses are missed while no noiseless 127-bit transient shows it.
     - high
     - The flip condition carries seven times the input noise beside the 2 mV of overdrive, as the hold condition does. P, T and the offset are budgeted again on it, which leaves about 4 mV of offset room at the plan's figures.
     - The noise bench gives the input noise at every corner, and the model bench prints the flip margin with seven times that noise (flip_margin_mv). The margins at every corner are in Latch margins.
   * - S2
     - A receiver that makes errors while its bias settles after test_en sets err_flag by the lock time-out, then locks late. err_count covers only errors after lock, so the selftest figure read zero while the chip reported a failure, and fewer than 127 bits were checked.
     - high
     - The selftest figure is non-zero whenever err_flag is set, whenever the checker never locked, and whenever fewer than 127 bits were checked after lock.
     - The logic bench's late-lock case.

Review of the first cut
-----------------------

The first transistor cut met every nominal row on the schematic at all four corners. It was then run with mismatch inside the PRBS bench, with a quasi-static threshold sweep, with an operating-point check of every tail, and with patterns that hold longer runs than PRBS7. Cases C1 to C5 come from those runs. The plan was then revised (AC coupling of the paths, a quasi-static threshold and a pulse threshold, a yield row, a run-length bench and a headroom rule) and read once more against the specification, which gave cases P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With mismatch inside the PRBS7 run at 100 mVp-p (first cut, schematic, 30 fixed-seed samples), 13 of 30 samples were error-free at tt and 1 of 30 at ss_hot, while every nominal row passed. A DC offset of 1 mV in one termination gave errors at ss_hot. The pre-amp's offset of 5.5 mV sigma exceeded the latch's hold margin.
     - high
     - path_coupling AC-couples stage 3 to both paths, so only the paths' own offset remains. The latch threshold rises to 10 to 13 mV quasi-static.
     - The row yield_5g, prbs5g on 30 fixed-seed samples at tt and ss_hot, run outside CI by ``make yield``. It is still missed and stands in the pending list with its count and its three recorded attempts.
   * - C2
     - The threshold bench swept its input at 2.5 mV/ns while the latch took 400 to 520 ps near its threshold, so it read the hysteresis 2.4 times too wide.
     - high
     - T is found quasi-statically in both directions from each latched state, T_pulse by a pulse search, and the delay at the real overdrive.
     - The latch bench (threshold_mv, t_pulse_mv, delay_ps) and the offset bench, which searches the pulse thresholds within each sample. The row latch_threshold is still missed and stands in the pending list.
   * - C3
     - The mirror-stage tail of cml2cmos had 38 mV of V_DS at ss_cold and carried 674 uA of its 1.5 mA. Two more tails lost 16 to 25% of their current at the slow corners.
     - medium
     - Every tail keeps 50 mV above its V_DSsat at ss_hot and ss_cold, and the reference sees the tails' V_DS, so every tail current stays within 10% of design.
     - The operating-point bench (margin_mv and current_error_pct) at every corner, and the buffer bench's weak summer pulse. The buffer's mirror-stage tail still misses both rows, which stand in the pending list.
   * - C4
     - A pattern with runs of up to 15 bits gave errors at ss_hot with nominal devices, on the last 1 of a 1010 stretch before 00 and on an isolated 1 after 13 ones and a 0.
     - medium
     - A run-length bench is added, error-free at every corner.
     - The row runs_errors, from the runs bench at every corner.
   * - C5
     - The eye at rx_out was about half the summer's, because the buffer's delay depended on the pattern.
     - medium
     - The eye at rx_out, at the crossings of vddd/2, is printed beside the summer's with a target of 0.5 UI.
     - The rows rx_eye_prbs and rx_eye_runs.
   * - P1
     - The flip rule used the quasi-static T plus 2 mV, which a 40 ps pulse cannot use, because the latch slows near its threshold like any saddle-node.
     - high
     - A pulse threshold T_pulse, searched with the pre-amp's own one-bit pulse through path_coupling, enters the flip rule. The delay match is taken at P − T_pulse.
     - The latch bench (t_pulse_mv, p_mv, delay_ps) and the paths bench (delay_difference_ps).
   * - P2
     - The pulse budget left out the coupling divider and the upper end of T, and the self-test's injected pulse decays faster with the pads floating.
     - high
     - P is budgeted at the paths' input with the divider of at least 0.9, the flip rule uses each corner's own T, and the self-test prints its injected P.
     - The preamp bench (P and the divider) and the selftest bench (p_mv beside vin_pp_mv).
   * - P3
     - A flip kicks the paths' input through gm1's Cgd by a few millivolts, which the series capacitor then holds for the coupling time constant.
     - medium
     - The baseline b enters the hold rule, and cross-coupled neutralising capacitors cancel most of the kick.
     - The latch bench (baseline_mv, 1 ns after a flip).
   * - P4
     - hyst's offset budget left out gm2, whose threshold shift is referred to hyst's input by gm1·RL1, only 1 to 1.5.
     - medium
     - hyst's offset counts gm1, gm2, gm3 and the loads.
     - The latch bench on 30 mismatch samples.
   * - P5
     - The error count insisted that the sent stream is PRBS7, so every run-length trace would be refused.
     - low
     - The error count takes the sent bits from the bench's own pattern, and only the PRBS benches also confirm PRBS7.
     - The measurement tests of run-length traces (a lost single bit, a swapped edge, and a run-length trace judged against PRBS7, which must fail).

Review of the drawn core
------------------------

The receiver with hyst, lin and summer drawn and extracted was run as a review reads it: the weakest pulse of the pattern at the paths' input, the self-test's traces from power-up, the bias with its real load at power-up, and the layout script read pair by pair. Cases D1 to D5 come from those runs, and two trials on the latch (T1 and T2) settled how far its thresholds can move.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ss_hot the 64 PRBS7 pulses at the paths' input ran from 23.2 to 29.3 mV referred to the input against T_pulse of 20.1 mV, and the margins page took the strongest pulse as P. A trimmed die kept 1.2 to 1.8 mV of offset, because one code moved the pulse-threshold midpoint by 2.4 to 3.7 mV at ss_hot, and no part of the model counted hyst's own decision errors from noise.
     - high
     - The flip rule is judged on the weakest pulse, for the data pulse and the self-test's injected pulse. The model gives hyst's decision error ratio from noise. The trim is fine in pulse terms, and the summer's hyst pair is half its width, which lowers T_pulse by 1.2 mV at ss_hot.
     - prbs5g prints the weakest pulse (weakest_pulse_mv). The latch and paths benches drive the pre-amp through rx_input from the bench transmitter. The model bench rows ber_hyst, flip_margin_data, flip_margin_injected and hold_margin, the seeded noise check (``make noise-check``), the trim_dac bench, the latch bench's trim steps, and the trimmed yield (``make trim-yield``).
   * - D2
     - The first injected edge was a single-ended half step of 13 mV at ss_hot, which did not set hyst. A die that started low locked eight cycles late, and the fixed window left 123 checked bits, which the bench counted as 4 errors.
     - high
     - inj_driver parks at a data 0 with its outputs complementary, so the first edge is a full differential one. The checker counts exactly 127 bits from lock, within the lock time-out.
     - The selftest row from power-up with hyst started in each state, and the logic bench's late-lock cases.
   * - D3
     - The trim code can only be found with a pulse source of adjustable amplitude at the pads, which wafer sort does not have.
     - high
     - The tester is to find the code through the self-test alone. This is not built yet and stands in the pending list.
     - None yet.
   * - D4
     - The gm3 tail's start-up row loaded vbn with bias, track_bias and one gm3 copy only. In the receiver a copy of that tail was 53% low at tt and off at ss_cold 52 ns after a 1 ns ramp, against a lock time-out of 102 ns.
     - medium
     - vbn gets a start-up path that turns itself off, and start-up is measured on the receiver's own tails.
     - The startup bench on the whole receiver, after a 1 ns and a 1 us ramp at every corner.
   * - D5
     - Every pair with a row of its own and every split load was drawn as two mirrored halves side by side, so a linear gradient moved the two halves' centroids half a row apart.
     - medium
     - Every pair and load is to be interleaved about one centroid, with mirror-symmetric wiring and dummies kept. Two interleaved drawings signed off but raised hyst's T_pulse at ss_hot by 2.7 to 3.9 mV through their wiring and lost bits in the run-length bench, so the cells stay side by side and the fix stands in the pending list (pair_centroid).
     - The centroid test, which reads each drawn GDS and fails on the side-by-side order kept as a case. Its check of the drawn cells is a listed miss until an interleaved hyst keeps its speed.
   * - D6
     - At 125 °C at tt and ff the pre-amp's gain fell to 2.1 and the self-test never locked.
     - high
     - Pre-amp and hyst pairs on gain_bias's line, 600 fF coupling, gm3 on tracking current alone.
     - Five hot corners in CI.
   * - T1
     - Raising the termination from 669 to 1300 ohm lengthened the input decay at ss_hot from 100 to 192 ps but lowered T_pulse only from 18.2 to 16.0 mV, and from 1100 ohm single ones after a lone zero were lost. Raising gm3's line current by 10 to 45% lifted T to 4.9 to 9.3 mV and T_pulse to 23.5 mV and beyond.
     - trial
     - The termination stays at 669 ohm. At 784 ohm it added 0.65 mV of T_pulse margin at ss_hot but took the weakest data pulse down by 0.35 mV and the summer eye from 0.736 to 0.661 UI (prbs5g and latch benches, extracted core, working tree on top of revision 8faa77b).
     - The out_of_reach records of the rows latch_threshold and yield_5g.
   * - T2
     - Every tail at 1.3 and 1.6 times its current with smaller loads, a half-width gm2, a half-width summer pair and gm3 driven from the latch node all fell on T_pulse of about 10 mV plus 3T at ss_hot, and no variant with T above 6.5 mV flipped on the 100 mVp-p pulse.
     - trial
     - T stays near 3.5 to 4.5 mV, the receiver relies on offset_trim, and the summer's hyst pair is halved.
     - The latch bench at every corner, and the out_of_reach records of the rows latch_threshold and yield_5g.

