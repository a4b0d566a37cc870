Time-domain check of the kT/C noise budget
==========================================

The kT/C share of the noise budget is computed in the frequency domain by
``misolt.filter.noise``. Each switched branch leaves a white charge of variance
2kT·C per period at its virtual ground, the charge is carried to VOUT by the
z-model's injection response, and the power is integrated from 0 to 20 kHz
and referred to the input through the passband gain. We check that figure a
second way in ``misolt.filter.noise_time``, by running the z-model recursion
itself with random charges and measuring the in-band power of VOUT.

Every figure below was printed by ``python -m misolt.filter.noise_time`` on
commit 8277b1f, except the test-count column, which was printed by
``python -m misolt.filter.noise_time --runs 32 --periods 8192 --segment 4096``
on the same commit. Both runs use the drawn capacitor table of
``captable.design()``, levelled with the OTAs' white noise for 50 µV of kT/C,
at the worst crossing of the budget (85 °C, cap_bcs).

Method
------

Each period n, the recursion solves M y[n] = N y[n−1] + q[n], one row per
integrator, with the input held at zero. M and N are the z-model's own
matrices. The charge q[n] of an integrator is the sum of independent Gaussian
sequences, one for each of its switched branches, with variance 2kT·C_b/Cu in
the model's units (unit capacitor times volts). Every run starts from the zero
state and has its own seed (20260101 for the first run, one more for each
further run), drawn by numpy's default generator. All runs step together, one
column each.

The first 1026 periods of each run are discarded. That is where the slowest
pole (\|z\| = 0.990) has decayed to 1e-9 in power, so the start-up deficit of
the noise power is negligible. VOUT of the rest of the record is cut into
Hann-windowed segments at half overlap, and their periodograms are averaged
(Welch). The segments are not detrended, because that would remove the power
near DC. The bins from 0 to 20 kHz are summed by the trapezoidal rule, with
the segment length chosen so that 20 kHz is exactly a bin. The result is
divided by the square of the DC gain (1.00004), as in the analysis.

Every run gives one power, and the figure is their mean. Its one-sigma spread
is the scatter of the runs (sample standard deviation) divided by the square
root of the run count. The spread is always stated on the power. The spread
on the rms figure is half of it.

The command also prints the estimator's expectation. It is computed without
random numbers, from the autocorrelation of VOUT's response to a unit charge
at each integrator and the correlation of the window. It differs from the
analysis only by the window's leakage across the 20 kHz edge, and from the
time-domain figure only by the scatter of the runs. At 8192-period segments
it lies within 0.05 % of the analysis for the total and for every integrator.

Bound
-----

A comparison passes where the one-sigma spread is below 3 % of the power and
the time-domain figure lies within 2 sigma of the analysis. The comparison is
``noise_time.agrees``, with the bound in sigma as a parameter. The eight lines
of a report are taken from the same seeds, so they are correlated, and each is
held on the 2 sigma bound by itself.

Counts and spread
-----------------

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Use
     - Runs
     - Periods per run (after the prefix)
     - Segment
     - Spread of the total (power)
   * - Report (the default)
     - 64
     - 65,536
     - 8192
     - 0.41 %
   * - Tests (``tests/test_noise_time.py``)
     - 32
     - 8192
     - 4096
     - 1.77 %

The report takes about 14 s and the tests' count about 5 s.

Comparison at the worst crossing
--------------------------------

The powers are input-referred, in µV². The per-integrator lines drive only the
switched branches of that integrator.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 20 12 12 12

   * - Sources
     - Analysis
     - Expectation
     - Time domain (report)
     - Off
     - Result
     - Tests' count
   * - all
     - 2491.93
     - 2492.17
     - 2504.68 ± 10.17
     - +1.25 σ
     - pass
     - +1.31 σ, pass
   * - V1′
     - 525.75
     - 525.72
     - 526.40 ± 1.52
     - +0.43 σ
     - pass
     - +1.05 σ, pass
   * - I2
     - 457.66
     - 457.64
     - 460.74 ± 1.96
     - +1.57 σ
     - pass
     - −1.55 σ, pass
   * - V3
     - 732.13
     - 732.14
     - 733.35 ± 3.37
     - +0.36 σ
     - pass
     - −0.50 σ, pass
   * - I4
     - 378.20
     - 378.37
     - 373.96 ± 1.65
     - −2.56 σ
     - miss
     - +0.32 σ, pass
   * - V5′
     - 398.20
     - 398.30
     - 399.95 ± 1.77
     - +0.99 σ
     - pass
     - +0.44 σ, pass

The total is 49.919 µV rms by the analysis and 50.047 µV rms in the time
domain (0.20 % at one sigma on the rms).

A level scales every capacitor of its integrator alike, and so scales both
that integrator's charges and their transfer to VOUT, so with the same seeds
each integrator's own line reads the same offset in sigma, to the digits
printed, as on the first table (levelled for 55 µV of kT/C alone). Only the
total and the doubled source move.

The I4 line misses the 2 sigma bound at the report's count. Its expectation
is 0.05 % from the analysis, while the figure is 1.1 % below it, so the miss
comes from the scatter of these 64 runs and not from the estimator. It is
kept as a listed miss (``test_i4_at_the_report_count``, an expected failure)
until the bound for a report of eight correlated lines is settled. The command
exits with status 1 while any line misses.

A doubled source
----------------

The greatest single share of the analysis is the switched branch that
carries I4 into V3 (5.534 units), with 14.79 % of the total power. The
command prints every branch's share before the comparison. We double its charge variance for noise only, so the transfer keeps
the drawn capacitor (``factors`` of ``noise.kt_c_sources``). In the time
domain the same seeds are run with that branch's sequence scaled by √2, so
that the move is read from the paired runs and its spread from their
differences.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (µV²)
     - Analysis
     - Time domain (report)
     - Off
   * - Total with the branch doubled
     - 2860.53
     - 2876.57 ± 11.65
     - +1.38 σ, pass
   * - Move
     - 368.60
     - 371.89 ± 2.60
     - +1.26 σ, pass

The analysis grows by 368.5968 µV², exactly the branch's own power. The time
domain moves by 36.6 sigma of its total's spread, so the test is far from
the noise floor of the method. At the tests' count the move reads
383.32 ± 8.42 µV² (+1.75 σ, pass), 8.5 sigma of that total's spread.

Tests
-----

``tests/test_noise_time.py`` holds the agreement of the total and of every
integrator at the tests' count, and the doubled source in both methods. It
also checks one damped integrator against the output variance of its hand
formula, a case just inside and just outside both the 2 sigma bound and the
3 % spread limit, and the estimator's expectation against the analysis over a
wide band. Bad input fails with an error that names it: zero periods, a
negative or missing charge variance, a variance for a branch that is not in
the network, every variance zero, a band edge off the bins, a record shorter
than a segment, fewer than two runs, and a branch to double that is not in
the network.
