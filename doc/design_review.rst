Design review
=============

Each finding below comes from a reading of the plan of the column amplifier
and the ROM, and has the case that fails, its severity, the
fix taken into the plan, and the test or run that must cover it. A finding
whose test or run does not exist yet stands in ``signoff/pending`` under the
key given in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 20 8 25 25 17

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - S/H closing at 400 ns onto a CL that still holds the previous S lets
       40 % to 78 % of the previous row into S - R.
     - serious
     - S/H closes at 150 ns while INIT holds unity feedback, and R is read
       100 ns after S1 opens.
     - a gain bench line with a bright row followed by a dark row, with the
       carry-over printed and within 0.1 %
     - met on the schematic: the first dark row after a bright row, where a
       stale CL shows, moves by at most 0.011 % at x8 and x16, in range and
       clipped, at the three corners (rows ``carry_*_dark1``, ``doc/pga.rst``)
   * - R2
     - The charge that S2 leaves on the floating plate of Cin_b appears one
       line later in S but not in R, about -0.2 V at x8 for a 16 um switch.
     - serious
     - Switches sized for at most 50 mV of dark offset at x16, two-point
       slopes for gain and mismatch, and the dark level as its own figure.
     - dark-level rows at every gain, two-point slopes in the gain and
       mismatch benches
     - met on the schematic: dark levels of -1.2 mV to -36.6 mV (rows
       ``dark_x1`` to ``dark_x16``) and two-point slopes in the gain and
       mismatch benches
   * - R3
     - A row change at 380 ns while S1 is still opening lets 7 % to 14 % of
       row N into the held reset.
     - serious
     - The row changes 20 ns after S1 is fully off at the far end of its
       line.
     - the pixel bench with the operation table's timing and the gain
       through the stand-in printed
     - met on the schematic: through the stand-in the gain errors are
       -0.063 % to +0.040 % at x1 and -0.316 % to +0.017 % at x8 (stretch rows ``pixel_gain_error_x1`` and ``_x8``,
       ``doc/pga.rst``)
   * - R4
     - A stand-in of 100 uS at 7.7 uA slews 5.5 pF at 1.4 V/us and misses a
       1.2 V fall by 64 to 380 mV.
     - serious
     - The stand-in sinks 15 uA with gm,sf kept at 100 uS on its own
       supply, and binding gain rows use an ideal source.
     - pixel bench rows at x1 and x8 full scale (stretch)
     - met on the schematic: the stand-in (w = 1.18 um, 99.2 uS at 15 uA,
       VPIX 3.7 V) slews the bus at 2.69 V/us, and a 1.2 V step at x1 reads
       within 0.063 % of its gain
   * - R5
     - With VREF = 1.3 V the input pair's sources sit near 0.05 V to 0.1 V at
       ss, -40 C, and the tail leaves saturation.
     - serious
     - gm/ID tables against VSB, and VREF set for 0.25 V of tail headroom at
       ss, -40 C (about 1.45 V to 1.5 V).
     - gm/ID tests on VSB, the slow and cold run of the settle bench
     - partly met: the tables carry VSB, ``tests/test_gmid.py`` checks the
       body effect, and VREF = 1.45 V leaves 0.341 V on the tail at ss,
       -40 C on the OTA schematic (``doc/ota.rst``). The settle run needs
       the pga cell, so ``urbane:review_r5`` stays pending.
   * - R6
     - A 40-sample estimate of the x1 mismatch exceeds 0.5 % for 13 % of seed
       sets, and a change of instance order can draw again.
     - serious
     - Analysis recorded, systematic a/b difference held to 0.01 fF by
       mirror symmetry, seeds and order never chosen, a miss stays listed.
     - a run that reorders two MIM instances, the x1 row itself
     - reorder run made (``doc/capcc.rst``): a layout reorder moves no
       draw, a schematic reorder does. The x1 row is met on the schematic at
       +0.459 % (40 samples at tt), +0.459 % over 500 samples
       (``make mc``), against 0.446 % of random spread expected
       (``doc/pga.rst``, Odd/even mismatch)
   * - R7
     - trnoise ignores the seed, so a noise row near its limit passes or
       fails at random.
     - serious
     - The gating bench uses trrandom sources with 1/f as a Lorentzian sum,
       at least 70 lines per corner, and a trnoise bench prints a stretch
       row.
     - a test that the two benches agree within their statistical error,
       and a spectrum test of each source
     - benches built (``doc/noise.rst``, Transient noise benches):
       signoff's seed repeats the gating figures to the last digit. Every
       source's spectrum lies within 10 % in every decade it covers
       (``tests/test_noise_sources.py``), ``make noise-agreement`` holds the
       two benches within three errors at each corner, and their means over
       8 runs differ by 0.37 to 1.61 errors. The row has no margin over
       seeds (``urbane:noise_margin``)
   * - R8
     - With 2.07 us between the samples and a telescopic noise factor of
       3.3 the estimate is 238 uV, and a 1 ns step captures 41 % of kT/C.
     - serious
     - Budget corrected, time step at most a fifth of Ron C or kT/C
       injected once a line.
     - the noise module run with the design's values beside the bench figure
     - module run with the 0.42 um switch and the stand-in's pixel
       beside the bench (``doc/noise.rst``): 322.9, 331.6 and 314.0 uV
       across C_in at tt, ss_hot and ff_cold, against 291.7, 297.9 and
       283.0 uV from the bench over 8 seeds. The switch's kT/C is injected
       once a line, sized from the sampling network
   * - R9
     - About 144 ngspice runs for ``pga`` and its faults leave 14 s a run on
       2 cores.
     - serious
     - Capacitance-only extraction, one mismatch fault row, short benches,
       lengths set from a whole run timed on 2 cores.
     - the timed run, written into ``doc/ci.rst``
     - pending (``urbane:review_r9``); the prims run is timed
   * - R10
     - In unity feedback with S/H open the crossover near 140 MHz sits next
       to the PMOS mirror pole near 130 MHz.
     - serious
     - A project row for the phase margin in that state, at least 60
       degrees at every corner.
     - the ota bench
     - met on the schematic: 63.8 to 67.8 degrees at the three corners with
       20 fF on OUT, 59.0 to 61.9 without it (``doc/ota.rst``). The row
       ``pga:spec:ota_phase_margin_unity`` stays pending until the OTA's
       layout exists, and O3 below adds the INIT state.
   * - R11
     - An extraction that merged parallel MIM units would draw each group's
       mismatch once.
     - serious if it happens
     - A bench on the extracted capcc array checks that a group of N units
       has 1/sqrt(N) of a unit's sigma.
     - the capcc mismatch bench
     - met: ``tests/test_capcc_mismatch.py`` on 40 extracted samples, a
       16-unit group spreads 0.202 and 0.288 of a unit (``doc/capcc.rst``)

Second review
-------------

These cases were found by reading the plan, with nothing simulated. Both
held for the plan as it was then written, and each is now a rule of
``doc/pga.rst`` that a bench of the column holds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Rule for the design
     - Status
   * - C1
     - A gain change at a line boundary parks the group that holds the next
       row's reset, because P[4:0] serves both sides and follows the new
       code. At x1 to x8 with a dark row of 2.0 V the output heads for
       -2.95 V and clips.
     - serious
     - The array edge keeps each row's gain code from its reset sampling to
       its transfer, and parks a group only when neither side's current
       code uses it. A bench changes the gain between consecutive rows.
     - met on the schematic: the gain bench's chain makes the changes x1 to
       x8, x8 to x1, x4 to x8, x16 to x1 and x1 to x2 from both parities, and
       each stays within 0.72 mV of a steady row (rows ``change_*``)
   * - C2
     - The bus goes from row N's signal straight to row N+2's reset on the
       same capacitor, so incomplete bus settling (5.6 time constants, 1.5
       to 4.5 mV after a 1.2 V step, 12 to 36 mV at OUT at x8) lands two
       rows later. Alternating bright and dark rows hide it.
     - serious
     - The pixel bench drives one bright row and at least two dark rows,
       starting on either parity, and reports the carry-over into the
       first and second dark rows against an all-dark run.
     - built: the gain bench reports both dark rows with an ideal source, and
       the pixel bench through the stand-in. The second dark row misses
       0.1 % through the stand-in (``urbane:carryover_limit``)

Review of the gain-gating and carry-over rules
----------------------------------------------

A separate review read the rules written for C1 and C2 against the plan
and the first review, and simulated the cases it found. Figures marked
(model) come from that review's ngspice decks with the kit's native switches and INIT
device, a behavioural OTA (45 uS, 6 uA tanh limit, 74 dB), 20 ns control
edges and guessed switch widths. They are estimates, and each needs a rerun
on the transistor-level ``pga``. Every fix below is now a rule in
``doc/pga.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - G1
     - The first row at a new code samples its reset while P parks a
       different set than in steady state, 20 ns before S opens. Its dark
       level moves by -19.3 mV (x4 to x8), -12.6 mV (x16 to x1) and -6.1 mV
       (x1 to x8) at OUT (model), 3 to 10 times the noise at x8.
     - serious
     - P falls at least 60 ns before INIT falls, which gives 0.4 mV or less
       (model). The dark level is measured again.
     - met: the generator refuses P falling 59 ns before INIT
       (``tests/test_control.py``), and the first rows at a new code stay
       within 0.72 mV at OUT on the schematic (rows ``change_*``)
   * - G2
     - A group handed from S to P at the line start ties the bus to VREF
       while the edges cross, 1.22 pC a column (model), about 120 mA over
       2000 columns.
     - serious
     - Break before make, with P rising only after every S edge is
       complete.
     - met: the generator's tests find no instant at which S and P of one
       group are both above 0 V, and P rising 49 ns after the code load is
       refused (``tests/test_control.py``)
   * - G3
     - A wrong park that follows the new code only gives -12 mV with the
       reset at VREF, the size of G1, and nothing on a change that only adds
       groups, so the bench as first written could miss it.
     - minor
     - Reset at 2.1 V or above, downward and disjoint changes, rows against
       a steady run of the same code, and a planted fault.
     - met: the fault ``park_from_new_code`` moves the four downward and
       disjoint changes by -647 mV to -1030 mV at tt and the change that only
       adds groups by 0.026 mV (``doc/pga.rst``)
   * - G4
     - With interleaved codes a group floats for more than one line, at a
       signal down to 0.8 V. The drift measured 1.6 mV once at ff, 85 C
       (model).
     - minor
     - The plan's statement is limited to steady codes, and a run of 1000
       interleaved lines at ff, 85 C stands open.
     - pending (``urbane:gating_floating_interleave``)
   * - G5
     - A code written in the middle of a line with combinational gating
       closes S1[8] onto a bus at 2.15 V, about 23 mV at OUT at x8 (hand
       estimate).
     - minor
     - Both codes are latched once a line, at the fall of S/H.
     - replaced by D1 and D2 below: a code is loaded at 1220 ns into the side
       that samples next, and the generator's tests check it
   * - G6
     - No block implements the rule, since ``pga`` takes the raw lines.
     - minor
     - The rule binds the bench's control generator and a later array-edge
       block, with unit tests of the generator.
     - generator built (``urbane.control``) with its tests
       (``tests/test_control.py``); the array-edge block belongs to a later
       release
   * - G7
     - The INIT loop's leftover error from a bright row lands in the second
       dark row, -1.0 mV at x8 in range and -1.35 mV clipped (model), at
       R1's 0.1 % limit, and R1's test reads only the first dark row.
     - minor
     - The gain bench holds both dark rows to 0.1 % at x8 and x16, in range
       and clipped.
     - rows built. Missed at ss_hot on the schematic: -0.107 % (x8 clipped),
       -0.211 % (x16 in range), -0.321 % (x16 clipped), the rest within
       0.1 %. They stand in ``signoff/pending`` with the attempts of
       ``doc/pga.rst``.
   * - G8
     - The carry-over rule of C2 names no gain, level or limit, and the
       plan's own estimate of 0.12 % to 0.37 % exceeds 0.1 %.
     - minor
     - The pixel bench row is set at x8 with a 1.2 V step against 0.1 %,
       with the expected miss recorded unless the reset window grows.
     - built and missed, as expected: the second dark row reads -0.313 % at tt and -0.757 % at ss_hot,
       and a reset window of about 550 ns would meet it at ss_hot
       (``urbane:carryover_limit``)
   * - G9
     - Found later: G8's 550 ns window suits only a bright row clipping
       OUT. After a row within the x8 range, S/H also kicks the bus through
       Cin, and a 560 ns window misses 0.1 %.
     - minor
     - Documents narrowed.
     - ``urbane:carryover_limit``

The same review also checked, and found sound: a row keeps the same S set and
injection as in steady state, no group is parked on one side while in use
on the other, stale charge on a newly selected group is driven away during
sampling, two dark rows are enough (the third moved under 1 uV), parity has
no effect beyond a/b mismatch, and changes that only add groups leave no
first-row shift.

Review of the OTA
-----------------

When the OTA and its bias network were first drawn, one fresh reviewer read
them against the plan and the first review, and simulated the cases below on
the schematic netlist with ideal switches (2 kOhm), an ideal PIX source and
the operation table's timing, at tt, ss at 85 C and ff at -40 C with nominal
capacitors. That design had 80 fF of compensation on OUT and cascodes and
mirror 1.5 um long. The design was then changed as the last column says,
and the figures there come from the same decks run again on the present
schematic on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - O1
     - The 80 fF on OUT slows every phase. x16 settling (75 mV through S2,
       1 % band) took 786, 921 and 631 ns at tt, ss_hot and ff_cold against
       800 ns, and the x16 two-point gain read -3.53 % at ss_hot.
     - serious
     - Shorter cascodes and mirror (1 um) with higher gm/ID, and 20 fF on OUT.
     - x16 settling is now 660, 769 and 529 ns, x8 365, 428 and 293 ns
       (``doc/ota.rst``). The stretch rows are measured with the pga cell
       (``urbane:stretch_settle_x16``, ``urbane:stretch_gain_error_x16``).
   * - O2
     - After a bright row at x16, the second dark row moved by -2.09 mV in
       range (0.17 %) and -5.0 mV clipped at ss_hot. The INIT loop, slowed by
       the load on OUT, leaves an error at INN when S/H dumps a clipped CL.
     - serious
     - Less load on OUT (O1). Closing S/H earlier would help further but
       changes the plan.
     - now -1.66 mV in range (0.14 %) and -3.97 mV clipped at ss_hot, still
       over the 0.1 % of the project row, which stays pending
       (``urbane:carryover_second_dark_row``).
   * - O3
     - The unity-feedback bench leaves out INIT's on-resistance. With 10 k to
       40 k and 40 fF to 90 fF at the summing node the margin at ff_cold fell
       to 64.4 to 50.3 degrees with the 80 fF design.
     - serious
     - Bench the INIT state with the INIT device at its drawn size and the
       x1 summing node, beside the 50 fF case.
     - open: INIT is drawn with the pga cell, so the case joins the pga
       benches (``urbane:ota_init_margin``).
   * - O4
     - The swing ends stop at the sweep's ends (0.85 V at ff_cold) and are
       read in 0.1 V steps, and a 60 dB swing is not the range row.
     - minor
     - Say so in the datasheet.
     - done in ``doc/ota.rst``. The swing is printed only, never judged.
   * - O5
     - More load on OUT leaves fewer INIT time constants in the 60 ns after
       P falls.
     - minor
     - Less load on OUT (O1).
     - seen in the gain-change rows: the first rows at a new code stay within
       0.72 mV at OUT at the three corners.
   * - O6
     - The x8 gain error from settling is -0.49 % at ss_hot, so with the
       0.9 % of S/H injection about 1.4 %, not the plan's under 1 %.
     - minor
     - Quote the budget from the gain bench.
     - the x8 two-point gain error on the schematic is -0.005 %, -0.091 % and
       +0.030 % at tt, ss_hot and ff_cold (``doc/pga.rst``), with S/H at
       0.42 um. The S/H injection is mostly an offset in S - R, which a
       two-point slope cancels.
   * - O7
     - At 2.97 V the 60 dB swing reaches 2.35 V at tt and ss_hot, and the
       span within 0.5 % of a line 1.08 V to 1.22 V.
     - minor
     - Known from the plan (``urbane:output_range_2v97``).
     - stays listed.

The reviewer also found sound, on the first design: the operating point and
supply current (7.30 to 7.41 uA), the systematic offset (48 uV to 100 uV,
cancelled in S - R), margins of at least 66.5 degrees and gains of at least
75.9 dB at ss at -40 C, ff at 85 C and supplies of 2.97 V and 3.63 V, the
tail fault still failing x8 settling (1366 ns at tt), recovery from INN
forced to 0 V or 3.3 V within 36 ns, start-up from forced states and from
supply ramps, and the area (about 210 um2 of gate, with the three 16 um long
devices taking most of the column's 20 um width). These were not run again
on the present design.


Review of the noise module
--------------------------

When the noise module of the pipeline row paper's section 5 was first
written, one fresh reviewer read it, its tests and ``doc/noise.rst`` against
the paper, the plan and the first review, and ran its own scripts and decks
against the module on 2026-12-22. The module was then changed as the last
column says.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 37

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - N1
     - Equation (3) was derived to V_B1, while the numerators of (5) and
       (7) are those of the voltage across C_in, so the paper's form gave
       the OTA 94.6 uV at x8 where the same derivation across C_in gives
       108.8 uV, and the design's corrected form lost most of the OTA's
       noise.
     - serious
     - (3) derived across C_in, and a test that holds the numerators of
       (3), (5) and (7) to those of the network across C_in.
     - done; the figures in ``doc/noise.rst`` come from the changed module.
   * - N2
     - The paper says that the difference between pipelined and
       conventional noise shrinks with gain, and here it grows (4.1 uV at
       x1 to 18.3 uV at x16 in the corrected form), since both modes share
       one network and only T_s differs.
     - medium
     - Stated as a difference from the paper. Fig. 8 is missing from the
       text, so no other reading of the conventional mode can be confirmed.
     - stated in ``doc/noise.rst``.
   * - N3
     - The ngspice check passes a network fault shared by the module and
       its deck (C_L moved to V_C moved the total from 152.2 uV to
       207.0 uV and all comparisons still agreed).
     - medium
     - The check is described as a check of the solver, and the numerator
       test of N1 ties the network to the paper.
     - done.
   * - N4
     - The gain label assumed the gain step equal to C_f, so C_f = 80 fF
       printed x8 for a gain of 4.
     - low
     - C_in is the gain times C_f, with no separate step.
     - done, with a test.
   * - N5
     - A temperature given in Celsius, a flicker exponent of 3 and a 1/f
       density integrated without CDS were accepted silently.
     - low
     - Each is refused with a message.
     - done, with tests.

The reviewer also found sound: the integration and the CDS weighting
against a covariance calculation and a dense Simpson rule (within 5e-9),
the ngspice noise generators at other gamma, temperature and flicker
exponents, the reading of K_f as 2.5e-9 V^2 (the strict reading of
(2.5 nV)^2 makes the two modes nearly equal, against the paper), the
input-referred reading across C_in, and the design's OTA noise bench,
noise factor, switch resistance and T_s.


Review of the gain-code and parking change
------------------------------------------

These findings come from the review of the gain-code rules when they were
written into the plan, in the architecture's own design review. Each is now
held by a test or a run of the column's schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Loading both codes at once parks the group that holds the next row's
       reset, and OUT heads for -2.95 V at x1 to x8.
     - serious
     - A written code is loaded only into the side that samples next.
     - ``tests/test_control.py`` checks that only that side's switches move
       at a code load, and the gain-change rows stay within 0.72 mV on the
       schematic; the fault ``park_from_new_code`` moves them by up to
       -1030 mV.
   * - D2
     - A code edge on the S sample moves the last row at the old code by
       -1.9 mV to -8.4 mV.
     - serious
     - The code is loaded at 1220 ns, 20 ns after S/H is complete.
     - The generator refuses a code load 19 ns after S/H has fallen, its tests
       measure the gap on the waveforms, and the last rows at the old code are
       part of the change rows (within 0.72 mV).
   * - D3
     - P falling with INIT shifts the first row at a new code by -6.1 mV to
       -19.3 mV.
     - serious
     - P from 20 ns to 300 ns, 60 ns before INIT falls.
     - The generator refuses P falling 59 ns before INIT, and the first rows
       at a new code are in the change rows.
   * - D4
     - As separate runs the new cases add 78 runs and 11 to 14 minutes.
     - serious
     - One continuous gain run per corner, and the generator's fault judged at
       one corner.
     - The gain bench is one run per corner (140 rows), and the fault runs the
       gain bench at tt. The whole pga run is timed in ``doc/ci.rst``.
   * - D5
     - The reset window was quoted as 380 ns, where 360 ns was left.
     - minor
     - INIT closes at 1220 ns and the bus moves from 1240 ns, so the window
       is 390 ns.
     - The generator's timing puts the bus's move at 1240 ns and the
       sampling switches' opening at 380 ns of the next line, and the
       readings file records the 390 ns window. The pixel bench's carry-over
       follows exp(-390 ns / tau) of the bus within 0.02 % of the step.

Review of the noise change
--------------------------

The OTA was resized and the hold capacitor changed to give the noise row a
margin over seeds (``doc/noise.rst``, Margin at x8). One fresh reviewer read
that change, in its third attempt (pair at gm/ID 21 by the tables of the
time and 1 um, 6.5 uA, PMOS mirror at gm/ID 6 and 0.5 V, C1 of 5.5 um, CL of
7 units), against the plan and its design review, and ran the column's
benches on the schematic with ``signoff sim`` on 2026-12-22. The change was
then altered as the last column says, and its figures there are those of
commit 85e32ae.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Status
   * - R22-1
     - The gating row noise_x8 read 328.7, 332.6 and 317.9 uV at signoff's
       seed (277.2, 279.8 and 268.8 before), while the 8-seed means fell. A
       72-line figure spreads by about 30 uV from seed to seed, so a mean of
       287 uV misses 300 uV in about one run in three.
     - serious
     - The gating bench runs 288 noise lines, so that one run spreads by
       about 4 %. The length was chosen after the 72-line figure was seen to
       miss, and is set by the precision it gives and the CI time, not by a
       further reading.
     - 284.9, 282.8 and 283.9 uV at signoff's seed. The trnoise bench, a
       stretch row, keeps 72 lines.
   * - R22-2
     - Seeds are not common random numbers across designs: the pixel source
       alone, the same in both, read 209.3 and 287.8 uV at seed 1 before and
       after. Attempts whose 8-seed means differ by 2.5 uV cannot be told
       apart (error of a difference about 14 uV).
     - serious
     - Attempts are compared by the OTA's source alone over 8 seeds and by
       the hand figure of ``urbane.noise.sampled``, and ``doc/noise.rst``
       says that seeds are not common across designs.
     - OTA alone at ss_hot: 156.6 +- 5.6 uV before, 125.2, 119.7 and
       117.2 uV for the three attempts, 120.2 +- 4.4 uV at commit aa61b1e.
   * - R22-3
     - The planted noise faults were caught vacuously, because the unfaulted
       design missed the same test.
     - serious
     - R22-1.
     - The unfaulted run passes. ota_pair_small reads 441.9 uV and
       ota_pair_one_finger 310.0 uV. ota_pair_quarter, a quarter of the gate
       area, reads 294.4 uV and is a listed miss.
   * - R22-4
     - With INIT closed, S/H open, 10 fF on OUT and the x1 group on the bus
       (O3), the margin was 59.4, 61.1 and 56.6 degrees at tt, ss_hot and
       ff_cold (64.0, 66.5 and 60.6 before).
     - serious
     - One unit moved from CL into C1 (7 um by 7 um, 102 fF), which keeps the
       amplify phase's load.
     - 63.1, 64.3 and 60.6 degrees. No row judges this state yet
       (``urbane:ota_init_margin``).
   * - R22-5
     - The pair's input capacitance is 37 fF at tt against the budget's
       15 fF. With 60 fF more on SUM the reviewer read settle_x16 839.9 ns
       and carry_x16_clip_dark2 -0.114 % at ss_hot.
     - serious
     - None in this change; the budget is listed.
     - At commit 85e32ae with 60 fF more: settle_x16 835 ns (stretch,
       missed), carry_x16_clip_dark2 -0.061 %, change_x4_x8 -0.85 mV
       (``urbane:summing_node_budget``).
   * - R22-6
     - At 2.97 V the mirror at 0.5 V costs headroom: gain_error_x16 -3.78 %
       at ss_hot and -3.37 % at ff, 85 C.
     - minor
     - The mirror keeps gm/ID 8 and 0.45 V.
     - -2.94 % at ss_hot and -2.70 % at ff, 85 C, both at 2.97 V.
   * - R22-7
     - ota_current is met only at its nominal point: over 40 mismatch
       samples at tt, 17 read above 8 uA (mean 7.931 uA, sigma 0.228 uA).
     - serious for the column's current, not for the row as judged
     - None in this change. Keeping 12 units of tail costs 8 % of gm.
     - ``urbane:ota_current_spread``.
   * - R22-8
     - ota_gain misses at ff, 85 C, 2.97 V (73.49 dB; 73.60 dB before).
     - minor
     - None.
     - 73.76 dB at commit 85e32ae, under ``urbane:corner_crossings``.
   * - R22-9
     - The output-range figures at 2.97 V in the open list were stale.
     - minor
     - Figures brought up to date.
     - 1.143, 1.092 and 1.194 V (``urbane:output_range_2v97``).
   * - R22-10
     - The plan's text still gives CL of 5 units, a 6 uA tail, the pair at
       gm/ID 15, C1 of about 20 fF and the budgets that follow, and the
       change's own claims that the shorter pair costs flicker and lowers
       the switch's sampled noise were wrong (the 1 kHz density fell from
       446 to 378 nV/sqrt(Hz) at ss_hot, because the gate area grew, and
       the switch's reset sample rose from 48.0 to 51.9 uV).
     - minor
     - The datasheets give the present sizes and figures.
     - The shared plan is not edited here (``urbane:architecture_text``).

The reviewer also found sound, on the third attempt: the OTA's rows at 3.3 V
and at 2.97 V and 3.63 V apart from R22-8, settling at 3.63 V, 2.97 V and
-40 C, every gain-bench row at tt, ff_cold, ss at -40 C and ff at 85 C and
2.97 V, the dark levels (-1.4 to -36.3 mV), the tail's headroom at ss,
-40 C (VS 0.382 V against a VDSAT of 0.122 V), the tail-quarter fault still
failing x8 settling (1410 ns at tt, where the earlier OTA escaped at ff_cold
with 662 ns), and the supply current (7.94 uA at most). The mismatch bench
and the trnoise bench were not run in the review.

Floorplan findings L1 to L5
---------------------------

The floorplan review found five faults in the plan of the column's layout
(``../shared/design-review.md`` holds their cases and fixes). The column's
capacitor array, ``pga_array``, now covers its part of each. The rest waits
for the column's layout, under the key in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - Finding
     - Test or run
     - Status
   * - L1
     - Floating groups turn coupling into gain.
     - The rows ``floating_error_x1_a`` to ``floating_error_x16_b`` (within
       1 %) and ``floating_ab_x1`` to ``floating_ab_x16`` (within 0.025 %)
       of ``signoff run signoff/prims.toml`` on the extracted array at tt,
       ss_hot and ff_cold: +0.202 % at most and a/b equal. The rows
       ``floating_coupling_x1_a`` and ``_b`` hold the coupling through
       floating groups to the plan's 0.5 % at x1 (0.411 % at ff_cold). The
       fault ``pga_array_unshielded`` reads +3.30 to +4.40 % at x1 and is
       caught.
       ``tests/test_capcol.py`` finds every met2 shape under a unit's plate
       on that unit's own net.
     - Array covered. The gain rows on the extracted column
       (``urbane:review_l1``).
   * - L2
     - The summing node is twice its budget.
     - The floating bench prints the array's load on TOP beyond Cin and Cf:
       98 fF at x8 and 120 fF at x1 at tt, against about 93 fF for the
       array in the plan's 110 fF (``doc/capcc.rst``, Summing node), and the
       stretch row ``floating_load_x8`` prints it. On the schematic at
       ss_hot, 80 fF more on SUM misses two change rows.
     - Open: ``urbane:summing_node_budget``,
       ``urbane:stretch_floating_load_x8``, and the settle rows on the
       extracted column (``urbane:review_l2``).
   * - L3
     - Cf is not equal to an input unit.
     - Cf has a dummy strip above, the bottom strip below and dummy blocks
       beside it (``doc/capcc.rst``, Neighbours), and the extraction gives
       F no capacitance to any group.
     - Array covered. The gain rows on the extracted column
       (``urbane:review_l3``).
   * - L4
     - The area has less margin than shown.
     - ``pga_array`` is 20.0 um by 141.17 um, 2823 um2, against the
       floorplan's 20 um by 135 um.
     - The area row on the extracted column (``urbane:review_l4``, and
       ``pga:spec:area``).
   * - L5
     - The group wiring leaves on the wrong side.
     - Every group lane of ``pga_array`` ends at the pixel edge, and only
       F's track and TOP's leg reach the OTA edge
       (``tests/test_capcol.py``).
     - Array covered. The column's layout (``urbane:review_l5``).

Review of the column array
--------------------------

When ``pga_array`` was first drawn, one fresh reviewer read it against the
plan, the floorplan findings and its datasheet, ran the floating bench on
its own extraction, swept the layout over 93 group sets and widths through
both DRC decks, and tried the array without its shields. The figures below
are the reviewer's, and the last column says what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R23-1
     - The array alone loads the summing node with 98 fF at x8 and 120 fF
       at x1, over the 93 fF that the plan's 110 fF leaves it, and the bench
       does not see the switches' junctions and wiring.
     - serious
     - None in the array beyond the three reductions already drawn. The
       load is printed, and the column's budget stays open.
     - Stretch row ``floating_load_x8``; ``urbane:summing_node_budget`` and
       ``urbane:stretch_floating_load_x8``.
   * - R23-2
     - With a one-unit last pair and widths of 3.2 to 5.2 um (the square
       4.32 um unit among them), the cover ended 0.385 um above the dummy
       strip's plate and within 1.34 um of its capm: capm.11, met3.2 and
       met3.3d in Magic, m3.3cd in KLayout.
     - serious
     - The cover joins the strip's plate when it would come that near.
     - ``tests/test_capcol.py`` (cover ends on the strip or 1.48 um clear of
       its capm); ``python -m urbane.study.column_sweep``, 124 cells clean
       in both decks.
   * - R23-3
     - The column's schematic takes 4.32 um square units from
       ``xschem/pga_sizes.spice`` while the array is drawn with 3.0 um by
       6.2 um units from the Makefile.
     - minor
     - Not made here: the sizes file and the Makefile are to take the unit
       from one place when the column is laid out.
     - ``urbane:unit_one_file``.
   * - R23-4
     - Without the shields between same-side lanes the array is clean and
       every floating error row passes (+0.67 % at x1), while A4 couples to
       A8 by 2.26 fF.
     - minor
     - The bench prints the coupling through floating groups apart, and
       rows hold it to the plan's 0.5 % at x1.
     - Rows ``floating_coupling_x1_a`` and ``_b`` (0.357 % at tt).
   * - R23-5
     - The bench's stand-in test would pass a code that drives the wrong
       groups of the right count.
     - minor
     - Each stand-in group of side a is larger by an amount that names it.
     - ``test_each_code_drives_its_own_groups`` in
       ``tests/test_floating_bench.py``.
   * - R23-6
     - F's track ran between TOP's two legs, 0.0145 fF of F to TOP for
       each micrometre that the column would carry on in that pattern.
     - minor
     - F steps 1.0 um right below Cf and TOP leaves on one leg on the left,
       1.5 um apart.
     - ``test_out_and_summing_node_leave_apart`` in ``tests/test_capcol.py``.
   * - R23-7
     - The datasheet called "one pair at 17.3 um" clean, a width that is
       refused for a one-unit pair.
     - minor
     - The datasheet names the sweep's cases.
     - ``doc/capcc.rst``, Geometry.

The reviewer also found sound: the bench's states against the operation
table (during amplify S1 and P are off, so the other side and every
unselected group float, with interleaved codes too), the OTA's unity loop
with up to 1.28 pF of parked groups on the summing node (65 to 83 degrees
of phase margin at tt), the 1 TOhm hold of a floating group (the kit's MIM
model has no voltage coefficient), the mirror symmetry of every layer and
the absence of any a-to-b coupling, Cf's neighbours, the datasheet's
figures against the sign-off logs, the refusals, and the planted fault.

Column assembly findings M1 to M5
---------------------------------

The review of the column's assembly found five faults in the plan before the
column is drawn (``../shared/design-review.md`` holds their cases and fixes).
The study of the column with its extracted array (``doc/pga.rst``, Drawn array
on the summing node) covers the part of each that the schematic can show. The
rest waits for the column's layout, under the key in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 25 35 35

   * - #
     - Finding
     - Test or run
     - Status
   * - M1
     - R is read before the loop has settled once the array loads the
       summing node.
     - The float_settle bench (S2 held off, OUT at the R reading and at
       1200 ns per code) on the copy with the extracted array at ss_hot:
       2.18 mV between codes before the change, 0.43 mV with R read 180 ns
       after the sampling switches are off. The change rows on the copy at
       tt, ss_hot and ff_cold, within 0.34 mV. The generator
       refuses an R reading less than 180 ns after the sampling switches.
     - Copy covered. The change rows on the extracted column
       (``urbane:review_m1``).
   * - M2
     - The array's load spends the noise margin.
     - noise_x8 over seeds 1 to 8 on the copy before any change (283.8,
       283.5, 281.6 uV) and for the chosen design (``doc/pga.rst``).
     - Copy covered. The extracted column (``urbane:review_m2``).
   * - M3
     - Abutted columns break the capm spacing rule.
     - ``pga_array`` keeps capm 0.42 um from its side edges and the cell
       ``pga_array_pair`` (two arrays abutted) is clean in both DRC decks and
       LVS in ``signoff run signoff/prims.toml``. ``tests/test_capcol.py``
       checks every layer's clearance from the side edges.
     - Array covered. The tile of three abutted ``pga`` cells
       (``urbane:review_m3``).
   * - M4
     - The wiring allowance leaves out the switch block.
     - The study adds 3 fF from each group net and 5 fF from SUM to VSS;
       the copy's summing node at x8 is 124.8 fF beyond Cin and Cf.
     - The column's extracted load at each gain (``urbane:review_m4``).
   * - M5
     - The CI budget assumes schematic-speed runs.
     - None yet; the study's copy runs at schematic speed, since its array
       adds only capacitors.
     - A timed whole run on the extracted column (``urbane:review_m5``).

Findings of the column study
----------------------------

Running the column's schematic with the extracted array showed three faults
that the plan's reviews had not named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - With one P[4:0] for both sides, the groups that a code change leaves
       on the side that takes the new code first float at the bus level of
       its last old-code row until the other side's transfer ends, and the
       first park moves them while the same side's new group holds its
       reset. The extracted array couples adjacent groups of one side by
       0.17 to 0.49 fF, and the first x1 row after x16 read -2.2 to -2.7 mV
       on the copy, most at ff_cold (-1.89 mV at ss_hot against a clean
       reference, K2).
     - serious
     - Each side has its own park lines, P1[4:0] and P2[4:0], which park the
       groups that its current code leaves out, so that the leaving groups
       are parked while their side still samples with its new set.
     - ``test_leaving_groups_parked_while_the_side_samples_the_new_code`` in
       ``tests/test_control.py``; change_x16_x1 on the copy, -0.09 to
       -0.34 mV.
   * - W2
     - Keeping ``pga_array`` 20.00 um wide while its capm moved 0.28 um in
       from each edge (M3) brought A8's and B8's plates 7.92 um apart, inside
       the 8 um over which the extraction couples nets. A8 and B8 then
       coupled by 0.32 fF, and the first x8 row after x1 and after x4 read
       +3.7 to +5.2 mV on the copy.
     - serious
     - The cover keeps the two sides 8.02 um apart, and the array is
       20.10 um wide.
     - ``make check-sides`` fails on any A-to-B coupling in the
       extraction; the change rows on the copy.
   * - W3
     - Opening INIT after the sampling switches (the plan's third way for
       M1) leaves the switches' whole charge on the held plates: dark_x16
       read -55.9 mV at ff_cold on the schematic, and the noise means rose
       by 6 to 8 uV to 291.3 uV at tt.
     - serious
     - Not taken. R is read later instead (``doc/pga.rst``, Attempts).
     - The dark rows and noise_x8.

In ``pga_array_pair`` the two arrays' summing nodes couple by 1.68 fF across
the joint, which the column tile must judge (``urbane:neighbour_sum_coupling``).
The change from x8 to x16, which no row judges, read +1.44 mV at ss_hot on
the copy with the first form of the per-side rule and reads +0.40 mV with the
rule as built.

Review of the park lines and the R reading
------------------------------------------

The per-side park lines and the timing against M1 are a change of the
operation table and of the column's ports. Two fresh reviewers read the plan,
its findings and the change, and built failing cases on the column with its
extracted array. The first read the change with INIT opening after the
sampling switches (K1 to K7), while the change was being built; the second
read the built change with R at 580 ns (N1 to N9). Their figures are from
their own runs at ss_hot unless a corner is named, referred to steady rows of
the same code that no change follows.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - K1, N1
     - With a side's parks in every line where its code leaves a group
       out, a line sampled at x16 after a smaller code carries the other
       side's park edges, which a steady x16 line has not, and the INIT loop
       at x16 has only 60 ns from P's fall to settle: the first x16 row after
       x8 or x1 read +1.10 to +1.12 mV, in both parities and with
       interleaved codes. Moving P's fall to 200 ns mends it but releases
       the parked plates before SUM has recovered from S/H closing onto a
       clipped row's S, and the carry rows after a clipped x8 row then miss.
     - serious
     - A side parks only in the lines in which it samples, so the park
       edges of a line follow the sampling code alone (the reviewer's run:
       first x16 row -0.018 mV, carry rows unchanged).
     - ``test_park_edges_of_a_line_follow_the_sampling_code_alone`` in
       ``tests/test_control.py``; the change x8 to x16 on the copy.
   * - K2, N6
     - The gain bench's side-b dark references were each followed by a code
       change, so they carried the last-row error. Before the change,
       change_x1_x8 (-2.34 mV printed) and change_x8_x1 (-2.08 mV) were
       really -0.13 and +0.15 mV, carry_x8_range_dark1 -0.198 % was really
       -0.011 %, and the last x16 row before x1, printed 0.000 mV, was
       really -2.00 mV.
     - serious
     - A fill row follows every reference pair, and the change and carry
       figures refuse a dark reference without a row of its own code on
       each side.
     - ``test_reference_next_to_another_code_is_refused`` in
       ``tests/test_measure.py``.
   * - K3
     - With INIT opening after the sampling switches, dark_x16 reads
       -50.0 mV at ff_cold with a 2.2 V reset and -51.6 mV at 3.63 V.
     - serious
     - Not taken (W3).
     - The dark rows.
   * - K4, N8
     - Sampling the reset in unity feedback raises noise_x8 by
       6.2 +- 1.2 uV at ss_hot, paired over seeds 1 to 8.
     - serious
     - Not taken (W3). The chosen design's noise means are run
       (``doc/pga.rst``, Chosen design).
     - noise_x8 over seeds 1 to 8 at three corners.
   * - K5
     - INIT starting to fall as the sampling switches end leaves about
       0.12 mV a switch of their step in R.
     - minor
     - Not taken (W3).
     - \-
   * - K6
     - With per-side parks a side's leaving groups move by up to 0.75 V
       while the other side holds its last old-code row: 0.1 fF from A8 to
       B8 moves that row by -1.66 mV (about 16 mV a femtofarad).
     - minor
     - The array couples no A net to a B net (W2); the switch block is not
       drawn yet (``urbane:ab_coupling_column``).
     - Every A-to-B coupling of the column's extraction.
   * - K7
     - The generator and the plan's text lag the change.
     - minor
     - The generator's rules and tests follow the built change; the plan's
       text stays open (``urbane:architecture_parks``).
     - ``tests/test_control.py``.
   * - N2
     - R 180 ns after the sampling switches is about 3.0 to 3.6 time
       constants of the all-floating loop (50 to 61 ns at ss_hot), not the
       plan's five; the last rows at an old code still read up to 0.41 mV.
     - serious
     - The comment in the generator gives three time constants. Five would
       need about 280 ns, which the amplify phase cannot give up (N3).
     - ``urbane:r_reading_tau``; the change rows.
   * - N3
     - The amplify phase of 580 ns leaves settle_x8 (574 ns at ss_hot on
       the copy) 6 ns of room, and the wiring of the switch block will add
       load.
     - serious
     - Open (``urbane:amplify_window``).
     - The settle and gain rows on the extracted column.
   * - N4
     - At a 0.8 V reset, the code load at 1220 ns connects up to 15 parked
       units to the bus, SUM dips to 0.98 V and the other side's held plate
       falls from 0.80 V to 0.38 V, below the switches' off condition; the
       last x1 row before x16 reads +1.31 mV (+2.28 mV before the change).
     - serious if resets reach 0.8 V
     - Open (``urbane:code_load_kick``).
     - Gain-change cases at 0.8 V and 1.1 V resets.
   * - N5
     - The plan still binds a shared P[4:0] and R at 500 ns.
     - serious
     - Open, the plan is not the project's to edit
       (``urbane:architecture_parks``).
     - \-
   * - N7
     - A steady x16 bright row clipped at the 0.8 V floor leaves -0.105 %
       in the second dark row (-0.108 % before the change); the bench's
       clipped row at 1.95 V reads -0.094 %.
     - serious, present before the change
     - Open (``urbane:carry_x16_floor``).
     - carry_x16_clip rows at a 0.8 V signal.
   * - N9
     - The datasheet named the amplify phase as 680 ns and the gain bench as
       140 rows.
     - minor
     - Mended.
     - \-

Both reviewers also found sound: no group that a side holds is parked, S
and P of a group never overlap, every unused plate is refreshed each line
with interleaved codes too, bright and clipped rows just before a change add
at most 0.39 mV, and the first x1 row after x16 fell from -1.89 mV to
+0.02 mV with per-side parks.
