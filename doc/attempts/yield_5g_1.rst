yield_5g, attempt 1
===================

Change: hyst's gm1 and gm2 pairs at a length of 0.2 um, against the length mismatch that the offset budget had left out.

Result: prbs5g at ss_hot lost a bit on nominal devices, so the change was not kept.

Record: design notes, Longer latch pairs against the length mismatch.
