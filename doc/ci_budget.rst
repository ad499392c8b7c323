CI budget
=========

CI runs ``make check``, which builds the device tables, the stimulus and the Verilator library, runs the tests, and then runs ``signoff run signoff/acrx.toml``. signoff runs the benches of the rows in parallel on every core. The figures below were measured on an 8-core machine of this project.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated time a run
     - Wall time a run
   * - prbs5g
     - 4 corners
     - 38 ns (three calibration runs of 2.6 ns and 30 ns of pattern)
     - about 25 s
   * - prbs8g
     - tt
     - 25 ns
     - about 20 s
   * - sensitivity
     - tt, two rounds of four amplitudes at once
     - 8 runs of 38 ns
     - about 70 s
   * - selftest
     - 4 corners
     - 256 ns
     - 100 to 160 s
   * - offset
     - 30 samples at tt and 4 corners
     - 80 ns at 50 ps steps
     - under 1 s of simulation each
   * - loop, preamp, paths, latch, buffer
     - 4 corners
     - AC and short transients
     - under 30 s
   * - logic
     - once
     - RTL in Icarus
     - a few seconds
   * - flow
     - once
     - the stock OpenROAD flow on 2 cores
     - about 150 s
   * - faults
     - 2 planted faults
     - prbs5g at tt and the logic bench
     - about 25 s

A prbs5g run at tt took 25.5 s for 37.8 ns of simulated time, about 0.67 s of one core for each simulated nanosecond of the whole receiver, and the self-test at tt took 161 s for 256 ns, about 0.63 s. The longest chain is the self-test at tt. The whole ``.ci/run`` on a clean clone took 5 minutes 28 s of wall time and about 27 core-minutes, well inside the 30-minute aim. Each CI run prints its own time at its end.
