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

Column array
============

The column's Cin_a, Cin_b and Cf are one array, ``pga_array``, drawn in the
column layout of the same primitive:

``python -m urbane prim capcc --unit 40f --layout column --unit-file xschem/pga_sizes.spice --name pga_array --groups a1:1,b1:1,a1p:1,b1p:1,a2:2,b2:2,a4:4,b4:4,a8:8,b8:8,f:1``

The column layout takes the groups as pairs of equal count, side a then
side b, and exactly one unpaired group of one unit, which goes on the axis.
Side a fills the left column from the pixel side down in the order given,
side b is its mirror image on the right, and Cf sits on the axis below the
last row. The unit is 3.0 um across by 6.2 um (40.005 fF by the model's
area term). Its width and length are ``w_cap`` and ``l_cap`` of
``xschem/pga_sizes.spice``, the parameter file from which the column's
schematic takes its capacitors, so the layout and the schematic that LVS
compares it with always draw the same unit. The file's length must be the
one that the capacitance gives at its width by the model's area term,
rounded to 10 nm. ``--width`` gives the width directly instead, with the
length solved in the same way.

.. image:: pga_array.png

The picture is generated by ``make pictures`` (``python -m urbane.picture``,
which draws with klayout.lay.LayoutView: met2 orange, met3 blue, capm green,
met4 red), with the pixel side at the top.

Site map
--------

From the pixel side down. A strip is a capm strip 1.0 um wide on a DUM
plate, the cover is the DUM met3 over the group lanes, the spine is a 1 um
DUM met3 strip that joins the cover to the dummy strip above Cf, and a
dummy block is DUM met3 with no capm.

.. code-block:: text

   strip   strip        strip
   a1      cover        b1
   a1p     cover        b1p
   a2      cover        b2
   a2      cover        b2
   a4      cover        b4       (4 rows)
   a8      cover        b8
   a8      spine        b8       (6 rows)
   a8      dummy strip  b8
   block   f            block
   strip   strip        strip

Every side unit has a border strip on its outer side at the plate spacing
(1.48 um from capm to capm), and every row is 7.97 um from the next, the
unit's length plus its via2 tab and the 1.34 um that Magic asks between a
capm and unrelated met3.

Neighbours
----------

=========  ==============  ====================  ==============================
Group      Outer side      Inner side            Above and below
=========  ==============  ====================  ==============================
a1, b1     strip           cover                 top strip; a1p (b1p)
a1p, b1p   strip           cover                 a1 (b1); a2 (b2)
a2, b2     strip           cover                 a1p (b1p) and its own unit;
                                                 own unit and a4 (b4)
a4, b4     strip           cover                 a2 (b2) above the first, a8
                                                 (b8) below the last, own units
                                                 between
a8, b8     strip           cover for the first,  a4 (b4) above the first, a
                           nothing within        dummy block below the last
                           3.6 um below it
f          dummy block     dummy block           dummy strip above, bottom
                                                 strip below
=========  ==============  ====================  ==============================

Cf faces no input unit. The extraction gives F capacitance to TOP, DUM and
the substrate only (1.10 fF to DUM in the tt run of 2026-12-23), and none
to any group.

Wiring
------

Each input unit has its via2 tab on its upper inner corner. The top unit of
a group joins its lane through a met2 stub in the row gap above it, and the
group's lower units join the top unit through a met2 spine under their own
plates. The lanes run under the middle column to the pixel edge, one per
group, 0.14 um wide, with a 0.14 um met2 shield on DUM between every two
lanes and on the axis between a8 and b8. A lane runs only from its group's
top unit up, and the lanes are ordered so that a group's stub crosses only
the places of lanes that have already ended above it. Each shield ends in a
via2 to the cover at the centre of the row where the lane outside it ends.
Below each such row the lines that are left step outward, in order and one
step lower for each line further in, so that their pitch grows from 0.28 um
at the pixel edge to 0.32, 0.44, 0.74 and 1.12 um (the a8 and b8 lanes
alone beside the axis shield). Each step lowers the coupling of the longer
lanes to their shields. The DUM met3 cover lies over the lanes and 0.22 um
beyond the outermost one, a1's, which runs beside the top strip only. Its
width is set by the distance that the two columns must keep (see Separation
of the sides), and below a1's row every line that is left lies at least
0.50 um inside its edge. No lane passes under any plate but its own
group's.

F's 0.37 um met2 track leaves Cf's tab on the axis, steps 1.0 um to the
right in the gap below Cf and runs under the bottom strip to the OTA edge.
TOP leaves on one met4 leg 0.7 um to 1.3 um left of the axis, so that the
two wires run 1.5 um apart, as the plan asks of OUT and the summing node.
The top-plate sheet keeps to the plates' outline with 1 um necks across
the row gaps, a bar in the gap above Cf joins the two columns to Cf, and no
sheet lies over the middle column. Every shape down to Cf's lower edge is
the mirror image of another about the axis, the pins' labels aside.

Ports
-----

=============  =======  ===============================================
Pin            Layer    Meaning
=============  =======  ===============================================
TOP            met4     every top plate, on its leg at the OTA edge
A1 ... B8      met2     each group's lane at the pixel edge, in the
                        order of ``--groups``
F              met2     Cf's bottom plate, at the OTA edge right of the axis
DUM            met3     strips, cover, blocks and shields
=============  =======  ===============================================

Geometry
--------

=============================  ============================================
Figure                         Value
=============================  ============================================
unit                           3.0 um by 6.2 um, 40.005 fF in the model
column centres                 5.65 um from the axis
row pitch                      7.97 um, 17 rows (16 input rows and Cf)
width                          20.10 um, against the floorplan's 20 um,
                               abutting at that pitch (see Side edges)
plates of the two columns      8.02 um apart (see Separation of the sides)
height                         141.17 um, against the floorplan's 135 um
area                           2837.5 um2, against 2700 um2
=============================  ============================================

The height is the floorplan's 16 rows at 7.97 um plus Cf's row, which L3
asks for, and the strips. The width is the floorplan's 20 um plus the
0.10 um that keeps the two columns out of each other's coupling range. ``python -m urbane.study.column_sweep`` draws the
layout for 124 other cases into ``build/column_sweep`` with a configuration
beside them: one pair of single units at every width from 1.0 to 11.9 um in
0.1 um steps, the column's groups in reverse order at 2.0, 3.0, 3.5, 4.32
and 6.0 um, the column's groups at 1.0, 3.0 and 8.0 um, and six other group
sets. The review's sweep had found the cover too near the dummy strip above
Cf for a one-unit last pair at widths of 3.2 to 5.2 um, and the cover now
joins the strip's plate there. Every case also keeps the side clearances
below, and ``signoff run`` of the sweep's configuration with ``--only
drc,lvs`` found all 124 clean on 2026-12-23. The sweep is not part of
``make test``.

The column layout refuses a unit under 1.0 um wide, a strip under 1.0 um,
a width whose length would be under 1.0 um (17.4 um for 40 fF), a width off
the 10 nm grid, a group set that is not pairs and one single-unit group,
and, when the last pair has one unit each, a unit too short to hold the
central shield's tie beside the dummy strip (under 1.51 um long). It also
refuses a drawing in which any shape crowds a side edge. With
``--unit-file`` it refuses a missing file, a file without ``w_cap`` or
``l_cap``, a value that is not a number, a length that differs from the
solved one by a grid step or more (6.19 um or 6.21 um for the 3.0 um
unit), and ``--width`` given beside it. Each refusal is an error of
``python -m urbane prim capcc`` with no file written.

Side edges
----------

Columns abut at the cell's width, so every shape keeps half its layer's
spacing from the two side edges, and the neighbour's copy keeps the other
half. Metal on DUM may reach an edge, where it joins the neighbour's DUM.
The border's met3 does so along the whole height of both edges, so met3 of
any other net keeps the whole spacing from an edge, and capm on another
plate keeps capm.11 from it.

======================  ============  ======================================
Shape                   From an edge  Rule
======================  ============  ======================================
capm on the DUM plate   0.42 um       half of capm.2a (0.84 um)
capm on another plate   1.34 um       capm.11, to the neighbour's DUM met3
                                      at the joint
met3 off DUM            0.40 um       the whole 0.4 um to a line over 3 um
                                      wide, since DUM's met3 reaches the edge
met4                    0.20 um       half of that 0.4 um
met2                    0.07 um       half of m2.2
via2 and via3           0.10 um       half of via2.2 and via3.2
met3 on DUM             0             joins the neighbour's
======================  ============  ======================================

In ``pga_array`` the border's met3 reaches both edges and the strips' capm
lies 0.42 um inside them (capm from -9.63 um to 9.63 um in a cell 20.10 um
wide). The first drawing had the strips' capm 0.14 um from the edges, where
two columns put it 0.28 um apart (finding M3).

``tests/test_capcol.py`` reads the GDS and finds every shape of every
layer within its clearance, fails a met2, met3, met4, via2, via3 or capm
shape placed 5 nm nearer an edge than it allows, and accepts DUM met3 that
reaches the edge. The check (``urbane.prims.abut.side_clearance``) runs on
every column drawing, and a drawing that fails it is refused.

Separation of the sides
-----------------------

No capacitor may join a net of side a to one of side b. At a gain change
one side's group moves while the same group of the other side holds a
reset, and 0.32 fF between them moves the held sample by 5 mV at OUT for
a 0.65 V step against Cf's 42 fF, where the column's gain-change rows allow
1 mV. Magic extracts coupling between edges less than 8 um apart (the
``sidehalo`` of the kit's tech file). The nearest shapes of the two sides
are the input units' bottom plates, with the met2 under the lower units
5 nm further out, and the cover between the columns sets their distance.
It is made as wide as keeps the plates 8.02 um apart (``SIDE_GAP`` in
``urbane/prims/capcol.py``), a 10 nm grid step on each side beyond the
range, and the cell is then 20.10 um wide.

The drawing that first abutted at 20.00 um took the strips' 0.28 um on each
side from the cover, which reached 0.17 um past the outermost lane, and put
the plates 7.92 um apart. Its extraction held 0.32 fF from A8 to B8.
Drawings with the cover's margin in 5 nm steps (``signoff run`` with
``--only pex``, 2026-12-23) gave 0.32 fF with the plates 7.98 um apart and
no capacitor between the sides at 7.99 um, where the met2 under them is
8.00 um apart. The least width without the coupling is therefore 20.07 um,
and the drawing keeps the plates and the met2 under them 8 um apart with
the grid step to spare. The lanes under the cover are nearer to each other
than that, but a DUM shield runs between every two of them and the
extraction couples no lane to another.

The extraction of ``signoff run signoff/prims.toml`` (2026-12-23) holds no
capacitor between the sides and none from a group to F. Each side a net
has these capacitors to the other nets, in fF, besides its units, and the
side b net of the same group has the same to every printed digit:

=====  =======  =======  ==========  ==========================
Net    TOP      DUM      substrate   groups of its own side
=====  =======  =======  ==========  ==========================
A1     1.827    1.353    0.709       A1P 0.166
A1P    1.873    3.137    0.804       A1 0.166, A2 0.168
A2     3.758    5.774    1.748       A1P 0.168, A4 0.292
A4     7.530    9.697    3.935       A2 0.292, A8 0.486
A8     15.082   15.519   9.885       A4 0.486
=====  =======  =======  ==========  ==========================

F has 1.902 fF of wiring to TOP, 1.104 fF to DUM and 0.852 fF to the
substrate. Against the 20.00 um drawing (tt) the x8 ratio error went from
+0.184 % to +0.094 % and its coupling figure from 0.224 % to 0.134 %, the
x16 coupling figure from 0.044 % to 0, and the coupling row at x1 from
0.361 % to 0.360 % (0.416 % to 0.415 % at ff_cold). Magic's range also
decides how much of an edge's fringe goes to the substrate. A8's
capacitance to the substrate steps from 9.44 fF to 9.88 fF as its coupling
to B8 goes, and TOP's from 13.4 fF to 16.5 fF where the met4 sheets over
the two columns, which reach as far as the plates, pass 8 um apart. TOP's
own capacitance is now 23.7 fF, and the load at x8 rose by 3.6 fF (see
Summing node).

``make check-sides`` (``python -m urbane.checks.sides``), which ``make test``
runs after the sign-off, reads the extracted netlist in
``build/signoff/prims/netlists`` and fails on a missing or garbled netlist,
on any capacitor between the sides and on any total capacitance between two
nets that differs from its mirror image by more than 0.001 fF. Its tests in
``tests/test_capcol.py`` on written netlists show that it fails 1e-21 F from A8 to B8, a mirror image 0.00101 fF off and
a netlist cut off before its ``.ends``, and passes the same netlist without
these and one 0.00099 fF off.

The pair
--------

``pga_array_pair`` is two ``pga_array`` instances abutted with the joint at
x = 0, their centres 20.10 um apart, so that DRC sees what two columns put
across the joint:

``python -m urbane prim abut --around build/pga_array.gds``

``make prims`` draws it after the array, and ``signoff/prims.toml`` signs
it off with the library's other cells, DRC and LVS among them. Its
subcircuit holds the two instances, XL and XR, with their DUM pins on one
net. On 2026-12-23 ``signoff run signoff/prims.toml`` found it clean in
both, and a DRC run (``--only drc``) of the same pair drawn from the first
drawing's GDS failed capm.2a in 16 places in the KLayout deck and 64 in
Magic's rules. Its extraction joins no net of one array to a net of the
other but TOP, by 1.68 fF between the met4 sheets that face each other
5.52 um apart across the joint.

=============  ==========  ============================================
Pin            Layer       Meaning
=============  ==========  ============================================
L_TOP ... L_F  met4, met2  the left array's TOP, groups and F, in the
                           array's order
R_TOP ... R_F  met4, met2  the right array's TOP, groups and F
DUM            met3        both arrays' dummies, joined at the joint
=============  ==========  ============================================

The abut primitive takes any drawn cell with a pin to share (``--shared``,
DUM by default). It refuses a cell with shapes on layers other than metal,
via and capm, a cell that fails the side clearance above, and a shared pin
that the cell lacks.

The floating bench
------------------

During a transfer the groups that the code does not select float, and so do
all the other side's groups, so a coupling from a driven group's nets into a
floating group reaches TOP through the floating group's capacitance and
acts as input capacitance. ``benches/floating.sp`` holds TOP at 0 V through
a source, as the OTA's virtual ground does, and ties DUM to 0 V. Each group
and F has its own source behind a resistor of 1 mOhm (driven or tied) or 1
TOhm (floating, held at its DC level and open at 1 MHz). For each gain
code and side it drives the selected groups with the others floating
(Cin), once more with the others tied, then drives F with the selected
groups tied (Cf), then drives TOP with the selected groups and F tied,
which gives the array's load on the summing node beyond Cin and Cf. It
prints these figures, which rows of ``signoff/prims.toml`` judge at the
three corners:

==========================  ===========================================  ==============
Figure                      Meaning                                      Row, limit
==========================  ===========================================  ==============
``ratio_error_xN_S_pct``    100 (Cin/Cf/N - 1)                           ``floating_error_xN_S``, 1 %
``ab_xN_pct``               side b's Cin/Cf against side a's             ``floating_ab_xN``, 0.025 %
``coupling_xN_S_pct``       Cin with the others floating against tied    ``floating_coupling_x1_S``, 0.5 %
``load_xN_S_ff``            TOP's load beyond Cin and Cf                 ``floating_load_x8`` (stretch), 93 fF
==========================  ===========================================  ==============

The coupling row holds the part of Cin that reaches TOP through floating
groups to the plan's gain budget for it (0.2 fF, 0.5 % at x1), which is
tighter than the error row. The load row is a stretch row, against the
array's share of the plan's 110 fF (see Summing node). The bench also
prints ``top_other_ff`` and each group's ``plate_G_ff``.

``tests/test_floating_bench.py`` runs the deck on a stand-in of plain
capacitors (``tests/cases/floating/standin.spice``). With 2 fF from A1 to
the floating A8, whose 320 fF reach TOP and 32 fF reach ground, Cin at x1
is 40 + 2 x 320 / 354 = 41.808 fF as the bench prints, and the coupling
figure reads the same share. Twice the coupling reads twice the error, the
same coupling on B1 moves side b only and turns the sign of ``ab_x1_pct``,
a coupling from F raises Cf, and groups made larger by amounts that name
them show that each code drives its own groups.

Figures of ``signoff run signoff/prims.toml`` on 2026-12-23, on the
drawing 20.10 um wide, extracted netlist, side a (side b reads the same to
every printed digit, and every ``ab`` figure is 0 but for the 2e-14 % of
the arithmetic's rounding):

=====  ==========  ==========  ==========  ===========  ===========
Code   Corner      Cin         Cf          ratio error  coupling
=====  ==========  ==========  ==========  ===========  ===========
x1     tt          41.98 fF    41.907 fF   +0.182 %     0.360 %
x2     tt          83.86 fF    41.907 fF   +0.059 %     0.183 %
x4     tt          167.75 fF   41.907 fF   +0.072 %     0.161 %
x8     tt          335.57 fF   41.907 fF   +0.094 %     0.134 %
x16    tt          670.15 fF   41.907 fF   -0.054 %     0
x1     ss_hot      48.62 fF    48.540 fF   +0.161 %     0.315 %
x8     ss_hot      388.64 fF   48.540 fF   +0.082 %     0.117 %
x16    ss_hot      776.28 fF   48.540 fF   -0.046 %     0
x1     ff_cold     35.99 fF    35.916 fF   +0.206 %     0.415 %
x8     ff_cold     287.64 fF   35.916 fF   +0.108 %     0.154 %
x16    ff_cold     574.30 fF   35.916 fF   -0.063 %     0
=====  ==========  ==========  ==========  ===========  ===========

x2 and x4 read +0.053 % and +0.063 % at ss_hot and +0.066 % and +0.081 %
at ff_cold. The x1 figures follow from the extracted netlist of the tt run
by the series formula of the stand-in test: A1 carries 40.005 fF of unit
and 1.827 fF of wiring to TOP, and its 0.166 fF to the floating A1P reaches
TOP in the ratio 41.878 / 46.152 of A1P's capacitances, so Cin = 41.832 +
0.150 = 41.983 fF and the coupling is 0.150 / 41.832 = 0.359 %. F carries
40.005 + 1.902 fF to TOP and nothing to any group, so Cf = 41.907 fF and
the error is +0.180 %, against the bench's 0.360 % and +0.182 %. The
residues come from each unit's wiring to TOP (1.83 fF for a1 and 1.88 fF a
unit for a8, 1.90 fF for F) and the couplings of 0.17 to 0.49 fF between
the groups that meet at a row gap. At x8 the coupling figure is A8's
0.486 fF to the floating A4, and at x16 no group floats, so it is 0 (see
Separation of the sides). The coupling is largest at ff_cold, where the
units are smallest against the same wiring.

Summing node
------------

The same run prints the array's load on TOP beyond Cin and Cf, with the
other groups floating:

=====  ==========  ==========  ==========
Code   tt          ss_hot      ff_cold
=====  ==========  ==========  ==========
x1     119.1 fF    120.1 fF    118.0 fF
x2     115.5 fF    116.5 fF    114.4 fF
x4     108.6 fF    109.5 fF    107.6 fF
x8     97.5 fF     98.2 fF     96.5 fF
x16    72.4 fF     72.9 fF     71.8 fF
=====  ==========  ==========  ==========

Of this, 23.7 fF is TOP's own capacitance to DUM and the substrate
(``top_other_ff``), and the rest is the floating groups' capacitance to
ground seen through their units. A floating group's plate and lane carry
2.23 fF (a1), 4.27 fF (a1p), 3.99 fF (a2), 3.60 fF (a4) and 3.24 fF (a8) a
unit (``plate_*_ff``), about 0.23 fF for each micrometre of lane at the
0.28 um pitch and the rest from the plates. The architecture puts the whole
summing node at about 110 fF, the OTA's 15 fF and INIT's 2 fF included, so
about 93 fF for the array at x8. This array gives 97.5 fF at x8 (96.5 fF
at ff_cold) and 119 fF at x1 on its own, so the stretch row
``floating_load_x8`` is missed at all three corners, and the
OTA's input is 37 fF, not 15 fF (``doc/noise.rst``, Expected load of the
layout). The figure leaves out the switches' junctions and the switch
block's wiring on each floating group, which the column will add.

Three changes brought the x8 figure down from 131 fF in the first drawing:
joining a group's lower units under their own plates, so that a lane starts
at the group's top unit (107 fF), keeping the sheet to the plates (104 fF),
and spreading the lanes where fewer of them remain (98 fF). The drawing
that abutted at 20.00 um read 94 fF, and the one 20.10 um wide reads
97.5 fF, because Magic gives more of TOP's and the plates' edges to the
substrate once the two sides are out of its range. A sheet cut
back to the capm edge gave 1 fF more and was not kept. Most of what is
left is the floating units' own plates and tabs (about 1.4 fF a unit, a1's
figure less its 4 um of lane), TOP's 24 fF and the shields: the review
found that a drawing with only the axis shield reads 79.5 fF at x8 and
99.4 fF at x1, but couples A4 to A8 by 2.26 fF and reads 0.67 % of
coupling at x1, over the 0.5 % row.

``python -m urbane.study.extra_sum --femtofarads N`` with ``signoff sim
build/extra_sumN/pga.toml gain --corner ss_hot --schematic`` (2026-12-23,
on the column's schematic of commit fdbdc98) shows what such a load does to
the column. With 80 fF more on SUM, change_x1_x8 and change_x4_x8 read
-1.08 mV and -1.24 mV against 1 mV. With 100 fF more, gain_error_x16
(stretch) reads -3.19 %, carry_x8_range_dark1 and dark2 read -0.126 % and
-0.128 % against 0.1 %, and four change rows read -1.22 to -1.69 mV. With
131 fF more, settle_x8 reads 582 ns (met) and settle_x16 898 ns (stretch,
missed). These runs put one fixed capacitor on SUM at every gain, while the
array's load falls from 119 fF at x1 to 72 fF at x16.

Mismatch of the column's groups
-------------------------------

``tests/test_capcc_mismatch.py`` also runs ``signoff sim signoff/prims.toml
floating --corner tt --samples 40`` on the extracted ``pga_array`` and
compares the spread of groups of 1, 8 and 16 units with that of the unit F
(``urbane.study.mismatch.judge_column``). Run of 2026-12-23, on the drawing
20.10 um wide:

==================  ========  ========  ==================
Figure              Read      Expected  99 % range
==================  ========  ========  ==================
sigma of unit f     0.0924 %  0.1003 %  0.071 to 0.129 %
a1 / f              1.033     1         0.656 to 1.524
b1 / f              1.197     1         0.656 to 1.524
a8 / f              0.404     0.354     0.232 to 0.539
b8 / f              0.321     0.354     0.232 to 0.539
a (16 units) / f    0.272     0.250     0.164 to 0.381
b (16 units) / f    0.283     0.250     0.164 to 0.381
==================  ========  ========  ==================

Every ratio lies within its range. The drawings before it, with the units
0.05 um nearer the axis and 0.23 um further from it, drew other samples
(unit f at 0.0946 % and 0.1228 %), as any change of placement does (see
Order of the units). The extracted netlist keeps the 33 units as separate
devices.

Planted fault
-------------

``tests/faults/pga_array_unshielded.patch`` moves the lanes under the side
columns, as the grid layout routes its tracks, and leaves out the shields,
so a lane runs under the plates of the groups above its own. The fault is
clean in DRC and LVS, and the row floating_error_x1_a catches it in
``signoff run signoff/prims.toml`` (2026-12-23): +3.80 %, +3.30 % and
+4.40 % at tt, ss_hot and ff_cold (the coupling figure reads 3.98 %, 3.46 %
and 4.61 %). Its extraction couples A1 to the floating A1P, A2, A4 and A8
by 0.80, 0.32, 0.32 and 0.30 fF, 1.75 fF in all, against the 2.6 fF
(+6.2 %) that finding L1 estimates for a unit over four tracks. ``tests/test_capcol.py`` also
finds, net by net, every met2 shape under a unit's plate to be on that
unit's own net, which the patched layout fails.
