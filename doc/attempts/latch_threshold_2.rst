latch_threshold, attempt 2
==========================

Change: hyst's gm2 pair at gm/ID 6.

Result: T read 8.1 mV at ss_hot, with T_pulse of 28.7 mV against P of 30.3 mV, which leaves no flip margin for offset or noise.

Record: design notes, Lower gm/ID on gm2 collapsed the threshold at ss_hot.
