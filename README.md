# acrx

acrx is a 5 Gb/s clockless receiver front end for an 80 fF capacitively coupled die-to-die link in IHP SG13G2. The channel passes only edges, so the receiver sees a positive pulse at each rising bit edge and a negative pulse at each falling one. A three-stage CML pre-amplifier feeds two matched paths. A hysteresis latch turns each pulse into a level and holds it through runs of equal bits, and a linear amplifier of the same topology, with its feedback nodes swapped, passes the pulses themselves. A weighted summer adds the two paths, so the linear pulses sharpen the latch's slow edges, and a CML-to-CMOS buffer gives rail-to-rail data. The receiver takes no clock. A production self-test, clocked by a tester at 625 MHz, injects a PRBS7 pattern through small capacitors onto the input and checks what comes out.

```
 padp ─┤├─┬─ inp ─► preamp ─► preamp ─► preamp ─► path_coupling ─┬─► hyst (feedback straight) ─┐
 padn ─┤├─┼─ inn    stage 1   stage 2   stage 3   (series C,     └─► lin  (feedback swapped) ──┴► summer ─► cml2cmos ─► rx_out
 80 fF    ├─ rppd termination to vcm              R to centre tap)                                                    │
          └─┤├─ inj_driver ◄── test_data ◄── acrx_bist (SystemVerilog, 625 MHz) ◄── rx_data ◄──────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, sized by design/size.py from gm/ID tables that the build sweeps from the kit. path_coupling AC-couples stage 3 to both paths, so the offsets of the input network and the pre-amp never reach the latch. hyst's feedback pair takes its tail current from track_bias, whose line follows the loss of the latch's loop gain over temperature and resistor spread, so the threshold holds over the corners. The pre-amp's tails take theirs from gain_bias, a servo that holds an eighth-scale replica stage at a gain set by a ratio of rppd resistors, so the pre-amp's DC gain stays between 3.45 and 4.02 from 1.08 to 1.32 V, −40 to 125 °C and over the process and passive corners (design notes, Pre-amp tails on a gain-holding bias). A nine-bit current DAC (offset_trim) on hyst's latch nodes trims hyst's own offset, one code moving its pulse thresholds by well under 0.5 mV, and the trim bench searches each die's code from its pulse thresholds. The top level, design/acrx.spice, only wires the blocks and adds estimated wire loads. hyst, lin and summer are drawn by layout/draw.py with gdstk, each pair as two mirrored halves side by side with mirror-symmetric wiring, and the receiver benches simulate their extracted netlists. The specification asks for common-centroid pairs. Two interleaved drawings signed off but slowed hyst at ss_hot through their wiring, so that stands open in the pending list (design notes, Pairs drawn as side-by-side halves). A Python model of errors and noise (model/) takes its figures from short block runs at the same corner and is compared with a transistor run of its own. The datasheet for users of the block is doc/datasheet.rst.

## Results

The figures below come from the clean-clone CI run of revision 5a3e2da (`.ci/run` with an empty HOME, 42 min 44 s on 8 cores, over the 30-minute aim). In every receiver bench hyst, lin and summer are simulated from their layouts, extracted by Magic with their parallel fingers merged (see the design notes), and every other block from its schematic with estimated wire loads. This is what "extracted core" means below. The input is calibrated in each run to 100 mVp-p differential at the pre-amp input, and the trim pins sit at the mid code (256). The run ended in SIGNOFF OPEN for signoff/acrx.toml, where every failing row is on the pending list, and in SIGNOFF PASS for hyst, lin and summer, and the three planted faults of signoff/acrx.toml are caught. After that run the configuration changed the order and the corners of the project's own rows and moved the buffer's duty record outside CI, and documents changed, with no change to a circuit, bench or locked row.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| PRBS7 errors at 5 Gb/s, typical | 0 | 0 | tt | met (extracted core) |
| PRBS7 errors at 5 Gb/s, every corner | 0 | 0 | all | met (extracted core) |
| Eye opening at the summer output | at least 0.55 UI | 0.713 UI | ss_hot | met (extracted core) |
| Supply power at tt | at most 29 mW | 20.8 mW | tt | met (extracted core) |
| Sensitivity at tt | at most 80 mVp-p | 65 mVp-p | tt | met (extracted core) |
| Offset sigma, 30 samples | at most 8 mV | 1.60 mV | tt | met (extracted core) |
| Self-test errors, every corner | 0 | 0, with hyst started low and started high at every corner | all | met (extracted core, RTL in d_cosim) |
| Phase margin of the linear path | at least 60 degrees | 169 degrees | ss_cold | met (extracted core) |
| Model against transistors, horizontal eye at 5 Gb/s | at most 0.1 UI | 0.003 UI | tt | met (model against extracted core) |
| Test logic bench and reset | 0 failures, 0 unknown outputs | 0, 0 | | met (RTL) |
| Flow violations and slack | 0, slack at least 0 | 0, setup 0.049 ns, hold 0.151 ns | slow and fast | met (routed layout) |
| 8 Gb/s errors (stretch) | 0 | 10 | tt | missed (extracted core) |
| Model sensitivity at 5 Gb/s (stretch) | at most 50 mVp-p | 75 mVp-p | tt | missed (model) |

The project's own rows, from the same run:

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| hyst's decision error ratio, trimmed die | at most 1e-12 per bit | 10^-15.9 | ss_hot | met (model on extracted core figures) |
| Flip margin on the weakest data pulse, trimmed die | at least 0 | 1.01 mV | ss_hot | met (model on extracted core figures) |
| Flip margin on the weakest self-test pulse, trimmed die | at least 0 | 4.10 mV | ss_hot | met (model on extracted core figures) |
| Hold margin, trimmed die | at least 0 | 0.47 mV | ss_hot | met (model on extracted core figures) |
| Runs of up to 15 bits, every corner | 0 errors | 0 | all | met (extracted core) |
| Eye at rx_out, PRBS7 and runs | at least 0.5 UI | 0.653 and 0.665 UI | ss_hot | met (extracted core) |
| Tails within 10% 50 ns after a 1 ns and a 1 us ramp, whole receiver | within 10% | 5.6% | ss_cold | met (schematic bias, extracted core) |
| Quasi-static latch threshold T | 10 to 13 mV | 3.35 to 4.16 mV | ss_cold | out of reach, listed (extracted core) |
| Path delay match | within 15 ps | 28 to 72 ps | ss_hot | missed (extracted core) |
| Tail margin above V_DSsat | at least 50 mV | −152 mV, at the buffer's mirror-stage tail | ss_hot | missed (extracted core) |
| Tail current against design | within 10% | 53.6%, at the same tail | ss_hot | missed (extracted core) |

The records outside CI, each with the run that made it in the runs outside CI page:

| Row | Limit | Result | Status |
|---|---|---|---|
| PRBS7 on 30 mismatch samples at ss_hot, each trimmed with the nine-bit code | 0 errors in every sample | 30 of 30 error-free (revision c989684) | met (extracted core) |
| Offset left after trim, 30 samples at ss_hot | within ±2 mV | −0.13 to 1.03 mV, 29 of 30 within ±0.14 mV (revision c989684) | met (extracted core) |
| hyst's own offset, 30 samples at tt | at most 1.5 mV sigma | 1.41 mV (revision cbaebcc) | met (extracted core) |
| PRBS7 on 30 mismatch samples at the mid code, tt and ss_hot | 0 errors in every sample | 27 and 17 of 30 (CI run of revision 926a855, before the fine trim) | out of reach, listed |
| Seeded noise against the model's decision ratio, ss_hot | counts near the model | 0, 1 and 7 missed flips against 0.07, 1.08 and 4.17 expected at 3, 4 and 5 times the noise (revision ea26fd1) | recorded |

The same CI run gives these figures at each corner. The latency runs from the edge at the transmitter's input to the edge at rx_out. T, T_pulse and the weakest pulses are referred to the receiver input, the pulses from the prbs5g run and the self-test bench.

| Corner | Supply, temperature | Summer eye (UI) | rx_out eye (UI) | Power (mW) | Latency (ps) | T (mV) | T_pulse (mV) | Weakest data pulse (mV) | Weakest self-test pulse (mV) | Input noise (mV rms) | Self-test amplitude (mVp-p) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 °C | 0.83 | 0.77 | 20.8 | 269 | 4.16 | 14.5 | 23.3 | 25.8 | 0.38 | 103.7 |
| ss_hot | 1.08 V, 125 °C | 0.71 | 0.65 | 16.8 | 331 | 3.45 | 18.3 | 23.2 | 25.4 | 0.48 | 87.9 |
| ss_cold | 1.08 V, −40 °C | 0.80 | 0.73 | 16.8 | 285 | 3.35 | 9.0 | 22.3 | 22.3 | 0.28 | 89.5 |
| ff_cold | 1.32 V, −40 °C | 0.88 | 0.80 | 25.5 | 236 | 4.14 | 13.7 | 23.0 | 25.4 | 0.31 | 114.5 |

The slow corners use worst-case passives and the fast one best-case passives. hyst's static threshold stays far below the 10 mV that holding a run against its own offset would need, and no latch tried with more threshold still flips on the 100 mVp-p pulse at ss_hot, so every die is trimmed. One code of the nine-bit trim moves hyst's pulse thresholds by 0.05 mV at tt and 0.08 mV at ss_hot referred to the input, and the model's margins and decision error ratio above are those of a die trimmed to within half a code. Every row that is not met stands in signoff/pending with its reason, and CI prints that list after the sign-off.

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
| `make trim-yield` | each of 30 mismatch samples at ss_hot searches its trim code, then receives PRBS7 (rows trimmed_yield_5g and trimmed_offset) | 38 min at four runs at once |
| `make records` | hyst's own offset on 30 mismatch samples at tt (row hyst_offset_sigma), and the buffer's duty-cycle error at every corner (row buffer_duty) | 6 min for the offset part |
| `make noise-check` | the receiver at ss_hot with seeded noise at three scales against the model's decision error ratio | 18 min |
| `make crossings` | block benches, prbs5g and the run-length bench at the three crossings | not timed on this revision |
| `make selftest-assembled` | the self-test with the pads held by an idle transmitter, at tt and ss_hot | about 8 min, two runs of about 7 to 8 min of one core |
| `make per-finger` | prbs5g on Magic's netlists of one device a finger, at tt and ss_hot | not timed on this revision, about six times a merged prbs5g run |
| `make sweeps` | the model bench at six supply and temperature points, then the model sweeps page | not timed on this revision, about 13 min of one core a point |
| `make margins` | the latch margins page from the last whole sign-off run | seconds |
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
