CI
==

``.ci/run`` checks that the tools are on the path and that ``$PDK_ROOT``
holds sky130A, installs the package with its test extras, runs ``make test``
(every primitive drawn from source, the gm/ID tables, the OTA's netlist from
its schematic, the unit tests, ``make check-rings``, and ``signoff run`` on
each configuration), and prints ``signoff/pending``.

ngspice runs two OpenMP threads unless told otherwise. Four table sweeps,
two at a time on two cores, took 8.5 minutes that way, while two of them
take 15 s with one thread each, so every deck that the project runs itself
sets ``num_threads`` to 1.

Timing
------

Measured on 2 cores with ``taskset -c 0,1``, on 2026-12-22, in a fresh clone
of commit 55c0cd9 with an empty HOME and a copy of the shared lock beside
it, after the column's schematic and its benches were added. The noise
steps were timed apart, on the same two cores, at commit e744763.

=======================================  =========================
Step                                     Wall time
=======================================  =========================
whole ``.ci/run``                        699 s
unit tests (668)                         264 s
``signoff run signoff/pga.toml``         rows 83 s, faults 84 s
``make noise``                           11 s
``make noise-check``                     2.5 s
``make noise-design``                    49 s
``make taus``                            1.3 s
=======================================  =========================

The table sweep (``make gmid``, 12 tables) took 143 s at commit 1e4bb8e, and
the two signoff runs about 60 s (prims) and 80 s (pga) then. The unit
tests of the noise study's design values take about 40 s, nearly all of it
the loading of the combined model library by each ngspice run (7.5 s for
a deck that holds one resistor, on one core).

The unit tests include 40 extracted mismatch samples of the capacitor
array and three schematic runs of the OTA bench through ``signoff sim``,
and the ngspice runs of the other bench and sizing tests. The prims run
includes its four planted faults, each of which remakes the primitives in a
copy of the project, and the pga run its one fault (17 s of rows and 55 s
for the fault, at commit 1e4bb8e). The table sweep was timed apart from the
whole run then, on two other cores of the same machine, and the two signoff
times were read from the check times that each run prints.

The column's schematic
----------------------

A whole ``signoff run signoff/pga.toml`` took 149 s on 2 cores
(``taskset -c 0,1``) on 2026-12-22 at commit 21a559f, with the gain, settle
and supply benches at three corners and the OTA bench. Of that the rows took
75 s and the two planted faults 73 s, most of it the park fault's gain run at
tt in a copy of the project. One run of each column bench at ss_hot on one
core (``taskset -c 0``, ``signoff sim`` on the schematic) took:

=================  ==========
Bench              Wall time
=================  ==========
gain (140 lines)   29.2 s
settle             4.1 s
supply             1.4 s
=================  ==========

The gain bench was first run with a 5 ns step limit at the default reltol in
about 7 s, but its gain-change figures then moved by up to 0.6 mV with the
solver's settings, so it runs with a 1 ns step at reltol 1e-4.

The unit tests, 668 of them, took 248 s on six other cores of the same
machine, run by one pytest process, so on one core at a time. They now include
a gain run at tt through ``signoff sim`` (about 30 s) and the stand-in runs
of the three benches.

Mismatch, range and pixel benches
---------------------------------

A whole ``signoff run signoff/pga.toml`` took 414 s on 2 cores
(``taskset -c 0,1``) on 2026-12-22 at commit 88eedee, with the mismatch
bench's 40 samples at tt and the range and pixel benches at three corners
added. The rows took 336 s and the three planted faults 77 s. One run of
each new bench at ss_hot on one core (``taskset -c 0``, ``signoff sim`` on
the schematic) took:

=================  ==========
Bench              Wall time
=================  ==========
mismatch           12.1 s
range              13.0 s
pixel              13.3 s
=================  ==========

The whole ``.ci/run`` took 931 s on 2 cores (``taskset -c 0,1``) on
2026-12-22, in a fresh clone of commit a7aa73d with an empty HOME and a copy
of the shared lock beside it. Its 753 unit tests took 291 s, and the pga run
305 s of rows and 83 s of faults. The rows' values were the same as those of
the run at 88eedee to the last printed digit.

The 40 mismatch samples are about 240 s of one core, so they take about two
minutes of the whole run. The pixel bench first swept its second stand-in's
gate in 1 mV steps, and that dc sweep of the whole deck took 49 s of its 62 s.
The settled transfer is smooth enough that 10 mV steps change its figures by
less than 0.0001 %. ``make mc RUNS=500`` is kept out of CI: it took 18.7
minutes with ``JOBS=5`` on five cores (90 minutes of one core).

The ``rom`` configuration does not exist yet.

Noise benches
-------------

A whole ``signoff run signoff/pga.toml`` took 553 s on 2 cores
(``taskset -c 0,1``) on 2026-12-22, on the sources that were committed as
bb17337, before the two noise faults were added. The rows took 478 s and
the three planted faults then present 74 s. The noise benches add six
command runs, the trrandom bench at about 85 s a corner and the trnoise
bench at about 50 s a corner, each on one core.

The whole ``.ci/run`` took 24 min 9 s on 2 cores (``taskset -c 0,1``) on
2026-12-22, in a fresh clone of commit 6fc7eef with an empty HOME and a copy
of the shared lock beside it. Its 812 unit tests took 445 s, of which the
source spectra take about a minute and the known-source check and the noise
row's own test about 45 s and 85 s. The pga run now holds five planted
faults, and the two noise faults each remake the netlist and the ss_hot
noise sources and run the noise bench once. ``make noise-seeds`` is kept out
of CI: with ``SEEDS=8 JOBS=6`` it took 12 minutes on six cores.

Noise margin change
-------------------

The whole ``.ci/run`` took 45 min 7 s on 2 cores (``taskset -c 0,1``) on
2026-12-22, in a fresh clone of commit 6f0de5e with an empty HOME and the
shared lock beside it. Its 888 unit tests took 630 s, and the pga run
808 s of rows and 959 s of faults, as signoff printed them.

The gating noise bench now runs 288 noise lines, four times its earlier
length, so each of its three runs takes about 5 minutes of one core, and
the three planted noise faults and their unfaulted run each run it once more
at ss_hot through ``tests/test_noise_bench.py``, as does the unit test of
the row itself. The trnoise bench keeps 72 lines. The pga run has seven
planted faults. ``make noise-seeds SEEDS=8 JOBS=5`` took 28.5 minutes on five
cores and ``make noise-breakdown SEEDS=8 JOBS=6`` (72 lines then) 15 minutes
on six; neither is part of CI.

Schematic faults through signoff sim
------------------------------------

The whole ``.ci/run`` took 37 min 42 s (2262 s) on 2 cores (``taskset -c
0,1``) on 2026-12-22, in a fresh clone of commit 138c66b with an empty HOME
and the shared lock beside it, and ended green. Its 882 unit tests took
327 s, and the pga run 690 s of rows and 920 s of faults, as signoff printed
them; prims ended SIGNOFF PASS.

The six schematic faults now call ``signoff sim`` themselves, so the four
unit tests that re-ran the ota, gain, mismatch and noise benches are gone,
and the unit run fell from 630 s to 327 s. The faults take about as long as
before (959 s then), since each noise fault still runs the 288-line bench
once at ss_hot on its patched copy.

Column capacitor array
----------------------

The whole ``.ci/run`` took 39 min 51 s (2391 s) on 2 cores (``taskset -c
0,1``) on 2026-12-23, in a fresh clone of commit ee3861e with an empty HOME
and the shared lock beside it, and ended green. Its 937 unit tests took
345 s, and the pga run 809 s of rows and 903 s of faults, as signoff
printed them. prims ended SIGNOFF PASS with 6 s of rows and 42 s of faults.

A whole ``signoff run signoff/prims.toml`` took 70 s on 2 cores
(``taskset -c 4,5``) on the same day at that commit's layout, with
``pga_array``, its floating bench at three corners and five planted faults.
The unit tests add the 40 extracted mismatch samples of the floating bench
(about 4 s on eight cores) and the column layout's own tests. The column
sweep (``python -m urbane.study.column_sweep``, 124 cells, 15 s of DRC and
LVS on eight cores) is not part of CI.

Column with its drawn array
---------------------------

The whole ``.ci/run`` took 37 min 38 s (2258 s) on 2 cores (``taskset -c
0,1``) on 2026-12-23, in a fresh clone of commit 2fa0826 with an empty HOME
and the shared lock beside it, and ended green. Its 1119 unit tests took
345 s, and the pga run 676 s of rows and 934 s of faults, as signoff printed
them; prims ended SIGNOFF PASS with ``pga_array_pair`` among its cells.
``make check-sides`` runs after the sign-off in well under a second.

The study of the column with its extracted array is not part of CI. Its runs
were made on eight shared cores: ``signoff sim`` of the gain, settle,
supply, range, pixel, ota, mismatch and float_settle benches on the copy
took about 9 minutes with ``-j 2``, and ``python -m urbane.noise.seeds
--runs 8 --jobs 4`` on the copy about 40 minutes.
