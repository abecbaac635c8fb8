==========================================
bbpd: bisection stop missed, run restarted
==========================================

1. Failure
==========

A detector run with a 2 ps maximum step never stopped at its first cycle. It ran to the end,
and each resume then started the transient again from time zero, so the run took 13 minutes of
CPU and ended in errors from the control script.

2. Cause
========

The stop on time equal to a value was met at a 5 ps maximum step and missed at 2 ps. The
condition is an equality, so a time point that differs from the value in its last bits never
meets it. Resuming a finished transient starts a new one.

3. Fix
======

Every stop is a comparison (time ge), and the stop before it is deleted first so that it cannot
fire again. The bench also counts the stops reported in the log and fails when one is missing.
