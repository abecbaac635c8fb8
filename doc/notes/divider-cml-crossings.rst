==================================================
div_cml: second divider ran free at a hot crossing
==================================================

1. Failure
==========

The div_cml testbench was run once at the crossings left out of the corners. At ss with
res_bcs and cap_bcs, 1.14 V and 125 C, the second divider lost its clock from 8 GHz upwards.
Its outputs wandered with an irregular amplitude and ratio2_9g read 0.85. At that point the
cell had 8u data pairs, 5u latch pairs, 8u tails and 910 ohm loads. At ff with res_bcs,
1.14 V and 125 C the second divider failed at 8 and 9 GHz in the same way.

2. Cause
========

The second divider is clocked by the first one's output, about 0.18 V peak on each side, so
only 0.12 V reaches its tail gates. At 125 C the tails need a larger swing to turn off, and
both latch pairs conduct in both phases, so the latch loop behaves as a ring that the clock
must pull. The loads at res_bcs and 125 C are 25 % lower than at the slow corner while the
transistors are as slow. In hand runs longer loads removed the failure and more tail current
made it worse, which fits a free-running rate that the weak clock no longer holds.

3. Fix
======

The data pairs went to 10u, the latch pairs to 7u and the tails to 10u, and the loads to
930 ohm (l=100u). The longer loads pull the free-running rate down at the hot crossing, and the
wider data pairs keep the first divider fast enough at the slow corner. The testbench now
divides from 7.0 to 9.0 GHz with 0.5 V peak at tt, slow, fast and the four crossings. The
margin is small at both ends. At the slow corner the first divider fails at 9.5 GHz and at
9.0 GHz with 0.35 V peak, and at ss with res_bcs the second divider fails at 9.5 GHz.
