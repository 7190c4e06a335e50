Design notes
============

Failures met while bringing up the blocks, with cause and fix.

* gc_clockgen delay cell: the first cut had three inverting stages, so the delayed copy of a phase came out inverted. Four stages (two slow, two fast) fixed it.
