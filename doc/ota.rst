OTA
===

The column amplifier's OTA is a single-ended telescopic cascode with an NMOS
input pair, NMOS cascodes and a low-voltage cascode PMOS mirror, all of
g5v0d10v5 devices. Its bias network sits in the column and is fed by 0.5 uA
sunk into IBIAS. The schematic is ``xschem/ota.sch`` with its symbol
``xschem/ota.sym``, drawn with the kit's symbols. Device sizes are not typed
into the schematic. They are parameters that ``python -m urbane.sizing.ota``
writes into ``xschem/ota_sizes.spice`` from the gm/ID tables, and
``make netlist`` turns the schematic into ``build/netlist/ota.spice`` with
every parameter evaluated to a number.

Ports
-----

======  =========  =============================================
Port    Direction  Meaning
======  =========  =============================================
INP     in         non-inverting input, tied to VREF in the column
INN     in         inverting input, the summing node
OUT     out        output
IBIAS   in         0.5 uA bias current, sunk into the cell
VDD     supply     3.3 V
VSS     supply     0 V, also the substrate
======  =========  =============================================

Circuit
-------

M1 and M2 form the input pair, with M2 on INN. M3 and M4 are the NMOS
cascodes, whose gate is VCN. M7 and M8 are the PMOS mirror, M9 and M10 its
cascodes with the gate VCP, and the mirror's gate is taken from the drain of
M9 so that M7 and M8 can run at 0.35 V. OUT is the drain of M4 and M10.

The tail M5 is 12 units of the IBIAS diode MB0, which gives 6 uA. MB1, one
unit, pulls 0.5 uA through MP1, a long PMOS diode whose gate voltage is VCP.
MP2, a copy of MP1, feeds 0.5 uA into MN3, a copy of the cascode at the same
current density, which sits on MN4, a long device in triode that drops 0.3 V
to the pair's common source VS. VCN therefore follows VS, and the pair's
drains stay 0.3 V above its sources over VREF, process and temperature. The
0.5 uA of that branch leaves VS through MB2, one more unit, so the pair keeps
the 6 uA of the tail. Two MIM units (C1, 80 fF in all) load OUT to hold the
phase margin in unity feedback (see below).

The supply current is 7.4 uA: 6 uA in the pair, 0.5 uA in each bias branch
and 0.5 uA of IBIAS.

Sizing
------

``make gmid`` sweeps one finger of 2 um of each device (nfet_g5v0d10v5,
pfet_g5v0d10v5, nfet_03v3_nvt) at every swept length over VGS (0 to 3.3 V in
25 mV), VDS (16 points from 0.05 V to 3.3 V) and VSB (9 points from 0 to
2 V), at tt (27 C), ss_hot (85 C), ff_cold (-40 C) and the slow and cold
crossing ss_cold (ss, -40 C). Two ngspice runs go at a time, each on one
thread, and the whole set takes about a minute. ``urbane.sizing`` reads the
tables and returns, for a gm/ID, a current, a swept length and a bias, the
width with gm, gds, VGS, VDSAT and the capacitances at that point. A length
that was not swept, a bias outside the sweep or a gm/ID that the device does
not reach is refused with the bound it crossed. Nothing is extrapolated.

``urbane.sizing.ota`` sizes at tt from these targets:

==================  ===========  =======  ===========================
Device              gm/ID (1/V)  L (um)   bias used for the table
==================  ===========  =======  ===========================
input pair          15           1.5      VDS 0.3 V, VSB at VS
NMOS cascode        12           1.5      drain at VREF
PMOS mirror         8            1.5      VSD 0.35 V
PMOS cascode        10           1.5      VSD from the mirror's VSG
tail unit           10           4        VDS at VS, 0.5 uA
==================  ===========  =======  ===========================

Each device is split into fingers of about the table's 2 um, each its own
device of nf = 1 with ``mult`` as the count, because a narrow finger carries
less current per um than a wide one (a 1.35 um finger carries 16 % less per
um than a 16.2 um device at the same bias). The input pair has an even count
for its common-centroid layout.

VREF is set at the slow and cold crossing. There the pair's VGS at 3 uA with
0.25 V of body bias is 1.081 V, so 0.25 V of tail headroom needs VREF of at
least 1.331 V. The port's range starts at 1.45 V, so VREF is 1.45 V. The
sizing then gives these points at tt:

==============  ======  =====  ======  ======  =====  ======
Device          W (um)  L      VGS     gm/ID   gm/gds VDSAT
==============  ======  =====  ======  ======  =====  ======
M1, M2          4x1.95  1.5    1.033   15.03   60.7   0.102
M3, M4          2x1.80  1.5    1.180   12.07   154    0.140
M7, M8          2x2.25  1.5    1.190   8.00    39.7   0.212
M9, M10         3x2.25  1.5    1.247   9.97    125    0.181
M5              12x1.35 4      0.960   10.06   110    0.149
==============  ======  =====  ======  ======  =====  ======

The bias network is sized from the same tables. MP1 and MP2 are 1.4 um by
16 um, MN3 0.6 um by 1.5 um, MN4 0.75 um by 16 um. The table above is the
output of ``python -m urbane.sizing.ota`` of 2026-12-21.

Cross-check of the sizing
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m urbane.sizing.check`` (2026-12-21) simulates the sized input
pair and PMOS mirror device alone at the bias that the sizing chose, with gm
taken as a central difference of the drain current over 2 mV of VGS, and
then the whole OTA's operating point.

==========  =========  ============  =========  ============
Device      target ID  simulated ID  target gm  simulated gm
==========  =========  ============  =========  ============
input pair  3.000 uA   3.020 uA      45.00 uS   44.66 uS
PMOS load   3.000 uA   2.907 uA      24.00 uS   23.62 uS
==========  =========  ============  =========  ============

``tests/test_ota_sizing.py`` holds both within 5 %. On the whole OTA in unity
feedback, VS is 0.418 V at tt and 0.341 V at ss, -40 C, so the tail keeps
0.34 V at the slow and cold crossing, and the pair's drains sit 0.31 V and
0.26 V above VS there.

Testbench
---------

``benches/ota.sp`` holds four copies of the OTA on their own supplies, so
that the supply current is that of one OTA with its IBIAS.

* Unity feedback, OUT loaded by 50 fF only, the state of R10 (INIT closed,
  S/H open).
* The loop of the column at x8: Cf of 40 fF from OUT to the summing node,
  Cin of 320 fF, 50 fF more at the summing node and 250 fF on OUT (CL and
  wiring).
* Open loop for noise, INN held at OUT's DC level through an inductor of
  1 GH and shorted to ground by 1 F.
* A loop of gain 8 built from a behavioural source, which sets OUT at each
  level of the swing while the open-loop gain is read in an AC run.

Loop gain is read by Tian's double injection (a voltage and then a current
injected at INN, two AC runs), which needs no assumption about the
impedances on either side of the break. The same formula gives the loop
gain of an RC network to within 0.1 % of the hand calculation
(``tests/test_ota_bench.py``). ngspice gives noise densities in V/sqrt(Hz),
which the same test checks against 4kTR of 1 kOhm.

The bench prints:

=================  ===========  =============================================
Figure             Unit         Meaning
=================  ===========  =============================================
``gain_db``        dB           loop gain at 10 Hz in unity feedback
``ugf_unity_mhz``  MHz          crossover in unity feedback at 50 fF
``pm_unity_deg``   deg          phase margin there
``ugf_x8_mhz``     MHz          crossover in the loop of the column at x8
``pm_x8_deg``      deg          phase margin there
``idd_ua``         uA           supply current, IBIAS included
``noise_1k_nv``    nV/sqrt(Hz)  input-referred noise density at 1 kHz
``noise_1m_nv``    nV/sqrt(Hz)  input-referred noise density at 1 MHz
``out_low_v``      V            lowest OUT with open-loop gain of 60 dB or more
``out_high_v``     V            highest such OUT
``swing_v``        V            the span between them
=================  ===========  =============================================

The swing is read at OUT levels 0.1 V apart, 0.05 V apart near the top, so
its ends carry that resolution. On a behavioural OTA whose gain is 80 dB
between 1.2 V and 2.6 V and 20 dB outside, the bench reads 1.25 V and
2.55 V, and an outside gain of 1010 or 990 puts the whole sweep in or out
of the span (``tests/test_ota_bench.py``).

Results on the schematic
------------------------

From ``signoff sim signoff/pga.toml ota --corner CORNER --schematic`` of
2026-12-21, at 3.3 V:

==================  ======  ======  =======  =========
Figure              tt      ss_hot  ff_cold  row
==================  ======  ======  =======  =========
gain (dB)           78.25   77.00   79.45    >= 74
PM unity (deg)      68.2    70.7    64.9     >= 60
PM x8 (deg)         89.2    89.3    89.0     >= 60
current (uA)        7.363   7.374   7.344    <= 8
UGF unity (MHz)     41.6    33.0    55.2
UGF x8 (MHz)        1.70    1.40    2.20
noise 1 kHz (nV)    377     417     328
noise 1 MHz (nV)    38.1    45.2    30.2
OUT low (V)         0.95    1.05    0.85
OUT high (V)        2.75    2.65    2.85
==================  ======  ======  =======  =========

The four rows are the project's own, beside the locked rows of
``signoff/pga.limits.toml``. Until the OTA's layout exists, signoff judges
them on the schematic and lists them as not met, so each stands in
``signoff/pending``. ``tests/test_ota_bench.py`` runs the same three
simulations and fails if any row is missed on the schematic, and the planted
fault ``ota_without_compensation`` (C1 removed) shows that it does: the
unity-feedback margin falls to 49.9 degrees at tt, 51.4 at ss_hot and 47.7
at ff_cold.

Phase margin
~~~~~~~~~~~~

Without C1 the crossover in unity feedback is 77 MHz at tt and 94 MHz at
ff_cold, close to the mirror pole and the cascode nodes, and the margin is
under 50 degrees. Two MIM units on OUT move the crossover to 42 MHz to
55 MHz. In the amplify phase OUT already carries about 290 fF, so the extra
80 fF slows the x8 loop by about 28 %, against a settling budget with
room for it.

Known limits
------------

* Only the three corners of the configuration have been run. The slow and
  cold crossing is run for the operating point only, and no run at 2.97 V
  exists yet.
* The 1/f noise of the input pair dominates below about 100 kHz (377 nV per
  root hertz at 1 kHz at tt). Its weight after CDS is a matter for the noise
  benches.
* The sizing reads tables of a 2 um finger. Devices drawn much narrower,
  such as MN3 and MN4, simulate away from the table, which the operating
  point shows (the pair's drains sit 0.31 V over VS at tt against the 0.3 V
  asked).
