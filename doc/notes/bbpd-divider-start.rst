===============================================
bbpd: divided clock a clock period late at fast
===============================================

1. Failure
==========

At the fast corner the detector bench failed with fb 1.1 ns from its reference edge, where tt
had it within 1 ps of the planned phase. The shift that moved the reference then swung it off
its low rail and distorted a reference cycle.

2. Cause
========

The two TSPC stages started from a nodeset on s3 with their clocks high. Every internal node of
a TSPC stage floats in that state, so the operating point picked a different state at fast and
the first stage toggled one clock period later.

3. Fix
======

The clock now starts low, where every node of a stage but s3 follows s3, and s3 of both stages
is set by .ic. The divided phase is then the same at every corner up to the stage delays.
