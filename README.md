# acrx

acrx is a 5 Gb/s clockless receiver front end for an 80 fF capacitively coupled die-to-die link in IHP SG13G2. The channel passes only edges, so the receiver sees a positive pulse at each rising bit edge and a negative pulse at each falling one. A three-stage CML pre-amplifier feeds two matched paths. A hysteresis latch turns each pulse into a level and holds it through runs of equal bits, and a linear amplifier of the same topology, with its feedback nodes swapped, passes the pulses themselves. A weighted summer adds the two paths, so the linear pulses sharpen the latch's slow edges, and a CML-to-CMOS buffer gives rail-to-rail data. The receiver takes no clock. A production self-test, clocked by a tester at 625 MHz, injects a PRBS7 pattern through small capacitors onto the input and checks what comes out.

```
 padp ─┤├─┬─ inp ─► preamp ─► preamp ─► preamp ─► path_coupling ─┬─► hyst (feedback straight) ─┐
 padn ─┤├─┼─ inn    stage 1   stage 2   stage 3   (series C,     └─► lin  (feedback swapped) ──┴► summer ─► cml2cmos ─► rx_out
 80 fF    ├─ rppd termination to vcm              R to centre tap)                                                    │
          └─┤├─ inj_driver ◄── test_data ◄── acrx_bist (SystemVerilog, 625 MHz) ◄── rx_data ◄──────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, sized by design/size.py from gm/ID tables that the build sweeps from the kit. path_coupling AC-couples stage 3 to both paths, so the offsets of the input network and the pre-amp never reach the latch. hyst's feedback pair takes its tail current from track_bias, whose line follows the loss of the latch's loop gain over temperature and resistor spread, so the threshold holds over the corners. The pre-amp's tails and hyst's input and output pairs take theirs from gain_bias, a servo that holds an eighth-scale replica stage at a gain set by a ratio of rppd resistors. On a nominal die the pre-amp's DC gain therefore stays between 3.45 and 4.02 at every crossing of 1.08 and 1.32 V with −40 and 125 °C for tt, ss and ff transistors, and between 3.05 and 4.17 with ss transistors on bcs passives and ff transistors on wcs passives (design notes, Pre-amp tails on a gain-holding bias). Over mismatch each die's gain follows the offset of the replica's pair, which spreads it from 1.95 to 4.55 at ss_hot and costs the trimmed yield (design notes, Pre-amp gain spread over mismatch). A nine-bit current DAC (offset_trim) on hyst's latch nodes trims hyst's own offset, one code moving its pulse thresholds by well under 0.5 mV, and the trim bench searches each die's code from its pulse thresholds. The top level, design/acrx.spice, only wires the blocks and adds estimated wire loads. hyst, lin and summer are drawn by layout/draw.py with gdstk, each pair as two mirrored halves side by side with mirror-symmetric wiring, and the receiver benches simulate their extracted netlists. The specification asks for common-centroid pairs. Two interleaved drawings signed off but slowed hyst at ss_hot through their wiring, so that stands open in the pending list (design notes, Pairs drawn as side-by-side halves). A Python model of errors and noise (model/) takes its figures from short block runs at the same corner and is compared with a transistor run of its own. The datasheet for users of the block is doc/datasheet.rst.

## Results

The figures below come from the clean-clone CI run of revision a2a9494 (`.ci/run` with an empty HOME, 39 min 23 s on 8 cores, over the 30-minute aim). In every receiver bench hyst, lin and summer are simulated from their layouts, extracted by Magic with their parallel fingers merged (see the design notes), and every other block from its schematic with estimated wire loads. This is what "extracted core" means below. The input is calibrated in each run to 100 mVp-p differential at the pre-amp input, and the trim pins sit at the mid code (256). The run ended in SIGNOFF OPEN for signoff/acrx.toml, where every failing row is on the pending list, and in SIGNOFF PASS for hyst, lin and summer, and the three planted faults of signoff/acrx.toml are caught. That clone had no locked limits beside it, so the run did not compare them, and `signoff lock` on the same revision reads LOCK PASS. After that run the offset record's sweep range, which CI does not run, and documents changed.

CI runs nine corners. They hold 125 °C at both ends of the supply with tt, ss and ff transistors, and −40 °C with ss at 1.08 V and ff at 1.32 V. The other six crossings run outside CI (`make crossings`), and so does the model bench at the five hot corners at both supply ends (`make hot-margins`).

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| PRBS7 errors at 5 Gb/s, typical | 0 | 0 | tt | met (extracted core) |
| PRBS7 errors at 5 Gb/s, every corner | 0 | 0 | all nine | met (extracted core) |
| Eye opening at the summer output | at least 0.55 UI | 0.555 UI | ss_hot_high | met (extracted core) |
| Supply power at tt | at most 29 mW | 21.3 mW | tt | met (extracted core) |
| Sensitivity at tt | at most 80 mVp-p | 65 mVp-p | tt | met (extracted core) |
| Offset sigma, 30 samples | at most 8 mV | 2.00 mV | tt | met (extracted core) |
| Self-test errors, every corner | 0 | 0, with hyst started low at every corner and started high at tt and ff_hot_low | all nine | met (extracted core, RTL in d_cosim) |
| Phase margin of the linear path | at least 60 degrees | 173 degrees | ss_cold | met (extracted core) |
| Model against transistors, horizontal eye at 5 Gb/s | at most 0.1 UI | 0.006 UI | tt | met (model against extracted core) |
| Test logic bench and reset | 0 failures, 0 unknown outputs | 0, 0 | | met (RTL) |
| Flow violations and slack | 0, slack at least 0 | 0, setup 0.049 ns, hold 0.151 ns | slow and fast | met (routed layout) |
| 8 Gb/s errors (stretch) | 0 | 14 | tt | missed (extracted core) |
| Model sensitivity at 5 Gb/s (stretch) | at most 50 mVp-p | 73 mVp-p | tt | missed (model) |

The project's own rows, from the same run. The model bench's rows are judged at tt, ss_hot, ss_cold and ff_cold in CI, and the second figure in each of those rows comes from `make hot-margins` on the same revision at the five hot corners.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| hyst's decision error ratio, trimmed die | at most 1e-12 per bit | 10^-34.1, and 10^-12.1 at the hot corners | ss_hot, ff_hot_low | met (model on extracted core figures) |
| Flip margin on the weakest data pulse, trimmed die | at least 0 | 4.13 mV, and 0.61 mV at the hot corners | ss_hot, ss_hot_high | met (model on extracted core figures) |
| Flip margin on the weakest self-test pulse, trimmed die | at least 0 | 6.47 mV, and 3.38 mV at the hot corners | ss_hot, ff_hot_low | met (model on extracted core figures) |
| Hold margin, trimmed die | at least 0 | 0.80 mV, and 0.08 mV at the hot corners | ss_hot, ff_hot_low | met (model on extracted core figures) |
| Runs of up to 15 bits, every corner | 0 errors | 0 | all nine | met (extracted core) |
| Eye at rx_out, PRBS7 and runs | at least 0.5 UI | 0.637 and 0.652 UI | ss_hot_high | met (extracted core) |
| Tails within 10% 50 ns after a 1 ns and a 1 us ramp, whole receiver | within 10% | 7.3% | tt_hot_low | met (schematic bias, extracted core) |
| Phase margin of gain_bias's servo loop | at least 45 degrees | 50.0 degrees | ff_cold | met (schematic) |
| Quasi-static latch threshold T | 10 to 13 mV | 3.33 to 4.41 mV, and 2.52 to 6.23 mV at the hot corners | ss_hot, ff_hot_low | out of reach, listed (extracted core) |
| Path delay match | within 15 ps | 46 to 60 ps, and 48 to 70 ps at the hot corners | ss_hot, ss_hot_high | missed (extracted core) |
| Tail margin above V_DSsat | at least 50 mV | −152 mV, at the buffer's mirror-stage tail | ss_hot | missed (extracted core) |
| Tail current against design | within 10% | 53.6%, at the same tail | ss_hot | missed (extracted core) |

The records outside CI, each with the run that made it in the runs outside CI page:

| Row | Limit | Result | Status |
|---|---|---|---|
| PRBS7, runs and the self-test at the six crossings that CI does not run | 0 errors, eyes as in CI | 0 errors everywhere, summer eye at least 0.76 UI, rx_out eye at least 0.67 UI (revision a2a9494) | met (extracted core) |
| Buffer's duty-cycle error at ss with bcs passives | at most 0.05 UI | 0.155 UI (revision a2a9494) | missed, listed (schematic) |
| PRBS7 on 30 mismatch samples at ss_hot, each trimmed with the nine-bit code | 0 errors in every sample | 24 of 30 error-free (revision a2a9494), against 30 of 30 on revision 2e7c1f7 | missed, listed (extracted core) |
| Offset left after trim, 30 samples at ss_hot | within ±2 mV | −0.73 to 0.70 mV on 22 samples, not measured on 8 (revision a2a9494) | not measured, listed (extracted core) |
| hyst's own offset, 30 samples at tt | at most 1.5 mV sigma | 2.12 mV (revision 48b6a8f), against 1.41 mV on revision 2e7c1f7 | missed, listed (extracted core) |
| Buffer's duty-cycle error at CI's corners | at most 0.05 UI | 0.087 UI at ff_hot_low and 0.061 UI at tt_hot_low (revision a2a9494) | missed, listed (schematic) |
| PRBS7 on 30 mismatch samples at the mid code, tt and ss_hot | 0 errors in every sample | 27 and 17 of 30 (CI run of revision 926a855, before the fine trim) | out of reach, listed |
| Seeded noise against the model's decision ratio, ss_hot | counts near the model | 0, 1 and 7 missed flips against 0.07, 1.08 and 4.17 expected at 3, 4 and 5 times the noise (revision ea26fd1) | recorded |

The untrimmed yield and the seeded noise check were not run again on revision a2a9494. On that revision each die's pre-amp gain follows the offset of gain_bias's replica, from 1.95 to 4.55 at ss_hot over 8 mismatch samples, which costs the trimmed yield six dies (design notes, Pre-amp gain spread over mismatch).

The same CI run gives these figures at each corner. The latency runs from the edge at the transmitter's input to the edge at rx_out. T, T_pulse and the weakest pulses are referred to the receiver input, the pulses from the prbs5g run and the self-test bench. T and T_pulse come from the model bench, in CI at the first four corners and from `make hot-margins` at the other five.

| Corner | Supply, temperature | Summer eye (UI) | rx_out eye (UI) | Power (mW) | Latency (ps) | T (mV) | T_pulse (mV) | Weakest data pulse (mV) | Weakest self-test pulse (mV) | Input noise (mV rms) | Self-test amplitude (mVp-p) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 °C | 0.82 | 0.77 | 21.3 | 268 | 4.29 | 14.7 | 24.0 | 27.1 | 0.37 | 103.7 |
| ss_hot | 1.08 V, 125 °C | 0.74 | 0.65 | 17.5 | 324 | 3.33 | 16.7 | 23.7 | 26.5 | 0.44 | 87.3 |
| ss_cold | 1.08 V, −40 °C | 0.77 | 0.71 | 15.9 | 303 | 4.41 | 13.3 | 22.9 | 25.7 | 0.32 | 90.8 |
| ff_cold | 1.32 V, −40 °C | 0.87 | 0.79 | 25.8 | 237 | 4.18 | 14.0 | 23.8 | 26.4 | 0.32 | 114.8 |
| tt_hot_low | 1.08 V, 125 °C | 0.81 | 0.71 | 19.4 | 294 | 2.67 | 15.6 | 25.0 | 24.4 | 0.44 | 83.6 |
| tt_hot_high | 1.32 V, 125 °C | 0.79 | 0.74 | 27.0 | 278 | 5.31 | 19.3 | 24.4 | 30.8 | 0.43 | 116.2 |
| ff_hot_low | 1.08 V, 125 °C | 0.87 | 0.77 | 21.6 | 269 | 2.52 | 15.7 | 25.7 | 22.1 | 0.44 | 79.3 |
| ff_hot_high | 1.32 V, 125 °C | 0.90 | 0.81 | 29.6 | 259 | 4.96 | 19.8 | 25.1 | 27.7 | 0.43 | 107.8 |
| ss_hot_high | 1.32 V, 125 °C | 0.555 | 0.64 | 24.5 | 297 | 6.23 | 19.6 | 23.6 | 33.5 | 0.44 | 123.3 |

The slow corners use worst-case passives and the fast ones best-case passives. The power row is judged at tt only. At ff_hot_high the receiver draws 29.6 mW, above the 29 mW that the specification states at tt. hyst's static threshold stays far below the 10 mV that holding a run against its own offset would need, and no latch tried with more threshold still flips on the 100 mVp-p pulse at ss_hot, so every die is trimmed. One code of the nine-bit trim moves hyst's pulse thresholds by 0.05 mV at tt, 0.06 mV at ss_hot and at most 0.08 mV at ff_hot_low referred to the input, and the model's margins and decision error ratio above are those of a die trimmed to within half a code. Every row that is not met stands in signoff/pending with its reason, and CI prints that list after the sign-off.

## Getting started

The project needs the tools of an open-source chip workstation on PATH: ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog, Verilator, OpenROAD with its flow scripts in FLOW_HOME, Magic and KLayout with the kit's PCells (PYTHON_EXE names a Python that has the klayout module), Python 3 with pytest, gdstk and numpy, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To receive PRBS7 at 5 Gb/s at the typical corner on nominal devices and print its figures, run:

```
make prbs5g
```

It builds what the benches need and then runs one prbs5g run, and it exits 0 when the receiver gets every bit right. The other targets below run records that are too long for CI or lie outside its corners, and the runs outside CI page in doc/ gives their results. The times were read on this project's 8-core machine, some while other runs shared it.

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make prbs5g` | the build, then prbs5g at tt on nominal devices | about 1 min of build, then 1 min 55 s of simulation on a fresh clone of revision d43b296 |
| `make yield` | prbs5g on 30 mismatch samples at tt and at ss_hot at the trim's mid code (row yield_5g) | not timed on this revision, 60 runs of about 2 min of one core each |
| `make trim-yield` | each of 30 mismatch samples at ss_hot searches its trim code, then receives PRBS7 (rows trimmed_yield_5g and trimmed_offset) | 16 min alone on revision 2e7c1f7, 29 min on revision a2a9494 while other runs shared the machine |
| `make records` | hyst's own offset on 30 mismatch samples at tt (row hyst_offset_sigma), and the buffer's duty-cycle error at every corner of CI (row buffer_duty) | 3 min on revision a2a9494 |
| `make noise-check` | the receiver at ss_hot with seeded noise at three scales against the model's decision error ratio | 18 min |
| `make crossings` | block benches, prbs5g, the run-length bench and the self-test in both start states at the six corners that CI does not run | 27 min on revision a2a9494 |
| `make hot-margins` | the model bench and its margin rows at the five hot corners, where CI does not run the model bench | 6 min on revision a2a9494 |
| `make selftest-assembled` | the self-test with the pads held by an idle transmitter, at tt and ss_hot | about 8 min, two runs of about 7 to 8 min of one core |
| `make per-finger` | prbs5g on Magic's netlists of one device a finger, at tt and ss_hot | not timed on this revision, about six times a merged prbs5g run |
| `make sweeps` | the model bench at six supply and temperature points, then the model sweeps page | not timed on this revision, about 13 min of one core a point |
| `make margins` | the latch margins page from the last whole sign-off run and the last `make hot-margins` run | seconds |
| `make layout`, `make layout-views` | the GDS of hyst, lin and summer, and their PNG views in doc/ | under a minute |

`make curves` draws the datasheet's curves from the runs of `make sweeps`, and needs matplotlib (`python3 -m pip install --user matplotlib`), which nothing else uses.

To build everything from source and run every test and the whole sign-off, as CI does, run:

```
make check
```

`.ci/run` installs the Python packages that the build and the tests use (pytest, gdstk and numpy) and then runs `make check`.

## Contents

| Folder | Contents |
|---|---|
| design | one subcircuit file a block, the top level, the device sweep and the sizing scripts |
| layout | the gdstk drawing of hyst, lin and summer, the kit PCell helper, the view renderer, the finger merge of extracted netlists and the coupling report of a drawn cell |
| benches | ngspice benches, the bench transmitter, the stimulus generator and the post scripts |
| measure | eye, error and pulse measurements used by the benches |
| model | the Python receiver model that the model bench runs on block figures |
| rtl | the self-test logic and its d_cosim wrapper |
| flow | the OpenROAD flow script and constraints of the self-test logic |
| tests | measurement, sizing, model, centroid and logic tests, synthetic cases and planted faults |
| signoff | the sign-off configurations of the receiver and of each drawn cell, the configurations of the records outside CI (crossings, sweeps, trimmed and untrimmed yield, block records), the locked limits and the pending list |
| doc | the datasheet and its curves, the design review, design notes, the records of attempts at unmet rows, the CI budget, the runs outside CI, the model and its noise check, the model sweeps, the latch margins and the layout views |
