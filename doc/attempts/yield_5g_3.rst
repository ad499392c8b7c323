yield_5g, attempt 3
===================

Change: hyst's gm1 pair alone at a length of 0.2 um.

Result: 11 of 30 mismatch samples error-free at ss_hot.

Trials on the drawn core then showed that no latch with T above 6.5 mV flips on the 100 mVp-p pulse at ss_hot, so T stays below what hyst's own offset of about 2.2 mV sigma needs there, and the receiver relies on its trim (design review, D1). With each die's trim code searched, all 30 dies at ss_hot receive without error (runs outside CI, Trimmed yield).

Record: design notes, Longer input pair alone at 0.2 um.
