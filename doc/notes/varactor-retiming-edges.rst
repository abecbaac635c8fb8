===================================================
varactor_array: fine word's two edges a stage apart
===================================================

1. Failure
==========

The first retiming clock took fb_b alone through three inverters. The second stage drove the
NMOS gates of the 64 transmission gates and the third the PMOS gates. In the arrival testbench at
tt (`signoff sim signoff/jasil.toml arrival --corner tt`, schematic, 2026-12-21) a fine unit's
control node rose 577 ps and fell 676 ps after the rising clk500 edge, 99 ps apart.

2. Cause
========

At the falling fb edge the NMOS devices opened one stage before the PMOS devices. A falling bit
passed at once, but a rising bit had to pull the driver's gate through the NMOS device alone,
whose drive fades as the node nears the supply less a threshold, until the PMOS device opened.

3. Fix
======

The clock now comes from fb and fb_b alike, each through a small inverter and one inverter that
drives its spine, so both devices of every gate open together. The same run then gave 552 ps and
561 ps, and each of fb and fb_b carries the same 4.5 fF.
