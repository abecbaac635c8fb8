Unknown check in the reset testbench
====================================

1. Failure
----------

The first version of ``tb_reset`` reported an unknown output at almost every
check, although every output printed as 0 or 1.

2. Cause
--------

Icarus 13 returns 1 from ``$isunknown`` for a known vector wider than 64 bits.
The check passed the concatenation of all outputs (83 bits). On a vector of
64 bits or fewer the function answers correctly.

3. Fix
------

``tb_reset`` checks each output port on its own. The widest, ``fine``, is
64 bits.
