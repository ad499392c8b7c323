# acrx

acrx is a 5 Gb/s clockless receiver front end for an 80 fF capacitively coupled die-to-die link in IHP SG13G2. The channel passes only edges, so the receiver sees a positive pulse at each rising bit edge and a negative pulse at each falling one. A three-stage CML pre-amplifier feeds two matched paths. A hysteresis latch turns each pulse into a level and holds it through runs of equal bits, and a linear amplifier of the same topology, with its feedback nodes swapped, passes the pulses themselves. A weighted summer adds the two paths, so the linear pulses sharpen the latch's slow edges, and a CML-to-CMOS buffer gives rail-to-rail data. The receiver takes no clock. A production self-test, clocked by a tester at 625 MHz, injects a PRBS7 pattern through small capacitors onto the input and checks what comes out.

```
 padp ─┤├─┬─ inp ─► preamp ─► preamp ─► preamp ─► path_coupling ─┬─► hyst (feedback straight) ─┐
 padn ─┤├─┼─ inn    stage 1   stage 2   stage 3   (series C,     └─► lin  (feedback swapped) ──┴► summer ─► cml2cmos ─► rx_out
 80 fF    ├─ rppd termination to vcm              R to centre tap)                                                    │
          └─┤├─ inj_driver ◄── test_data ◄── acrx_bist (SystemVerilog, 625 MHz) ◄── rx_data ◄──────────────────────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, sized by design/size.py from gm/ID tables that the build sweeps from the kit. path_coupling AC-couples stage 3 to both paths, so the offsets of the input network and the pre-amp never reach the latch. hyst's feedback pair takes its tail current from track_bias, whose line follows the loss of the latch's loop gain over temperature and resistor spread, so the threshold holds over the corners. A nine-bit current DAC (offset_trim) on hyst's latch nodes trims hyst's own offset, one code moving its pulse thresholds by well under 0.5 mV, and the trim bench searches each die's code from its pulse thresholds. The top level, design/acrx.spice, only wires the blocks and adds estimated wire loads. hyst, lin and summer are drawn by layout/draw.py with gdstk, each pair as two mirrored halves side by side with mirror-symmetric wiring, and the receiver benches simulate their extracted netlists. The specification asks for common-centroid pairs. Two interleaved drawings signed off but slowed hyst at ss_hot through their wiring, so that stands open in the pending list (design notes, Pairs drawn as side-by-side halves). A Python model of errors and noise (model/) takes its figures from short block runs at the same corner and is compared with a transistor run of its own. The datasheet for users of the block is doc/datasheet.rst.

## Results

The figures below come from the clean-clone CI run of revision 926a855 (`.ci/run`, 31 min 55 s on 8 cores, over the 30-minute aim). In every receiver bench hyst, lin and summer are simulated from their layouts, extracted by Magic with their parallel fingers merged (see the design notes), and every other block from its schematic with estimated wire loads. This is what "extracted core" means below. The input is calibrated in each run to 100 mVp-p differential at the pre-amp input, and the trim pins sit at the mid code. That run ended in SIGNOFF FAIL for signoff/acrx.toml, because the selftest row read 4 errors at ss_hot and was not yet in signoff/pending. The row was then listed there in revision 2ecdedb, with no change to any circuit or bench. The clean-clone CI run of 2ecdedb passed in 29 min 55 s with SIGNOFF OPEN for the receiver and the same figures. hyst, lin and summer each end in SIGNOFF PASS, and the three planted faults of signoff/acrx.toml are caught.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| PRBS7 errors at 5 Gb/s, typical | 0 | 0 | tt | met (extracted core) |
| PRBS7 errors at 5 Gb/s, every corner | 0 | 0 | all | met (extracted core) |
| Eye opening at the summer output | at least 0.55 UI | 0.672 UI | ss_hot | met (extracted core) |
| Supply power at tt | at most 29 mW | 21.0 mW | tt | met (extracted core) |
| Sensitivity at tt | at most 80 mVp-p | 65.1 mVp-p | tt | met (extracted core) |
| Offset sigma, 30 samples | at most 8 mV | 6 of 30 samples hold one state only at the mid code | tt | missed (extracted core) |
| Self-test errors, every corner | 0 | 4 at ss_hot, 0 elsewhere | ss_hot | missed (extracted core, RTL in d_cosim) |
| Phase margin of the linear path | at least 60 degrees | 169 degrees | ss_cold | met (extracted core) |
| Model against transistors, horizontal eye at 5 Gb/s | at most 0.1 UI | 0.009 UI | tt | met (model against extracted core) |
| Test logic bench and reset | 0 failures, 0 unknown outputs | 0, 0 | | met (RTL) |
| Flow violations and slack | 0, slack at least 0 | 0, setup 0.074 ns, hold 0.151 ns | slow and fast | met (routed layout) |
| 8 Gb/s errors (stretch) | 0 | 7 | tt | missed (extracted core) |
| Model sensitivity at 5 Gb/s (stretch) | at most 50 mVp-p | 64 mVp-p | tt | missed (model) |

The project's own rows, from the same run, and the trimmed rows, which run outside CI:

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| PRBS7 on 30 mismatch samples at tt and ss_hot, mid code | 0 errors in every sample | 27 of 30 and 17 of 30 error-free | ss_hot | missed (extracted core) |
| PRBS7 on 30 mismatch samples at ss_hot, each trimmed | 0 errors in every sample | 30 of 30 error-free (CI run of revision 013beb3) | ss_hot | met (extracted core) |
| Offset left after trim, 30 samples | within ±2 mV | −1.13 to 1.25 mV (CI run of revision 013beb3) | ss_hot | met (extracted core) |
| Runs of up to 15 bits, every corner | 0 errors | 0 | all | met (extracted core) |
| Eye at rx_out, PRBS7 and runs | at least 0.5 UI | 0.652 and 0.652 UI | ss_hot | met (extracted core) |
| gm3 tail current 50 ns after power-up, 1 ns and 1 us ramps | within 10% of settled | 2.3% | ss_hot | met (schematic) |
| Quasi-static latch threshold T | 10 to 13 mV | 3.43 to 4.17 mV | ss_cold | missed (extracted core) |
| Path delay match | within 15 ps | 28 to 72 ps | ss_hot | missed (extracted core) |
| Tail margin above V_DSsat | at least 50 mV | −152 mV, at the buffer's mirror-stage tail | ss_hot | missed (extracted core) |
| Tail current against design | within 10% | 53.5%, at the same tail | ss_hot | missed (extracted core) |

The same run gives these figures at each corner. The latency runs from the edge at the transmitter's input to the edge at rx_out. T, T_pulse and P are referred to the receiver input.

| Corner | Supply, temperature | Summer eye (UI) | rx_out eye (UI) | Power (mW) | Latency (ps) | T (mV) | T_pulse (mV) | P (mV) | Input noise (mV rms) | Self-test amplitude (mVp-p) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 °C | 0.82 | 0.78 | 21.0 | 269 | 4.17 | 15.2 | 29.2 | 0.37 | 103.1 |
| ss_hot | 1.08 V, 125 °C | 0.67 | 0.65 | 17.2 | 331 | 3.61 | 20.1 | 29.2 | 0.48 | 87.0 |
| ss_cold | 1.08 V, −40 °C | 0.82 | 0.74 | 17.0 | 288 | 3.43 | 9.8 | 27.3 | 0.28 | 88.3 |
| ff_cold | 1.32 V, −40 °C | 0.87 | 0.81 | 25.7 | 237 | 4.14 | 13.6 | 29.3 | 0.32 | 113.5 |

The slow corners use worst-case passives and the fast one best-case passives. The model bench fits the receiver model to block runs at tt and compares its summer eye with a transistor prbs5g run of its own, and Model sweeps in doc/ gives the model's sensitivity and bathtub over supply, temperature and rate. The crossings of the ranges, the self-test with the pads held, the trimmed yield and the per-finger netlists are recorded in Runs outside CI, and the latch's hold and flip margins in Latch margins, all in doc/. The latch's quasi-static threshold is far below the 10 mV that holding a run against its own offset needs, which is why the untrimmed yield and the offset row miss and why the offset trim exists. Every row that is not met stands in signoff/pending with its reason, and CI prints that list after the sign-off.

## Getting started

The project needs the tools of an open-source chip workstation on PATH: ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog, Verilator, OpenROAD with its flow scripts in FLOW_HOME, Magic and KLayout with the kit's PCells (PYTHON_EXE names a Python that has the klayout module), Python 3 with pytest, gdstk and numpy, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To receive PRBS7 at 5 Gb/s at the typical corner on nominal devices and print its figures, run:

```
make prbs5g
```

It builds what the benches need and then runs one prbs5g run, and it exits 0 when the receiver gets every bit right. The other targets below run records that are too long for CI or lie outside its corners, and the runs outside CI page in doc/ gives their results. The times were read on this project's 8-core machine, some while other runs shared it.

| Target | What it runs | Time on 8 cores |
|---|---|---|
| `make prbs5g` | the build, then prbs5g at tt on nominal devices | about 1 min of build and 1 min 44 s of simulation |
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
| layout | the gdstk drawing of hyst, lin and summer, the kit PCell helper, the view renderer and the finger merge of extracted netlists |
| benches | ngspice benches, the bench transmitter, the stimulus generator and the post scripts |
| measure | eye, error and pulse measurements used by the benches |
| model | the Python receiver model that the model bench runs on block figures |
| rtl | the self-test logic and its d_cosim wrapper |
| flow | the OpenROAD flow script and constraints of the self-test logic |
| tests | measurement, sizing, model and logic tests, synthetic cases and planted faults |
| signoff | the sign-off configurations of the receiver and of each drawn cell, the crossings and sweeps configurations, the locked limits and the pending list |
| doc | the datasheet and its curves, the design review, design notes, the CI budget, the runs outside CI, the model sweeps, the latch margins and the layout views |
