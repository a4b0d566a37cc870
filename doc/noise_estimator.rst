The noise bench's in-band noise estimator
=========================================

The noise bench of ``bitas_lowpass`` records 1024 output samples, one per
clock period, after 8 periods of reset, with VIN at VCM and a noise source on
every switch and OTA. ``misolt.measure.noise.input_noise`` turns that record
into the input-referred rms noise from DC to 20 kHz. The figures on this page
were printed by ``python -m misolt.measure.noise_study`` on commit ca4d79d.
Its tests are in ``tests/test_measure_noise.py``.

Method
------

The record starts from the zero state that reset leaves. Besides the noise it
holds a constant (offsets at VCM) and a free response of the filter's own
modes, because the noise builds up from zero and any offset or charge step at
the release of reset rings through the slowest pole pair (20.56 kHz,
abs(z) = 0.990). We fit a constant and the modes of the ideal model's poles
by least squares and remove them (the five modes of the ladder, and the first
sample, which is the mode of the sixth pole at zero). The in-band power is then the mean of three
Slepian-tapered spectra (NW = 2), each bin weighted by its share of 0 to
20 kHz (the 20 kHz bin of a 1024-period record counts half). The fit also
removes a little of the noise, so the power is scaled back by the factor that
a white record would need (1.054 for 1024 periods). The rms is referred to the input
through the ideal model's DC gain, which the caller passes with the poles.

The estimator refuses a record with fewer than 8 bins in the band (410 samples
at 20 kHz and 1.024 MHz), a non-finite sample, a band edge at or above fs/2,
a passband gain that is not positive and a pole on or outside the unit circle.

Known noise
-----------

The reference is the ideal model of CC 052548 at 20 kHz and 1.024 MHz, scaled
to a peak of 1.0 V/V at every integrator output. We drive it in two ways. The
input source is white noise at VIN. The charge source is white charge at
every virtual ground, with a variance in proportion to that integrator's
switched capacitance, as kT/C noise has it. Its output density rises about
six times from DC to the band edge, and a third of its output power lies
above 20 kHz. Run k uses numpy's Generator
with seed k, and the true figure is the source variance times the model's
\|H(f)\|² integrated from 0 to 20 kHz.

Build-up, offsets and the window
--------------------------------

We compared six handlings of the record. Each row gives the build-up bias (the
expected power from the zero state against that of a stationary record, both
computed exactly from the impulse responses), the bias that remains for a
stationary record (the band edge and the fit), the rms bias and spread over
the 200 seeds, and what a 1 mV offset step at the worst virtual ground reads
at the input. The last figure is given for the ideal model and for a model
with 70 dB OTAs, read with the ideal poles.

.. list-table:: Handlings of a 1024-period record (input source, charge source)
   :header-rows: 1
   :widths: 34 14 14 12 12 14

   * - Handling
     - Build-up bias of the power
     - Edge and fit bias of the power
     - rms bias, 200 seeds
     - rms spread, 200 seeds
     - µV per mV offset step, ideal and 70 dB
   * - Hann, mean removed
     - −0.06 %, −0.05 %
     - −0.41 %, +1.98 %
     - −0.36 %, −0.91 %
     - 14.5 %, 16.8 %
     - 65.9, 65.8
   * - Hann, mean removed, 64 periods dropped
     - −0.00 %, −0.01 %
     - −0.44 %, +1.95 %
     - −0.62 %, −1.23 %
     - 14.7 %, 17.0 %
     - 9.79, 9.73
   * - Slepian, mean removed
     - −0.80 %, −0.81 %
     - −0.92 %, +2.44 %
     - −1.38 %, −0.51 %
     - 11.1 %, 12.0 %
     - 182, 182
   * - Slepian, mean removed, 64 periods dropped
     - −0.07 %, −0.19 %
     - −1.00 %, +2.54 %
     - −0.90 %, −0.31 %
     - 11.3 %, 12.5 %
     - 38.8, 38.6
   * - Slepian, mean and modes removed (chosen)
     - +0.00 %, −0.00 %
     - −1.14 %, +0.45 %
     - −1.08 %, −1.06 %
     - 11.2 %, 12.3 %
     - 0.000, 0.217
   * - Hann, mean and modes removed
     - +0.00 %, +0.00 %
     - −0.46 %, +1.69 %
     - −0.41 %, −1.00 %
     - 14.5 %, 16.7 %
     - 0.000, 0.134

Two figures decided the choice. A single Hann window spreads by 14.5 to
16.8 %, because it uses the ends of the record little, and at 56 µV three
sigma of 16.8 % reaches 84 µV. Three Slepian tapers use the whole record and
spread by 11.2 to 12.3 %. The offset step is the other figure. With only the
mean removed, a 1 mV offset at a virtual ground reads 66 to 182 µV, and
dropping 64 periods still leaves 10 to 39 µV, against a target of 56 µV. The
fit of the model's modes removes the build-up exactly, because a record from
the zero state differs from a stationary one only by a free response of the
modes, and it removes the offset step with it. With 70 dB OTAs the poles
move a little, and the step then reads 0.22 µV per mV. No prefix is dropped,
so every one of the 1024 periods is used.

A pure tone of 0.1 V at 5 kHz reads its rms 1.9 % high, because the
white-noise factor of the fit lifts a tone by up to 2.7 %. One at 60 kHz reads
2.1 % of its rms, most of it through the fit (0.5 % with the mean removed
only).

Bias and spread
---------------

.. list-table:: The chosen estimator on 1024-period records
   :header-rows: 1
   :widths: 28 36 36

   * - Figure
     - Input source
     - Charge source
   * - Mean of estimate/true − 1, 200 seeds
     - −1.08 %
     - −1.06 %
   * - Standard deviation of estimate/true, 200 seeds
     - 11.24 %
     - 12.31 %
   * - Least and greatest estimate/true
     - 0.687, 1.334
     - 0.716, 1.334
   * - One record of 2^16 periods, seed 1000, estimate/true − 1
     - −1.91 %
     - +1.19 %

Of the bias, the edge and the fit account for −0.57 % (input) and +0.22 %
(charge) of the rms, and the square root lowers the mean of an rms by about
0.6 to 0.8 % at this spread. The 200-seed mean itself scatters by about
0.9 %. The tests hold the bias within ±3 % and the spread between
9 and 13 % for both sources, and the long record within 5 %, which is over
three sigma of the 1024-period spread scaled to 2^16 periods (about 1.5 %).

With charge sources the spread is 12.3 %, above the 11 % that the noise budget
assumes. At the 56 µV target three sigma of it reaches 76.7 µV, which is still
inside the 80 µV row.

What is not covered
-------------------

The estimator takes one continuous record from one reset. If the bench is
split into parallel runs, each piece has its own reset and the pieces'
powers would have to be combined, which has not been tried. The bench and the
post script that reads its samples do not exist yet.
