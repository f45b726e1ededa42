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
M9 so that M7 and M8 can run at 0.45 V. OUT is the drain of M4 and M10.

The tail M5 is 13 units of the IBIAS diode MB0, which gives 6.5 uA. MB1, one
unit, pulls 0.5 uA through MP1, a long PMOS diode whose gate voltage is VCP.
MP2, a copy of MP1, feeds 0.5 uA into MN3, a copy of the cascode at the same
current density, which sits on MN4, a long device in triode that drops 0.3 V
to the pair's common source VS. VCN therefore follows VS, and the pair's
drains stay near 0.3 V above its sources over VREF, process and temperature
(0.25 V to 0.36 V over the corners run). The
0.5 uA of that branch leaves VS through MB2, one more unit, so the pair keeps
the 6.5 uA of the tail. C1, a MIM capacitor of 7 um by 7 um (102 fF at tt),
loads OUT so that the phase margin in unity feedback keeps some room for the
wiring of the layout and for INIT's on-resistance (see below).

The supply current is 7.9 uA: 6.5 uA in the pair, 0.5 uA in each bias
branch and 0.5 uA of IBIAS, against the 8 uA of the row ota_current.

Sizing
------

``make gmid`` sweeps one finger of each device (nfet_g5v0d10v5,
pfet_g5v0d10v5, nfet_03v3_nvt) at every swept length and at finger widths of
0.42, 1, 2 and 4 um, over VGS (0 to 3.3 V in 25 mV), VDS (16 points from
0.05 V to 3.3 V) and VSB (9 points from 0 to 2 V), at tt (27 C), ss_hot
(85 C), ff_cold (-40 C) and the slow and cold crossing ss_cold (ss, -40 C).
Two ngspice runs go at a time, each on one thread, and the whole set takes
about 3 minutes. ``urbane.sizing`` reads the tables and returns, for a
gm/ID, a current, a swept length, a finger width and a bias, the total width
with gm, gds, VGS, VDSAT and the capacitances at that point. A length that
was not swept, a finger width or a bias outside the sweep, or a gm/ID that
the device does not reach is refused with the bound it crossed. Nothing is
extrapolated.

The width axis is needed because a finger's current per um depends on its
width. At the PMOS mirror's bias a 2.65 um finger carries 7 % less per um
than a 2 um one, and a 1 um finger 30 % more. Between two swept widths the
currents, conductances and capacitances per um and the voltages are
interpolated linearly in log(width).

The current and the conductances are interpolated as logarithms between
grid lines of VSB, VDS and width, the capacitances and voltages linearly. In
weak and moderate inversion the current and gm at a fixed VGS change by
several times from one VSB line to the next (0.2 V apart), so a linear gm
beside a logarithmic current overstated gm/ID between lines. With the pair's
source at 0.475 V, between the lines at 0.4 V and 0.6 V, a pair sized for
gm/ID 21 at L = 1 um simulated at 18.9, 9 % short, and at gm/ID 18 still
6.5 % short. With both interpolated as logarithms the same check is within
3 % from gm/ID 15 to 19 (``tests/test_gmid.py`` holds a table whose current
and gm change sixfold between two VSB lines to its grid's gm/ID).

``urbane.sizing.ota`` sizes at tt from these targets:

==================  ===========  =======  ===========================
Device              gm/ID (1/V)  L (um)   bias used for the table
==================  ===========  =======  ===========================
input pair          18.5         1        VDS 0.3 V, VSB at VS
NMOS cascode        15           1        drain at VREF
PMOS mirror         8            1        VSD 0.45 V
PMOS cascode        14           1        VSD from the mirror's VSG
tail unit           10           4        VDS at VS, 0.5 uA
==================  ===========  =======  ===========================

Each device is split into fingers of about 2 um, each its own device of
nf = 1 with ``mult`` as the count, so that the schematic has the fingers
that the layout extracts to. The width of a finger and the count are
settled together against the table's width axis. The input pair has an even
count for its common-centroid layout. The cascodes and the mirror are 1 um
long because their nodes set the phase margin, and the gain comes from the
cascodes' high gm/ID and from the mirror's 0.45 V. The input pair sits near
the top of what the device reaches at 1 um (19.5), where its gm per unit of
gate capacitance is high, because the column's sampled noise and its x16
settling both improve with gm at a given load (``doc/noise.rst``, Margin
at x8). A shorter pair keeps its input capacitance, which loads the summing
node, lower than a 1.5 um pair at the same gm/ID.

VREF is set at the slow and cold crossing. There the pair's VGS at 3.25 uA
with 0.25 V of body bias is 1.027 V, so 0.25 V of tail headroom needs VREF of
at least 1.277 V. The port's range starts at 1.45 V, so VREF is 1.45 V. The
sizing then gives these points at tt:

==============  ======  =====  ======  ======  =====  ======
Device          W (um)  L      VGS     gm/ID   gm/gds VDSAT
==============  ======  =====  ======  ======  =====  ======
M1, M2          10x1.95 1      0.975   18.53   63.8   0.067
M3, M4          2x2.35  1      1.139   15.00   136    0.106
M7, M8          1x2.80  1      1.202   7.97    34.4   0.219
M9, M10         5x2.10  1      1.197   14.01   111    0.131
M5              13x1.40 4      0.962   10.01   149    0.147
==============  ======  =====  ======  ======  =====  ======

The bias network is sized from the same tables. MP1 and MP2 are 1.1 um by
16 um, MN3 0.55 um by 1 um, MN4 1 um by 16 um. The table above is the
output of ``python -m urbane.sizing.ota`` at commit 85e32ae.

Cross-check of the sizing
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m urbane.sizing.check`` (commit 85e32ae) simulates the sized input
pair and PMOS mirror device alone at the bias that the sizing chose, with gm
taken as a central difference of the drain current over 2 mV of VGS, and
then the whole OTA's operating point.

==========  =========  ============  =========  ============
Device      target ID  simulated ID  target gm  simulated gm
==========  =========  ============  =========  ============
input pair  3.250 uA   3.268 uA      60.12 uS   61.68 uS
PMOS load   3.250 uA   3.253 uA      26.00 uS   25.79 uS
==========  =========  ============  =========  ============

``tests/test_ota_sizing.py`` holds both within 5 %. Before the tables had a
width axis, the same check read 2.788 uA for a PMOS load of one 2.65 um
finger, 7 % low. On the whole OTA in unity feedback, VS is 0.476 V at tt and
0.381 V at ss, -40 C, so the tail keeps 0.38 V at the slow and cold
crossing, and the pair's drains sit 0.30 V and 0.25 V above VS there.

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

From ``signoff sim signoff/pga.toml ota --schematic`` at commit 85e32ae,
at 3.3 V:

==================  ======  ======  =======  =========
Figure              tt      ss_hot  ff_cold  row
==================  ======  ======  =======  =========
gain (dB)           76.97   75.48   78.79    >= 74
PM unity (deg)      70.2    72.1    67.5     >= 60
PM x8 (deg)         89.1    89.2    89.0     >= 60
current (uA)        7.882   7.897   7.860    <= 8
UGF unity (MHz)     46.3    36.7    62.1
UGF x8 (MHz)        2.13    1.73    2.78
noise 1 kHz (nV)    344     379     300
noise 1 MHz (nV)    30.6    36.1    24.3
OUT low (V)         0.95    1.05    0.85
OUT high (V)        2.70    2.55    2.80
==================  ======  ======  =======  =========

The four rows are the project's own, beside the locked rows of
``signoff/pga.limits.toml``. Until the OTA's layout exists, signoff judges
them on the schematic and lists them as not met, so each stands in
``signoff/pending``. The ROW/schematic items of ``signoff run`` fail CI if
any of them is missed on the schematic. The planted fault
``ota_drop_at_cascode_length`` runs ``signoff sim signoff/pga.toml ota
--schematic --corner tt`` on a patched copy and must see ``row ota_gain,
missed``. It draws MN4 at the
cascode's 1 um instead of 16 um, so the pair's drains fall almost to VS,
and the gain reads 47.4 dB at tt, 48.8 at ss_hot and 45.7 at ff_cold
(``signoff sim`` on a patched clone of commit e289b3d, the OTA of the noise
change; the other three rows stay met under the fault).

Phase margin
~~~~~~~~~~~~

The phase margin in unity feedback is set by the PMOS mirror pole and the
cascode nodes, against a crossover near 80 MHz. Without C1 the margin is
60.8 degrees at tt, 61.9 at ss_hot and 59.0 at ff_cold (the same bench on
the netlist with C1 taken out), for the OTA of 6 uA with its pair at gm/ID 15
and 1.5 um. C1 of 20 fF moved the crossover down by about a fifth and gave
4 to 6 degrees of margin for the wiring that the layout adds.

The OTA as it is now drawn has 44 % more gm and a pair with twice the gate
area, whose gate capacitance adds a pole and zero at the pair's common
source. With C1 of 20 fF its margin was 56 to 58 degrees, and a C1 of
5.5 um by 5.5 um (64 fF) brought the 50 fF bench back to 62.9 degrees at
ff_cold. In the column's own lightest state, INIT closed and S/H open with
only 10 fF of wiring on OUT and the x1 group on the bus, that design read
59.6, 61.4 and 56.7 degrees at tt, ss_hot and ff_cold, below the 60.6 degrees
of the earlier OTA at ff_cold (``doc/design_review.rst``, R22-4). One unit
of the hold capacitor was therefore moved into C1 (7 um by 7 um, 102 fF),
which leaves the load in the amplify phase, and so the settling and the
sampled noise, as they were, and gives 63.1, 64.3 and 60.6 degrees in that
state.

C1 also loads OUT in the amplify phase. The earliest design with 80 fF there and
1.5 um cascodes met the rows with more phase margin, but the review of the
design (``doc/design_review.rst``, O1 and O2) found that it took x16 settling
to 921 ns at ss_hot and made the carry-over at x16 worse. With the sizes of
2026-12-21 (before the noise change), a settling deck with ideal switches (a
75 mV step through S2 at x16, 125 mV at x8, 1 % band) gave these times from
the S2 edge:

=======  ======  ======  =======
Gain     tt      ss_hot  ff_cold
=======  ======  ======  =======
x8       365 ns  428 ns  293 ns
x16      660 ns  769 ns  529 ns
=======  ======  ======  =======

These were design runs with the schematic OTA and ideal switches and
capacitors, from the review's deck, which is not kept in the repository. The
column's own settle bench now times the OTA as drawn at 350, 465 and 249 ns
at x8 and 583, 783 and 406 ns at x16 (``doc/pga.rst``). More gm pays for the
larger load on OUT (C1 and 6 units of hold capacitor, against 20 fF and 5
units), which the column's noise needs.

Known limits
------------

* The present design has been run at the three corners of the
  configuration, at ff, 85 C and 2.97 V, where ota_gain reads 73.76 dB
  against 74 dB (73.60 dB for the OTA of 6 uA, listed under
  ``urbane:corner_crossings``), and at the slow and cold crossing for its
  operating point.
* ota_current is met at its nominal point (7.86 to 7.93 uA, the most at
  ff, 85 C and 3.63 V), but the extra 0.5 uA of tail leaves it 0.1 uA of
  room. Over 40 mismatch samples at tt the design of the same current read
  7.931 uA on average with a sigma of 0.228 uA, and 17 samples lay above
  8 uA (``urbane:ota_current_spread``).
* The 1/f noise of the input pair dominates below about 100 kHz (344 nV per
  root hertz at 1 kHz at tt).
* OUT reaches 2.55 V at ss_hot with 60 dB of open-loop gain, which is
  VREF + 1.1 V. The swing is not the output range row, which asks 1.2 V
  within 0.5 % of a straight line at x2 and is measured on the pga cell.
* The phase-margin bench loads OUT with 50 fF only, as the row asks. In the
  column, INIT's on-resistance and the summing node's capacitance add a pole
  in that loop, which lowers the margin to 60.6 degrees at ff_cold with
  10 fF of wiring (see Phase margin), and no row judges that state yet
  (``urbane:ota_init_margin``).
* The input pair's gate capacitance puts 37 fF on the summing node at tt,
  where the architecture's budget counts 15 fF (R22-5 in
  ``doc/design_review.rst``).
