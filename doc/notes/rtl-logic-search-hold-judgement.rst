Reference dropout after the last search window
==============================================

1. Failure
----------

``tb_logic_hold`` stops the reference for 600 ns as soon as the four windows
of the band search have been counted. With the search of four 512-cycle
windows as first written, the search afterwards counted band 7 once more and
kept band 7, where band 8 had been judged nearer before the dropout
(``python3 -m pytest tests/test_rtl.py -k logic_hold`` on 2026-12-21).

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
kept band 8 after the dropout with no window repeated. With the resume
restored to the window, the bench again missed both checks.
