Column amplifier
================

The ``pga`` cell is not built yet. Its plan is the architecture of the
project, and its open rows stand in ``signoff/pending``. The rules below
come from the second design review and from the review of its fixes (C1,
C2 and G1 to G8 in ``doc/design_review.rst``). They bind the control
generator of the gain bench and any later array-edge block, because the
``pga`` cell itself takes the raw S1, S2 and P lines. The timing changes in
them (G1, G2) alter the plan's operation table and have not been reviewed
on their own yet.

Gain changes
------------

Both sides' gain codes are latched once a line, at the fall of S/H at
1200 ns, so a code written during a line takes effect at the next reset
sampling. A row's code is kept from its reset sampling on one side to its
transfer on the same side a line later, so a code change applies first to
the row whose reset is sampled after it. P[k] parks group k only while
neither side's current code uses it, because P[4:0] serves both sides and
would otherwise discharge the group that holds the next row's reset.

P rises only after every S edge of the line is complete at both ends of the
control lines (from 20 ns), so a group handed from S to P never ties the
column bus to VREF. P falls at least 60 ns before INIT falls (off by
300 ns), so the injection of the parked set settles before the reset is
held. The dark level is measured again after that change.

With interleaved codes a group can float for more than one line, at the
last signal it carried, so the plan's statement that every floating plate
is refreshed each line holds only while the code is steady.

The gain bench drives a code change between consecutive rows with the reset
level at 2.1 V or above, for x1 to x8, x8 to x1, x4 to x8, x16 to x1 and one
change that only adds groups. It prints the last row at the old code and
the first and second rows at the new code, each minus the S - R of a steady
run at the same code and input, and the charge taken from VREF in the first
60 ns of each line. A two-point slope cancels these offsets, so the slope
alone cannot show them. A planted fault that parks from the new code only
must fail that bench. Unit tests of the generator check that P[k] is high
only while neither side's code uses group k, that S and P of one side are
never high together, and that a row uses the same S set at sampling and at
transfer.

Carry-over
----------

The column bus moves from the signal of row N to the reset of row N+2 on
the same input capacitor, so incomplete bus settling shows two rows after a
bright row. The INIT loop's leftover error from a bright row also lands in
the reset of row N+2. The gain bench, with an ideal source on PIX, drives
one bright row and two dark rows at x8 and x16, in range and clipped, and
holds both dark rows to 0.1 % of the step. The ``pixel`` bench drives a
1.2 V bright step at x8 followed by two dark rows, starting on an odd and on
an even line, and prints the carry-over into each dark row against an
all-dark run. This replaces the plan's pixel bench, which reads only the
first dark row. The plan's bus time constant leaves 0.12 % to 0.37 % of the
step after the reset window, so that row is expected to miss 0.1 % unless
the reset window grows.
