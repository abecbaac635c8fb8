Twin comparison one dither step apart
=====================================

1. Failure
----------

The first comparison of the loop core with the model's twin matched the
integral word at every loop edge but missed frac by one LSB at 57 of 1117
edges, always after the fraction had low bits set.

2. Cause
--------

The bench waited for the loop domain's synchronised reset at a falling fb
edge and then waited for another falling edge before sampling. The loop
edge in between advanced the RTL's dither LFSR with a mixed decision pair,
which left the word unchanged, so only the dither sequence was one step
ahead of the twin.

3. Fix
------

The bench samples the deserialiser and loop_edge at the same falling edge at
which it sees the reset released. All 2238 checks of the twin case then
pass, with 22 carries up and 39 down.
