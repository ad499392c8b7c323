latch_threshold, attempt 1
==========================

Change: hyst's gm2 pair at gm/ID 8 with a gm3 tail of 0.32 mA, to raise the quasi-static threshold T into 10 to 13 mV.

Result: T read 10.4 to 12.0 mV over the corners, but hyst no longer flipped on the one-bit pulse of the 100 mVp-p input at ss_hot, so the receiver lost isolated bits there.

Record: design notes, Stronger latch misses one-bit pulses at ss_hot.
