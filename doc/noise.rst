Read noise after CDS
====================

``urbane.noise`` computes the input-referred read noise of the column after
correlated double sampling, following "A pipeline row operation method of
CMOS image sensors", section 5. Its Fig. 7, the small-signal network, is
missing from the text, so the network is reconstructed from the text and
from the numerators of equations (5) and (7). The pixel's source follower
(gm_sf) drives the column bus C_B, S1 (R_s1) joins the bus to the input
plate of C_in (node V_B1), C_f closes the loop from the OTA's output to its
inverting input (node V_C), and the OTA (gm_ota, infinite output resistance)
drives C_L. The sources are the OTA's input noise (equation 2), the thermal
noise of R_s1 (equation 4) and the pixel's 1/f and thermal noise at the
follower's gate (equation 6). Each density reaches the input through a
transfer function, is weighted by the CDS function 4 sin^2(pi T_s f) of
equation (8), and is integrated from 0 to infinity (equation 9). The charge
that S1 freezes is C_in (V_B1 - V_C), and the next line moves
(C_in/C_f) times its change to the output, so the noise across C_in is
already referred to the input.

The paper's parameters are kept in ``urbane/noise/paper.toml``: R_s1 =
50 kOhm, gm_sf = 100 uS, gm_ota = 22 uS, K_f = 2.5e-9 V^2, gamma = 1, C_L =
200 fF, C_B = 5.5 pF, C_f = 40 fF, C_in from 40 fF to 640 fF in steps of
C_f, and T_s = 1.25 us pipelined and 0.62 us conventional. The paper names
no temperature, so 27 C is used.

=================================  ==========================================
Command                            Output
=================================  ==========================================
``python -m urbane.noise``         dimension check, totals at every gain,
                                   sources at x8, ``build/noise/noise_vs_gain.png``
``python -m urbane.noise check``   the exact network against ngspice ``.noise``
``python -m urbane.noise design``  the estimate with the design's own values
=================================  ==========================================

``make noise``, ``make noise-check`` and ``make noise-design`` run the three,
and ``make test`` runs all of them.

Transfer functions
------------------

Every transfer function is held as a list of terms, and each term's
dimension is checked in farads and seconds. The printed equation (5) fails
the check: its cubic denominator term C_in C_B C_L R_s1 s^3 is F^2 s^-2
where every other term is F^3 s^-2. Equation (7) carries C_f in the same
term, so the corrected (5) is C_f C_in C_B C_L R_s1 s^3. As printed, H_R,s1
falls to 0.707 at 272 Hz at x8, and S1 contributes nothing after CDS. With
C_f restored it falls to 0.707 at 3.95 MHz.

The text says that (5) and (7) carry the noise to V_B1, but their
numerators are those of the voltage across C_in in the full network, (7)
exactly and (5) short of one term (C_L C_f g_sf s). The paper takes V_C as
nearly noiseless, which makes the two alike for the pixel and S1. Equation
(3), absent from the text, is derived across C_in as well, over the same
denominator::

   H_ota(s) = -C_f g_ota (C_B s + g_sf) / D(s)
   D(s) = C_f C_in C_B C_L R_s1 s^3 + C_L C_B (C_in + C_f) s^2 + C_B C_f g_ota s + C_f g_ota g_sf

H_ota is 1 in magnitude at DC, because the loop moves V_C with the OTA's
noise while the bus holds V_B1. The paper's denominator keeps five of the
fourteen terms of the full network's. ``tests/test_noise.py`` holds the
numerators of (3), (5) and (7) to those of the network across C_in.

Exact network
-------------

The module also solves the network itself, by nodal analysis at each
frequency, and reports two outputs: the voltage across C_in, and V_B1. At
x8 the paper's H_pix peaks at 1.37 near 2 MHz, while the exact transfer
across C_in has no peak and falls to 0.707 at 1.18 MHz, so the paper's
forms give more noise than the exact network. V_C is not quiet in the full
network, and at V_B1 alone the thermal noise of R_s1 is sampled on the small
series capacitance of C_in and C_f, which dominates that output.

``python -m urbane.noise check`` writes the same linear network as an
ngspice deck and runs ``.noise``. The deck uses controlled sources for the
two transconductances, a resistor of 1/gm_ota at the OTA's plus input for
its noise, and a resistor of gamma/gm_sf that carries a DC drop of 1 V with
a flicker model (``kf`` = K_f, ``af`` = 2) for the pixel's noise, fed to the
follower's gate through a noiseless VCVS. It runs from 1 Hz to 10 GHz with
1000 points a decade, at x1, x8 and x16, for both outputs. The density at
every point, and the CDS-weighted total of each mode on the same grid, must
agree within 1 %. Run at commit e744763 on 2026-12-22, all 18 comparisons
agree, with a worst deviation of 3.6e-7 (the two programs' values of
Boltzmann's constant). ``tests/test_noise.py`` repeats it at x8 with an OTA
flicker part as well, and shows that a deck with R_s1 doubled fails.

This is a check of the solver, since the deck is written from the same
network. A fault in the network itself (C_L moved to V_C, for example)
would pass it, and it is the numerator test above that ties the network to
the paper. The totals on the grid take the same rule on both sides, so
they fail only where the densities do.

The integral of equation (9) is taken period by period of the CDS function
up to 1000/T_s with 16-point Gauss-Legendre rules, and above that with the
function's mean of 2, with a closed 1/f^2 tail above 1e15 Hz. The tests
check it against kT/C for an RC network within 1 %, and against the closed
form pi S f_c (1 - exp(-2 pi f_c T_s)) for white noise through one pole
within 0.1 %.

Totals against gain
-------------------

Printed by ``python -m urbane.noise`` at commit e744763 on 2026-12-22, in uV
rms, input-referred. The columns are the paper's form as printed (equations
3, 5 and 7), the corrected form (5 with C_f), and the exact network at V_B1
and across C_in.

====  =======  =========  =====  ===========  =======  =========  =====  ===========
Gain  Pipelined (T_s = 1.25 us)               Conventional (T_s = 0.62 us)
----  --------------------------------------  --------------------------------------
\     Printed  Corrected  V_B1   Across C_in  Printed  Corrected  V_B1   Across C_in
====  =======  =========  =====  ===========  =======  =========  =====  ===========
x1    223.2    422.5      674.8  374.2        215.1    418.4      672.2  369.4
x2    208.3    311.3      588.8  259.4        199.7    305.6      585.8  252.5
x3    200.9    271.5      556.5  215.9        192.0    265.0      553.3  207.4
x4    196.7    251.8      539.4  192.4        187.7    244.8      536.1  182.9
x5    194.2    240.5      528.7  177.4        185.2    233.4      525.3  166.9
x6    192.6    233.4      521.4  166.8        183.8    226.4      517.9  155.5
x7    191.6    228.6      516.0  158.7        183.0    221.7      512.5  146.6
x8    191.1    225.3      512.0  152.2        182.2    218.2      508.4  139.4
x9    190.8    223.0      508.7  146.9        181.3    215.1      505.2  133.3
x10   190.8    221.4      506.1  142.3        180.2    212.1      502.5  128.0
x11   190.8    220.2      503.9  138.4        178.9    209.2      500.3  123.3
x12   190.9    219.2      502.1  134.9        177.5    206.3      498.4  119.1
x13   190.9    218.3      500.5  131.7        176.1    203.7      496.8  115.2
x14   190.9    217.5      499.2  128.8        174.9    201.3      495.5  111.7
x15   190.8    216.7      498.0  126.2        173.9    199.3      494.2  108.4
x16   190.8    216.0      496.9  123.7        173.3    197.7      493.2  105.4
====  =======  =========  =====  ===========  =======  =========  =====  ===========

The same run split the totals at x8, pipelined, by source (uV rms):

==============  =====  =====  =========  =============  =====
Form            OTA    S1     Pixel 1/f  Pixel thermal  Total
==============  =====  =====  =========  =============  =====
as printed      108.8  0.0    151.9      39.8           191.1
corrected       108.8  119.4  151.9      39.8           225.3
V_B1            76.9   487.7  130.8      34.7           512.0
across C_in     57.3   75.5   117.1      22.3           152.2
==============  =====  =====  =========  =============  =====

.. image:: noise_vs_gain.png

The figure is a copy of ``build/noise/noise_vs_gain.png`` from the same run.
The corrected form and the exact network across C_in fall with gain, as the
paper's Fig. 8 is described, although the corrected total falls by only
1.5 % from x12 to x16. Pipelined operation is noisier than
conventional at every gain, but the difference grows with gain (from
4.1 uV at x1 to 18.3 uV at x16 in the corrected form, and from 4.8 uV to
18.3 uV across C_in), where the paper says that it shrinks. Section 5 gives
one network for both modes and only T_s differs, so the difference here is
the pixel's 1/f noise passing CDS more freely at the longer T_s. The paper
ascribes the difference to the extra voltage sampling of the pipelined
mode, which its equations do not separate, and Fig. 8 is missing from the
text, so this is left as a difference from the paper's statement.

The plan quotes 197 uV pipelined and 189 uV conventional at x8 for the
corrected form. These are the corrected totals without the OTA's term
(197.3 uV and 188.8 uV here, held by a test), since the paper gives no
equation (3). With the derived (3) they are 225.3 uV and 218.2 uV.

Estimate with the design's values
---------------------------------

``python -m urbane.noise design`` runs the network at x8 with the column's
own values. The OTA's transconductance and input-referred noise are
simulated on the OTA's schematic netlist (``urbane.noise.design``) with its
output held at VREF, and its density is fitted as a white floor plus a
flicker part. The flicker part falls as f^-0.888 rather than f^-1, and an
exponent of 1 misses the spectrum by 30 %, so the exponent is fitted as
well. The noise factor is the white floor times gm over 4kT. R_s1 is the
on-resistance of the x8 group's native switch (w = 0.42 um, l = 0.5 um,
from ``xschem/pga_sizes.spice``) with its gate at 3.3 V and both terminals
at the stand-in's bus level. The pixel is the bench's stand-in
(``benches/pixel_standin.spice``) with its gate at the dark level of
3.54 V: gm_sf from its operating point, and its gate-referred density from
ngspice ``.noise``, fitted in the same way, which sets K_f, the flicker
exponent and gamma. The kit's nfet_g5v0d10v5 of w = 1.18 um and l = 0.5 um
gives about 53 uV/sqrt(Hz) at 1 Hz, near the paper's K_f, but its noise
falls as f^-0.89, so it is four times the paper's density at 100 kHz. T_s
is 2.05 us, from the middle of S1's opening edge (390 ns) to the middle of
S/H's opening edge (1190 ns of the next line), and the temperature is the
corner's. C_B, C_L and C_f keep the paper's values.

Printed by ``python -m urbane.noise design`` at commit bb17337 on
2026-12-22, with the OTA's thermal and flicker noise, the exact network
across C_in (uV rms):

=======  =========  =====  =====  =====  =====  =========  =============  =====
Corner   gm_ota     gm_sf  R_s1   OTA    S1     Pixel 1/f  Pixel thermal  Total
(unit)   (uS)       (uS)   (Ohm)  (uV)   (uV)   (uV)       (uV)           (uV)
=======  =========  =====  =====  =====  =====  =========  =============  =====
tt       43.18      99.3   6245   117.2  57.6   293.8      30.4           322.9
ss_hot   36.60      81.7   8725   129.0  64.4   296.7      33.5           331.6
ff_cold  54.30      126.8  4160   102.3  49.7   291.5      26.7           314.0
=======  =========  =====  =====  =====  =====  =========  =============  =====

The same run gives 386.9, 400.4 and 371.6 uV in the paper's corrected form.
``--pixel paper --switch-width 2`` gives the estimate of the earlier plan,
with the paper's pixel and a 2 um switch: 190.0, 198.6 and 180.0 uV across
C_in at commit e744763. The stand-in's flicker noise is what moved it, and
the estimate now lies above the 300 uV of the noise row. The transient
benches below judge the row, and they read lower than this network for the
reasons given there.

Transient noise benches
-----------------------

ngspice puts no device noise into a transient run, so the ``noise`` bench
adds sources at three ports and runs the column at x8 through the stand-in
for 3 fill rows and 72 noise rows, all dark at a gate of 3.54 V
(``benches/noise_rows.toml``). The pixel's thermal and flicker noise sits in
series with the stand-in's gate, the input switch's noise in series with
PIX, and the OTA's input-referred noise in series with VREF
(``benches/noise.sp``). The bench prints the rms of S - R over the 72 rows,
less each side's own mean, divided by 8 (``input_uv``), and its standard
error for independent rows, rms / sqrt(2 (n - 2)) (``error_uv``). signoff
runs it as a command, ``python -m urbane.noise.bench noise``, which puts
the corner's sources beside the deck, because a deck cannot choose an
include by its corner.

``make noise-sources`` (``python -m urbane.noise.sources``) sizes the
sources at each corner and writes ``build/noise/sources_CORNER.spice``,
``build/noise/sources_trnoise_CORNER.spice`` and ``sources.json``. It takes
the resistor and MIM corners that the locked limits name for each corner.

* The pixel's density is the stand-in's gate-referred ``.noise`` at 3.54 V,
  fitted from 100 Hz to 10 MHz as white plus flicker / f^a.
* The OTA's density is the fit of ``urbane.noise.design``.
* The input switch is not a white source. Its noise is sampled across C_in
  in a time constant of R_on times C_in in series with the summing node,
  about 0.3 ns, and a step of a fifth of that over 72 lines would take
  about an hour a corner. The sampled noise is therefore injected once a
  line, as a Gaussian value held from 461 ns of each line, when neither
  side's input switch conducts. Its size comes from the linear network of
  the sampling state (``Sampling`` in ``urbane.noise.sources``): R_on from
  the bus to C_in's plate, the summing node with the OTA's input
  capacitance and C_f to OUT, the OTA's gm, output conductance and
  capacitance from AC runs, and 5 units of hold capacitor. Across C_in as
  the switch opens it gives the reset sample's variance, and at OUT during
  the transfer, divided by the gain, the signal sample's. A value held for
  a line gives S - R a variance of 2 sigma^2, so sigma^2 is the mean of the
  two.

Sizes written by ``make noise-sources`` at commit bb17337:

=======  ===========  ============  =====  ==========  ============  =====  ======  =======  ======  =====
Corner   Pixel white  Pixel 1 kHz   Slope  OTA white   OTA 1 kHz     Slope  R_on    Reset    Signal  Step
(unit)   (nV/rtHz)    (nV/rtHz)            (nV/rtHz)   (nV/rtHz)            (Ohm)   (uV)     (uV)    (uV)
=======  ===========  ============  =====  ==========  ============  =====  ======  =======  ======  =====
tt       14.19        2474          0.890  34.08       403           0.888  6245    47.8     21.2    37.02
ss_hot   17.13        2576          0.890  41.09       446           0.888  8725    48.0     23.4    37.79
ff_cold  11.02        2363          0.890  26.21       352           0.888  4160    46.6     18.5    35.43
=======  ===========  ============  =====  ==========  ============  =====  ======  =======  ======  =====

In the gating bench every source is a trrandom of type 2, which is Gaussian.
Type 1 is uniform, with a third of the variance for the same parameter,
which was found by measuring the spectrum of each kind. White noise of
density S is a value of rms sqrt(S / 2 dt) held for dt = 2 ns. Flicker noise
is a sum of RC-shaped Lorentzians, one a decade with corners from 1 kHz to
10 MHz, each from its own white trrandom source through 1 kOhm and
tau / 1 kOhm. Their weights are a non-negative least-squares fit to
flicker / f^a from 1 kHz to 10 MHz, where the sum stays within 6 % of it
(a fit that misses by more than 10 % is refused). The decades from 1 kHz to
10 MHz carry all but 0.01 % of the pixel's CDS-weighted flicker power
through the bus. Every source changes on one grid of 2 ns, 1.3 ns off the
control edges, which fall on multiples of 10 ns. ngspice stopped with a
time step too small where two breakpoints nearly met: a noise sample on a
PWL corner, or two sources of different hold times whose breakpoints
coincided within rounding. A held white value through a first-order
response of time constant tau keeps tanh(x / 2) 2 / x of the variance for
x = dt / tau, which is 98.5 % for the OTA's unity-feedback loop (about
4.6 ns at ff_cold) and more for the bus.

The ``noise_trnoise`` bench is the same deck with trnoise sources of the
same densities, trnoise(NA NT a NAMP) with NT = 1.9999 ns, kept off the
10 ns grid because trnoise has no delay. Measured here, the white part has
a one-sided density of 2 NA^2 NT, with linear interpolation between
samples (sinc^4), and the flicker part 2 NAMP^2 NT / (2 pi f NT)^a well below
1/NT. The input switch's step stays a trrandom source in this bench, since
trnoise cannot place its samples at 461 ns. Its figure is the stretch row
``noise_x8_trnoise``, and it changes from run to run, since ngspice does not
repeat trnoise under a seed.

``tests/test_noise_sources.py`` measures the spectrum of each generated
source in ngspice runs of the source alone, against the density it is sized
for, in every decade from 1 MHz to 100 MHz on the 2 ns grid (0.5 ms runs),
from 1 kHz to 1 MHz on a 400 ns grid (0.2 s runs of the same generator), and
for the switch's step from 1 kHz to 100 kHz. Every decade lies within 10 %,
and twice or half the density fails in every decade. It also holds the
sampling network to kT/C_in with a held summing node, to the series
capacitors' share with a floating one, and the signal sample to the
closed loop's noise band, and it checks the Lorentzian sum in every decade.

A second check runs the column with every source off but one at PIX: white
noise of 1.8e-13 V^2/Hz through one pole at 100 kHz
(``tests/cases/noise_white_at_pix.spice``), over 240 lines. CDS with 2.05 us
between the samples gives pi S f_c (1 - exp(-2 pi f_c T)) = 202.4 uV at the
input, and the bench read 197.5 uV at tt (-2.4 %, against a standard error
of 4.6 %). ``tests/test_noise_bench.py`` holds it within 10 %.

Figures
-------

``signoff run signoff/pga.toml`` runs both benches at signoff's seed.
``make noise-seeds SEEDS=8 JOBS=6`` (``python -m urbane.noise.seeds``) runs
them at seeds 1 to 8 with the same models and writes
``build/noise/seeds/seeds.txt``. It is not part of ``make test``, and it
took 12 minutes on six cores. Its seed 1 gave the signoff run's trrandom
figures to the last digit. uV rms, input-referred, at commit bb17337:

=======  ==========  ==========  ========  ==========  ==========  ========
Corner   trrandom    trrandom    spread    trnoise     trnoise     spread
         (signoff)   (8 seeds)             (signoff)   (8 runs)
=======  ==========  ==========  ========  ==========  ==========  ========
tt       277.2       291.7       23.3      315.1       308.0       16.5
ss_hot   279.8       297.9       27.4      296.2       302.8       25.9
ff_cold  268.8       283.0       21.1      254.0       291.0       35.2
=======  ==========  ==========  ========  ==========  ==========  ========

The spread of one run, 5 % to 12 % of its figure, matches the stated error
of 8.5 %. The two benches' means differ by +16.3, +4.9 and +8.0 uV, or 1.61,
0.37 and 0.55 errors of the difference, so they agree. In CI,
``make noise-agreement`` (``python -m urbane.noise.agreement``) compares the
two figures of the signoff run at each corner and fails where they differ
by more than three errors of their difference, each bench's error being its
printed ``error_uv`` (about 12 % of the figure for the difference).

The noise row is met at signoff's seed, with 268.8 to 279.8 uV against 300 uV,
but the mean over eight seeds is 297.9 uV at ss_hot, with an error of
9.7 uV, and three of the eight seeds read above 300 uV there. The row has no
margin, and this stands in ``signoff/pending`` (``urbane:noise_margin``).

Runs of the bench with one source on at a time, at tt and seed 1, read
249.7 uV from the pixel and 176.8 uV from the OTA (111.1 to 153.5 uV at
seeds 2 to 4, 147 uV on average). The pixel's share sets the figure, and the
column's own part is about 160 uV. A run with the switch's step alone
stopped with a time step too small at a control edge, because without the
2 ns grid the solver's steps land on the edges; the network gives 52 uV for
it.

The bench reads about 10 % below the exact network with the design's values
(292 against 323 uV at tt, 298 against 332 at ss_hot, 283 against 314 at
ff_cold). The network's follower has a gain of 1, while the stand-in's is
0.86, so the gate-referred pixel noise reaches the bus 14 % smaller, which
alone brings the network's 296 uV of pixel noise to 255 uV. The stand-in's
2.3 kOhm wire slows the bus from 55 ns to 68 ns and passes less of the
pixel's high-frequency flicker noise. The column samples the OTA's noise at
more instants than the network's single CDS pair (the INIT and S1 openings,
R read in near-unity feedback, S/H opening), so the bench's OTA share is
higher than the network's 117 uV. The S/H switch's own kT/C_L (18 uV at the
input) and the noise of INIT, the park switches and IBIAS are in neither.
