Primitives
==========

The primitives are drawn by ``urbane.prims`` with klayout.db, from the layer
numbers and rules in ``urbane.tech``. No kit cell or PCell output is used.
Every device is a row of vertical gate fingers on one diffusion strip. The
source and drain columns are contacted up to met1, the gates are joined by a
contacted poly bar above the diffusion with li running out to a met1 gate
pad at the left end, the sources meet a met1 bar below the diffusion, and
the drains meet a met2 bus above the gate bar. A contacted tap strip under
the row ties the body. The whole cell sits under the thick-oxide marker
(hvi), and a PMOS row and its n-tap sit in one n-well.

The native nfet_03v3_nvt is the same row with lvtn and the native-device
area marker (81/60) over its diffusion.

mosfet
------

``python -m urbane prim mosfet --dev DEVICE --w W --l L --fingers N``

=====  =========  ==============================================
Pin    Layer      Meaning
=====  =========  ==============================================
D      met2       drain bus (odd diffusion columns)
G      met1       gate pad at the left end
S      met1       source bar below the row (even columns)
B      met1       body tap strip
=====  =========  ==============================================

================  =========  =========
Device            min w      min l
================  =========  =========
nfet_g5v0d10v5    0.42 um    0.50 um
pfet_g5v0d10v5    0.42 um    0.50 um
nfet_03v3_nvt     0.42 um    0.50 um
================  =========  =========

Sizes must lie on the 5 nm grid. The subcircuit has one kit device instance
per finger, each of width w, so that no instance carries a multiplier.

mirror
------

``python -m urbane prim mirror --dev DEVICE --ratio A:B --dummies D --w W --l L``

A unit is two fingers that share a drain, so the reference has 2A fingers and
the output 2B. The reference units are spread among the output units and the
order is symmetric where the ratio allows it (1:4 gives BBABB). D dummy
fingers at each end have drain, gate and source on S, so LVS drops them.

=====  =========  ==============================================
Pin    Layer      Meaning
=====  =========  ==============================================
IN     met2       reference drain, tied to every active gate
OUT    met2       output drain
S      met1       sources and dummies
B      met1       body tap strip
=====  =========  ==============================================

diff_pair
---------

``python -m urbane prim pair --dev DEVICE --w W --l L --fingers N --dummies D``

Units of two fingers that share a drain are placed ABBA (ABBAABBA for eight
fingers a device), so both devices have their centroid at the centre of the
row, and ``fingers`` (gate fingers a device) must be a multiple of 4. The
gates of device 1 meet a contacted poly bar above the row and those of
device 2 one below it. Each bar sits 0.34 um from the diffusion, the 0.13 um
end cap of the other device's gates plus poly.2, with no margin. D dummy
fingers at each end have drain, gate and source on S. The cell is named
``pair`` unless ``--name`` gives another name, which must begin with
``pair_``, because the ring check finds pairs by name.

=====  =========  ==============================================
Pin    Layer      Meaning
=====  =========  ==============================================
D1     met2       drain of device 1 (the A units)
D2     met2       drain of device 2 (the B units)
G1     met1       gate pad of device 1, above the row
G2     met1       gate pad of device 2, below the row
S      met1       common source and dummies
B      met1       body tap strip
=====  =========  ==============================================

Only the gates are common-centroid. The G1 bar spans the whole row and is
crossed by every drain strip, while the G2 bar spans only the B units, and
the D1 bus is the longer one. Extracted (capacitance only), the default
pair has 2.31 fF on D1 against 1.90 fF on D2, and 4.46 fF on G1 against
3.69 fF on G2 (``signoff extract signoff/prims.toml pair``, 2026-12-21). This unbalances the pair in AC, not at DC. The ngspice test
of the subcircuit (``tests/test_pair.py``) raises G1 by 50 mV and requires
that only D1's current moves, which catches swapped drains or gates.

switch
------

``python -m urbane prim switch --w W --l L --fingers N``

The native nfet_03v3_nvt as an analogue switch. It is the mosfet row with
both channel terminals on met2 buses, so either side can face the column
bus, and pins D G S B. At one finger the buses are single via landings
(0.32 um square) that the block must reach.

ring
----

``python -m urbane prim ring --kind ptap --around build/pair.gds``

A closed rectangular tap ring (tap, implant, contacts, li and met1) around
a drawn cell, which it keeps as one instance. The inner cell is read from
a GDS file with its ``.spice`` and ``.pins`` beside it, or taken as a cell
from Python. One hvi rectangle covers the ring and the inner cell, so the
inner cell must be thick-oxide throughout.

A ptap ring ties the substrate, so around an NMOS cell it is the same net
as the cell's B, carries the B label and is strapped to the B strip in met1
where a straight strap crosses no other met1. An ntap ring around a PMOS
cell is drawn in one n-well with the cell, and is B too. Other combinations
get a pin of their own, GUARD, after the inner cell's pins. A ptap ring
around a cell that taps the substrate under a pin other than B is refused,
because the substrate would short that pin to the ring.

Ring check
----------

``make check-rings`` runs ``python -m urbane.checks.rings`` on the ringed
layouts. In each file it finds every placement of a cell named ``pair`` or
``pair_*`` at any depth, and requires a closed tap ring of the pair's well
kind (ptap outside n-well for an NMOS pair, ntap in n-well for a PMOS pair)
whose hole holds the pair's bounding box. It prints one line per placement
and fails on a ring with a gap, a missing ring, a ring of the other kind, a
file with no pair, and a missing, empty or garbled file. The pair's kind is
taken from where most of its diffusion lies, and a rotation by other than a
multiple of 90 degrees enlarges the box that the ring must hold.

The planted fault ``tests/faults/ring_without_tap.patch`` draws every ring
without its tap, and the check then fails with "no ptap ring around it".

Measured figures
----------------

The cells of ``signoff/prims.toml`` are DRC clean in the kit's KLayout deck
and in Magic's full rules, and match their subcircuits in LVS, in the run
``signoff run signoff/prims.toml`` of 2026-12-21 that ended SIGNOFF PASS.

==============================  ==========  =====================
Cell                            Area        Wiring capacitance
==============================  ==========  =====================
nfet_g5v0d10v5_w2_l0p5_f2       16.5 um2    2.1 fF
pfet_g5v0d10v5_w2_l0p5_f2       18.5 um2    3.9 fF
nfet_03v3_nvt_w2_l0p5_f1        12.5 um2    1.3 fF
nfet_g5v0d10v5_w0p42_l0p5_f1    8.4 um2     0.8 fF
pfet_g5v0d10v5_w0p42_l0p5_f1    9.8 um2     1.7 fF
nfet_03v3_nvt_w0p42_l0p5_f1     8.4 um2     0.8 fF
mirror_nfet_g5v0d10v5_1to4      157 um2     19.5 fF
mirror_pfet_g5v0d10v5_1to4      163 um2     35.1 fF
pair                            87.6 um2    12.9 fF
pair_pfet                       91.6 um2    21.9 fF
switch_w2_l0p5_f1               12.5 um2    1.3 fF
capcc_40f_a16_b16_f1            2793 um2    212 fF
pga_array                       2823 um2    233 fF
ring_ptap_pair                  127.5 um2   13.3 fF
ring_ntap_pair_pfet             144.1 um2   32.5 fF
==============================  ==========  =====================

The pairs are nfet_g5v0d10v5 and pfet_g5v0d10v5 with w = 2 um, l = 1 um,
four fingers a device and one dummy at each end. The ring adds 0.84 um a
side to the pair (+46 % of its area). The capacitor arrays have their own
datasheet. The pga_array figures come from the run of 2026-12-23 that added it.

The ``mirror`` bench (``benches/mirror.sp``) feeds 1.5 uA into IN of each 1:4
mirror (w = 2 um, l = 2 um a finger) and holds OUT at the voltage of IN. On
the extracted netlists the ratio error lies within 1e-9 % at tt, ss_hot and
ff_cold, because the model has no systematic term that tells the reference
from the output once their terminal voltages are equal. The same bench with
40 mismatch samples at tt (``signoff sim signoff/prims.toml mirror --samples
40``, 2026-12-21) gave a spread from -11.2 % to +10.5 % with a sigma of 4.0 %
over both mirrors, so a bias mirror that must hold its ratio needs far more
gate area than this example.

The sense of the bench was checked with a second simulation on the
schematic subcircuits (``tests/test_mirror_bench.py``): output devices 2 %
wider read above +1 %, 2 % narrower below -1 %, and the drawn sizes within
0.01 %. The kit's model does not scale current exactly with drawn width
(2.020 um gave +0.63 % and 2.021 um gave +1.11 %), which is why those bounds
are wide.

The ``devices`` bench (``benches/devices.sp``) biases the extracted mosfet
cells at the plan's points. No row of the specification reads it, so
``signoff run`` leaves it out, and its figures come from ``signoff sim
signoff/prims.toml devices`` of 2026-12-21.

======================================================  ========  ========  =========
Figure                                                  tt        ss_hot    ff_cold
======================================================  ========  ========  =========
nfet_03v3_nvt w = 2, l = 0.5, VS = 1.0 V, VD = 2.0 V,   18.0 uA   15.6 uA   18.5 uA
gate at 1.0 V
the same with the gate at 0.5 V                         75 pA     538 pA    3.3 pA
nfet_g5v0d10v5 w = 2, l = 0.5, two fingers, VG = VD =   328 uA    261 uA    417 uA
1.65 V
pfet_g5v0d10v5 w = 2, l = 0.5, two fingers, VSG = VSD   94 uA     84 uA     108 uA
= 1.65 V
======================================================  ========  ========  =========

The native switch's figures at tt agree with the plan's 18 uA and 75 pA for
the same bias. At ss_hot the off current with only 0.5 V of gate drive below
the source is seven times higher, which is why the switch is only counted
as off with its gate 0.8 V or more below both terminals.

Planted faults
--------------

Four patches in ``tests/faults/`` are applied to a copy by ``signoff run
signoff/prims.toml``. The ring and capacitor array faults are described
with their primitives. Of the mirror faults, one drops the last output unit from every mirror's
layout while its subcircuit keeps it, and LVS catches it (16 um of output
width in the subcircuit against 12 um drawn). The other draws and netlists
every mirror with one output unit fewer than its ratio, under the same
name, and the ratio error row catches it at -25 %.
