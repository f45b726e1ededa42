Pixel array time constants
==========================

``urbane.taus`` recomputes the delay parameters of the pixel array in
"A pipeline row operation method of CMOS image sensors" (Yang Li et al.,
IEICE Electronics Express 18, 2021), Section 6, Table I. The table is kept in
``urbane/data/table1.toml``, whose comments give the reading of every cell
that PDF text extraction garbled. Another table of the same form can be given
with ``--table``.

``python -m urbane taus [--table FILE]``

Rules
-----

=========  ============  ==============================  ==================
Direction  Signals       Time constant                   Settling per event
=========  ============  ==============================  ==================
x-axis     SEL, TX, RST  R*C/4                           3 tau
y-axis     PIX_OUT       (R wire + R source follower)*C  5 tau
=========  ============  ==============================  ==================

The horizontal lines are distributed RC lines driven from both sides.
Section 6 gives R*C/2 for the bus wire of PIX_OUT, but the printed 67.7 ns
is (2.3 + 10) kOhm x 5.5 pF, so the column bus is taken as R*C with the
10 kOhm source follower output resistance included. A row is reported when
its printed time constant differs from the recomputed one by more than 1 %
of the recomputed value, in either direction. The line time of a mode is the
sum over the rows of the settling events per line times the settle time.

A table that is not TOML, lacks a field, holds a word where a number
belongs, has a non-positive R or C, an unknown direction, a negative or
non-integer count or no rows is refused with
``python -m urbane taus: error:`` and the row and field on stderr, and the
command exits with status 1. A missing file is refused the same way.

Recomputed table
----------------

The figures below were printed by ``python -m urbane taus`` at commit
828eeb2 on 2026-12-22. R is in kOhm, C in pF and tau in ns.

=======  =========  ======  ====  ===========  ==============  =========
Signal   Direction  R       C     Printed tau  Recomputed tau  Deviation
=======  =========  ======  ====  ===========  ==============  =========
SEL      x-axis     4.7     12.3  14.5         14.453          +0.33 %
TX       x-axis     3.2     21.2  17.2         16.960          +1.42 %
RST      x-axis     4.3     11.4  12.3         12.255          +0.37 %
PIX_OUT  y-axis     2.3+10  5.5   67.7         67.650          +0.07 %
=======  =========  ======  ====  ===========  ==============  =========

TX is the only row reported. Its printed 17.2 ns is 1.42 % above the
recomputed 16.960 ns. SEL, RST and PIX_OUT are within 1 %.

Line times
----------

The same run printed these settle times and settling events per line.

=======  ===========  =====================  =================
Signal   Settle (ns)  Conventional events    Pipeline events
=======  ===========  =====================  =================
SEL      43.36        2                      4
TX       50.88        4                      0
RST      36.77        4                      0
PIX_OUT  338.25       4                      2
=======  ===========  =====================  =================

============  =============  ====================  ==============
Mode          Settling (ns)  Paper line time (ns)  Remainder (ns)
============  =============  ====================  ==============
conventional  1790.3         2500                  709.7
pipeline      849.9          1250                  400.1
============  =============  ====================  ==============

The sums cover settling only. The paper's 2.5 us conventional line time also
holds the minimum TX high period of 300 ns and RST high period of 100 ns,
which are not in the sum, and these fit in the 709.7 ns left after settling.
In pipeline operation TX and RST settle in parallel with the pixel output,
so only SEL and PIX_OUT are summed, and 400.1 ns of the paper's 1.25 us is
left after settling.
