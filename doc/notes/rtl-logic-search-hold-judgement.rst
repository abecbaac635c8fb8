Reference dropout after the last search window
==============================================

1. Failure
----------

In the search of four 512-cycle windows as first written, a hold after the
last window resumed at a window. ``tb_logic_hold`` now stops the reference
for 600 ns as soon as the four windows have been counted. Run on a copy of the
RTL with the resume as first written (Icarus 13, 2026-12-21), the search
counted band 7 a fifth time and kept band 8, where band 7 had been judged
nearer before the dropout, and the bench missed both of its checks there.

2. Cause
--------

After a hold the sequencer resumed the search by repeating the window under
way. Once the windows were counted there was none, so it repeated the last
one, and the window counter, already past the fourth window, took the repeat
for the fifth window on band 0 and wrote its count into the lower band of the
pair.

3. Fix
------

The last window sets the counter to a value of its own (SEARCH_DONE), and a
hold from there on resumes at the judgement, which repeats only the choice of
band and the preset from counts that have not changed. The same bench then
kept the band judged before the dropout with no window repeated
(``python3 -m pytest tests/test_rtl.py -k logic_hold``).
