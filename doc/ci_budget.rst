CI budget
=========

CI runs ``make check``. It builds the device tables, the bit patterns, the Verilator library, the layouts of hyst, lin and summer and their extracted netlists, runs the tests, and then runs ``signoff run`` on signoff/acrx.toml and on the configurations of the three drawn cells. signoff runs the benches of the rows in parallel on every core. The figures below come from the clean-clone CI run of revision 926a855 on an 8-core machine of this project, taken from the run folders' file times.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run (median)
     - Core-minutes
   * - prbs5g (four corners, and 30 samples at tt and at ss_hot for the yield row)
     - 64
     - 68 s
     - 76.6
   * - offset (30 samples at tt, each searching both pulse thresholds)
     - 30
     - 98 s
     - 47.2
   * - selftest
     - 4
     - 514 s
     - 33.4
   * - runs
     - 4
     - 165 s
     - 10.5
   * - latch_offset (30 samples at tt)
     - 30
     - 19 s
     - 9.6
   * - latch, buffer
     - 4 each
     - 65 to 118 s
     - 11.9
   * - preamp, paths, oppoint, noise, coupling, loop, startup, prbs8g
     - 1 to 4 each
     - 2 to 96 s
     - 7.5
   * - model, sensitivity, logic and flow (commands, each with its own runs)
     - 1 each
     - not taken from the run folders
     - about 20

The receiver sign-off took 1596 s for its rows and 128 s for its three planted faults, which rerun prbs5g at tt, the model bench at tt and the logic bench. The whole ``.ci/run`` took 31 min 55 s of wall time, over the 30-minute aim. Against the run of revision 9879f21 (17 min 52 s, about 125 core-minutes) every receiver run costs more: prbs5g at tt takes 73 s alone against 51 s, of which about 10 s come from track_bias's held copy and about 12 s from the trim DAC, the buffer's third-stage load and path_coupling's resistors together (single runs at tt outside CI). The longest chain is a self-test run of about 8.6 minutes. The trimmed rows run outside CI (``make trim-yield``), because their 30 samples at ss_hot took 72 core-minutes in the CI run of revision 013beb3, which then took 36 min 23 s. The extracted cells are simulated with their parallel fingers merged. With Magic's netlist of one device a finger, a prbs5g run took about six times as long. Each CI run prints its own time at its end.

The run of revision 926a855 ended in SIGNOFF FAIL, because the selftest row missed at ss_hot and was not yet pending. Revision 2ecdedb lists it in signoff/pending and changes no circuit or bench. Its clean-clone CI run passed with SIGNOFF OPEN for the receiver and SIGNOFF PASS for hyst, lin and summer in 29 min 55 s, with the sign-off's rows taking 1490 s and every figure the same as in the run of 926a855.
