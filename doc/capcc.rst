Capacitor array
===============

``urbane.prims.capcc`` draws a common-centroid array of square
cap_mim_m3_1 units inside a border of dummy units. The top plates (capm,
reached from met4 through via3) are one node, and the bottom plates (met3)
are the group terminals. The array is the input and feedback capacitance of
the column amplifier, and the cell signed off in ``signoff/prims.toml`` is
the 16:16:1 array of two 16-unit input groups and a one-unit feedback unit.

``python -m urbane prim capcc --unit 40f --groups a:16,b:16,f:1``

Placement
---------

Units sit on a grid of sites. Two consecutive groups of equal count form a
mirrored pair, and a group without a partner is its own mirror image. A
small integer program (scipy's ``milp``) assigns the sites so that every
group's centroid is the centre of the array, choosing the smallest grid
that allows it. Sites that no group takes become dummies, so every active
unit has the same neighbours. A single unit can only be centred on the
centre site, so an odd group needs odd rows and columns. Where no grid
gives exact centroids (two groups of one unit, for example), the least
total error is taken and reported in ``cell.info``.

The 16:16:1 array has three core rows of 13 sites, with F on the centre
site (rows as drawn, dummies shown as dots):

.. code-block:: text

   . . . . . . . . . . . . . . .
   . a b b a b b . a a b a a b .
   . a . . a b b f a a b . . b .
   . a b b a b b . a a b a a b .
   . . . . . . . . . . . . . . .

Groups a and b are exact mirror images about the vertical axis, their
plates, tabs, vias and tracks included. Each site's bottom plate has a met3
tab on its lower side with a via2 down to a vertical met2 track of its
group, and each column carries one track per group present in it, placed so
that the mirror takes a's track in one column onto b's in the image column.
The tracks run down to one met1 bus per group below the array. Two groups
that are mirror images can never both cross the axis in mirror symmetry,
because the mirror fixes every point on the axis, so the buses are the one
place where a and b differ. They lie more than 8 um below the top-plate
sheet, outside the distance over which Magic extracts coupling, so the
extracted a and b capacitances are equal to the digits that ngspice prints.

One met4 sheet covers the core and joins every top plate through a 3 by 3
array of via3 on each unit. The dummies' top and bottom plates are shorted
through a met4 island and a via3 on the plate's tab, and the bottom plates
of the border are one met3 ring, pin DUM. The sheet has holes only round
those islands, so it also covers the dummy plates inside the core.

Ports
-----

=============  =======  ===============================================
Pin            Layer    Meaning
=============  =======  ===============================================
TOP            met4     every top plate
A, B, F, ...   met1     bottom plates of each group, in the given order
DUM            met3     dummy units, top and bottom plates shorted
=============  =======  ===============================================

The subcircuit has one cap_mim_m3_1 instance per active unit and no
multiplier. LVS drops the shorted dummies, and DUM matches as a port with
no device on it.

Geometry
--------

=============================  ===============================================
Figure                         Value for a 40f unit
=============================  ===============================================
unit side                      4.32 um (39.96 fF in the kit's model at tt)
x pitch                        5.80 um: plate enclosure 0.14 um plus 1.34 um
                               from capm to a neighbouring plate (capm.11 as
                               Magic writes it)
y pitch                        6.09 um, the x pitch plus the via2 tab
16:16:1 array                  5 by 15 sites with the border, 85.8 um by
                               32.55 um, 2793 um2
=============================  ===============================================

The unit side is the model's area term solved for the capacitance, C = ca
(s + 0.15 um)^2 with ca = 2 fF/um2, and rounded to 10 nm so that a unit on
the axis stays centred on the 5 nm grid. The smallest unit is therefore
2.623 fF at a 1.00 um side (capm.1), and 2.622 fF is refused. Via2 keeps
0.14 um from capm, because Magic measures capm.8 from the cut grown by its
met2 enclosure.

Measured figures
----------------

The ``capcc`` bench (``benches/capcc.sp``) holds TOP at 0 V through a
source and drives A in phase and B in quadrature at 1 MHz, so the real and
imaginary parts of the TOP current give each group's capacitance in one
run, and a second run drives F alone. ``ratio_error_pct`` is 100 (Cb/Ca -
1). The figures below come from ``signoff run signoff/prims.toml`` and
``signoff sim signoff/prims.toml capcc`` of 2026-12-21, on the extracted
netlist (capacitance only).

==========  ==========  ==========  ========  ======================
Corner      Group a     Group b     Unit f    capcc_ratio_error
==========  ==========  ==========  ========  ======================
tt          677.31 fF   677.31 fF   42.35 fF  2.5e-10 %
ss_hot      781.46 fF   781.46 fF   48.86 fF  2.2e-10 %
ff_cold     583.05 fF   583.05 fF   36.46 fF  2.9e-10 %
==========  ==========  ==========  ========  ======================

The row's limit is 0.2 %, and it is met at every corner. The residue is
ngspice's arithmetic, because the extracted a and b nets carry the same
capacitances. A group reads 5.9 % above 16 model units, because Magic adds
the met3 plate under the met4 sheet as wiring capacitance (about 2.4 fF a
unit, part of which the kit's area model already holds). The extraction
also gives 20.5 fF from DUM to TOP, from the sheet over the dummy plates,
which the summing node of the column will carry. The bus zone is where a
and b differ, and it shows in their coupling to the other nets: A to F
0.316 fF against B to F 0.341 fF, A to DUM 12.69 fF against 12.32 fF, and
17.0 fF against 17.1 fF to the substrate (the extracted netlist of the tt
run). None of these reaches TOP, so the ratio is unaffected, but in the
column F's bottom plate is OUT, and a floating input group will see the
0.025 fF difference.

The bench's sense and scale were compared once with a hand calculation
(``tests/test_capcc_bench.py``, on the schematic): one B unit 0.1 um wider
adds 2 x 4.47 x 0.1 = 0.894 fF and reads +0.140 %, and the same unit in A
reads -0.140 %.

Mismatch of a group
-------------------

The kit gives each cap_mim_m3_1 instance its own draw, with a sigma of
4.7e-3 / sqrt(area in um2), 0.105 % for a 40f unit. A group of 16 units
must therefore spread a quarter as much as one unit, unless the extraction
merged the units into one device. ``tests/test_capcc_mismatch.py`` runs
``signoff sim signoff/prims.toml capcc --corner tt --samples 40`` on the
extracted array and reads the 40 runs' figures (``urbane.study.mismatch``).
Results of that run, 2026-12-21:

==============================  ============  =============================
Figure                          Value         Expected
==============================  ============  =============================
sigma of unit f                 0.1096 %      0.0992 % (the model's 0.105 %
                                              on the 94 % of f that is MIM
                                              area), 0.071 to 0.129 % at 99 %
sigma of group a / unit f       0.202         0.25, 0.164 to 0.381 at 99 %
sigma of group b / unit f       0.288         0.25, 0.164 to 0.381 at 99 %
sigma of b/a                    0.0433 %      0.035 %
mean of b/a - 1                 0.0031 %      0
==============================  ============  =============================

The 99 % ranges are those of a ratio of two 40-sample sigmas (the F
distribution with 39 and 39 degrees of freedom) and of one sigma against
its true value. A merged extraction would give a ratio near 1, and a
factor of 2 in the unit's sigma falls outside its range. The extracted
netlist keeps all 75 units as separate devices.

Order of the units
------------------

``python -m urbane.study.reorder --samples 40`` swaps the capm shapes of
one a unit and of its mirror image in b in the GDS storage order, and, in a
second copy, swaps an A and a B instance line of the schematic. It runs the
same 40 samples on each copy against an unchanged one. Results of the run
of 2026-12-21:

==========================  ===========================================
Change                      Effect on the 40 samples
==========================  ===========================================
two units swapped in the    the extracted netlist is unchanged, and no
layout's storage order      figure moves
two instance lines swapped  group a and group b move by up to 0.025 %,
in the schematic            unit f does not move
==========================  ===========================================

Magic orders the extracted devices by their place, not by the order of
the shapes in the GDS file, so a change of drawing order never draws the
samples of a signed-off (extracted) figure again. A change of instance
order in a schematic does draw them again, which only matters for runs
with ``--schematic`` (such as rows judged on the schematic before a layout
exists). A change of placement is a change of the extracted order and
draws again, like any other layout change.

Planted fault
-------------

``tests/faults/capcc_pitch_cut.patch`` cuts the column pitch of every array
by 0.1 um, and ``signoff run signoff/prims.toml`` must catch it in DRC. It
is caught by capm.2b in the KLayout deck (42 places in the 16:16:1 array).

Limits
------

At most 512 units and a side of at most 1000 um are accepted. The site
search stops after 2000 nodes of the integer program, and another version
of scipy's solver may choose a different arrangement of equal cost. The
solver minimises the number of tracks, so a and b fall into column pairs
rather than the finest interleave that exact centroids allow. The 16:16:1
array takes 75 sites with its border, against the 55 capacitor sites of the
column's area budget.
