# Synthetic cases

The .dat files in this folder are written by make_cases.py, which you run again after changing it (`python3 tests/cases/make_cases.py`). Each holds piecewise-linear traces in the form that ngspice's wrdata writes, with a known eye opening, error count or weakest pulse.

centroid_side_by_side.json holds the gate and load body rectangles of hyst's gm1 pair and RL1 in the side-by-side drawing of revision 83ae27f, written by hand from that GDS. The centroid test must find both pairs apart.
