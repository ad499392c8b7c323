CI budget
=========

CI runs ``make check``. It builds the device tables, the bit patterns, the Verilator library, the layouts of hyst, lin and summer and their extracted netlists, and the tail probes of the operating-point and start-up benches, runs the tests, and then runs ``signoff run`` on signoff/acrx.toml and on the configurations of the three drawn cells. signoff runs the benches of the rows in parallel on every core, starting them in the order of the rows, the locked rows first. The figures below come from the clean-clone CI run of revision 5a3e2da on an 8-core machine of this project, taken from the run folders' file times. Runs overlapped heavily, since the model bench and the sensitivity bench each run four simulations of their own, so a run's wall time is up to twice its time alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run under load
     - Started, minutes into the sign-off
   * - selftest, hyst started low
     - 4
     - 12.7 to 16.6 min
     - 8.0 to 8.7
   * - selftest, hyst started high
     - 4
     - 10.0 to 11.3 min
     - 21.1 to 23.6
   * - model (block runs, the model and its own prbs5g run)
     - 4
     - 6.5 to 8.9 min
     - 9.2 to 20.5
   * - offset (30 samples at tt)
     - 30
     - up to 2.3 min
     - 0 to 7.9
   * - runs
     - 4
     - 3.5 to 4.6 min
     - 9.7 to 14.4
   * - sensitivity, flow
     - 1 each
     - 5.7 and 4.8 min
     - 0 and 9.7
   * - prbs5g, prbs8g, buffer, preamp, startup and the rest
     - 1 to 4 each
     - under 3.1 min
     - 0 to 18.0

The receiver's rows took 2019 s, its three planted faults 286 s, and the three drawn cells' sign-off about 3.5 minutes. The whole ``.ci/run`` took 42 min 44 s, over the 30-minute aim. The run of revision 926a855 took 31 min 55 s, and the difference comes from the model bench, which now runs at every corner for the rows of hyst's decision errors and margins, and from the self-test, which now runs from power-up with hyst started in each state. The untrimmed yield, with 60 prbs5g runs, moved outside CI (``make yield``), and the latch threshold and path match rows now take their figures from the latch and paths decks inside the model bench, so those decks run once a corner.

The last self-test runs, those with hyst started high, were queued behind every other row and started 21 to 24 minutes in, which set the end of the run. After this run the project's longest rows come first in signoff/acrx.toml, hyst's high start is checked at tt and ss_hot only, and the buffer's duty record runs outside CI (``make records``). A whole CI run has not timed that revision yet, so whether it meets the aim is open (ci_time in the pending list). Each CI run prints its own time at its end.
