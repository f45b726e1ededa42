Read noise after CDS
====================

``urbane.noise`` computes the input-referred read noise of the column after
correlated double sampling, following "A pipeline row operation method of
CMOS image sensors", section 5. The network is that of the paper's Fig. 7.
The pixel's source follower (gm_sf) drives the column bus C_B, S1 (R_s1)
joins the bus to the input plate of C_in (node V_B1), C_f closes the loop
from the OTA's output to its inverting input (node V_C), and the OTA (gm_ota,
infinite output resistance) drives C_L. The sources are the OTA's input noise
(equation 2), the thermal noise of R_s1 (equation 4) and the pixel's 1/f and
thermal noise at the follower's gate (equation 6). Each density reaches V_B1
through a transfer function, is weighted by the CDS function
4 sin^2(pi T_s f) of equation (8), and is integrated from 0 to infinity
(equation 9). The result is already referred to the input, since V_B1 is on
the input side of C_in.

The paper's parameters are kept in ``urbane/noise/paper.toml``: R_s1 =
50 kOhm, gm_sf = 100 uS, gm_ota = 22 uS, K_f = 2.5e-9 V^2, gamma = 1, C_L =
200 fF, C_B = 5.5 pF, C_f = 40 fF, C_in from 40 fF to 640 fF, and T_s =
1.25 us pipelined and 0.62 us conventional. The paper names no temperature,
so 27 C is used.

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

Equation (3) is absent from the paper's text. It is derived from the same
nodal equations, taken to V_B1 as the text says, over the denominator of the
corrected (5) and (7)::

   H_ota(s) = C_f C_in g_ota s (C_B R_s1 s + g_sf R_s1 + 1) / D(s)
   D(s) = C_f C_in C_B C_L R_s1 s^3 + C_L C_B (C_in + C_f) s^2 + C_B C_f g_ota s + C_f g_ota g_sf

H_ota is zero at DC, because V_B1 is held by the bus while the loop moves
V_C with the OTA's noise. The numerators of (5) and (7) are exactly those of
the voltage across C_in (V_B1 - V_C) in the full network, and their
denominators keep four of its thirteen terms.

Exact network
-------------

The module also solves the network itself, by nodal analysis at each
frequency, and reports two outputs: V_B1, and the voltage across C_in, which
sets the charge that S1 freezes. At x8 the paper's H_pix peaks at 1.37 near
2 MHz, while the exact transfer to the voltage across C_in has no peak and
falls to 0.707 at 1.18 MHz, so the paper's forms give more noise than the
exact network across C_in. At V_B1 alone the thermal noise of R_s1 is
sampled on the small series capacitance of C_in and C_f, and that output is
dominated by it at high frequencies.

The exact network is held against ngspice ``.noise`` on the same linear
network by ``python -m urbane.noise check``. The deck uses controlled sources
for the two transconductances, a resistor of 1/gm_ota at the OTA's plus
input for its noise, and a resistor of gamma/gm_sf that carries a DC drop of
1 V with a flicker model (``kf`` = K_f, ``af`` = 2) for the pixel's noise,
fed to the follower's gate through a noiseless VCVS. It runs from 1 Hz to
10 GHz with 1000 points a decade, at x1, x8 and x16, for both outputs. The
density at every point and the CDS-weighted total of each mode must agree
within 1 %. The run at commit 828eeb2 (2026-12-22) met all 18 comparisons,
with a worst deviation of 3.6e-7 (the two programs' values of Boltzmann's
constant). ``tests/test_noise.py`` repeats it at x8, with an OTA flicker
part as well, and shows that a deck with R_s1 doubled fails the comparison.

The integral of equation (9) is taken period by period of the CDS function
up to 1000/T_s with 16-point Gauss-Legendre rules, and above that with the
function's mean of 2. The tests check it against kT/C for an RC network and
against the closed form pi S f_c (1 - exp(-2 pi f_c T_s)) for white noise
through one pole, each within 0.1 %.

Totals against gain
-------------------

Printed by ``python -m urbane.noise`` at commit 828eeb2 on 2026-12-22, in uV
rms, input-referred. The columns are the paper's form as printed (equations
3, 5 and 7), the corrected form (5 with C_f), and the exact network at V_B1
and across C_in.

====  =======  =========  =====  ===========  =======  =========  =====  ===========
Gain  Pipelined (T_s = 1.25 us)               Conventional (T_s = 0.62 us)
----  --------------------------------------  --------------------------------------
\     Printed  Corrected  V_B1   Across C_in  Printed  Corrected  V_B1   Across C_in
====  =======  =========  =====  ===========  =======  =========  =====  ===========
x1    162.5    393.9      674.8  374.2        151.3    389.4      672.2  369.4      
x2    168.9    286.5      588.8  259.4        158.2    280.3      585.8  252.5      
x3    172.8    251.4      556.5  215.9        162.4    244.4      553.3  207.4      
x4    175.7    235.8      539.4  192.4        165.5    228.3      536.1  182.9      
x5    178.0    227.7      528.7  177.4        168.1    220.1      525.3  166.9      
x6    180.0    223.1      521.4  166.8        170.3    215.6      517.9  155.5      
x7    181.8    220.4      516.0  158.7        172.2    212.9      512.5  146.6      
x8    183.4    218.8      512.0  152.2        173.7    211.2      508.4  139.4      
x9    184.9    218.0      508.7  146.9        174.9    209.7      505.2  133.3      
x10   186.3    217.6      506.1  142.3        175.7    208.4      502.5  128.0      
x11   187.6    217.4      503.9  138.4        176.3    207.0      500.3  123.3      
x12   188.8    217.4      502.1  134.9        176.7    205.7      498.4  119.1      
x13   189.9    217.4      500.5  131.7        177.0    204.4      496.8  115.2      
x14   190.8    217.4      499.2  128.8        177.3    203.3      495.5  111.7      
x15   191.7    217.4      498.0  126.2        177.6    202.5      494.2  108.4      
x16   192.5    217.5      496.9  123.7        178.1    201.9      493.2  105.4      
====  =======  =========  =====  ===========  =======  =========  =====  ===========

The same run split the totals at x8, pipelined, by source (uV rms):

==============  =====  =====  =========  =============  =====
Form            OTA    S1     Pixel 1/f  Pixel thermal  Total
==============  =====  =====  =========  =============  =====
as printed      94.6   0.0    151.9      39.8           183.4
corrected       94.6   119.4  151.9      39.8           218.8
V_B1            76.9   487.7  130.8      34.7           512.0
across C_in     57.3   75.5   117.1      22.3           152.2
==============  =====  =====  =========  =============  =====

.. image:: noise_vs_gain.png

The figure is a copy of ``build/noise/noise_vs_gain.png`` from the same run.
Pipelined operation is noisier than conventional at every gain, because the
pixel's 1/f noise passes CDS more freely at the longer T_s. The corrected
form and the exact network across C_in fall with gain, which is the trend of
the paper's Fig. 8. The printed form rises with gain, because S1 drops out
of it, so Fig. 8 cannot have come from (5) as printed. The plan quotes
197 uV pipelined and 189 uV conventional at x8 for the corrected form. These
are the corrected totals without the OTA's term (197.3 uV and 188.8 uV here,
held by a test), since the paper gives no equation (3). With the derived (3)
the totals are 218.8 uV and 211.2 uV.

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

Printed by ``python -m urbane.noise design`` at commit 828eeb2 on
2026-12-22, the exact network across C_in with the OTA's thermal and flicker
noise (uV rms):

=======  =========  ============  =====  =====  =====  =========  =============  =====
Corner   gm_ota     Noise factor  R_s1   OTA    S1     Pixel 1/f  Pixel thermal  Total
(unit)   (uS)                     (Ohm)  (uV)   (uV)   (uV)       (uV)           (uV)
=======  =========  ============  =====  =====  =====  =========  =============  =====
tt       43.18      3.03          1181   118.8  51.0   136.4      27.9           190.0
ss_hot   36.60      3.12          1650   131.3  56.1   134.9      29.3           198.6
ff_cold  54.30      2.90          756    103.3  44.7   138.1      25.8           180.0
=======  =========  ============  =====  =====  =====  =========  =============  =====

With the OTA's thermal noise only, as equation (2) has it, the totals are
182.6, 190.3 and 173.7 uV. The paper's corrected form with the same values
gives 171.7, 177.3 and 165.6 uV, and it misses most of the OTA's noise,
because its H_ota to V_B1 is zero at DC.

The plan's estimate at ss_hot is 238 uV, of which the pixel's 1/f noise is
131 uV and the OTA 133 uV. This run gives 134.9 uV and 131.3 uV for those
two. The difference lies in the remaining 148 uV of the plan, against
56.1 uV for S1 and 29.3 uV for the pixel's thermal noise here. The switch
of 1.65 kOhm samples less noise than the paper's 50 kOhm, and the switch
sizes of the column are not fixed yet, so this estimate must be run again
with them. Both figures are under the 300 uV of the noise row. The row
itself is judged on the column's transient noise bench, which is not built
yet, and the noise of the 2.3 kOhm bus wire of the pixel stand-in is not in
this network.
