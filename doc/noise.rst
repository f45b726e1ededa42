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
on-resistance of one native nfet_03v3_nvt switch (w = 2 um, l = 0.5 um,
the library's default) with its gate at 3.3 V and both terminals at 2.2 V,
the top of the pixel range. T_s is 2.07 us, from the reset sample at 380 ns
of one line to the signal sample at 1200 ns of the next, and the temperature
is the corner's. The pixel, C_B, C_L and C_f keep the paper's values.

Printed by ``python -m urbane.noise design`` at commit e744763 on
2026-12-22, with the OTA's thermal and flicker noise, the exact network
across C_in (uV rms):

=======  =========  ============  =====  =====  =====  =========  =============  =====
Corner   gm_ota     Noise factor  R_s1   OTA    S1     Pixel 1/f  Pixel thermal  Total
(unit)   (uS)                     (Ohm)  (uV)   (uV)   (uV)       (uV)           (uV)
=======  =========  ============  =====  =====  =====  =========  =============  =====
tt       43.18      3.03          1181   118.8  51.0   136.4      27.9           190.0
ss_hot   36.60      3.12          1650   131.3  56.1   134.9      29.3           198.6
ff_cold  54.30      2.90          756    103.3  44.7   138.1      25.8           180.0
=======  =========  ============  =====  =====  =====  =========  =============  =====

The same run gives these totals in the other forms (uV rms):

=======  ==================  ================  ======================  ====================
Corner   Across C_in,        Corrected form,   Corrected form,         Corrected form,
         OTA thermal only    OTA thermal only  with the OTA's flicker  OTA term alone
=======  ==================  ================  ======================  ====================
tt       182.6               229.8             238.7                   169.4
ss_hot   190.3               249.5             259.4                   194.0
ff_cold  173.7               208.2             215.7                   140.8
=======  ==================  ================  ======================  ====================

The plan's estimate at ss_hot is 238 uV, of which the pixel's 1/f noise is
131 uV and the OTA 133 uV. It lies near the paper's corrected form with the
design's values (249.5 uV with the OTA's thermal noise, as equation (2) has
it), and the exact network gives 198.6 uV, because the paper's transfer
functions peak near the OTA's bandwidth where the network's do not. Across
C_in the pixel's 1/f noise is 134.9 uV and the OTA's 131.3 uV, close to the
plan's split. The switch of 1.65 kOhm samples less noise than the paper's
50 kOhm, and the column's switch sizes are not fixed yet, so this estimate
must be run again with them. Every figure here is under the 300 uV of the
noise row. The row itself is judged on the column's transient noise bench,
which is not built yet, and the noise of the 2.3 kOhm bus wire of the pixel
stand-in is not in this network.
