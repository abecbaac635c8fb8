d_cosim port width
==================

1. Failure
----------

The first d_cosim image had one 45-bit input vector and one 83-bit output
vector. ngspice ran it without an error or a warning, but every output node
stayed at 0 V for the whole run.

2. Cause
--------

The Icarus shim of d_cosim (``ivlng``) keeps the value of each port in one
32-bit word, so a port wider than 32 bits is neither read nor written
correctly. A short check with a 40-bit counter on one output port gave no
output change, and the same counter cut to 16 bits counted as expected.

3. Fix
------

``jasil_cosim`` now has input vectors of 29 and 16 bits and output vectors of
19, 32 and 32 bits. The shim joins the ports of one direction in the order of
declaration, so the deck still sees a single list of inputs and one of
outputs, in the order given in the d_cosim note. ``tb_cosim`` and the smoke
run in ``tests/test_rtl.py`` cover the order.
