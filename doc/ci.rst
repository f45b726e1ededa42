CI
==

``.ci/run`` checks that the tools are on the path and that ``$PDK_ROOT``
holds sky130A, installs the package with its test extras, runs ``make test``
(the unit tests, every primitive drawn from source, and ``signoff run`` on
each configuration), and prints ``signoff/pending``.

Timing
------

Measured on 2 cores with ``taskset -c 0,1``, on 2026-12-21, in a fresh clone
with an empty HOME and a copy of the shared lock beside it.

=======================================  =========================
Step                                     Wall time
=======================================  =========================
whole ``.ci/run``                        51 s and 59 s (two runs)
unit tests                               22 s
``signoff run signoff/prims.toml``       18 s
=======================================  =========================

The configurations ``pga`` and ``rom`` do not exist yet, so their time is
not known.

The prims run includes its two planted faults, each of which remakes the
primitives in a copy of the project.
