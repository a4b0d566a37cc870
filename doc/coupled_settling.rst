Coupled settling of bitas_lowpass
=================================

This study runs the behavioural deck of the switched network with its five
VCVS OTAs replaced by the transistor-level OTA cells of
``misolt.blocks.ota_folded`` (third revision, two stages without a Miller
capacitance) and the shared bias cell ``ota_bias``. The switches stay ideal
(10 Ω on), the capacitors are the table's drawn ratios at each corner's
capacitor factor, and VOUT carries the 2 pF load. The filter starts from reset
with a full-scale stimulus. In one chosen period, one phase stays closed for
10 µs while every earlier edge is as in normal clocking. The residual of an
integrator is its distance from its final value at the end of the window, over
its step in that phase, and it must be at most 3.98e-3 (architecture, section
OTA). The window is what the clock leaves of the phase at 45 % or 55 % CLK
duty, 407.45 ns for the shorter phase and 505.11 ns for the longer.

An ideal run of the same deck picks the period and stimulus (a step, a tone
at 31/64 fs and a tone at 20 kHz) of each integrator's largest step in each
phase that brings it charge. That gives six stretched runs per corner and
duty, three in φ2 and three in φ1. Each run judges every integrator that
settles in its phase, not only the one whose period it was chosen for, because
the transistor-level errors turned out to be largest in other periods. An
integrator read in another case's run is judged only on a step of at least
10 mV, while a chosen case fails on a smaller step.

Every figure below comes from ``make coupled-settling`` at commit 426770b,
which ran the second method and then
``python -m misolt.filter.coupled_settling --out build/study/coupled_settling``
at tt, ss and ff and at both duties, with three ngspice runs at a time. The
whole target took 2728 s. Each in-band run took 224 to 291 s of one core and
each out-of-band run 21 to 26 s. Every run finished with the deck's transient
controls as committed, so no numerics were changed. The command exits with
status 1.

Results
-------

The table gives each case's worst judged period. The step is the
transistor-level deck's own, from just before the switches close to the end
of the stretched phase.

.. list-table::
   :header-rows: 1
   :widths: 11 7 7 7 10 8 11 13 26

   * - Integrator
     - Phase
     - Corner
     - Duty
     - Window (ns)
     - Period
     - Step (mV)
     - Residual
     - Against 3.98e-3
   * - V1′
     - φ2
     - tt
     - 45 %
     - 407.45
     - 307
     - +56.906
     - 4.2396e-01
     - misses, 107 times the limit
   * - V3
     - φ2
     - tt
     - 45 %
     - 407.45
     - 307
     - +52.792
     - 2.7439e-01
     - misses, 69 times the limit
   * - V5′
     - φ2
     - tt
     - 45 %
     - 407.45
     - 307
     - -21.146
     - 5.0463e-01
     - misses, 127 times the limit
   * - I2
     - φ1
     - tt
     - 45 %
     - 505.11
     - 307
     - -37.036
     - 1.6803e-05
     - meets
   * - I4
     - φ1
     - tt
     - 45 %
     - 505.11
     - 301
     - +39.130
     - 2.3014e-05
     - meets
   * - V1′
     - φ1
     - tt
     - 45 %
     - 505.11
     - 301
     - +14.871
     - 1.2163e-04
     - meets
   * - V1′
     - φ2
     - tt
     - 55 %
     - 505.11
     - 307
     - +42.715
     - 1.7764e-01
     - misses, 45 times the limit
   * - V3
     - φ2
     - tt
     - 55 %
     - 505.11
     - 307
     - +46.855
     - 9.1996e-02
     - misses, 23 times the limit
   * - V5′
     - φ2
     - tt
     - 55 %
     - 505.11
     - 307
     - -27.310
     - 1.4217e-01
     - misses, 36 times the limit
   * - I2
     - φ1
     - tt
     - 55 %
     - 407.45
     - 301
     - -84.457
     - 1.3914e-05
     - meets
   * - I4
     - φ1
     - tt
     - 55 %
     - 407.45
     - 301
     - +55.739
     - 1.9299e-05
     - meets
   * - V1′
     - φ1
     - tt
     - 55 %
     - 407.45
     - 301
     - +14.899
     - 1.4599e-04
     - meets
   * - V1′
     - φ2
     - ss
     - 45 %
     - 407.45
     - 307
     - +58.976
     - 4.6090e-01
     - misses, 116 times the limit
   * - V3
     - φ2
     - ss
     - 45 %
     - 407.45
     - 307
     - +51.385
     - 3.1683e-01
     - misses, 80 times the limit
   * - V5′
     - φ2
     - ss
     - 45 %
     - 407.45
     - 307
     - -18.150
     - 6.6559e-01
     - misses, 167 times the limit
   * - I2
     - φ1
     - ss
     - 45 %
     - 505.11
     - 307
     - -59.999
     - 1.0506e-05
     - meets
   * - I4
     - φ1
     - ss
     - 45 %
     - 505.11
     - 301
     - +45.135
     - 1.9154e-05
     - meets
   * - V1′
     - φ1
     - ss
     - 45 %
     - 505.11
     - 301
     - +14.981
     - 1.0739e-04
     - meets
   * - V1′
     - φ2
     - ss
     - 55 %
     - 505.11
     - 307
     - +47.001
     - 2.6150e-01
     - misses, 66 times the limit
   * - V3
     - φ2
     - ss
     - 55 %
     - 505.11
     - 307
     - +47.676
     - 1.4974e-01
     - misses, 38 times the limit
   * - V5′
     - φ2
     - ss
     - 55 %
     - 505.11
     - 307
     - -20.391
     - 2.9421e-01
     - misses, 74 times the limit
   * - I2
     - φ1
     - ss
     - 55 %
     - 407.45
     - 301
     - -81.217
     - 1.3563e-05
     - meets
   * - I4
     - φ1
     - ss
     - 55 %
     - 407.45
     - 301
     - +50.110
     - 2.0320e-05
     - meets
   * - V1′
     - φ1
     - ss
     - 55 %
     - 407.45
     - 301
     - +14.988
     - 1.3234e-04
     - meets
   * - V1′
     - φ2
     - ff
     - 45 %
     - 407.45
     - 307
     - +51.486
     - 3.5331e-01
     - misses, 89 times the limit
   * - V3
     - φ2
     - ff
     - 45 %
     - 407.45
     - 307
     - +51.061
     - 2.1387e-01
     - misses, 54 times the limit
   * - V5′
     - φ2
     - ff
     - 45 %
     - 407.45
     - 307
     - -28.234
     - 2.8570e-01
     - misses, 72 times the limit
   * - I2
     - φ1
     - ff
     - 45 %
     - 505.11
     - 307
     - +9.470
     - 5.9272e-05
     - fails, step under 10 mV
   * - I4
     - φ1
     - ff
     - 45 %
     - 505.11
     - 301
     - +44.969
     - 2.0000e-05
     - meets
   * - V1′
     - φ1
     - ff
     - 45 %
     - 505.11
     - 301
     - +16.162
     - 1.1995e-04
     - meets
   * - V1′
     - φ2
     - ff
     - 55 %
     - 505.11
     - 307
     - +31.676
     - 7.2190e-04
     - meets
   * - V3
     - φ2
     - ff
     - 55 %
     - 505.11
     - 307
     - +38.134
     - 1.6797e-03
     - meets
   * - V5′
     - φ2
     - ff
     - 55 %
     - 505.11
     - 307
     - -41.936
     - 1.3233e-03
     - meets
   * - I2
     - φ1
     - ff
     - 55 %
     - 407.45
     - 301
     - -63.314
     - 1.7740e-05
     - meets
   * - I4
     - φ1
     - ff
     - 55 %
     - 407.45
     - 301
     - +58.703
     - 1.7125e-05
     - meets
   * - V1′
     - φ1
     - ff
     - 55 %
     - 407.45
     - 301
     - +16.216
     - 1.3533e-04
     - meets

V1′, V3 and V5′ miss the limit in φ2 at every corner at 45 % duty, and at tt
and ss at 55 %. The worst case is V5′ at ss and 45 % duty, at 0.666, which is
167 times the limit. At ff and 55 % the three pass, with V3 at 1.68e-3. I2,
I4 and V1′ in φ1 pass everywhere, with residuals of 1.5e-4 or less. One chosen
case fails on its step alone: I2 at ff and 45 % moves by only 9.47 mV in its
chosen period 307. In period 301 of the same corner and duty it steps by
−186.7 mV and reads 5.54e-6.

Every miss is in period 307 of the 20 kHz tone. In the periods chosen from
the ideal steps (267 for V1′ and 317 for V3) these two pass, at 5.7e-4 or
less, and V5′ passes in periods 267 and 317 at 5.4e-4 or less. A study that
judged only the chosen periods would therefore have reported V1′ and V3 as
met.

The holding integrators
-----------------------

In φ2 the node integrators settle while I2 and I4 hold, but the switches that
close at the start of φ2 connect capacitors charged in φ1 to the outputs of
I2 and I4. The third revision has no compensation capacitance at its output,
so those outputs jump with the charge sharing. In period 307 at ss and 45 %,
I2 jumps up by about 420 mV, as the figure shows. Stage 2 pulls it back only
through its NMOS sink, so it ramps down for about 750 ns, far past the 407 ns
window. V1′, V3 and VOUT read I2 and I4 through their branches in φ2, so they
follow that ramp and are still 0.3 to 0.7 of their steps away at the end of
the window. Where the jump is downward, as in periods 267 and 317, the
PMOS of stage 2 pulls the output back within about 200 ns and the node
integrators pass.

Because I2 has not recovered at the end of a normal φ2, the error carries
into the next periods. The transistor-level steps therefore differ from the
ideal deck's. V1′ steps by +57 mV in period 307 at tt and 45 %, where the
ideal deck steps by −15.9 mV, and at ss and 45 % I2's chosen φ1 step is
−60.0 mV against +82.4 mV ideal.

.. figure:: coupled_settling.png

   V5′ in φ2 of period 307 at ss and 45 % duty, with the holding I2 and I4,
   from the waveforms of the run above. The red line is the end of the
   window. Drawn by ``python scripts/plot_coupled_settling.py
   build/study/coupled_settling/ss/duty45/phi2_inband_p307`` at commit
   69b5e5e.

I2 and I4 in φ1
---------------

The largest φ1 steps of I2 and I4 in these runs are well inside the limit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 14 14 20

   * - Integrator
     - Duty
     - Window (ns)
     - Largest step (mV)
     - Corner, period
     - Residual
   * - I2
     - 45 %
     - 505.11
     - −192.411
     - tt, 301
     - 5.3243e-06
   * - I2
     - 55 %
     - 407.45
     - +87.155
     - tt, 307
     - 5.9875e-06
   * - I4
     - 45 %
     - 505.11
     - +58.547
     - ff, 307
     - 7.0777e-06
   * - I4
     - 55 %
     - 407.45
     - +73.062
     - ff, 307
     - 3.3430e-06

At ss, the slowest corner, the largest steps in the 407.45 ns window are
−81.217 mV for I2 (1.3563e-05) and +51.380 mV for I4 (9.2462e-06). In
every in-band φ1 run here the switches pull I2 and I4 down when they close,
and the PMOS of stage 2 brings them back. No run makes them recover through the sink in
φ1, which is the slewing case of the third review, and no φ1 step reaches
the review's 96 mV in the 407 ns window.

Second method
-------------

``--second-method`` runs the same deck at tt with one-pole VCCS OTAs (gm from
``misolt.filter.ota``'s phase circuits, gain 1e6, capacitors at their drawn
values) and a step stimulus in period 13 at 45 % duty. I2 and I4 settle alone
in φ1, so their residuals are held against the hand figure
k·exp(−window/τ) with the charge sharing's factor k. In φ2 the deck's state
5 ns after the switches close is carried to the end of the window and of the
stretched phase through the phase circuit with I2 and I4 holding. Both VCCS
runs together took 0.1 s.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 16 18 12

   * - Integrator
     - Phase
     - Window (ns)
     - Step (mV)
     - Deck residual
     - Second figure
     - Ratio
   * - I2
     - φ1
     - 505.11
     - +24.060
     - 8.63340e-03
     - 8.63375e-03 (hand, τ 73.646 ns)
     - 0.99996
   * - I4
     - φ1
     - 505.11
     - −5.083
     - 8.12999e-03
     - 8.12744e-03 (hand, τ 73.646 ns)
     - 1.00031
   * - V1′
     - φ2
     - 407.45
     - −24.250
     - 2.53616e-02
     - 2.52391e-02 (phase circuit)
     - 1.00486
   * - V3
     - φ2
     - 407.45
     - −10.332
     - 4.66314e-02
     - 4.66743e-02 (phase circuit)
     - 0.99908
   * - V5′
     - φ2
     - 407.45
     - +7.893
     - 9.40522e-02
     - 9.42055e-02 (phase circuit)
     - 0.99837

On the first table the phase circuit's φ2 modes are 104.68, 102.00, 73.51,
28.24 and 4.95 ns.
These residuals check how the study reads a deck, and they are no figure of
the filter. ``tests/test_coupled_settling.py`` runs the same comparison
within 2 %, where a factor of 2 in the time constant would move a residual
by a factor of more than 900.

On the raised capacitor table, ``python -m misolt.filter.coupled_settling
--second-method`` at commit 635b48e (both runs 0.4 s) gives VCCS gms of
0.4580 mS (V1′), 1.0555 mS (V3), 0.7497 mS (V5′), 0.0753 mS (I2) and
0.0668 mS (I4), and the figures below. The phase circuit's φ2 modes are
88.41, 79.55, 73.42, 27.74 and 5.64 ns, and the test pins the slowest at
88.4 ns.

.. list-table::
   :header-rows: 1
   :widths: 12 8 12 12 16 18 12

   * - Integrator
     - Phase
     - Window (ns)
     - Step (mV)
     - Deck residual
     - Second figure
     - Ratio
   * - I2
     - φ1
     - 505.11
     - +23.990
     - 8.63960e-03
     - 8.63372e-03 (hand, τ 73.646 ns)
     - 1.00068
   * - I4
     - φ1
     - 505.11
     - −5.095
     - 8.13320e-03
     - 8.12729e-03 (hand, τ 73.646 ns)
     - 1.00073
   * - V1′
     - φ2
     - 407.45
     - −24.187
     - 1.06199e-02
     - 1.05569e-02 (phase circuit)
     - 1.00597
   * - V3
     - φ2
     - 407.45
     - −10.316
     - 3.06554e-02
     - 3.07476e-02 (phase circuit)
     - 0.99700
   * - V5′
     - φ2
     - 407.45
     - +7.867
     - 6.40975e-02
     - 6.43197e-02 (phase circuit)
     - 0.99655

What was not run
----------------

The switches are ideal, and no extracted parasitics, wiring or gate
capacitance beyond the OTA's own devices are in the deck. Only the three
signoff corners with their own capacitor corners were run, with no crossings,
no mismatch and no supply noise. The stimuli are the three above at full
scale, and the periods are those of the ideal deck's largest steps. Other
periods, where I2 or I4 might jump further up, were not searched. No φ1 run
exercised the recovery of I2 or I4 through the sink.

With the OTA sized for the raised table
---------------------------------------

The OTA sizes were later scaled to the raised capacitor table (doc/ota_folded.rst).
``python -m misolt.filter.coupled_settling --out build/study/coupled_settling_final
--corners ss --duties 0.45 --workers 3`` at commit d1c8f0d ran ss at 45 % duty
only, in 483 s. It still fails in φ2, in the same period and for the same
reason.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Phase
     - Period
     - Residual
   * - V1′
     - φ2
     - 307
     - 3.394e-01
   * - I2
     - φ1
     - 307
     - 2.549e-05
   * - V3
     - φ2
     - 307
     - 2.048e-01
   * - I4
     - φ1
     - 301
     - 2.903e-05
   * - V5′
     - φ2
     - 307
     - 2.507e-01
   * - V1′
     - φ1
     - 301
     - 2.501e-04

tt and ff and 55 % duty were not run with these sizes.

Rising and falling steps in each phase
--------------------------------------

A fourth reviewer found that the study took only each case's largest step,
of either sign, so that an OTA whose pull-down is weaker than its pull-up
could pass on a rising step and never meet a falling one (finding O4.1 of
the design review). The study now takes each case's largest rising and
largest falling step of 10 mV or more from the ideal deck, and runs both.
``python -m misolt.filter.coupled_settling --out
build/study/coupled_settling_signs --corners ss --duties 0.45 --workers 3``,
with the code of commit e2b0f6e, ran ss at 45 % duty only, in 1700.9 s, on
the OTA sized for the raised table. Each row below is the worst of the case's
own runs and the runs of other cases that read it.

.. list-table::
   :header-rows: 1

   * - Integrator
     - Phase
     - Period
     - Step (mV)
     - Ideal step (mV)
     - Residual
   * - V1′
     - φ2
     - 307
     - +47.873
     - −15.902
     - 3.3940e-01
   * - I2
     - φ1
     - 281
     - −72.601
     - −82.066
     - 5.0207e-01
   * - V3
     - φ2
     - 293
     - +63.883
     - +83.533
     - 3.1255e-01
   * - I4
     - φ1
     - 281
     - −67.100
     - −67.077
     - 1.2835e-01
   * - V5′
     - φ2
     - 293
     - +52.722
     - +10.468
     - 3.3840e-01
   * - V1′
     - φ1
     - 281
     - −33.337
     - −33.399
     - 8.1535e-04

I2 and I4 now miss in φ1 too: in period 281 the falling step of I2, the one
that the earlier runs never chose, leaves 0.502 of it at the end of the
505.11 ns window, and I4 in the same run 0.128. Their rising steps and I4's
own largest falling step (period 275, −86.998 mV ideal, 1.2769e-06) pass. A
falling step in φ1 asks stage 2 to pull the output down through its class-A
sink, as a rising kick does in φ2, so both misses have the cause that the
holding integrators' section gives. The review of a boost sink for I2 and I4
in the design review finds that a boost held off in φ1 does not mend this,
and proposes a boost that works in both phases, such as a continuous class-AB
output stage; none is built. tt and ff and 55 % duty were not run
with the new choice.
