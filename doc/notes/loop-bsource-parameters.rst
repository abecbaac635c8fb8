Phase-domain DCO: parameter text in B-sources
=============================================

1. Failure
----------

The first build of ``dco_phase`` ran 60 MHz fast at fine word 40 and did not
respond to a change of one fine bit. The excess-phase node also sat at
1.2e8 at the operating point instead of at zero.

2. Cause
--------

ngspice pastes the text of a brace expression into a B-source expression as it
stands, without brackets. A weight written ``{unit_hz + unit_curve_hz*1}*v(fine0)``
was therefore read as ``unit_hz + unit_curve_hz*1*v(fine0)``, so every fine
bit added a constant ``unit_hz`` whatever its level. The unit step ``u(time)``
is 0.5 at zero in ngspice, not 0, so the integrator was fed half its current
during the operating point and its 1e12 ohm leak turned that into a large
voltage.

3. Fix
------

Every parameter expression in the B-sources is wrapped in brackets, and the
integrator current is gated with ``(time > 0 ? 1 : 0)``, which is 0 in the
operating point. ``bench/loop_dco.sp`` and ``tests/test_fit.py`` now check the
divide ratio to 1e-6, the fine unit to 0.5 % and the proportional step to 3 %.
