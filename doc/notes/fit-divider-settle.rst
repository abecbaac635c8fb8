==========================================
model fit: divider delay before it settles
==========================================

1. Failure
==========

At the slow corner the fit's second divider run, at -40 C, gave fb delays 2.0 ps apart on its
two edges, so the fit stopped. Its first fb edge came at 2.33 ns.

2. Cause
========

The phase of the TSPC stages after the start kick is arbitrary, so the first fb edge can come
before the CML stages and the converter have reached their steady swing. At the slow process
and -40 C the chain had not settled by 2.3 ns.

3. Fix
======

The fit takes only fb edges after 3 ns and runs to 11.2 ns, so at least two edges are always
measured. The two delays must agree within 1 ps, or the fit fails. With the fit's 5 ps step the
delay at tt is 823.2 ps, against 822.4 ps in a hand run of the same deck with the divider
bench's 1.25 ps step.
