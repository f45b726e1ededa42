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

Measured figures
----------------

The cells of ``signoff/prims.toml`` are DRC clean in the kit's KLayout deck
and in Magic's full rules, and match their subcircuits in LVS, in the run
``taskset -c 0,1 signoff run signoff/prims.toml`` of 2026-12-21.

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
==============================  ==========  =====================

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

Two patches in ``tests/faults/`` are applied to a copy by ``signoff run
signoff/prims.toml``. One drops the last output unit from every mirror's
layout while its subcircuit keeps it, and LVS catches it (16 um of output
width in the subcircuit against 12 um drawn). The other draws and netlists
every mirror with one output unit fewer than its ratio, under the same
name, and the ratio error row catches it at -25 %.
