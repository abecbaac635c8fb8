Hold flag unseen during a reference loss
========================================

1. Failure
----------

In the logic bench, the cases dropout_in_search, dropout_in_final_gear and
hold_and_relock read STATUS over APB while the reference was absent. The
loop domain was in hold (``loop_hold`` high, codes to the analog blocks
frozen), but STATUS showed hold at 0, and in the final gear it still showed
locked at 1.

2. Cause
--------

The status word is built and exchanged with the register block in the
reference domain, and ``hold_seen`` is the loop's hold synchronised by
ref_clk. With the reference stopped, neither the synchroniser nor the
exchange advances, so the host reads the last word taken before the loss.
The ``locked`` port is a reference-domain flop and freezes the same way.

3. Fix
------

The logic now carries the loop's hold to the register block by its own
synchroniser on pclk and takes the locked port down while the loop is in
hold. With that logic the three cases pass their hold checks in the logic
bench's sign-off run at tt.
