Column amplifier
================

The ``pga`` cell is not built yet. Its plan is the architecture of the
project, and its open rows stand in ``signoff/pending``. Two rules from the
second design review bind its gain gating and its pixel bench.

Gain changes
------------

The gain code is gated onto S1[4:0], S2[4:0] and P[4:0] once at the array
edge. A row's code is kept from its reset sampling on one side to its
transfer on the same side a line later, so a code change applies first to
the row whose reset is sampled after it. P[k] parks group k only while
neither side's current code uses it, because P[4:0] serves both sides and
would otherwise discharge the group that holds the next row's reset. A gain
bench line changes the code between consecutive rows, both upward and
downward.

Carry-over
----------

The column bus moves from the signal of row N to the reset of row N+2 on
the same input capacitor, so incomplete bus settling shows two rows after a
bright row. The ``pixel`` bench drives one bright row followed by at least
two dark rows, starting on an odd and on an even line, and prints the
carry-over into the first and the second dark row against an all-dark run.
