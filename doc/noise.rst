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

Printed by ``python -m urbane.noise design`` at commit aa61b1e on
2026-12-22, with the OTA's thermal and flicker noise, the exact network
across C_in (uV rms):

=======  =========  =====  =====  =====  =====  =========  =============  =====
Corner   gm_ota     gm_sf  R_s1   OTA    S1     Pixel 1/f  Pixel thermal  Total
(unit)   (uS)       (uS)   (Ohm)  (uV)   (uV)   (uV)       (uV)           (uV)
=======  =========  =====  =====  =====  =====  =========  =============  =====
tt       59.40      99.3   6245   104.1  60.2   299.6      32.4           324.5
ss_hot   50.13      81.7   8725   114.4  67.6   302.6      35.7           332.4
ff_cold  75.50      126.8  4160   90.9   51.8   297.3      28.5           316.4
=======  =========  =====  =====  =====  =====  =========  =============  =====

The same run gives 372.8, 384.8 and 359.5 uV in the paper's corrected form.
At commit bb17337, with the OTA of 6 uA and the pair at gm/ID 15, it gave
322.9, 331.6 and 314.0 uV across C_in, with 117.2, 129.0 and 102.3 uV from
the OTA. The network keeps the paper's C_L of 200 fF and samples the OTA
once, so the OTA's part of the design change shows only through its gm and
noise factor (``Sampled OTA noise`` below treats the column's own sampling).

The same run also gives the pixel's share (1/f and thermal, across C_in) at
the paper's sample interval of 1.25 us beside the design's 2.05 us:

=======  ==========  ==========  ======
Corner   1.25 us     2.05 us     Change
=======  ==========  ==========  ======
tt       285.3       301.4       +5.6 %
ss_hot   287.4       304.7       +6.0 %
ff_cold  283.9       298.6       +5.2 %
=======  ==========  ==========  ======

The longer interval, which the operation table sets because the next row's
reset is sampled before the current row's signal reaches the bus, costs the
pixel about 6 % of its share.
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
for 3 fill rows and 288 noise rows, all dark at a gate of 3.54 V
(``benches/noise_rows.toml``; 72 noise rows for ``noise_trnoise``). The pixel's thermal and flicker noise sits in
series with the stand-in's gate, the input switch's noise in series with
PIX, and the OTA's input-referred noise in series with VREF
(``benches/noise.sp``). The bench prints the rms of S - R over the noise rows,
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
  capacitance from AC runs, and the hold capacitor's units that
  ``xschem/pga_sizes.spice`` gives (``hold_units``, 7). Across C_in as
  the switch opens it gives the reset sample's variance, and at OUT during
  the transfer, divided by the gain, the signal sample's. A value held for
  a line gives S - R a variance of 2 sigma^2, so sigma^2 is the mean of the
  two.

Sizes written by ``make noise-sources`` at commit aa61b1e:

=======  ===========  ============  =====  ==========  ============  =====  ======  =======  ======  =====
Corner   Pixel white  Pixel 1 kHz   Slope  OTA white   OTA 1 kHz     Slope  R_on    Reset    Signal  Step
(unit)   (nV/rtHz)    (nV/rtHz)            (nV/rtHz)   (nV/rtHz)            (Ohm)   (uV)     (uV)    (uV)
=======  ===========  ============  =====  ==========  ============  =====  ======  =======  ======  =====
tt       14.19        2474          0.890  26.07       343           0.888  6245    52.3     19.8    39.52
ss_hot   17.13        2576          0.890  31.53       378           0.888  8725    51.8     22.0    39.81
ff_cold  11.02        2363          0.890  19.93       299           0.888  4160    51.5     17.2    38.43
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

``signoff run signoff/pga.toml`` runs both benches at signoff's seed, the
gating bench over 288 noise lines (``benches/noise_rows.toml``) and the
trnoise bench over 72 (``benches/noise_trnoise_rows.toml``).
``make noise-seeds SEEDS=8 JOBS=5`` (``python -m urbane.noise.seeds``) runs
them at seeds 1 to 8 with the same models and writes
``build/noise/seeds/seeds.txt``. It is not part of ``make test``, and it took
28.5 minutes on five cores. Its seed 1 gives the signoff run's trrandom
figures to the last digit. uV rms, input-referred, at commit 85e32ae:

=======  ==========  ==========  ========  ==========  ==========  ========
Corner   trrandom    trrandom    spread    trnoise     trnoise     spread
         (signoff)   (8 seeds)             (signoff)   (8 runs)
=======  ==========  ==========  ========  ==========  ==========  ========
tt       284.9       288.2       13.3      348.8       282.0       31.6
ss_hot   282.8       289.0       15.1      288.4       292.5       24.0
ff_cold  283.9       283.7       11.8      347.7       269.2       21.6
=======  ==========  ==========  ========  ==========  ==========  ========

A 288-line run spreads by 4.2 % to 5.2 % of its figure, near the 4.2 % that
independent lines give, and each mean has an error of 4.2 to 5.4 uV. The two
benches' means differ by -6.2, +3.5 and -14.5 uV, or -0.51, +0.35 and -1.66
errors of the difference, so they agree. In CI, ``make noise-agreement``
(``python -m urbane.noise.agreement``) compares the two figures of the
signoff run at each corner and fails where they differ by more than three
errors of their difference, each bench's error being its printed
``error_uv``.

The gating bench ran 72 lines until commit aa61b1e. At that length one run's
figure spread by 30 uV from seed to seed (10.5 % of it, against the 8.5 %
that independent lines give), and on the resized column of commit aa61b1e
the signoff seed read 330.1, 333.8 and 319.1 uV while the mean of eight seeds
was 282.9, 287.6 and 275.8 uV. The OTA of commit bb17337 had read 277.2,
279.8 and 268.8 uV at the same seed with means of 291.7, 297.9 and 283.0 uV.
The row is a single run, so the bench was lengthened to 288 lines, over
which one run spreads by about 4 %. That length was chosen after the
72-line figure had been seen to miss, for the precision it gives within the
CI time, and no other length was tried. Seeds are not common random numbers
across designs: with the same sources, the pixel's source alone read 213.8 uV
at tt and seed 1 on the OTA of bb17337 and 286.0 uV on that of aa61b1e, so
two designs are compared by their means and by the sources taken one at a
time, never seed by seed.

Breakdown by source
-------------------

``make noise-breakdown SEEDS=8 JOBS=6`` (``python -m urbane.noise.breakdown``)
runs the gating bench once for each source alone, at each corner and seeds
1 to 8, and writes ``build/noise/breakdown/breakdown.txt``. The sources that
are off keep their trrandom lines at zero amplitude, so the 2 ns grid of
breakpoints stays. Without it a run with the switch's step alone stopped
with a time step too small at a control edge, because the solver's steps
landed on the edges; with it that run completes and read 52.1 uV at tt and
seed 1 on the OTA of e65f11f, where the linear network gives 52.3 uV. The
runs below are of commit aa61b1e at 72 lines (15 minutes on six cores), whose
OTA is that of 85e32ae with 7 units of hold capacitor and C1 of 64 fF in
place of 6 units and 102 fF, the same load on OUT in the amplify phase.
Means over the eight seeds, uV rms, with the error of each mean:

=======  ===========  ===========  ==========  ==========
Corner   Pixel        OTA          Switch      Quadrature
=======  ===========  ===========  ==========  ==========
tt       255.1 +-7.1  112.8 +-3.3  57.4 +-1.3  284.8 +-6.5
ss_hot   255.5 +-7.1  120.2 +-4.4  57.8 +-1.4  288.2 +-6.6
ff_cold  254.0 +-6.8  99.8 +-2.4   55.8 +-1.3  278.5 +-6.3
=======  ===========  ===========  ==========  ==========

The same runs at tt on the OTA of e65f11f read 246.8 +- 6.5 uV for the pixel
and 147.4 +- 3.9 uV for the OTA, and the review of the change read
156.6 +- 5.6 uV for the OTA at ss_hot. The pixel stand-in alone therefore
sets about 255 uV at every corner, and the noise row's 300 uV leaves the
column sqrt(300^2 - 255^2) = 158 uV. The quadrature sums agree with the
whole bench's means (282.9, 287.6 and 275.8 uV at that commit) within their
errors. The three runs of one seed add up to the whole run's S - R within
2 uV rms a row, so the sources split one noise pattern, and their
quadrature sum differs from one whole run by the chance correlation of the
parts over 72 rows.

Sampled OTA noise
-----------------

The OTA's wideband noise reaches S - R through three samples. Each is the
noise of a one-pole loop, because SUM holds only capacitors and is a divider
of OUT, so the variance at OUT is kT F / (beta C_load) with
C_load = C_L + C_out + C_f (1 - beta), and gm drops out. C_L is on OUT at
every sample, since S/H is closed from 150 ns to 1180 ns.

==========  ==================  ==============================  ===========================
Sample      Time                SUM to ground                   Share at the input
==========  ==================  ==============================  ===========================
reset       380 to 400 ns       C_in on the bus, C_x            beta^2 times OUT's variance
R           580 ns              C_x only (both sides open)      OUT's variance / gain^2
S           1180 to 1200 ns     C_in on the bus, C_x            OUT's variance / gain^2
==========  ==================  ==============================  ===========================

C_x is the OTA's input capacitance. The voltage that the reset sample
freezes across C_in comes back in S times C_in / C_f, so it counts at the
input as it is. The charge that INIT freezes appears in R and S alike and
cancels, and the samples are independent of one another. The reset sample
follows INIT's opening by only 20 ns, less than the loop's time constant
(65 ns at tt, 88 ns at ss_hot), so SUM still carries part of its noise from
unity feedback, kT F / (C_L + C_out + C_in + C_x), and its variance relaxes
toward the settled one as exp(-2 t / tau). The flicker share is the OTA's
flicker / f^a carried one to one to the input, weighted for CDS over
2.05 us and closed by the S sample's pole.

``python -m urbane.noise.sampled`` builds the loop at each corner from the
OTA's netlist (gm, noise factor, input capacitance, output conductance and
capacitance), the unit capacitor and the hold capacitor's units, and prints
each sample (``--hold-units`` and ``--extra-sum`` in fF change the load).
Printed at commit 85e32ae, in uV rms at the input:

=======  ======  ======  =====  ====  ====  =======  ===========  ==========  =======  =====
Corner   beta    beta_R  Reset  R     S     Settled  Reset after  With that   Flicker  Total
                                                     INIT         reset
=======  ======  ======  =====  ====  ====  =======  ===========  ==========  =======  =====
tt       0.1007  0.5168  51.2   28.7  63.6  86.5     94.3         117.4       43.3     125.0
ss_hot   0.1023  0.5645  53.4   28.5  65.2  88.9     103.6        125.6       45.5     133.6
ff_cold  0.0983  0.4612  47.1   28.2  59.9  81.2     79.4         103.5       39.8     110.8
=======  ======  ======  =====  ====  ====  =======  ===========  ==========  =======  =====

The bench's OTA source alone read 112.8, 120.2 and 99.8 uV (Breakdown by
source), so the hand figure reads 11 % high at every corner, within the
25 % asked of it. The settled samples alone (86.5 uV at tt) fall 23 % short,
so the reset's memory of unity feedback is needed to explain the bench. The
single-pole loop leaves out the OTA's second pole and the floating plates'
capacitance at R. ``tests/test_noise_sampled.py`` holds each sample against
ngspice ``.noise`` of the same linear network, a transconductance with its
output resistance and the thermal noise of F / gm at its plus input, within
5 %, and a figure with C_load halved, or with beta in place of 1 / beta,
fails. The reset after INIT is held against the two-node network's
covariance carried through INIT's opening.

Margin at x8
------------

The goal was an 8-seed mean of at most 280 uV at every corner, about two
standard errors below the 300 uV of the row. The pixel stand-in's 255 uV
leaves the column sqrt(280^2 - 255^2) = 116 uV for the OTA and the input
switch together, against 147 uV and 52 uV (156 uV) for the column of
commit e65f11f at tt. The operation table's edge times were kept.

The levers were the load on OUT, the noise factor F and the loop's speed,
which lets SUM forget its unity-feedback noise in the 20 ns before the reset
sample. x16 settling bounds them: the stretch row settle_x16 (800 ns) read
724 ns at ss_hot, and C_load / (beta gm) may grow by only about 9 %. More gm
lets the load grow. The pair went to a higher gm/ID, and the tail to 6.5 uA
within the row ota_current, since the bias already took 1.4 uA of its 8 uA.
Three attempts were recorded, each run over seeds 1 to 8 with the gating
bench at 72 lines and the OTA's source alone at ss_hot:

==========================================================  =====================  ============
Attempt                                                     8-seed means (uV)      OTA alone
                                                            tt, ss_hot, ff_cold    ss_hot (uV)
==========================================================  =====================  ============
e65f11f: pair gm/ID 15, 1.5 um, 6 uA, C1 20 fF, CL 5        291.7, 297.9, 283.0    156.6 +-5.6
1: pair gm/ID 20 at 1.5 um, 6.5 uA, C1 6 um, CL 6           282.6, 284.9, 277.3    125.2 +-4.8
2: pair gm/ID 21 at 1 um, 6.5 uA, C1 5.5 um, CL 7           282.8, 287.4, 275.6    119.7 +-4.4
3: as 2 with the PMOS mirror at gm/ID 6 and 0.5 V           282.0, 286.5, 275.1    117.2 +-4.3
==========================================================  =====================  ============

The gm/ID targets of the attempts are those of the tables then, which
overstated gm/ID between VSB lines (``doc/ota.rst``, Sizing). The pair of
attempts 2 and 3 simulates at gm/ID 18.9, and the tables as corrected size
it at a target of 18.5. The third attempt's mirror saved 2.5 uV of the OTA's
share but cost 0.6 % of x16 gain at ff, 85 C and 2.97 V (-3.37 %, against
-2.70 % with the mirror at 0.45 V), so the design keeps the mirror of
attempt 2. The reviewer then found its phase margin with INIT closed and
S/H open too low, and one unit of the hold capacitor went into C1
(``doc/design_review.rst``, R22-4). That is the design of commit 85e32ae.
Over eight seeds of the 288-line bench it reads 288.2, 289.0 and 283.7 uV,
with errors of 4.7, 5.4 and 4.2 uV (Figures). The OTA of e65f11f was run
only with the 72-line bench, where the design of aa61b1e read 282.9, 287.6
and 275.8 uV against its 291.7, 297.9 and 283.0 uV.

None of the attempts brings every corner to 280 uV. The OTA's share fell
from 147 to 113 uV at tt and from 157 to 120 uV at ss_hot, but with the
switch's 58 uV the column still gives about 126 to 133 uV, against the
116 uV that 280 uV allows. The hand figure shows where the rest lies. Of
the OTA's 126 uV of white noise at ss_hot, the reset sample's memory of
unity feedback is 104 uV of a settled 53 uV. With 60 ns between INIT's
opening and the reset sample the same network gives 114.4 uV in all at
ss_hot (105.6 at tt), but that is a change of the operation table that needs
its own review. More hold capacitance lowers the settled samples and slows
x16 further, past its 800 ns, and more current is not left in the row
ota_current. The noise margin stands in ``signoff/pending``
(``urbane:noise_margin``) with these figures.

Expected load of the layout
---------------------------

``python -m urbane.study.extra_sum --femtofarads 60`` writes a copy of the
column's netlist with 60 fF more from SUM to VSS, the layout's expected
addition (the architecture's budget of about 110 fF in all), and a copy of
the configuration that simulates it. On the design of commit aa61b1e,
``python -m urbane.noise.seeds --corner ss_hot --netlist
build/extra_sum/pga.spice`` gave 288.9 uV for the gating bench (72 lines)
and 279.3 uV for trnoise over seeds 1 to 8 at ss_hot, against 287.6 and
288.1 uV without the extra load. The noise sources were not resized for it,
so the switch's step keeps the schematic's summing node. On the design of
commit 85e32ae, ``signoff sim build/extra_sum/pga.toml settle gain --corner
ss_hot --schematic`` gives settle_x8 518 ns, settle_x16 835 ns (stretch,
missed), gain_error_x16 -2.76 %, carry_x16_clip_dark2 -0.061 % and
change_x4_x8 -0.85 mV. These are the figures to expect after extraction.

With the drawn array
--------------------

``python -m urbane.study.with_array`` puts the extracted ``pga_array`` in
place of the column's capacitors, with 3 fF of wiring on each group net and
5 fF on SUM (``doc/pga.rst``, Drawn array on the summing node). Over seeds 1
to 8 of the 288-line gating bench (``python -m urbane.noise.seeds --netlist
COPY``), with the noise sources of the schematic:

==========================================  =====================  =====================
Column                                      noise_x8 means (uV)    errors (uV)
                                            tt, ss_hot, ff_cold    tt, ss_hot, ff_cold
==========================================  =====================  =====================
array of 0a32bc2, the edges of 85e32ae      283.8, 283.5, 281.6    3.6, 3.4, 4.0
same, INIT opening after the sampling side  291.3, 289.7, 289.9    about 4
array of 670904b, design of d343cf0         282.6, 282.0, 280.1    3.8, 3.9, 4.0
==========================================  =====================  =====================

The array's load did not raise the figure as finding M2 estimated from the
OTA's sampled power growing as 1/beta: the copy reads within its errors of
the schematic's 288.2, 289.0 and 283.7 uV, and a little below them. These
runs do not separate the causes. Sampling the reset while INIT still holds the loop, the
second row, keeps the OTA's whole unity-feedback noise in the reset sample
(``python -m urbane.noise.sampled`` gives 111 to 124 uV for that sample alone
against 79 to 103 uV 20 ns after INIT opens, on the schematic), and the means rose by 6 to
8 uV. The design keeps INIT opening 20 ns before the sampling side and reads
R later instead, which leaves the sampling instants as they were.

Comparison with the exact network
---------------------------------

The bench reads below the exact network with the design's values (284 to
289 uV over eight seeds against 316 to 332 uV at commit 85e32ae). The network's follower has
a gain of 1, while the stand-in's is 0.86, so the gate-referred pixel noise
reaches the bus 14 % smaller, which alone brings the network's 300 uV of
pixel noise to 258 uV, near the bench's 255 uV. The stand-in's 2.3 kOhm wire
slows the bus from 55 ns to 68 ns and passes less of the pixel's
high-frequency flicker noise. The column samples the OTA's noise at more
instants than the network's single CDS pair (Sampled OTA noise), while the
network holds C_L at the paper's 200 fF. The S/H switch's own kT/C_L
(20 uV at the input with 6 units) and the noise of INIT, the park switches
and IBIAS are in neither.
