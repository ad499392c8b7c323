CI budget
=========

CI runs ``make check``. It builds the device tables, the bit patterns, the Verilator library, the layouts of hyst, lin and summer and their extracted netlists, runs the tests, and then runs ``signoff run`` on signoff/acrx.toml and on the configurations of the three drawn cells. signoff runs the benches of the rows in parallel on every core. The figures below come from the clean-clone CI run of revision 9879f21 on an 8-core machine of this project, taken from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run (median)
     - Core-minutes
   * - prbs5g (four corners, and 30 samples at tt and at ss_hot for the yield row)
     - 64
     - 40 s
     - 43.3
   * - offset (30 samples at tt, each searching both pulse thresholds)
     - 30
     - 51 s
     - 25.3
   * - selftest
     - 4
     - 283 s
     - 18.8
   * - runs
     - 4
     - 80 s
     - 5.4
   * - latch_offset (30 samples at tt)
     - 30
     - 9.4 s
     - 4.8
   * - model (eleven block runs and one transistor prbs5g run at tt, four at a time beside the prbs5g run)
     - 1
     - 74 s
     - 4.1
   * - latch, buffer
     - 4 each
     - 50 to 55 s
     - 6.8
   * - flow
     - 1
     - 180 s
     - 3.0
   * - sensitivity (two rounds of four amplitudes)
     - 1
     - 126 s
     - 2.1
   * - preamp, paths, oppoint, noise, coupling, loop, startup, prbs8g, logic
     - 1 to 4 each
     - 1 to 43 s
     - 3.6
   * - hyst, lin and summer configurations (DRC, LVS, extraction, one row at three corners)
     - 3
     - 40 to 70 s
     - about 3

The receiver sign-off took 875 s for its rows and 54 s for its three planted faults, which rerun prbs5g at tt, the model bench at tt and the logic bench. The whole ``.ci/run`` took 17 min 52 s of wall time and about 125 core-minutes, inside the 30-minute aim. The longest chain is a self-test run of about 4.7 minutes. The extracted cells are simulated with their parallel fingers merged. With Magic's netlist of one device a finger, a prbs5g run took about six times as long, which would have put the whole run over the aim. Each CI run prints its own time at its end.
