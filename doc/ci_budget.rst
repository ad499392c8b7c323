CI budget
=========

CI runs ``make check``. It builds the device tables, the bit patterns, the Verilator library, the layouts of hyst, lin and summer and their extracted netlists, and the tail probes of the operating-point and start-up benches, runs the tests, and then runs ``signoff run`` on signoff/acrx.toml and on the configurations of the three drawn cells. signoff runs the benches of the rows in parallel on every core, starting them in the order of the rows, the locked rows first. The figures below come from the clean-clone CI run of revision a2a9494 on an 8-core machine of this project, taken from the run folders' file times. Runs overlapped heavily, so each wall time is that of a run sharing the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run under load
     - Started, minutes into the sign-off
   * - selftest, hyst started low
     - 9
     - 7.2 to 12.9 min
     - 7.8 to 15.3
   * - selftest, hyst started high
     - 2
     - 12.1 and 13.2 min
     - 16.5
   * - model (block runs, the model and its own prbs5g run)
     - 4
     - 7.3 to 9.5 min
     - 16.1 to 17.9
   * - flow
     - 1
     - 5.3 min
     - 16.1
   * - sensitivity
     - 1
     - 4.6 min
     - 1.6
   * - runs
     - 9
     - 2.6 to 3.7 min
     - 21.4 to 28.2
   * - prbs5g
     - 9
     - 1.5 to 3.0 min
     - 0 to 1.5
   * - offset (30 samples at tt)
     - 30
     - 1.0 to 2.1 min
     - 1.7 to 7.8
   * - prbs8g, startup, preamp and the rest
     - 1 to 9 each
     - under 1.8 min
     - 15.9 to 31.9

The receiver's rows took 1942 s, its three planted faults 236 s, and the three drawn cells' checks about 3 minutes. The whole ``.ci/run`` took 39 min 23 s, over the 30-minute aim. The receiver's rows now run at nine corners, five of them hot corners at both supply ends, and the self-test from power-up at each of them. The model bench runs only at tt, ss_hot, ss_cold and ff_cold in CI, and ``make hot-margins`` runs it at the five hot corners in about 6 minutes. hyst's high start is checked at tt and ff_hot_low only.

The self-tests with hyst started high and the model bench started 16 to 18 minutes in, and the run-length bench ran last among the long rows, which set the end of the run at 32 minutes into the sign-off. The time over the aim stands in the pending list (ci_time).
