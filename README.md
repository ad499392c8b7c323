# acrx

acrx is a 5 Gb/s clockless receiver front end for an 80 fF capacitively coupled die-to-die link in IHP SG13G2. The channel passes only edges, so the receiver sees a positive pulse at each rising bit edge and a negative pulse at each falling one. A three-stage CML pre-amplifier feeds two matched paths. A hysteresis latch turns each pulse into a level and holds it through runs of equal bits, and a linear amplifier of the same topology, with its feedback nodes swapped, passes the pulses themselves. A weighted summer adds the two paths, so the linear pulses sharpen the latch's slow edges, and a CML-to-CMOS buffer gives rail-to-rail data. The receiver takes no clock. A production self-test, clocked by a tester at 625 MHz, injects a PRBS7 pattern through small capacitors onto the input and checks what comes out.

```
 padp ─┤├─┬─ inp ─► preamp ─► preamp ─► preamp ─┬─► hyst (feedback straight) ─┐
 padn ─┤├─┼─ inn    stage 1   stage 2   stage 3 └─► lin  (feedback swapped) ──┴► summer ─► cml2cmos ─► rx_out
 80 fF    ├─ rppd termination to vcm                                                                     │
          └─┤├─ inj_driver ◄── test_data ◄── acrx_bist (SystemVerilog, 625 MHz) ◄── rx_data ◄───────────┘
```

Every analog block is a hand-written SPICE subcircuit on the kit's sg13_lv devices, rppd resistors and cap_cmim capacitors, sized by design/size.py from gm/ID tables that the build sweeps from the kit. The top level, design/acrx.spice, only wires the blocks and adds estimated wire loads.

## Results

The figures below come from `.ci/run` on a clean clone of this revision, which runs `signoff run signoff/acrx.toml` (its table is build/signoff/acrx/spec/table.md). They are simulated on the schematic with estimated wire loads. No block is drawn yet, so no figure comes from an extracted layout, although the specification states several rows on extracted transistors. The input is calibrated in each run to 100 mVp-p differential at the pre-amp input.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| PRBS7 errors at 5 Gb/s, typical | 0 | 0 | tt | met (schematic) |
| PRBS7 errors at 5 Gb/s, every corner | 0 | 0 | all | met (schematic) |
| Eye opening at the summer output | at least 0.55 UI | 0.77 UI | ss_hot | met (schematic) |
| Supply power at tt | at most 29 mW | 17.3 mW | tt | met (schematic) |
| Sensitivity at tt | at most 80 mVp-p | 75.2 mVp-p | tt | met (schematic) |
| Offset sigma, 30 samples | at most 8 mV | 5.47 mV | tt | met (schematic) |
| Self-test errors, every corner | 0 | 0 | all | met (schematic and RTL in d_cosim) |
| Phase margin of the linear path | at least 60 degrees | 111.6 degrees | ss_cold | met (schematic) |
| Model against transistors | at most 0.1 UI | not built | | open |
| Test logic bench and reset | 0 failures, 0 unknown outputs | 0, 0 | | met (RTL) |
| Flow violations and slack | 0, slack at least 0 | 0, setup 0.074 ns, hold 0.151 ns | slow and fast | met (routed layout) |
| 8 Gb/s errors (stretch) | 0 | 4 | tt | missed (schematic) |

The same run gives these figures at each corner. The latency runs from the edge at the transmitter's input to the edge at rx_out.

| Corner | Supply, temperature | Eye (UI) | Power (mW) | Latency (ps) | Phase margin (degrees) | Self-test injected amplitude (mVp-p) |
|---|---|---|---|---|---|---|
| tt | 1.2 V, 27 °C | 0.85 | 17.3 | 248 | 128.5 | 103.4 |
| ss_hot | 1.08 V, 125 °C | 0.77 | 13.9 | 318 | 144.5 | 87.5 |
| ss_cold | 1.08 V, −40 °C | 0.84 | 12.9 | 279 | 111.6 | 89.4 |
| ff_cold | 1.32 V, −40 °C | 0.90 | 21.3 | 212 | 122.2 | 113.6 |

The slow corners use worst-case passives and the fast one best-case passives. Every row that is not met stands in signoff/pending with its reason, together with every part of the specification not built yet, and CI prints that list after the sign-off.

## Getting started

The project needs the tools of an open-source chip workstation on PATH: ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog, Verilator, OpenROAD with its flow scripts in FLOW_HOME, Python 3 with pytest, and `signoff`, the project's sign-off command. The last line that `signoff run` prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

To receive PRBS7 at 5 Gb/s at the typical corner and print its figures, run:

```
make prbs5g
```

To build everything from source and run every test and the whole sign-off, as CI does, run:

```
make check
```

`.ci/run` installs the Python packages that the tests use and then runs `make check`.

## Contents

| Folder | Contents |
|---|---|
| design | one subcircuit file a block, the top level, the device sweep and the sizing scripts |
| benches | ngspice benches, the bench transmitter, the stimulus generator and the post scripts |
| measure | eye, error and pulse measurements used by the benches |
| rtl | the self-test logic and its d_cosim wrapper |
| flow | the OpenROAD flow script and constraints of the self-test logic |
| tests | measurement, sizing and logic tests, synthetic cases and planted faults |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | the design review, design notes and the CI budget |
