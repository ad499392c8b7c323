# Synthetic cases

The .dat files in this folder are written by make_cases.py, which you run again after changing it (`python3 tests/cases/make_cases.py`). Each holds piecewise-linear traces in the form that ngspice's wrdata writes, with a known eye opening, error count or weakest pulse.
