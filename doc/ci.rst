CI
==

``.ci/run`` checks that the tools are on the path and that ``$PDK_ROOT``
holds sky130A, installs the package with its test extras, runs ``make test``
(every primitive drawn from source, the unit tests, ``make check-rings``,
and ``signoff run`` on each configuration), and prints ``signoff/pending``.

Timing
------

Measured on 2 cores with ``taskset -c 0,1``, on 2026-12-21, in a fresh clone
with an empty HOME and a copy of the shared lock beside it, after the
capacitor array, pair, switch and ring were added.

=======================================  =========================
Step                                     Wall time
=======================================  =========================
whole ``.ci/run``                        139 s and 139 s (two runs)
unit tests (294)                         67 s
``signoff run signoff/prims.toml``       58 s
=======================================  =========================

The unit tests include 40 extracted mismatch samples of the capacitor
array through ``signoff sim``, and the ngspice runs of the bench tests. The
prims run includes its four planted faults, each of which remakes the
primitives in a copy of the project. The signoff time was taken apart from
the whole run, on two other cores of the same machine.

The configurations ``pga`` and ``rom`` do not exist yet, so their time is
not known.
