Locked pin from two clock domains
=================================

1. Failure
----------

The ``locked`` port was the AND of ``locked_ref``, a reference-domain flop,
and ``loop_hold``, a loop-domain flop. The two change on unrelated edges, so
the port could pulse for the skew between them when one rose as the other
fell, and a host that counts edges of ``locked`` would see a false lock.

2. Cause
--------

The gate was added so that hold takes the port down while the reference
domain stands still during a dropout. No flop followed it.

3. Fix
------

The port is now a flop on ``fb``. It takes ``locked_ref`` through a two-flop
synchroniser and ``loop_hold`` directly, and it is cleared asynchronously by
``locked_ref`` itself, so a stopped loop clock still takes it down at once.
It rises only after the clear has been released for two ``fb`` edges. In
``tb_logic_hold`` the port moves only at an ``fb`` edge or at its clear, and
it falls at the first ``fb`` edge after hold is set.
