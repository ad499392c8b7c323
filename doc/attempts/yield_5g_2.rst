yield_5g, attempt 2
===================

Change: hyst's gm1 pair alone at a length of 0.16 um.

Result: 16 of 30 mismatch samples error-free at ss_hot, against 18 of 30 before.

Record: design notes, Longer input pair alone at 0.16 um.
