======================================
sdm1: late load strobe splits the word
======================================

1. Failure
==========

The sdm1 testbench was rerun by hand at the slow corner with load rising later than its
usual 2.3 ns after the loop-clock edge. With load 0.5 ns ahead of the loading edge of the
clock source every load was whole. With load 0.3 ns ahead, the register took part of the
word (the accumulator held 185 where 255 was due), and with load 0.1 ns ahead it took no
load at all. At tt, load 0.65 ns ahead of the loading edge gave every row met.

2. Cause
========

The strobe flop and the eight register flops decide from the same load pulse along
different paths. The strobe flop sees load_b directly, while the register sees en through
the NOR gate and the multiplexers. When load arrives inside the flops' setup window, the
strobe flop can already take it while some register bits still hold their old value, and en
then falls before the next edge. The logic launches load on the falling edge of fb, one
500 MHz cycle before the loading edge, and its outputs reach the modulator 1.35 ns (tt) to
2.0 ns (slow) after a 500 MHz edge, so at the slow corner load arrives up to the loading
edge itself.

3. Fix
======

Not made in the modulator. The block needs load at least 0.5 ns ahead of the loading edge at
the slow corner. A shorter path to the register would cut that, but in the loop decks load
rises about 0.4 ns after the edge before the loading edge, and the slow inverter on load is
what keeps the strobe flop from taking it there. The logic must launch load earlier or
bring its output latency under 1.5 ns at the slow corner, and the flow must constrain load
with that setup time.
