latch_threshold, attempt 3
==========================

Change: load drops of 0.22 V and 0.25 V with pairs at gm/ID 10 to 12, a latch built for headroom first.

Result: T read 10.9 mV at ss_hot, and hyst did not flip there on the 100 mVp-p pulse.

Two later trials on the drawn core put every latch variant (more current in every tail, a half-width gm2, a half-width summer pair, gm3 driven from the latch node, stronger feedback) on one curve at ss_hot, T_pulse of about 10 mV plus 3T, and none with T above 6.5 mV flipped on the 100 mVp-p pulse (design review, D1 and trials T1 and T2).

Record: design notes, Headroom-first latch is slower still.
