Column amplifier
================

The ``pga`` cell is one column of the readout: a switched-capacitor amplifier
whose two input capacitors, Cin_a and Cin_b, take turns. While one holds the
reset level of the next row, the other moves the current row's reset-to-signal
difference onto Cf, so that OUT = VREF + (Cin/Cf)(Vrst - Vsig). The cell is
drawn as a schematic, ``xschem/pga.sch``, and has no layout yet, so every
row is judged on the schematic through its item ROW/schematic.

Schematic
---------

Every capacitor is a cap_mim_m3_1 of w = l = 4.32 um (39.96 fF in the kit's
model), each unit its own instance, so that each draws its own mismatch. The
sizes come from ``xschem/pga_sizes.spice``, which ``python -m
urbane.sizing.switches`` writes, and the OTA's from ``xschem/ota_sizes.spice``.
``make netlist`` writes ``build/pga.spice`` with every size as a number.

===================  ====================================  ==========================================
Element              Value                                 Device
===================  ====================================  ==========================================
Cin_a, Cin_b         groups 1, 1', 2, 4, 8 units a side    cap_mim_m3_1, bottom plates A*, B*
Cf                   1 unit, SUM to OUT                    cap_mim_m3_1, top plate on SUM
CL                   6 units, SHO to VSS                   cap_mim_m3_1
S1[k], S2[k]         one a group, PIX to its plate         nfet_03v3_nvt, 0.42 um by 0.5 um
P1[k], P2[k]         one a group and side, plate to VREF   nfet_03v3_nvt, 0.42 um by 0.5 um
INIT                 OUT to SUM                            nfet_g5v0d10v5, 0.42 um by 0.5 um
S/H                  OUT to SHO                            nfet_03v3_nvt, 0.42 um by 0.5 um
OTA                  VREF on INP, SUM on INN               the ``ota`` schematic with its bias
===================  ====================================  ==========================================

Bit k of S1, S2, P1 and P2 selects group 1, 1', 2, 4 and 8 for k = 0 to 4. S1
and P1 serve side a, S2 and P2 side b.

Ports
-----

===================  =========  ====================  ===========================================
Port                 Direction  Level                 Meaning
===================  =========  ====================  ===========================================
PIX                  in         0.8 V to 2.2 V        column bus
VREF                 in         1.45 V                OTA reference and reset level of OUT
OUT                  out        VREF to 2.8 V         OTA output
SHO                  out        as OUT                held output for the column ADC
S1[4:0], S2[4:0]     in         0 V or 3.3 V          input switches of side a and side b
P1[4:0], P2[4:0]     in         0 V or 3.3 V          park switches of side a and side b
INIT, SH             in         0 V or 3.3 V          reset across Cf, sample and hold
IBIAS                in         0.5 uA sunk           bias reference
VDD, VSS             supply     3.3 V, 0 V            VSS is also the substrate
===================  =========  ====================  ===========================================

Operation
---------

A line is 1.25 us. Row r has its reset sampled in line r and is transferred
in line r + 1, on side a (S1) for odd r and on side b (S2) for even r. Every
control edge takes 20 ns and is given by the time at which it starts.

=====================  =========  =============================================================
Edge                   Start      Rule
=====================  =========  =============================================================
P rises                20 ns      at least 50 ns after the code load's S edges
S/H rises              150 ns     INIT still holds unity feedback
P falls                300 ns     at least 60 ns before INIT starts to fall
INIT falls             360 ns
sampling side opens    380 ns
bus moves to signal    420 ns     at least 20 ns after the sampling switches are off
R read at SHO          580 ns     at least 180 ns after the sampling switches are off
transfer side closes   600 ns
S/H falls              1180 ns    complete at 1200 ns
code load, INIT rises  1220 ns    at least 20 ns after S/H has fallen
S read at SHO          1240 ns
bus moves to reset     1240 ns    the OTA is already in unity feedback
=====================  =========  =============================================================

A row keeps its gain code from its reset sampling to its transfer. The code
of row r is loaded at 1220 ns of line r - 1, only into the side that samples
row r, while the other side keeps the code of row r - 1 until its transfer
ends. The codes are x1 = {1}, x2 = {1, 1'}, x4 = {1, 1', 2}, x8 = {8} and
x16 = all groups. P1[k] parks group k of side a in every line in which side a
samples and its code leaves group k out, and P2[k] does the same for side b.
A group that holds a reset is therefore never parked, no S and P of one group
are high together, and the groups that a code change leaves are parked in the
line in which their side samples with its new set, while the new set is still
on the bus. A side does not park in the lines in which it transfers, so the
park edges of a line follow the sampling code alone, as in a steady run.

R is read 180 ns after the sampling switches are off, about three time
constants of the loop while every group floats (50 to 60 ns at ss_hot with
the drawn array on SUM, short of the plan's five), because the step that the sampling switches
leave on OUT depends on the code, and in the last line at an old code the
sampling side already has the new set (finding M1). The transfer side closes
20 ns later, so the amplify phase is 580 ns long.

``urbane.control`` turns a row file (``benches/*_rows.toml``, rows of gain
code, reset level, signal level and label) into the PWL sources of every
control line and of an ideal PIX source, or of the stand-in's gate FD with
``drive = "FD"``, and into a file of the instants at which R and S of each row
are read. ``make control`` writes them under ``build/control/``. Edge times
that break one of the rules above are refused with the rule named, and so are
an unknown code, a garbled row file and a missing one. A level on PIX must lie
within the port's 0.8 V to 2.2 V, because an input switch that is off conducts
once the bus falls below 0.8 V. A level on FD must lie within 2.08 V to
3.59 V, where the stand-in holds the bus within that range at tt, ss_hot and
ff_cold. A label must be one of ``LABELS`` in ``urbane.control``, from which
the measurements take the labels they read, with ``fill`` for a row that only
settles the column and ``supply`` for the line that the supply bench averages.
The message of each refusal names the row file and the row, the command exits
with status 1, and no file is written.

Switch sizes
------------

The charge that an input switch leaves on its floating plate when it opens is
not cancelled by S - R, because it comes back in S one line later, so it
sets the dark level. ``python -m urbane.sizing.switches`` simulates the charge
that a native switch of each candidate width leaves on its group's capacitance
when it opens from 2.1 V with a 20 ns edge, adds the charge that S/H leaves on
CL, and takes the widest width whose x16 dark level stays within 50 mV at tt,
ss_hot and ff_cold. Its estimate with the plates on an ideal ground is
-51.3 mV to -55.3 mV (6 units of CL) even at the minimum width of 0.42 um, so the minimum is
written and the file says that the estimate misses. The column settles its
summing node more slowly than that ground, and its own gain bench gives
-26.2 mV to -36.5 mV at x16 (table below). Wider input switches only add
charge, since the sampling time constant at 0.42 um is a few nanoseconds
against a 390 ns window.

The S/H switch was first 1 um wide. Its charge on CL added about 9 mV of dark
level at ff_cold, and the gain bench of 2026-12-22 at the default reltol read
-53.1 mV at x16 there. At 0.42 um the same run read -44.1 mV, and the x8 gain
error at ss_hot moved from +0.13 % to -0.09 %.

Benches
-------

Each bench is a plain deck in ``benches/`` that drives the cell from ideal
sources, except the pixel bench, and probes only its ports. ``[spice] options`` sets reltol to 1e-4
for the whole configuration, and the gain bench limits its step to 1 ns. At
the default reltol and a 5 ns step the gain-change figures moved by up to
0.6 mV from run settings alone, while at 1 ns they agree within 0.01 mV for
reltol 1e-4, 1e-5 and 1e-6 (ss_hot, 2026-12-22).

- ``gain`` runs the 145 rows of ``benches/gain_rows.toml`` in one run per
  corner. Dark rows (signal equal to the reset, 2.1 V) at every gain come
  first, two lines after each code change and one line before the next. They are the references of the
  two-point slopes, of the carry-over and of the gain changes. Bright rows
  (1 V at OUT) follow, three lines after any other bright row, because a
  bright row upsets the OTA for about three lines. Then one bright and two
  dark rows at x8 and x16, in range (1.2 V at OUT) and clipped (2.4 V asked),
  from an odd and an even line. Last comes the chain x1, x8, x1, x2, x4, x8,
  x16, x1, twice, three dark rows a code, so that the second pass makes every
  change from the other parity. ``python -m urbane.measure gain`` reads R and
  S of every row at SHO and prints the gain error of each gain (the mean of
  the two sides' slopes), the dark level of the worse side, the carry-over of
  each dark row in % of its bright row's step (the worse parity), and for each
  change the worst of the last row at the old code and the first and second
  rows at the new code, each less the dark reference of its code and side.
  Every single case is printed too.
- ``settle`` stretches the amplify phase by 3 us and times the last exit of
  OUT from a 10 mV band around its value 3 us after the S2 edge, for a 1 V
  step at x8 and at x16.
- ``supply`` averages the current of VDD, which also feeds IBIAS, over the
  fourth of four lines at x8 with 0.8 V at OUT.
- ``mismatch`` takes the two-point slope of each side at every gain from one
  run of 42 rows (``benches/mismatch_rows.toml``) and prints 100 (b/a - 1) in
  %. At each gain a dark row on each side is followed by a bright row on side
  a and, three rows later, one on side b (1 V at OUT), so that neither
  bright row follows the other's. signoff runs it for the 40 samples of the
  rows at tt, and ``make mc`` for 500.
- ``range`` sweeps the signal from the reset level (2.1 V) down by 0.95 V in
  38 steps of 25 mV at x2, which drives OUT past its top, and prints the
  widest span of S over which the transfer stays within 0.5 % of that span
  from its own least-squares line.
- ``pixel`` drives the column bus through the pixel stand-in (below) with
  the same timing, and prints the gain at x1 and x8 for a full-scale step,
  and the carry-over into the two dark rows after a 1.2 V bright row at x8
  from an odd and an even line.

Each measurement was checked once on a stand-in network in
``tests/cases/standin/`` (``tests/test_bench_standins.py``). An ideal
switched-capacitor amplifier with Cf of 40 fF/1.05 reads +4.98 % to +4.99 %,
where its closed-form gain with the amplifier's finite gain gives +4.98 % to
+5.00 %. With Cf halved it reads +99.9 % to +100.0 %, with SHO inverted
-200 %, and a 20 mV offset that exists only while S/H is open reads
+20.000 mV as dark level. A single RC reads its settling time within 0.1 ns
of 10 ns plus tau ln 100, and a doubled R doubles the tau part within 2 %.
Branch currents whose sum over a line is 12.04 uA read 12.053 uA.

The mismatch measurement was checked on the column itself, with one unit
changed in copies of ``build/pga.spice`` and the bench run without mismatch
at tt by the project's own ngspice (``tests/test_mismatch_bench.py``). Cin_b's
x1 unit made 1 % larger moved the x1 figure by +1.0001 %, Cin_a's made 1 %
smaller by +1.0105 % and 1 % larger by -0.9902 %, against +1, +1.0101 and
-0.9901 % for b/a. The unchanged column reads at most 0.007 % at any gain.

Results
-------

``signoff sim signoff/pga.toml gain settle supply range pixel ota mismatch
--schematic`` at commit d343cf0, on the schematic, and the two noise rows
from ``signoff run signoff/pga.toml`` at commit 9a11b2b (the gating noise
bench at 288 lines, the trnoise bench at 72). The mismatch rows are judged at
tt over 40 samples, and the table gives the larger in magnitude of
mean - 3 sigma and mean + 3 sigma.

==============================  ========  ========  ========  ===============
Row                             tt        ss_hot    ff_cold   Limit
==============================  ========  ========  ========  ===============
gain_error_x1 (%)               -0.010    -0.011    -0.026    ±3
gain_error_x2 (%)               -0.015    -0.022    -0.023    ±3
gain_error_x4 (%)               -0.038    -0.056    -0.036    ±3
gain_error_x8 (%)               -0.107    -0.349    -0.061    ±3
gain_error_x16 (%), stretch     -1.080    -3.417    -0.241    ±3, missed
dark_x1 (mV)                    -9.5      -7.8      -11.7     ±50
dark_x2 (mV)                    -15.7     -13.0     -19.6     ±50
dark_x4 (mV)                    -20.9     -17.5     -26.1     ±50
dark_x8 (mV)                    -2.3      -1.7      -3.7      ±50
dark_x16 (mV)                   -30.4     -26.0     -36.6     ±50
carry_x8_range_dark1 (%)        -0.001    -0.002    -0.000    ±0.1
carry_x8_range_dark2 (%)        -0.005    -0.003    -0.004    ±0.1
carry_x8_clip_dark1 (%)         -0.001    -0.003    -0.000    ±0.1
carry_x8_clip_dark2 (%)         -0.005    -0.001    -0.006    ±0.1
carry_x16_range_dark1 (%)       -0.001    -0.002    -0.000    ±0.1
carry_x16_range_dark2 (%)       -0.007    -0.017    -0.007    ±0.1
carry_x16_clip_dark1 (%)        -0.001    -0.003    -0.000    ±0.1
carry_x16_clip_dark2 (%)        -0.008    -0.039    -0.009    ±0.1
change_x1_x8 (mV)               -0.005    -0.010    -0.003    ±1
change_x8_x1 (mV)               +0.001    +0.003    +0.002    ±1
change_x4_x8 (mV)               -0.047    -0.037    -0.057    ±1
change_x16_x1 (mV)              -0.037    -0.015    -0.065    ±1
change_x1_x2 (mV)               +0.023    +0.019    +0.027    ±1
settle_x8 (ns)                  350       466       249       800
settle_x16 (ns), stretch        583       785       406       800
supply_current (uA)             7.89      7.91      7.87      12
mismatch_x1 (%), 3 sigma        +0.459    \-        \-        ±0.5
mismatch_x2 (%), 3 sigma        +0.289    \-        \-        ±0.5
mismatch_x4 (%), 3 sigma        +0.189    \-        \-        ±0.5
mismatch_x8 (%), 3 sigma        +0.177    \-        \-        ±0.5
mismatch_x16 (%), 3 sigma       +0.103    \-        \-        ±0.5
output_range (V), stretch       1.491     1.440     1.543     at least 1.2
pixel_gain_error_x1 (%), str.   -0.060    -0.150    -0.033    ±3
pixel_gain_error_x8 (%), str.   -0.181    -0.651    -0.077    ±3
pixel_carry_x8_dark1 (%), str.  -0.001    -0.003    +0.000    ±0.1
pixel_carry_x8_dark2 (%), str.  -0.307    -0.710    -0.100    ±0.1, missed
noise_x8 (uV)                   281.8     279.7     280.7     300
noise_x8_trnoise (uV), str.     318.8     302.7     263.7     300, missed
==============================  ========  ========  ========  ===============

The trnoise figures change from run to run. Over eight seeds the gating
figure averaged 288.2, 289.0 and 283.7 uV at commit 85e32ae (``doc/noise.rst``,
Figures); the schematic has not been run over seeds since the unit, the park
lines and the R reading changed, and the column with its extracted array
reads 282.6, 282.0 and 280.1 uV (Chosen design, below). With R read at 580 ns
the amplify phase is 80 ns shorter than at commit 85e32ae, and the x16 gain
error at ss_hot went from -2.17 % to -3.42 %.

The dark level is largest at x16, where all five input switches of a side
leave their charge, and smallest at x8, where one switch does. The x16 gain
error at ss_hot is the settling of its slowest loop, with a feedback factor
near 0.06. Against the sizes of commit e65f11f (pair at gm/ID 15 and 1.5 um,
6 uA, C1 of 20 fF, CL of 5 units) the x16 gain error at ss_hot moved from
-1.55 % to -2.17 % and x16 settling from 724 ns to 783 ns, because the load
on OUT grew faster than the gm, while the carry-over rows that missed at
ss_hot are now met.

Drawn array on the summing node
-------------------------------

The column's schematic carries only the OTA's gate on its summing node, while
the drawn array adds its plates' own capacitance, its lanes and shields and
the coupling between groups. ``python -m urbane.study.with_array`` writes a
copy of the column's netlist in which Cin_a, Cin_b and Cf are the extracted
``pga_array`` of ``signoff run signoff/prims.toml`` (pins mapped by name, DUM
and the substrate on VSS), with 3 fF from each group net and 5 fF from SUM to
VSS for the wiring that the column will add (finding M4), and a copy of the
configuration that simulates it. It refuses a missing or garbled extracted
netlist, an array without a group pin and a wiring load that is not a positive
capacitance. From the copy's own netlist it gives the summing node's load
beyond Cin and Cf at x8 with the other groups floating, 97.46 fF for the array
of commit 670904b at the model's nominal area term, which is the tt figure of
the row ``floating_load_x8`` (97.46 fF), and 124.77 fF with the wiring.

The copies below were simulated with ``signoff sim COPY.toml gain settle
supply range pixel ota mismatch float_settle --schematic`` on 2026-12-23. S
is the schematic and C the copy, and the mismatch rows are judged at tt over
40 samples.

Before any change
~~~~~~~~~~~~~~~~~

The column of commit faf3c94 (the 3.0 um by 6.2 um unit) with the array as it
was drawn at commit 0a32bc2, 20.00 um wide. The change rows, the carry-over
rows at x8 and x16 and the first x1 row after x16 miss:

========================  =========  =========  =========  =========  =========  =========
Row                            S:tt   S:ss_hot  S:ff_cold       C:tt   C:ss_hot  C:ff_cold
========================  =========  =========  =========  =========  =========  =========
gain_error_x1                -0.012     -0.014     -0.028     +0.114     +0.085     +0.134
gain_error_x2                -0.017     -0.025     -0.025     +0.002     -0.021     +0.015
gain_error_x4                -0.038     -0.055     -0.035     -0.015     -0.070     +0.009
gain_error_x8                -0.094     -0.216     -0.066     -0.102     -0.486     -0.000
gain_error_x16               -0.643      -2.19     -0.179      -1.10      -3.19     -0.325
settle_x8                       350        466        249        441        575        320
settle_x16                      583        785        406        649        864        457
supply_current                 7.89       7.91       7.87       7.89       7.90       7.87
mismatch_x1                  +0.459         \-         \-     +0.444         \-         \-
mismatch_x2                  +0.288         \-         \-     +0.355         \-         \-
mismatch_x4                  +0.196         \-         \-     +0.148         \-         \-
mismatch_x8                  +0.175         \-         \-     +0.286         \-         \-
mismatch_x16                 +0.104         \-         \-     +0.077         \-         \-
output_range                   1.49       1.44       1.54       1.44       1.34       1.49
dark_x1                       -9.46      -7.78      -11.7      -8.65      -6.89      -10.8
dark_x2                       -15.7      -13.0      -19.5      -14.2      -11.6      -17.5
dark_x4                       -20.9      -17.5      -26.0      -20.2      -17.3      -24.1
dark_x8                       -2.20      -1.56      -3.62      -4.14      -2.81      -5.83
dark_x16                      -30.4      -26.1      -36.6      -29.7      -25.6      -34.8
carry_x8_range_dark1         -0.008     -0.011     -0.008     -0.130     -0.198     -0.063
carry_x8_range_dark2         -0.008     -0.008     -0.011     -0.128     -0.201     -0.063
carry_x8_clip_dark1          -0.008     -0.011     -0.006     -0.092     -0.142     -0.044
carry_x8_clip_dark2          -0.007     -0.006     -0.010     -0.089     -0.150     -0.045
carry_x16_range_dark1        -0.008     -0.008     -0.005     +0.106     +0.163     +0.048
carry_x16_range_dark2        -0.011     -0.019     -0.010     +0.104     +0.128     +0.046
carry_x16_clip_dark1         -0.007     -0.009     -0.004     +0.070     +0.105     +0.031
carry_x16_clip_dark2         -0.011     -0.041     -0.011     +0.066     -0.096     +0.028
change_x1_x8                 -0.073     -0.122     -0.082      -1.53      -2.34     -0.731
change_x8_x1                 -0.036     -0.047     -0.056      -1.40      -2.08     -0.685
change_x4_x8                 -0.096     -0.218     -0.080      -1.60      -2.53     -0.736
change_x16_x1                +0.046     +0.047     +0.039      -2.57      -2.43      -2.73
change_x1_x2                 -0.019     -0.023     -0.023     -0.368     +0.545     -0.185
pixel_gain_error_x1          -0.061     -0.152     -0.034     -0.018     -0.286     +0.104
pixel_gain_error_x8          -0.144     -0.465     -0.075     -0.211     -0.905     -0.020
pixel_carry_x8_dark1         -0.001     -0.004     -0.000     -0.004     -0.015     -0.001
pixel_carry_x8_dark2         -0.301     -0.705     -0.097     -0.304     -0.715     -0.097
========================  =========  =========  =========  =========  =========  =========

The float_settle bench holds S2 off, so OUT settles after the sampling side
opens with no transfer behind it, and prints OUT at 1200 ns less OUT at the R
reading for each code (finding M1). At ss_hot the copy read -0.72, -0.20,
+0.32, -0.82 and +1.36 mV at x1, x2, x4, x8 and x16, 2.18 mV apart, against
0.14 mV apart on the schematic. R then still held part of the sampling
switches' step, which depends on the code, and in the last line at an old
code the sampling side already has the new set. The cases of the gain bench
show the second mechanism: every change to x1 after x16 moved the first x1
row by -2.2 to -2.7 mV, most at ff_cold, whichever line the change was
written in. With a shared P, the groups that the side taking the new code
first leaves keep floating at the bus level of its last old-code row until
the other side's transfer ends, and the first park moves them by about
0.65 V while the same side's x1 group already holds its reset. The array
couples adjacent groups of one side by 0.17 fF (A1 to A1P) to 0.49 fF (A4 to
A8), and 0.17 fF x 0.65 V / 42 fF is 2.6 mV at OUT.

The review of the change (``doc/design_review.rst``, K2) found that each of
the gain bench's side-b dark references was then followed by a code change,
so it carried the last-row error of that change. Against clean references
change_x1_x8 and change_x8_x1 read -0.13 and +0.15 mV at ss_hot, the
carry-over rows -0.011 % (x8) and -0.009 % (x16), while the last x16 row
before x1 read -2.00 mV and the first x1 row after it -1.89 mV. The two
mechanisms above are therefore real, and the misses of the other change
rows and of the carry-over rows in the table were mostly that bias. The
bench now has a row of the reference's own code after each reference pair.

The means over seeds 1 to 8 of noise_x8 on this copy (``python -m
urbane.noise.seeds --netlist build/wa0/pga.spice``) are 283.8, 283.5 and
281.6 uV at tt, ss_hot and ff_cold, with errors of 3.6, 3.4 and 4.0 uV, so
the array's load did not raise the noise as finding M2 estimated. The trnoise
bench's means are 268.9, 285.5 and 277.9 uV.

Attempts
~~~~~~~~

Every attempt gives each side its own park lines, P1[4:0] and P2[4:0] (see
Operation), which park the groups that a code change leaves while their side
samples with its new set. With per-side parks alone the first x1 row after
x16 reads -1.38, -2.04 and -0.68 mV at tt, ss_hot and ff_cold, the rest being
R's settling. The three attempts differ in the edges that let R settle. The
figures are from the gain bench on the copy of the array of commit 0a32bc2,
run with the project's own ngspice on the decks that signoff wrote, with the
control sources of each attempt.

==========================  =======================  =======================  =======================
Figure at ss_hot            1: INIT opens after S    2: R at 580 ns           3: INIT, S, P 40 ns
                            (400 ns)                 (chosen)                 earlier, R at 540 ns
==========================  =======================  =======================  =======================
worst change row (mV)       -0.49                    -0.50                    -0.50
change x8 to x16 (mV)       +0.84                    +1.44                    +1.40
worst carry-over row (%)    -0.049                   -0.094                   -0.80
dark_x16 (mV), ff_cold      -48.7 (schematic -55.9)  -35.2                    -35.2
gain_error_x16 (%)          -3.18                    -4.78                    -3.90
noise_x8 means (uV)         291.3, 289.7, 289.9      282.6, 282.0, 280.1      not run
==========================  =======================  =======================  =======================

In attempt 1 the sampling side opens while INIT still holds the loop, so
INIT's loop takes the switches' step and only INIT's own step, the same at
every code, reaches R. The switches' charge then stays on the held plates in
full, and the dark level at x16 missed its 50 mV at ff_cold on the schematic,
while sampling the reset in unity feedback raised the noise means by 6 to
8 uV. In attempt 3 the INIT loop has 40 ns less to take a bright row's S off
the summing node, and the second dark row after a clipped bright row at x16
missed by eight times. Its noise was not run. Attempt 2 reads R 180 ns after
the sampling switches are off and shortens the amplify phase from 660 ns to
580 ns, which costs the x16 gain error, a stretch row, 1.6 % at ss_hot.

The attempts were run with a first form of the per-side rule, which parked a
side's unused groups in every line, and with the bench's earlier references
(K2), so their change and carry figures carry that bias. The review then
found that the first form put the transferring side's park edges into lines
sampled at x16 (K1), and each side now parks only in the lines in which it
samples. The chosen design below is run with that rule and clean references.

Chosen design
~~~~~~~~~~~~~

Attempt 2 with each side parking only in its sampling lines and the array of
commit 670904b (20.10 um wide, see ``doc/capcc.rst``), at commit d343cf0.
Every row is met on the schematic and on the copy, except the stretch rows
gain_error_x16 (-3.42 % and -4.79 % at ss_hot), settle_x16 on the copy
(864 ns at ss_hot) and pixel_carry_x8_dark2:

========================  =========  =========  =========  =========  =========  =========
Row                            S:tt   S:ss_hot  S:ff_cold       C:tt   C:ss_hot  C:ff_cold
========================  =========  =========  =========  =========  =========  =========
gain_error_x1                -0.010     -0.011     -0.026     +0.122     +0.094     +0.140
gain_error_x2                -0.015     -0.022     -0.023     +0.008     -0.021     +0.019
gain_error_x4                -0.038     -0.056     -0.036     -0.015     -0.120     +0.019
gain_error_x8                -0.107     -0.349     -0.061     -0.181     -0.858     +0.006
gain_error_x16                -1.08      -3.42     -0.241      -1.78      -4.79     -0.458
settle_x8                       350        466        249        441        574        319
settle_x16                      583        785        406        649        864        457
supply_current                 7.89       7.91       7.87       7.89       7.90       7.87
mismatch_x1                  +0.459         \-         \-     +0.413         \-         \-
mismatch_x2                  +0.289         \-         \-     +0.281         \-         \-
mismatch_x4                  +0.189         \-         \-     +0.186         \-         \-
mismatch_x8                  +0.177         \-         \-     +0.151         \-         \-
mismatch_x16                 +0.103         \-         \-     +0.082         \-         \-
output_range                   1.49       1.44       1.54       1.44       1.34       1.49
dark_x1                       -9.51      -7.84      -11.7      -9.46      -8.06      -11.2
dark_x2                       -15.7      -13.0      -19.6      -15.4      -13.2      -18.0
dark_x4                       -20.9      -17.5      -26.1      -20.9      -18.1      -24.5
dark_x8                       -2.28      -1.72      -3.68      -4.95      -4.08      -6.20
dark_x16                      -30.4      -26.0      -36.6      -30.3      -26.2      -35.2
carry_x8_range_dark1         -0.001     -0.002     -0.000     -0.002     -0.004     -0.001
carry_x8_range_dark2         -0.005     -0.003     -0.004     -0.003     -0.005     -0.003
carry_x8_clip_dark1          -0.001     -0.003     -0.000     -0.002     -0.004     -0.001
carry_x8_clip_dark2          -0.005     -0.001     -0.006     -0.004     -0.008     -0.004
carry_x16_range_dark1        -0.001     -0.002     -0.000     -0.002     -0.003     -0.001
carry_x16_range_dark2        -0.007     -0.017     -0.007     -0.007     -0.042     -0.005
carry_x16_clip_dark1         -0.001     -0.003     -0.000     -0.002     -0.004     -0.001
carry_x16_clip_dark2         -0.008     -0.039     -0.009     -0.011     -0.094     -0.007
change_x1_x8                 -0.005     -0.010     -0.003     -0.012     -0.028     -0.005
change_x8_x1                 +0.001     +0.003     +0.002     +0.009     +0.025     +0.002
change_x4_x8                 -0.047     -0.037     -0.057     -0.120     -0.225     -0.065
change_x16_x1                -0.037     -0.015     -0.065     -0.173     -0.335     -0.087
change_x1_x2                 +0.023     +0.019     +0.027     +0.057     +0.102     +0.032
pixel_gain_error_x1          -0.060     -0.150     -0.033     -0.002     -0.246     +0.111
pixel_gain_error_x8          -0.181     -0.651     -0.077     -0.329      -1.32     -0.026
pixel_carry_x8_dark1         -0.001     -0.003     +0.000     -0.001     -0.005     -0.000
pixel_carry_x8_dark2         -0.307     -0.710     -0.100     -0.308     -0.714     -0.100
========================  =========  =========  =========  =========  =========  =========

On the copy the float_settle bench reads -1.85, -1.75, -1.65, -1.83 and
-1.42 mV at ss_hot, 0.43 mV apart. OUT drifts by the same 1.4 to 2.0 mV at
every code and corner from the R reading to the end of the amplify phase with
S2 off, which the change rows do not see. The loop's phase margin with INIT
closed, S/H open, the x1 group on the bus and 10 fF on OUT (finding O3, ``python -m
urbane.study.init_margin``) reads 70.3, 69.5 and 70.0 degrees on the copy at
tt, ss_hot and ff_cold, against 63.1, 64.3 and 60.7 degrees on the schematic,
which agrees within 0.1 degree with the run that ``doc/ota.rst`` gives. At
the slow and cold crossing (ss, -40 C, a copy of the configuration with that
corner added) the gain and settle benches meet every row on the copy:
gain_error_x16 -0.76 %, settle_x8 363 ns, settle_x16 530 ns, the change rows
within 0.09 mV, the carry-over rows within 0.008 % and dark_x16 -31.0 mV.

The means over seeds 1 to 8 of noise_x8 on this copy (``python -m
urbane.noise.seeds --netlist build/wf/pga.spice``) at commit d343cf0 are
282.6, 282.0 and 280.1 uV at tt, ss_hot and ff_cold, with errors of 3.8, 3.9
and 4.0 uV, each more than two errors inside the row's 300 uV, and the same
to 0.1 uV as with the first form of the per-side rule at commit 9a11b2b. The
trnoise bench's means are 290.4, 293.4 and 275.1 uV (276.8, 282.7 and
276.2 uV in the run at 9a11b2b, since trnoise does not repeat). The noise means of attempt 1 are on the copy of
the array of commit 0a32bc2, with the same seeds.

The change from x8 to x16, which no row judges, reads +0.40 mV at ss_hot on
the copy (+0.11 and +0.21 mV at tt and ff_cold). It read +1.44 mV with the
first form of the per-side rule and the earlier references.

Carry-over into the second dark row
-----------------------------------

The second dark row after a bright row is sampled on the side that has just
transferred the bright row. In that line S/H closes at 150 ns and returns the
bright row's S from CL onto OUT while INIT holds the OTA in unity feedback,
so the OTA must take CL (S - VREF) off OUT and settle the summing node again
before the sampling side opens at 380 ns. What SUM still carries then is
stored on Cin and comes back on Cf in the transfer, and the row reads
-(Cin/Cf) times that error, in % of the bright row's step.

With the OTA of commit e65f11f (pair at gm/ID 15 and 1.5 um, 6 uA, CL of 5
units) this missed at ss_hot: -0.107 % at x8 clipped, -0.211 % at x16 in
range and -0.321 % at x16 clipped. With the OTA of commit 85e32ae the rows
read -0.006 %, -0.019 % and -0.039 % there, and every carry-over row is met
at the three corners (Results). The table compares the two for the clipped
bright row at x16 at ss_hot, against an all-dark line at the same instant.
The figures come from a copy of the gain bench that also writes SUM and the
OTA's inner nodes, run with ``signoff sim --schematic`` on 2026-12-22. Its
carry-over figures equal those of the gain bench, and the copy is not kept in
the repository, since a bench probes only ports.

============================================  ===========  ===========
Figure (x16 clipped, ss_hot)                  e65f11f      85e32ae
============================================  ===========  ===========
SHO - VREF before S/H closes                  1.710 V      1.721 V
charge on CL (nominal unit)                   342 fC       413 fC
peak of OUT above the dark line               770 mV       685 mV
peak of SUM above the dark line               255 mV       262 mV
one side of the pair above 95 % of the tail   25 ns        39 ns
OUT back within 1 mV of the dark line         313 ns       262 ns
SUM above the dark line at 300 ns             4.71 mV      2.06 mV
time constant of SUM after slewing            24.7 ns      15.9 ns
SUM above the dark line at 379 ns             0.356 mV     0.042 mV
VCP and VCN off the dark line at 379 ns       +3.1, -2.4   +4.0, -3.5
                                              mV           mV
-16 times SUM's offset, in % of the step      -0.335 %     -0.039 %
carry_x16_clip_dark2 (gain bench)             -0.321 %     -0.039 %
============================================  ===========  ===========

The new OTA slews longer, because CL holds more charge while the tail grew by
8 %, and its bias nodes end further off. The difference is made in the linear
settling that follows: over the 60 ns from 300 ns until INIT starts to fall,
exp(-60/24.7) leaves 8.8 % of SUM's error and exp(-60/15.9) leaves 2.3 %. A
1 mV step on PIX in the same state (INIT and S/H closed, side b at x16,
ss_hot) gave the same time constants on the OTA of e65f11f and on the sizes
first tried for the change (pair at gm/ID 21 and 1 um, mirror at gm/ID 6).
With the old OTA's devices replaced one group at a time in that deck, the
time constant fell from 24.7 ns to 18.0 ns with the new input pair and to
16.3 ns with the extra 0.5 uA of tail as well, while the mirror, the
cascodes, the bias network, C1 and CL each moved it by less than 1.5 ns. The
bias nodes do not set the error: at x8 clipped the new OTA's VCP and VCN are
5 mV and 4 mV off at 379 ns while SUM is 7 uV off, which agrees with the
bypass capacitors tried below. The estimate -(Cin/Cf) times SUM's offset at
379 ns agrees with the bench within 5 % wherever the figure exceeds 0.02 %,
and reads slightly high because the sampling switches open from 380 ns to
400 ns while SUM still falls.

At ff, 85 C and 2.97 V with high passives, a crossing outside the
configuration's corners, the x16 second dark rows read -0.180 % in range and
-0.219 % clipped on the OTA of e65f11f, and -0.038 % and -0.051 % on that of
85e32ae (Corner crossings).

Before the OTA was resized, these attempts were recorded on the gain bench at
ss_hot on 2026-12-22:

====================================================  =========================================
Change                                                x16 second dark row, range and clipped
====================================================  =========================================
design as drawn (default reltol, 5 ns step)           -0.186 %, -0.290 %
INIT 1 um, 2 um, 4 um wide (same settings)            -0.32 % to -0.43 %, -0.46 % to -0.58 %
200 fF, then 1 pF, from VCP to VDD and VCN to VSS     -0.179 % and -0.196 %, -0.279 % and -0.299 %
====================================================  =========================================

A wider INIT also made the gain changes worse (x8 to x16 up to 3.9 mV) and
moved the dark level at x16 by up to +118 mV, since its injection at 360 ns
has not settled on the summing node when the sampling side opens 20 ns later.
The bypass capacitors were ideal elements in a copy of the netlist, tried to
test the bias nodes as the cause, and they do not explain it. Closing S/H
earlier than 150 ns would leave the reset loop more time, but it changes the
operation table and needs its own review.

Pixel stand-in
--------------

``benches/pixel_standin.spice`` is a bench subcircuit and never part of a
signed-off cell. An nfet_g5v0d10v5 source follower (w = 1.18 um, l = 0.5 um)
has its gate on FD, driven by the bench, its drain on its own supply VPIX,
and its source on a 2.3 kOhm wire into 5.5 pF of column bus, with an ideal
15 uA sink on the bus end, where the column's current source sits. VPIX is
3.7 V, because a 2.1 V bus needs the gate at 3.54 V at tt and at 3.61 V at
ss, 85 C. The supply bench does not include it.

==========  ============  ============  ==============================
Corner      gm at 2.1 V   gm at 0.9 V   (1/gm + 2.3 kOhm) 5.5 pF
==========  ============  ============  ==============================
tt          99.2 uS       102.9 uS      68.1 ns
ss, 85 C    81.7 uS       84.8 uS       80.0 ns
ff, -40 C   126.8 uS      132.3 uS      56.0 ns
==========  ============  ============  ==============================

The figures are from operating points of the stand-in alone, run on
2026-12-22 with ngspice and the combined models (the deck of
``tests/test_pixel_standin.py`` with the corner and gate level changed), with
the gate at 3.55 V and 2.14 V and the bus where the follower puts it (2.108 V
and 0.903 V at tt).
``tests/test_pixel_standin.py`` holds gm and the current at tt and a 2.1 V
bus to 100 uS and 15 uA within 5 %. In the pixel bench at tt the 1.2 V
fall of the x1 bright row slews the bus at 2.69 V/us between 80 % and 20 %
of the step, where 15 uA into 5.5 pF gives 2.73 V/us.

The pixel bench's rows are gate levels (``drive = "FD"`` in
``benches/pixel_rows.toml``). A second stand-in in the same deck, off the
bus, has its gate swept by a dc analysis, and the measurement takes each
row's bus levels from that settled transfer, so the gain and carry-over are
judged against where the bus would settle, and incomplete settling counts
against the column. The full-scale steps are 1.2 V at x1 and 0.15 V at x8
at tt (1.187 V and 0.148 V at ss_hot, 1.215 V and 0.152 V at ff_cold). The
carry-over is given in % of the gain times the bright row's bus step, not of
the clipped step at OUT, since the bus's own settling is what it measures.

Odd/even mismatch
-----------------

The kit draws a cap_mim_m3_1's area term with a relative sigma of
sw_mm_cmim / sqrt(area), 4.7e-3 / 4.47 um = 0.105 % for the 40 fF unit, and
every unit is its own instance. Cf is common to both sides, so b/a at gain N
compares N units with N units, with a sigma of sqrt(2 / N) times 0.105 %.
The switches' mismatch changes their injection, which the two-point slope
cancels.

=====  ==========  ==========  ======================  ======================
Gain   sigma of    3 sigma of  40 samples at tt        500 samples at tt
       b/a         b/a         mean, sigma, worst      mean, sigma, worst
=====  ==========  ==========  ======================  ======================
x1     0.149 %     0.446 %     +0.033, 0.142, +0.459   +0.006, 0.151, +0.459
x2     0.105 %     0.315 %     +0.010, 0.093, +0.289   +0.005, 0.104, +0.318
x4     0.074 %     0.223 %     +0.016, 0.060, +0.195   +0.001, 0.076, +0.230
x8     0.053 %     0.158 %     +0.006, 0.057, +0.176   +0.006, 0.056, +0.173
x16    0.037 %     0.111 %     +0.004, 0.034, +0.105   0.000, 0.038, -0.113 
=====  ==========  ==========  ======================  ======================

Figures are in %, and worst is whichever of mean - 3 sigma and mean + 3 sigma
is larger in magnitude, as signoff's 3sigma statistic judges it. The 40
samples are those of ``signoff run signoff/pga.toml`` of 2026-12-22 on the
sources of commit 2ed1c6d, and the 500 those of ``make mc RUNS=500 JOBS=5``
on the same sources (18.7 minutes on five cores, 90 minutes of one core).
The first 40 of the 500 are the same draws as the row's 40. Over 500 samples
every sigma is within 7 % of the kit's expectation, and ``build/mc/`` holds
the histograms.

The x1 row is at the kit's limit. 0.446 % of random spread leaves 0.054 %
for the mean, and a 40-sample sigma spreads by about 11 % (one sigma) around
the true one, so a draw of 40 misses 0.5 % for about one seed set in eight.
The seed is signoff's, and neither it nor the order of the instances in the
schematic is chosen to move a figure. Without mismatch the column reads
0.003 % at x1 and at most 0.007 % at any gain, which is the systematic part
that the schematic leaves, from the order in which the two sides' bright rows
are taken. The layout must keep its a/b difference at x1 under 0.01 fF.

Output range
------------

The range bench reads S at x2 over the sweep. OUT is straight within 0.5 %
from its dark level, 1.46 V, to 2.90 V at ss_hot, above the 2.8 V of the port
table, and the top end bends as the PMOS cascodes leave saturation. At
2.97 V the span falls short of 1.2 V, as the plan expects
(``signoff sim signoff/pga.toml range --schematic --at vdd=2.97`` at commit
85e32ae; the OTA of commit 2ed1c6d read 1.143, 1.045 and 1.194 V):

==========  ===========  =============
Corner      span         top of span
==========  ===========  =============
tt          1.143 V      2.605 V
ss_hot      1.092 V      2.552 V
ff_cold     1.194 V      2.658 V
==========  ===========  =============

Corner crossings
----------------

The gain bench was run once at ff, 85 C and 2.97 V with high passives, a
crossing that the configuration's corners do not cover, with a copy of the
configuration that adds that corner (outside CI, on 2026-12-22 at commit
85e32ae). Every row of the bench is met: gain error -0.26 % at x1, -1.02 %
at x8 and -2.70 % at x16, the second dark rows at most -0.051 %, and the
gain changes within 0.31 mV. At that crossing ota_gain reads 73.76 dB
against 74 dB (73.60 dB for the OTA of commit e65f11f). At ss_hot and
2.97 V the x16 gain error is -2.94 % and x8 -1.09 %. A first form of the
change with its PMOS mirror at gm/ID 6 and 0.5 V read -3.37 % at x16 at the
crossing, which is why the mirror kept its 0.45 V. The slow and cold
crossing and passives against transistors are not run
(``urbane:corner_crossings``).

Carry-over through the stand-in
-------------------------------

The pixel bench's carry-over rows follow one bright row that steps the bus by
1.2 V at x8, so OUT clips, and every figure in this section is for that row.
The bus moves from the bright row's signal straight to the reset of the row
two lines later, which is sampled on the same side 390 ns after the move
starts, so the second dark row after it carries what the bus has not
settled. The first dark row reads under 0.005 %, and the second
-0.301 % at tt, -0.702 % at ss_hot and -0.097 % at ff_cold at commit 85e32ae,
against the stretch row's 0.1 % (Results). The OTA of commit 2ed1c6d read
-0.313 %, -0.757 % and -0.098 %.

The bus time constant gives exp(-390 / 68.1) = 0.33 % at tt,
exp(-390 / 80.0) = 0.76 % at ss_hot and exp(-390 / 56.0) = 0.095 % at
ff_cold, which the figures of commit 2ed1c6d followed within 0.02 % of the
step. The OTA as drawn reads up to 0.06 % less than the bus alone at
ss_hot. The same rows were run with the reset window widened, every edge
from P's fall onward and the line moved later by the same time
(``python -m urbane.control
benches/pixel_rows.toml -o build/control/pixel --widen NS``, then
``signoff sim signoff/pga.toml pixel --schematic --corner tt,ss_hot``, on
2026-12-22 at commit 2ed1c6d):

=============  ==========  ==========
Reset window   tt          ss_hot
=============  ==========  ==========
390 ns         -0.313 %    -0.757 %
510 ns         -0.050 %    -0.158 %
560 ns         -0.023 %    -0.083 %
=============  ==========  ==========

For this clipped row a window of about 550 ns meets 0.1 % at ss_hot, where
the two runs give a time constant of 77.6 ns, and 470 ns at tt. With the
1.25 us line kept, those 160 ns must come out of the amplify phase, which
lasted 660 ns from the transfer edge to the fall of S/H then (580 ns now)
while x16 already needs 724 ns to settle at ss_hot, or the bus must be
faster, which for the clipped row is the pixel array's matter and not the
column's.

A bright row within the x8 range carries a larger share into the second
dark row. S/H returning the bright row's S onto OUT at 150 ns of that row's
line (Carry-over into the second dark row) also steps SUM, and the sampling
side's Cin, on the bus since the code load, couples that step onto the bus
while the follower is still pulling it up from the bright row's signal. The
bus is then further from its level at the reset sample than its own
settling would leave it. This share follows the previous row's output
rather than its bus step, so it weighs most on a row within the range, and
the clipped row hides it. For such a row the
wider window alone does not meet 0.1 % at ss_hot. The pixel bench has no
carry-over row within the range. The row stays a stretch row, missed, in
``signoff/pending``.

Planted faults
--------------

Each schematic fault's [[fault]] entry calls ``signoff sim`` on the patched
copy at one corner where the clean copy meets every row that the bench
prints, and names the row that the fault must miss; ``signoff sim`` exits 1
and prints ``row NAME, missed on the schematic`` for a missed row. No unit
test re-judges a row. The figures below were read from the faults' logs of
``signoff run signoff/pga.toml --only faults`` after the entries moved to
``signoff sim`` (602 s on eight cores), where five of the six faults were
caught.

``tests/faults/cin_b_fifteen_units_schematic.patch`` draws Cin_b's group of
eight with seven units in the schematic. Its [[fault]] entry runs
``signoff sim signoff/pga.toml mismatch --schematic --corner tt --samples 2``
and must see ``row mismatch_x16, missed``. Under the fault the row mismatch_x16
reads -6.27 % (the worse of mean - 3 sigma and mean + 3 sigma over the two
samples), where a missing unit of sixteen gives -6.25 %, and is missed. The plan's
fault of the same name, which must fail LVS and the extracted row, needs the
layout and stands in ``signoff/pending``.


``tests/faults/ota_pair_small.patch`` draws the OTA's input pair with one
finger a side of 1 um by 0.5 um, a 40th of its gate area. Its [[fault]]
entry remakes the netlist and the noise sources at ss_hot and runs
``signoff sim signoff/pga.toml noise --schematic --corner ss_hot`` at
signoff's seed, which must print ``row noise_x8, missed``, and the row
reads 441.9 uV against 300 uV. ``tests/faults/ota_pair_one_finger.patch``
keeps one of the pair's ten fingers a side, a tenth of its area, and the row
reads 310.0 uV, so it is caught too. ``tests/faults/ota_pair_quarter.patch``
keeps the ten fingers but draws each 0.5 um wide, about a quarter of the
area, which is the size that the earlier one-finger fault had against the
four fingers of the OTA of commit e65f11f (298.2 uV then). The row reads
294.4 uV at ss_hot, under its limit, so that fault is not caught, and it
stands in ``signoff/pending`` as a listed miss. The figures are from
``signoff run signoff/pga.toml`` at commit 85e32ae, with the gating bench at
288 lines, and the run through ``signoff sim`` read the same three figures.
In the CI run of commit 2fa0826, with per-side parks and R at 580 ns, the
three read 430.3, 302.6 and 289.9 uV, so the one-finger fault is now caught
by only 2.6 uV.

``tests/faults/park_from_new_code.patch`` makes the generator park every group
that the newest code leaves out. It is caught by the gain-change rows at tt,
through the [[fault]] entry's command, ``signoff sim signoff/pga.toml gain
--schematic --corner tt``, which must print ``row change_x8_x1, missed``. A fault with
``fails = "spec:ROW"`` would judge the extracted netlist, which does not exist
while ``pga`` has no layout. Under the fault the changes x1 to x8, x8 to x1,
x4 to x8 and x16 to x1 read -642 mV to -980 mV, and x1 to x2, which only adds
groups, reads -0.019 mV as on the clean copy, as finding G3 expects. The generator's own tests
(``tests/test_control.py``) also fail under it.
