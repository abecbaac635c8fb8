======================================
noise: sign of the DCO's flicker paths
======================================

1. Failure
==========

The first DCO estimate at tt gave -82.6 dBc/Hz at 1 MHz with a flicker corner of
10.9 MHz. The flicker term came almost wholly from the bias generator's mirror
devices and from one PMOS of the pair, whose noise reaches the tank through the
tail.

2. Cause
========

Each device's flicker current was taken into the tank with its magnitude at
every bias point, as if its path kept one sign over the cycle. The tail's
current goes to whichever side of the pair conducts, so its differential path
changes sign twice a cycle and its low-frequency noise mostly cancels against
the impulse sensitivity. Magnitudes alone turn that cancellation into a sum.

3. Fix
======

Each bias point now runs .noise three times, on the differential tank current
and on the current of each tank node alone. A device's path into one node keeps
its sign, and the three powers give the sign of the product of its two paths, so
the sign of its differential path follows at every bias point. The same deck
then gives -109.4 dBc/Hz at 1 MHz with a corner of 92 kHz.
