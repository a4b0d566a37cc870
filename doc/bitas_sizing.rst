BITAS sizing study and the ideal z-domain model
===============================================

This note walks through how we get from the elliptic LC prototype to the
capacitor ratios of the ladder, and how we checked the code against the
BITAS paper's own tables. It also describes the ideal z-domain model that
every bench of ``bitas_lowpass`` will be held against. The code is in
``misolt/filter/``. Every figure below was printed by
``python -m misolt.filter.study`` (the study), ``make study-prototype``
(the ngspice run of the LC ladder) or ``python scripts/plot_bitas_response.py``
(the picture), on commit f183c71, and the tables
are the committed views ``views/bitas_alphas.csv``, ``views/bitas_sblp1.csv``
and ``views/bitas_sodlp1.csv`` (written by ``make views-update``).

The paper's z is a half period, z = exp(sτ) with τ = 1/2fs, and the sizing
code keeps it, so that t = tan(ωc τ) = tan(π fc/fs) and every line of
``misolt.filter.bitas`` reads against Table I, eq. 7 and eq. 47. The z-model
runs one sample per clock period, so the paper's z⁻² is its one-period delay.

The prototype
-------------

We start from CC 052548 (the BITAS paper, Table III): c1 = 1.28329,
c2 = 0.21771, l2 = 1.11477, c3 = 1.77253, c4 = 0.64069, l4 = 0.80597,
c5 = 0.99832, with unit source and load. ``misolt.filter.prototype`` multiplies
out the ABCD chain of Fig. 3(a) and finds the figures below. The ripple is the
greatest minus the least transducer loss up to Ω = 1. The stopband figure is
the least of the loss minima above the lowest transmission zero, and the
stopband edge is where the loss first rises to that figure. As a second
simulation, ``misolt.filter.lc_study`` writes the same ladder as an ngspice
deck (``benches/study/lc_prototype.sp``), sweeps the passband and the stopband
and measures the same two figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ABCD
     - ngspice AC
     - Difference
   * - Passband ripple
     - 0.280286 dB
     - 0.280286 dB
     - −2.3e-9 dB
   * - Least stopband loss
     - 41.225752 dB
     - 41.225752 dB
     - +2.7e-10 dB
   * - Stopband edge (normalised)
     - 1.345630
     - (taken from ABCD)
     -
   * - DC gain V5/Vs
     - 0.5
     -
     -

Both agree far inside the 0.01 dB that ``tests/test_lc_study.py`` asks. The
edge is 1/sin 48° and the ripple −10 log(1 − 0.25²), as the name CC 052548
(25 % reflection, 48°) says.

Ratios from Table I and eq. 47
------------------------------

With Cr = τ/R as the reference, eq. 47 gives C_G/Cr = 1, C_c/Cr = c/t,
C_L/Cr = 4t/l and C_CL/Cr = t/l. Eq. 7 sums them into α1 to α9 of eqs. 8
to 10. Note that the α1 and α9 of eq. 7 are the source and load terminations
(C_G), which the paper's list writes as C5 and C1, and C′1 and C′5 subtract
them. Both are one with unit terminations. A hand check at t = 0.34675 gives
C_L2/Cr = 1.2442, C_L4/Cr = 1.7209 and C4 + C_CL4 = 2.278, the SBLP1 values
of C4, C11 and C19 (``tests/test_filter_bitas.py``).

.. list-table:: α of eq. 7 (``views/bitas_alphas.csv``)
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Design
     - t
     - α2
     - α3
     - α4
     - α5
     - α6
     - α8
   * - SBLP1, recovered t
     - 0.346748
     - 0.93891
     - 3.63984
     - 2.27794
     - 1.24420
     - 8.32872
     - 4.15703
   * - bitas_lowpass, 20 kHz at 1.024 MHz
     - 0.061436
     - 3.59878
     - 23.4869
     - 10.5047
     - 0.22044
     - 42.9550
     - 25.7544

α1 = α9 = 1 in both, and α7 is 1.72090 and 0.30491. At our design point the
middle integrator's spread (α6 against α5) is about 195.

Recovering fc/fs from SBLP1
---------------------------

The paper gives SBLP1 for fc = 3.4 kHz and fs = 32 kHz but prints no t. We
recover it from the column itself. ``misolt.filter.recovery`` holds every
label against every capacitor of the network of eqs. 8 to 10 at one impedance
level (each integrator in units of Cr, as eq. 7 has them). A label maps to a
branch when they agree within 0.1 % (about twice the rounding of a
four-digit entry), and t is fitted by least squares over the labels whose
branch depends on t. The search starts on a grid of t with a 1 % match and
repeats the fit until the mapping stops changing.

The fit gives **t = 0.346748, fc/fs = 0.106244**, against the hand value
t = 0.34675 (fc/fs = 0.10624) from C4, C10, C11 and C16. That is
3.4 kHz at 32.002 kHz.

.. list-table:: Labels mapped at one impedance level
   :header-rows: 1
   :widths: 14 12 44 30

   * - Label
     - SBLP1
     - Branch
     - Residual
   * - C4, C10
     - 1.2442
     - I2 from V1′ and from V3 (α5)
     - −3.7e-6
   * - C11, C16
     - 1.7209
     - I4 from V3 and from V5′ (α7)
     - −1.5e-6
   * - C15
     - 4.157
     - V5′ integrating (α8)
     - +7.2e-6
   * - C19
     - 2.278
     - V5′ from V3 (α4)
     - −2.8e-5
   * - C7, C17
     - 2
     - a damping branch (2α1 or 2α9), t-independent
     - 0
   * - C5, C12, C14, C20, C21
     - 1
     - a unit branch, an inductor integrator's integrating capacitor or an
       input branch (α1), t-independent
     - 0

Nine labels do not map at one level. Each lies 6.5 % above the nearest branch.

.. list-table:: Labels that do not map, with the nearest branches
   :header-rows: 1
   :widths: 18 12 70

   * - Label
     - SBLP1
     - Nearest branches (ours at the recovered t)
   * - C1, C2, C22
     - 2.1299
     - V1′ or V5′ damping 2.0000 (+6.50 %), V3 from V5′ 2.2779 (−6.50 %)
   * - C3
     - 3.876
     - V1′ integrating 3.6398 (+6.49 %), V5′ integrating 4.1570 (−6.76 %)
   * - C6, C8, C13
     - 1.065
     - any unit branch 1.0000 (+6.50 %)
   * - C9
     - 8.869
     - V3 integrating 8.3287 (+6.49 %)
   * - C18
     - 2.426
     - V3 from V5′ or V5′ from V3 (α4) 2.2779 (+6.50 %)

Finding 1, the level of V1′ and V3. The factor 1.065 is 1/α2 = 1/0.93891.
With the capacitors of V1′ and V3 drawn at the impedance level 1/α2, which
makes their α2 coupling one unit and changes no response, every one of the 22
labels maps, the largest residual being C9 at +0.018 % (8.8706 against
8.869). With α2 rounded to 0.939 before dividing, the residuals fall to
+0.008 % at most, inside the rounding of the table. We read this as the
paper having drawn V1′ and V3 with the coupling capacitor as their unit,
computed with α2 = 0.939. It is our reading of the numbers, and the code
prints it beside the unit-level mapping rather than in place of it
(``views/bitas_sblp1.csv``, columns at the level). Under that reading the
five labels of value one are the two inductor integrators' integrating
capacitors, the two α2 couplings and the unit branch from I4 into V5′. The
labels of value 1.065 (C6, C8, C13) are three of the five unit or input
branches of V1′ and V3, and C1 and C22 (2.1299) have no branch of their own
in eqs. 8 to 10 other than V1′'s damping. The paper's input branches follow
its sign inversion of Fig. 4, which realises the input term α1(1 + z⁻²)
differently from our two branches of α1.

SBLP1 and SODLP1 beside our ratios
----------------------------------

``views/bitas_sblp1.csv`` lists every SBLP1 label with our value at the
recovered t, at one level and at the level 1/α2, with each difference. At one
level the differences are those of the two tables above. At the level 1/α2
all 22 agree within 0.018 %.

For SODLP1 we scaled our network as the paper describes. Every integrator
output gets the same peak over 0 to fs/2, and then each integrator's
capacitors are divided by its smallest, so that its smallest capacitor is one
unit. The paper does not say what the common peak is. With 1 V per volt of
input, V1′ and V3 read the SODLP1 column within 0.3 %. With VOUT's own peak
(0.5) as the common one, V1′'s capacitors come out 65 % larger than
SODLP1's. We use 1 V/V. Each SODLP1 label is compared with the branch that its
SBLP1 label maps to (at the level 1/α2 where that maps it), and where a label
could be one of several equal branches, with the nearest of them.

.. list-table:: SODLP1 against our scaled ratios (``views/bitas_sodlp1.csv``)
   :header-rows: 1
   :widths: 10 12 12 12 54

   * - Label
     - SODLP1
     - Ours
     - Difference
     - Branch
   * - C2
     - 2.116
     - 2.1223
     - +0.30 %
     - V1′ damping
   * - C3
     - 3.8507
     - 3.8624
     - +0.30 %
     - V1′ integrating
   * - C9
     - 8.9276
     - 8.9034
     - −0.27 %
     - V3 integrating
   * - C12
     - 3.4814
     - 3.4819
     - +0.01 %
     - I4 integrating
   * - C14
     - 2.9955
     - 2.9960
     - +0.02 %
     - V5′ from I4
   * - C15, C17, C7, C16, C20, C21
     - 2.0785, 1, 1, 1, 1, 1
     - the same
     - 0.00 %
     - V5′ integrating and damping, I4 from V5′, the α2 couplings
   * - C11
     - 1.7374
     - 1.7600
     - +1.30 %
     - I4 from V3
   * - C19
     - 1.9789
     - 2.0046
     - +1.30 %
     - V5′ from V3
   * - C18
     - 1.4056
     - 1.3836
     - −1.57 %
     - V3 from V5′
   * - C13
     - 3.6965
     - 3.6394
     - −1.55 %
     - V3 from I4
   * - C5
     - 2.7859
     - 2.7193
     - −2.39 %
     - I2 integrating
   * - C6, C8
     - 3.4154, 3.438
     - 3.5902
     - +5.12 %, +4.43 %
     - V1′ from I2
   * - C4, C10
     - 1.0738, 1.0809
     - 1.0037
     - −6.53 %, −7.14 %
     - I2 from V3 (and from V1′, 1.0000)
   * - C1, C22
     - 1.2259, 1.2340
     - 2.1223
     - +73 %, +72 %
     - V1′ damping, the only branch of their SBLP1 value

Findings from the comparison, none of which we forced:

2. The differences sort by node. Those that involve only V1′ and V3 are within
   0.3 %. Those with the ratio of V3's to V5′'s peak (C11, C18, C19) are off by
   about 1.3 to 1.6 % in the same sense, and those that involve I2 by 2.4 to
   7 %. Our peaks come from the ideal model at the recovered t on a fine grid.
   The pattern suggests that the paper's peaks differ from ours by about
   these amounts, for example from a coarser frequency grid or a measured
   response. The paper does not say how it found them.
3. C1 and C22 (1.2259 and 1.2340) are within 1.3 % and 1.9 % of our scaled
   input branch α1 (1.2103), not of the damping branch that their SBLP1 value
   matches. This fits the reading of finding 1 that C1 and C22 are the paper's
   input branches, whose value in SBLP1 happens to equal V1′'s damping.
4. The labels C4 and C10, and C6 and C8, are equal in SBLP1 but differ by
   0.7 % in SODLP1. Our network gives them 0.4 % apart (I2 from V1′ and from
   V3 scale by the ratio of V1′'s to V3's peak).

The ideal z-domain model
------------------------

``misolt.filter.zmodel`` describes the ladder as integrators and branches. Each
integrator k obeys C_k (1 − q) y_k = Σ ± c · op(y_source), with q one clock
period of delay, and op one of a non-delayed switched branch (1), a delayed
one (q) or an unswitched capacitor (1 − q). ``ladder`` builds the
sign-inverted network of eqs. 8 to 10, with the inductor integrators'
outputs I2 = α5 z⁻² (V1′ + V3)/(1 − z⁻²) and I4 likewise, and with the input
entering through the sign inversion of Fig. 4, so that VOUT = V5′ follows VIN
with a DC gain of +0.5. The node integrators are coupled within a period
through their unswitched capacitors, so each step solves the three together.
The same description takes any table of coefficients, so the scaled and the
drawn tables of later steps use it unchanged. From it the model gives a scipy
``StateSpace`` (one period per step), the response of VOUT and of every
integrator output, the impulse response and the output for a given input
sequence from the zero state.

.. list-table:: z-model checks (``tests/test_filter_zmodel.py``)
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - SBLP1 (3.4 kHz, 32 kHz)
     - bitas_lowpass (20 kHz, 1.024 MHz)
   * - Largest difference from the prewarped bilinear LC response, 20,000
       points over 0 to fs/2
     - 4.9e-11 dB
     - 2.2e-11 dB
   * - DC gain
     - 0.500000
     - 0.500000
   * - Ripple, 0 to fc
     - 0.28029 dB
     - 0.28029 dB
   * - Least stopband loss above the prewarped edge
     - 41.22575 dB above 4447.1 Hz
     - 41.22575 dB above 26885.3 Hz
   * - Slowest pole
     - 3.49 kHz, abs(z) = 0.950
     - 20.56 kHz, abs(z) = 0.990

The impulse response over 6,000 periods, transformed at five frequencies,
matches the frequency response within 1e-9. The unscaled peaks of the
integrator outputs per volt of input at our design point are 0.8768 (V1′ at
21.65 kHz), 2.7962 (I2 at 20.79 kHz), 0.8800 (V3 at 20.29 kHz), 2.8352 (I4 at
20.05 kHz) and 0.5000 (VOUT, at DC and at the passband maxima). These are the
architecture's estimates, and they are what the dynamic-range scaling of the
capacitor table starts from.

.. figure:: bitas_response.png
   :width: 100%

   The ideal response of bitas_lowpass at 20 kHz and 1.024 MHz (left), its
   passband (middle) and the unscaled integrator outputs (right), drawn by
   ``python scripts/plot_bitas_response.py``.

What is not done here
---------------------

The dynamic-range scaling of our own table, the impedance levels from the
noise analysis and the capacitor table are the next step of the sizing flow,
in ``doc/bitas_lowpass.rst`` (sections Scaling, Noise analysis and Capacitor
table). The reading of finding 1 rests on the
numbers alone, because the text copy of the paper has no figures, so Fig. 3(d)
and Fig. 4 could not be compared branch by branch.
