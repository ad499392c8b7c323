CI budget
=========

CI runs ``make check``. It builds the device tables, the bit patterns, the Verilator library, the layouts of hyst, lin and summer and their extracted netlists, runs the tests, and then runs ``signoff run`` on signoff/acrx.toml and on the configurations of the three drawn cells. signoff runs the benches of the rows in parallel on every core. The figures below come from the clean-clone CI run of revision a0e86d6 on an 8-core machine of this project, taken from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run (median)
     - Core-minutes
   * - prbs5g (four corners, and 30 samples at tt and at ss_hot for the yield row)
     - 64
     - 37 s
     - 40.1
   * - offset (30 samples at tt, each searching both pulse thresholds)
     - 30
     - 48 s
     - 25.3
   * - selftest
     - 4
     - 256 s
     - 16.5
   * - runs
     - 4
     - 73 s
     - 4.9
   * - latch_offset (30 samples at tt)
     - 30
     - 7.5 s
     - 3.8
   * - flow
     - 1
     - 183 s
     - 3.1
   * - latch, buffer
     - 4 each
     - 42 to 43 s
     - 5.9
   * - sensitivity (two rounds of four amplitudes)
     - 1
     - 138 s
     - 2.3
   * - preamp, paths, oppoint, noise, coupling, loop, prbs8g, logic
     - 1 to 4 each
     - 1 to 28 s
     - 2.8
   * - hyst, lin and summer configurations (DRC, LVS, extraction, one row at three corners)
     - 3
     - 40 to 70 s
     - about 3

The receiver sign-off took 802 s for its rows and 28 s for its two planted faults, and the whole ``.ci/run`` took 16 min 14 s of wall time and about 110 core-minutes, inside the 30-minute aim. The longest chain is a self-test run of about 4.3 minutes. The extracted cells are simulated with their parallel fingers merged. With Magic's netlist of one device a finger, a prbs5g run took about six times as long, which would have put the whole run over the aim. Each CI run prints its own time at its end.
