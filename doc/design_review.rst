Design review
=============

The first plan of the filter block went through a design review in three
independent parts, each given only the requirements and the plan. One part
looked at ordinary operation, one at limits with errors and mode changes, and
one at budgets. A finding counted only with a failing case, which came mostly
from a z-domain model of the ladder (the BITAS paper, eqs. 8 to 10) and from
small ngspice decks on the SG13G2 models. The plan was then fixed, and the
architecture describes the fixed version.

We keep one row per finding here, with the test or run that is meant to catch
it. Where that test does not exist yet, the row says "not built yet" and
gives its key in the sign-off pending list (``signoff/pending``), so that it
stays visible until the test is written. This page names tests and runs. Their
results are in the CI record and in the sign-off reports.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 9 37 24

   * - \#
     - Finding
     - Severity
     - Test or run
     - State
   * - 1
     - The noise budget left out the dominant branches
     - serious
     - Noise analysis on the z-model, compared with a time-domain run of its
       recursion with random charge sources. The noise bench at every corner.
     - Analysis built (``misolt.filter.noise``, ``doc/bitas_lowpass.rst``,
       section Noise analysis) and held by the recursion
       (``misolt.filter.noise_time``, ``doc/noise_check.rst``): 54.95 µV
       against 55.08 µV at the worst crossing, and a doubled source moves both
       by the same. I4's own sources miss the recursion's 2σ bound
       (``crosscheck:noise_time_i4``). The noise bench not built yet,
       ``unbuilt:review:1_noise_budget``
   * - 2
     - Scaling the internal nodes to VOUT's peak blew up capacitance, area
       and current
     - serious
     - The z-model's node peaks in the capacitor table. Total MIM area and
       block area in the build report. The thd row at ss.
     - Node peaks, MIM total (141,978 µm²) and the array and block area
       estimates built with the capacitor table (``make captable``,
       ``views/bitas_lowpass_caps.csv``, ``tests/test_filter_captable.py``).
       The areas miss their budgets (``budget:array_area``,
       ``budget:block_area``). The thd row not built yet,
       ``unbuilt:review:2_scaling``
   * - 3
     - Fractional remainders below the MIM.a width stopped the build
     - serious
     - Generator tests in ``tests/test_caparray.py`` at remainders of 0.098
       and 0.100 unit, at near-integer ratios such as 3 × (1 ± 1e-12), and on
       the 1 : 1.0037 pair. The same arrays stand in the primitive sweep of
       ``signoff/primitives.toml``, where each must pass DRC and LVS.
     - built with the capacitor array, run by ``make test`` and by
       ``signoff run signoff/primitives.toml`` in CI
   * - 4
     - The integrators had no defined state at t = 0
     - serious
     - RST held for 8 periods in every bench, and the post-reset range check
       in every bench. A start-up study from the operating point.
     - not built yet, ``unbuilt:review:4_reset``
   * - 5
     - The short noise estimate spread by ±16 to ±20 % and might not repeat
     - serious
     - Estimator tests over 200 seeds of known noise on the z-model. Two
       runs of the noise bench with the same seed.
     - Estimator built (``misolt.measure.noise``, ``doc/noise_estimator.rst``,
       ``tests/test_measure_noise.py``). Over 200 seeds of 1024 periods it
       reads −1.1 % on average with a spread of 11.2 % (input noise) and
       12.3 % (charge at every virtual ground), above the 11 % assumed, and
       56 µV plus three sigma is 76.7 µV, inside 80 µV. The same-seed runs
       not built yet, ``unbuilt:review:5_noise_estimator``
   * - 6
     - Noise sources sized at a coarse step read kT/C low
     - serious
     - One branch's sampled variance in a transient against kT/C at each
       corner, beside the .noise check on a static hold phase.
     - not built yet, ``unbuilt:review:6_branch_variance``
   * - 7
     - CI ran over 60 minutes on 2 cores and thin on 8
     - serious
     - The CI script prints the wall time of each step, and the measured
       times are recorded in the capacitor array datasheet. The cost per
       clock period measured on the first extracted slice, with the CI budget
       redone from it.
     - step times built with the capacitor array. Slice cost not built yet,
       ``unbuilt:review:7_slice_cost``
   * - 8
     - Coupled OTA loads and the settling target needed about 1.75 mA
     - serious
     - Coupled-settling run of the five integrators with the capacitor
       table's loads. The supply_current row.
     - The lag model of the coupled integrators with the table's loads
       (``misolt.filter.ota``, ``doc/ota_targets.rst``) asks 0.644 mA for
       the OTAs, 0.744 mA in all. The run with OTAs and the supply row not
       built yet, ``unbuilt:review:8_coupled_settling``
   * - 9
     - The distortion fit read −15 dB on a linear filter
     - moderate
     - Measurement test in which a linear filter must read THD below
       −80 dB.
     - not built yet, ``unbuilt:review:9_thd_linear``
   * - 10
     - c9_short's fallback compared the generator with itself
     - moderate
     - The layout check counts units from the geometry against the committed
       capacitor table ``views/caparray_table.csv``. ``tests/test_check.py``
       runs it on a clean array, on planted copies, on a missing GDS and on a
       garbled table. The faults ``guard_removed`` and ``dummy_removed``
       (caught by the layout check) and ``unit_dropped`` (caught by LVS) in
       ``signoff/primitives.toml``, each a patch in ``tests/faults/``. On the
       filter, the same count against the filter's own table, and c9_short.
     - built for the primitive sweep, where the three faults fail as
       expected in ``signoff run signoff/primitives.toml``. The count runs
       on the filter's five arrays as well (caps_v1 to caps_v5, whose rows
       in ``views/caparray_table.csv`` come from the capacitor table).
       c9_short not built yet, ``unbuilt:fault:c9_short``
   * - 11
     - The T/40 arithmetic was wrong
     - minor
     - none needed
     - closed in the plan

1. The noise budget left out the dominant branches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every switched branch injects 2kT·C of charge variance per period at its
virtual ground. Carried to VOUT through each branch's own transfer function,
the first plan's capacitor table (smallest capacitor one unit of 218 fF, 141
units) gives 245 µV at 27 °C and 267 µV at 85 °C from kT/C alone, against the
80 µV limit. The plan had counted only the input integrator, while I2, I4 and
V3 carry most of the noise. Even an unscaled table at Cr = 1 pF gives 106 to
114 µV.

The noise analysis now runs on the z-model with a charge source at every
virtual ground and at every OTA, at 85 °C with cap_bcs. It sets each
integrator's impedance level by g_k ∝ √(n_k/a_k). The budget allows 55 µV for
kT/C and 25 µV for the OTAs, 60 µV in total at the worst crossing and 56 µV at
the signed-off corners.

2. Scaling the internal nodes to VOUT's peak blew up capacitance, area and current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VOUT's passband gain is 0.5, and every node had been scaled to VOUT's peak. At
1.5 Vpp the nodes then swung only ±0.375 V, while the OTA allows ±0.9 V.
Meeting the noise target needed 450 to 675 pF, which is above the kit's total
MIM area limit (rule MIM.gR, 174,800 µm² or about 262 pF), above 0.5 mm² of
block area, and about 1.8 mA of OTA current.

Every integrator output, VOUT included, is now scaled to a peak of 1.0 V/V
(±0.75 V at full scale), and VOUT's factor of 2 becomes the ideal model's
output gain. The kT/C share then needs about 155 pF (estimate). Total MIM area
with dummies is a budget line of the block.

3. Fractional remainders below the MIM.a width stopped the build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a 12 µm unit, the MIM.a minimum width of 1.14 µm makes 0.099 unit the
smallest remainder that can be drawn. The plan's own table had remainders of
0.0037 and 0.014 unit and three more below 0.099. A ratio of 0.3/0.1 in
floating point also became two units and a nearly full fraction.

A remainder below the minimum is now built as one whole unit fewer plus one
unit of 1 + remainder, trimmed in width and length. Ratios within 1e-9 of an
integer are taken as that integer. Where an integrator's impedance level is
free within a few percent, it is chosen to leave remainders of zero or at
least 0.1 unit.

4. The integrators had no defined state at t = 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every virtual ground sees only capacitors, gates and off switches, so the
operating point runs each OTA open loop. A deck with one integrator, real
transmission gates and a 70 dB amplifier put the virtual ground 108 mV above
VCM and the output at its 0.1 V limit for every offset tried. The slowest pole
decays over about 99 periods, so 4 % of that error is left after 320 periods,
which fails the response fit and the noise bench.

The block now has an RST input that shorts every integrating capacitor and
ties every virtual ground to VCM. Every bench holds RST for 8 periods and then
checks that each integrator output is inside VCM ± 0.9 V.

5. The short noise estimate spread by ±16 to ±20 % and might not repeat
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 512-period record leaves about 10 bins in band. Over 400 to 2,000 draws of
white noise through the ideal filter, the rms estimate spread by 16 to 18 % at
one sigma, with a build-up bias of −4.6 % to +4.5 %. A design truly at 66 µV
failed in 6.8 % of runs. Sign-off's manual also warns that trnoise does not
repeat.

The noise bench now uses a 1024-period record (about ±11 %), windowed, with
the bins below 20 kHz and the build-up bias removed, split into parallel runs
where that saves time. The design target of 56 µV keeps three sigma inside
80 µV, and two runs with the same seed must agree. On this machine trnoise
gave a new value in every run whatever the seed, while trrandom repeated, so
the gated bench uses trrandom sources.

6. Noise sources sized at a coarse step read kT/C low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 558 Ω gate at ss with a 20 ns source step (RC/NT between 0.1 and 0.6) gives
a sampled variance of 0.13 to 0.52 kT/C when the source is sized to 4kTR. That
density is exactly what a .noise check passes, so such a check cannot see the
error. Sized to kT/C instead, the density is 2 to 8 times too high wherever
the OTA loop limits the bandwidth.

Step and amplitude are now set per corner from RC/NT. Two checks hold them:
the source density against .noise on a static hold phase, and one branch's
sampled variance in a transient against kT/C.

7. CI ran over 60 minutes on 2 cores and thin on 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 1.3 s of one core per clock period, the filter's benches need about 5,700
periods (124 core-minutes) before the longer noise record. Extracting about
830 to 950 MIM units takes 7 to 10 minutes, and every LVS fault repeats it.
That is over 60 minutes on 2 cores.

The CI budget is redone from the cost per period measured on the first
extracted slice. Faults go into sub-cells where the check allows it, and the
noise record may be split into parallel runs. The CI record states the core
count, and no gated row is dropped to save time.

8. Coupled OTA loads and the settling target needed about 1.75 mA
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

V1′, V3 and VOUT are coupled through α2 and α4. OTA3 sees a feedback factor
of 0.73 and 26 pF effective, and the coupled network's slowest mode was
175 ns against 77 ns for an isolated OTA. The plan's 0.01 % settling target
then needed 1.34 mS per coupled OTA, about 450 µA each at the gm/Id of
14.4 V⁻¹ seen at ss, and 1.75 mA in all.

The OTAs are now specified on the coupled network in the 407 ns window, and
settling gets a 0.08 dB share of the passband row. The node OTAs get more
current than the inductor OTAs, and the supply budget at ss comes to about
0.8 mA with the rescaled table (estimate).

9. The distortion fit read −15 dB on a linear filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fitting the fundamental, harmonics, DC and the five ideal modes over a whole
record that includes a 100 or 200 period raised-cosine onset gave −18.4 and
−14.8 dB on the ideal model. Fitting only after the onset gave below −85 dB,
even with the poles moved by 1 %.

The fit now uses the samples after the onset only, and a linear case in the
measurement tests must read below −80 dB.

10. c9_short's fallback compared the generator with itself
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

If C9 has 100 units or more, one missing unit passes LVS's 1 % tolerance and
the binding rows (about 0.12 dB per 1 % in the passband). The layout check
counted against the intent file that the same patched generator writes, so it
matched too.

The layout check now counts units from the geometry against the committed
capacitor table. Where LVS and the binding rows both miss the fault, it stays
listed as a miss.

11. The T/40 arithmetic was wrong
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

T/40 at 1.024 MHz is 24.4 ns, not 12 ns. The switch target is now stated once,
as a 12 ns time constant (T/80).

What held
~~~~~~~~~

The transmission gate passes the full signal range at ss, hot and cold, with
1.5 kΩ at worst and no dead zone. The NMOS input pair's tail has headroom at a
1.5 V common mode. 70 dB of OTA gain costs about 0.05 dB. The kit's LVS deck
drops shorted dummy units. LVS catches ota_tail_half and switch_phase_swap,
and a sign-off fault entry with a command can run the layout check.

Second review
-------------

A second review of the plan worked from the plan and the specification alone,
and nothing was simulated in it. It raised four cases. For this page each
case's arithmetic was redone by hand, with no simulation, and all four held
for the plan as written. None of the parts they concern (the noise bench, the
crossings study, the filter's benches, the clock generator and the filter's
ports) is built yet. Each fix is therefore a rule in the filter block's
description (bitas_lowpass, sections Ports, Clock phases, Settling, Noise and
Benches) and a row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - \#
     - Case
     - Fix adopted
     - State
   * - 1
     - The gated noise bench's trrandom sources are white and sized to each
       OTA's wideband floor, so no flicker noise enters the noise row. The
       1024-period record lasts 1 ms, so its lowest bin is 1 kHz, and about
       70 % of a 1/f spectrum's power between 1 Hz and 20 kHz lies below it
       (ln 1000 / ln 20000 = 0.70). With 56 µV of white noise and 60 µV of
       flicker, input-referred, the true total is 82 µV against 80 µV while
       the bench reads 56 µV. The trnoise cross-check uses the same sizing and
       misses it as well.
     - The noise figure adds, in power, each OTA's flicker share. It is
       taken from the OTA's .noise spectrum above its wideband floor, carried
       to VOUT through the z-model and integrated from 1 Hz to 20 kHz. The
       OTA share of the noise budget includes it.
     - not built yet, ``unbuilt:review2:1_flicker_noise``
   * - 2
     - The crossings study runs only the block's shortest bench, which for
       the filter is the 64-period supply bench, so a crossing cannot show a
       missed passband, stopband, noise or THD row. If the OTA gain falls from
       70 to 58 dB at ff, 85 °C and 3.0 V, the finite-gain share grows by
       10^(12/20) ≈ 4, from 0.05 to 0.20 dB. With the other shares at their
       budgets (0.19 dB) the passband deviation is 0.39 dB against 0.3 dB.
     - Each crossing runs the response, distortion, noise and supply benches
       at its own VDD, outside CI.
     - not built yet, ``unbuilt:review2:2_crossing_benches``
   * - 3
     - No bench states a CLK duty. At 50 % the settling window is about
       456 ns rather than the 407 ns of the 45 % case. A 2 % residual at
       456 ns means τ = 456 ns / ln 50 ≈ 117 ns and about 3 % at 407 ns, and
       the plan's lag model turns 0.13 dB of settling error into about
       0.20 dB. At the other duty limit the other phase is the short one, and
       the inductor integrators settle in it with no settling target for
       their OTAs.
     - The response and distortion benches run at 45 % and 55 % duty at
       every corner, and each row must hold at both, so the worse figure is
       gated. The inductor OTAs get a settling target in their own phase.
     - not built yet, ``unbuilt:review2:3_duty_limits``
   * - 4
     - The port table ties neither phase to a CLK level, and ties neither
       the VIN sampling instant nor VOUT's valid time to a CLK edge. A chip
       that drives VIN from a DAC updating on the rising edge can be sampled
       while VIN is still moving, if the clock generator's polarity puts the
       sampling instant a gate delay after that edge. Every bench drives VIN
       with a smooth sine, so no bench would show it.
     - φ2 follows CLK high and φ1 follows CLK low. VIN is sampled at the end
       of φ2, after the falling CLK edge, and VOUT is valid at the end of φ2.
       The VIN setup and hold times and VOUT's valid window are to be
       measured. The response bench drives VIN from a hold that steps on the
       rising edge.
     - not built yet, ``unbuilt:review2:4_clock_edges``

Review of the denser arrays
---------------------------

The scheme of the denser capacitor arrays (``doc/caparray.rst``, section
Denser arrays) was written before it was built and given with the
requirements to a reviewer who had no part in it. The reviewer worked failing
cases through it, with figures from the generator's footprint and small
scripts, and changed no product code. Each finding, its fix and what covers
it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix
     - Test or run, state
   * - 1
     - The second net's split bus cannot be joined without a crossing: over
       the top the join crosses the third net's port, round the bottom the
       first net's
     - serious
     - Not fixed in the array. The join belongs to the block's wiring, which
       must cross on another layer, for example a short bridge of the third
       net under the second's bus, with its coupling measured
     - open, ``review12:1_td_join``. Inside the array the halves are one net
       to signoff (``joined``), and the V1′ ratio bench reads the second
       net's capacitors through them
   * - 2
     - With an even count of columns the largest net does not fit and the
       third net's two centre routes split the second net three ways (for
       example V1′ at 28.8 µm × 20 µm, 8 columns)
     - serious
     - The three-net grid takes an odd count of columns and grows by a row
       until the placement fills it, in the generator and in its footprint
       alike (``caparray.arrange``)
     - ``tests/test_caparray.py``: the V1′ table at 28.8 µm × 20 µm gets an
       odd count, every unit in a column that offers its net; an even count
       is refused
   * - 3
     - The area target is met only at the larger units, with little margin,
       and the capacitor table's estimate disagreed with the scheme's
       footprint
     - moderate
     - The table's estimate is now the generator's own footprint, which the
       tests hold to the built arrays, and the report names the targets of
       0.30 mm² and 140,000 µm² beside the architecture's budgets
     - ``tests/test_filter_captable.py``; built: 290,839 µm² and
       115,786 µm² for the five arrays (``doc/caparray.rst``)
   * - 4
     - The layout check failed a correct route to a port on the top edge and
       missed a route above the rows with one of its lines missing
     - moderate
     - A route's end on the outline of the cell is its port; vertical route
       edges are checked above and below the rows as well
     - ``tests/test_check.py``: the route to the top edge with both lines
       passes, and with its left line missing above the stub it fails over
       the 17 µm up to the port
   * - 5
     - The dummy-ring test would reject every dummy of reduced depth
     - moderate
     - The committed table carries the ring depth and the test expects the
       unit's extent along the ring and the depth across it
     - ``tests/test_check.py`` (ring dummy sizes); the ``dummy_removed``
       fault is still caught in ``signoff run signoff/primitives.toml``
   * - 6
     - A depth of 4 µm is deeper than the small units and would grow
       caparray_min and caparray_small
     - minor
     - The depth is the smaller of 4 µm and the unit's extent across the
       ring
     - caparray_min and caparray_small keep their areas (1,894.5 and
       4,091.5 µm²)
   * - 7
     - An extraction cannot tell 4 µm dummies from whole ones, because Magic
       takes no coupling beyond its halo and none from a VSS plate to the
       array's nets, so it cannot bound a process edge effect of the lighter
       dummy
     - minor
     - Stated in the datasheet: the study of the section Dummy depth shows the
       edge units within 0.065 % of the inner ones with both dummies, and
       nothing here bounds an edge effect of the process beyond extraction
     - open, ``review12:7_dummy_edge``

What held in the review: the 4 µm dummies pass MIM.a, MIM.f and MIM.g at
1.715 µm and at 24 µm, Mn.f holds between a wide plate and a dummy (0.65 µm),
TopMetal1 keeps 1.64 µm at the split, the singles of the odd-count grids fit
the places that the check counts as nearest the centre, and the bottom tracks
keep clear of the stubs.

Third review
------------

After the OTA targets, the capacitor table and the behavioural deck were
built, the OTA targets were worked again with code independent of the
project, a first folded cascode was run in ``.noise``, and a reviewer with no
part in the work read the changed sections of the plan against the
requirements. The noise budget, the OTA targets, the noise bench, the VIN
rule, the area budget and the order of work changed. Each finding, its fix
and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix
     - Test or run, state
   * - R3.1
     - The OTA white-noise targets (4.1 to 7.2 nV/√Hz a side, 25 µV of
       OTA noise, 60 µV in all) are out of reach. A sampled OTA's white
       noise power goes as X·kT·β/C_eff, where X is its input-referred
       density over 8kT/gm of the input pair, so more gm buys nothing. With
       each OTA's own 34.9 ns (a fold of 14), X = 1 already gives 40.5 µV at
       85 °C with cap_bcs. A first NMOS-input folded cascode (40 µm / 1 µm
       pair at 30 µA, gm/Id 11.76 at ss) read X = 2.19 to 2.87 in
       ``.noise``, about 62.7 µV, and 83 µV in all with the 54.9 µV of kT/C
     - serious
     - Shares of 50, 45 and 20 µV (kT/C, OTA white, flicker) under a total
       of 72 µV. The OTA noise is carried through the coupled network's own
       modes, and the capacitor table is raised, about 1.2 times, once the
       OTA's noise is known
     - The OTA noise through the coupled network, with ngspice ``.noise`` of
       the phase networks as its second method, is built
       (``misolt.filter.ota_noise``, ``doc/ota_noise.rst``). It reads a fold
       of 16.5 to 18.6 rather than 14. ``make noise-total`` carries the OTAs'
       own spectra and transconductances to the total, 64.21 µV at the worst
       crossing with the raised table at commit 0d4f105 (doc/ota_noise.rst)
   * - R3.2
     - X ≤ 1.4 does not fit VCM ± 0.9 V at the first operating point. At
       3.0 V the output spans 0.6 to 2.4 V, which leaves each current source
       about 0.40 V. A strong-inversion source there, with the pair at
       11.7 /V and the cascode branch at the side current, gives X of 1.57
       to 1.65
     - serious
     - The pair at 15 /V or more at ss and 85 °C, or a cascode branch of
       about half the side current. The supply estimate follows the choice
     - The two-stage OTA's schematic benches of X and of the swing
       (``signoff/ota.toml``, ``doc/ota_folded.rst``), after the OTA design
       review's findings O1.2 and O1.3
   * - R3.3
     - Flicker is about six times over its share, and its cure loads the
       virtual grounds. About 28 µV per OTA at its virtual ground, through
       in-band gains of about two, gives more than 100 µV at the input
       against 20 µV. A single sg13_hv_nmos of 100 µm by 2 µm reads
       55.5 nV/√Hz at 1 kHz at ss and 85 °C and an sg13_hv_pmos of the same
       size 49.9 nV/√Hz, steeper below 100 Hz, so the PMOS pair gives no
       advantage. About 600 µm² per input device is needed, about 2 pF at
       each virtual ground
     - serious
     - The pair's gate capacitance enters β, the settling targets and the
       impedance levels. Correlated double sampling and chopping are weighed
       in the OTA's own design review
     - not built yet, ``unbuilt:review3:3_flicker``: flicker gains of the
       five virtual grounds from the z-model, ``.noise`` of both pair kinds
       at equal area, settling and levels with the pair's gate capacitance
   * - R3.4
     - The control-variate noise bench as first written misses its own
       precision gate and can keep a bias. With 20 ns held OTA sources and
       loop time constants of 35 to 74 ns, a model that takes the last held
       value captures only 42 to 68 % of the OTA part's power, which gives a
       3σ spread of 18 to 26 % against a 5 % gate. ngspice reports a held
       source's old value at the step's own instant, which shifts every
       sequence by one step, and the analysis' expected power is not the
       expectation of the bench's estimator
     - serious
     - Every source holds one value a phase and is read at mid-phase, and
       the model's expectation is taken through the same estimator from many
       model runs with the bench's own source sizes
     - not built yet, ``unbuilt:review3:4_control_variate``: the estimator's
       tests over 200 seeds with and without the control variate, and a
       source doubled in circuit and model and in the circuit alone, each
       read at its true value. The plain estimator and its 200-seed tests
       are built (``doc/noise_estimator.rst``)
   * - R3.5
     - The CI budget is broken by the benches as counted. At 1.3 s a period,
       three times that for noise at a 20 ns step, the filter's benches come
       to about 348 core-minutes, 43 minutes on 8 cores before extraction and
       the LVS faults, so CI would take at least 63 minutes. A noise run
       split three ways leaves parts of about 340 periods that spend most of
       their length building up
     - serious
     - Per-phase noise sources, which add no time points. The first
       extracted slice's measured cost per period decides the record
       lengths before the benches are written. No gated row is dropped
     - not built yet, ``unbuilt:review3:5_ci_budget``, with
       ``unbuilt:review:7_slice_cost`` for the slice's cost itself
   * - R3.6
     - A wrong-edge VIN read is invisible to the binding rows. The two read
       conventions differ in abs(H) by cos(πf/fs), 0.016 dB at 20 kHz and
       0.030 dB at 26.9 kHz, far inside 0.3 dB and ±3 dB
     - serious
     - The response bench fits the phase of the response and holds it
       against the model's as a row of the project's own (a half period is
       3.5° at 20 kHz). The reviewer also read the VIN row of the port table
       as contradicting the phasing. The network reads VIN at the end of φ1
       through the direct branch C6 and at the end of φ2 through the delayed
       branch C7, and the behavioural deck agrees with the model within
       0.00055 dB with VIN held between falling edges, so the row stands
     - not built yet, ``unbuilt:review3:6_phase_row``: the phase row of the
       response bench, which the planted rising-edge step must fail. On the
       behavioural deck the planted step
       (``tests/faults/sampling_edge_rising.patch``) already fails the
       comparison with the model (``tests/test_filter_behavioural.py``)
   * - R3.7
     - The MIM total leaves room for only a 1.37 times raise of the filter's
       arrays with the sweep's own arrays in the same configuration:
       (174,800 − 15,800) / 115,800 = 1.37. At 1.2 times the filter alone
       uses 80 % of the MIM that the kit allows a chip
     - minor
     - Each configuration's MIM total is printed, and the sweep's own arrays
       stay small. The filter's share of a chip's MIM is stated in its
       datasheet
     - ``python -m misolt.check.mim`` in ``make check`` measures every cell
       of ``signoff/primitives.toml`` on the built GDS and fails when the
       sweep's own arrays pass 20,000 µm² (``tests/test_mim_total.py``). On
       the GDS of commit 5f8d72a: 15,828 µm² of the sweep's own, 115,786 µm²
       of the filter's, room for 1.373 times
   * - R3.8
     - The flicker share is gated in the noise row but never simulated a
       second way
     - minor
     - A time-domain run of the z-model recursion driven by 1/f sequences of
       at least 2^20 periods, at one point
     - ``python -m misolt.filter.ota_noise --flicker-time`` (32 runs of
       2^20 periods, +0.07σ from the analysis, ``doc/ota_noise.rst``), with a
       short form in ``tests/test_ota_noise.py``
   * - R3.9
     - The area budget added parts that must share one height. Near-square
       arrays of about 0.06 mm² each and one of 0.11 mm², in slices side by
       side, fill a box of 0.435 mm² although the parts add to less
     - minor
     - The arrays' aspect ratio becomes a parameter of the generator, chosen
       for the floorplan, and the area row is the block's bounding box
     - not built yet, ``unbuilt:review3:9_array_aspect``, and the area row
       itself under ``unbuilt:bitas_lowpass:spec:area``

Review of the OTA proposal
--------------------------

The first proposal for ``ota_folded`` was a single-stage NMOS-input folded
cascode with a flicker-sized input pair, a cascode branch at half the side
current and a shared bias cell fed by IBIAS. It was given with the
requirements to a reviewer who had no part in it. The reviewer built it as a
schematic sketch on the kit's models at its stated sizes (widths from a
current-density sweep at ss and 85 °C, one quarter-width diode per cascode
gate, which was the reviewer's reading of the proposal's bias) and worked the
cases through it with ngspice and with the project's lag model of the coupled
settling, each virtual ground carrying the input capacitance that the sketch
showed. Each finding, the fix adopted and what covers it:

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix
     - Test or run, state
   * - O1.1
     - The quarter-width cascode bias puts the folding sources and the NMOS
       mirror below saturation (M3 at 0.221 V against its 0.264 V at ss,
       85 °C, 3.0 V), and the DC gain misses 71 dB at every corner (69.5 dB at
       ss hot, 63.0 dB at ss cold, 63.4 dB at ff cold)
     - serious
     - The bias is sized for each stack's own saturation voltage plus a
       margin and the cascodes' body effect, not by the quarter-width rule
       (1/9-width diodes gave 89.4 and 86.0 dB in the sketch)
     - The two-stage OTA's benches (``signoff/ota.toml``) hold the DC gain
       (120.5 to 124.0 dB) and every device's Vds over its saturation
       voltage at tt, ss and ff, on the schematic until the layout exists
   * - O1.2
     - VCM ± 0.9 V with the gain within 6 dB of its peak does not fit a
       cascode stack at 3.0 V. None of 36 bias settings passed at ss, 85 °C.
       With every stacked device at 0.15 V of overdrive the gain held 73 dB
       over the range but sat 8.3 dB under its peak, and X of V3 rose to 2.12
     - serious
     - A second stage. The folded cascode drives only the second stage's
       gate, so its loads can stay quiet, and a class-A common-source output
       stage swings within about 0.25 V of the rails (the OTA's design, second
       revision)
     - The swing row of ``signoff/ota.toml``: the gain falls at most
       3.07 dB over VCM ± 0.9 V at ss, on the schematic
   * - O1.3
     - X exceeds 1.4 on V3 and V5′ (1.73 and 1.72 with the proposal's bias,
       1.58 and 1.57 with every device saturated), because their pairs at
       L = 2 µm run at only 15 /V
     - serious
     - The pair at L = 1 µm with the same area (21.5 /V, X of 1.31 and 1.29 in
       the sketch), and quiet loads in the first stage of two
     - The X row of ``signoff/ota.toml`` on each of the five sizes: 0.91 to
       1.14 at tt, ss and ff, on the schematic
   * - O1.4
     - The flicker share is twice its budget because the loads' flicker was
       left out: 40.0 µV at ss and 85 °C through the z-model from 1 Hz to
       20 kHz, against 20 µV, where the pairs alone give 18.6 µV
     - serious
     - Loads at L = 4 to 5 µm and at low gm/Id, which lowers their share at
       the input by the square of their gm over the pair's, and pairs of
       larger area as the allocation through the z-model asks
     - not built yet, ``unbuilt:review_ota:4_flicker``: each OTA's ``.noise``
       spectrum through the z-model at every corner
   * - O1.5
     - Settling fails at the proposal's bias (the triode source takes a quarter
       of the pair's signal current, a residual of 6.9e-3), and with the table
       raised 1.2 times V3 and V5′ are short of gm even at full
       transconductance (slowest mode 82.1 ns against 73.6 ns)
     - serious
     - The gm targets sized at ss with cap_wcs and the measured gate
       capacitance at each virtual ground: 0.618, 0.236, 1.286, 0.208 and
       0.926 mS for V1′, I2, V3, I4 and V5′
     - not built yet, ``unbuilt:review:8_coupled_settling`` (the
       coupled-settling run with the OTAs' measured transconductance and input
       capacitance)
   * - O1.6
     - The OTA targets take the typical capacitance at ss, where the corner
       is cap_wcs, so they come out 10 % low (V1′ 0.461 against 0.419 mS)
     - moderate
     - The targets take each corner's capacitor factor
     - ``misolt.filter.ota.ss_totals`` and
       ``tests/test_filter_ota.py::test_ss_totals_take_the_wcs_capacitance``:
       V1′ 0.461 and V3 1.020 mS
   * - O1.7
     - The OTA white share misses 45 µV at X = 1.4 with the table raised 1.2
       times: 47.0 µV through the coupled network's modes at the worst
       crossing. At X = 1 and the present table the coupled network gives
       47.6 µV against 40.4 µV from one time constant per OTA
     - serious
     - X at or below about 1.25 with the quiet loads, and the capacitor table
       raised as far as the total needs (up to 1.37 times, the MIM ceiling of
       R3.7)
     - X is 1.16 to 1.38 on the third revision (signoff/ota.toml at commit
       0d4f105), and the OTA white share 34.16 µV at the worst crossing with
       the raised table (``make noise-total``)
   * - O1.8
     - Chopping the input pair at fs/2 adds the input switches' R_on·gm to X:
       two switches of the reference transmission gate's size add 0.63, 1.39
       and 1.00 to X on V1′, V3 and V5′. Keeping that at 0.1 needs about 81 Ω
       on V3, about 14 times the reference gate, and V5′ could toggle only in
       φ2
     - moderate
     - Chopping is not adopted. Its switches' charge injection at the virtual
       ground was not simulated, and it needs an fs/2 divider
     - none needed while chopping is not used
   * - O1.9
     - Correlated double sampling samples the OTA's white noise twice (66.5 µV
       against 45 µV) and needs the OTA at unity gain in the other phase,
       which conflicts with VOUT held through φ1
     - serious if adopted
     - Dropped
     - none needed

What held in this round: the bias follows IBIAS linearly with no second
state, and IBIAS arriving 20 µs late settles in 0.74 µs, inside the 8 reset
periods. The phase margin at the lightest loads was at least 70.8° (V1′, ff,
−40 °C). The largest in-band step per phase was 65 to 92 mV, and every
residual at 407 ns stayed under 2e-5 with the folding nodes of I2 and I4
collapsing to 0.63 V. Five OTAs, bias and IBIAS took 0.60 to 0.62 mA. The φ1
window at 55 % duty is 407 ns as well. The gate capacitance measured at the
virtual grounds was 2.26, 1.29, 1.98, 1.04 and 1.39 pF (V1′, I2, V3, I4, V5′),
about 0.4 of Cox·WL in weak inversion, and it lowers the sampled white share
(β/C_eff falls) while it raises the gm needed. The coupled virtual-ground
variances of the reviewer's matrix method agreed with ngspice ``.noise`` of
the VCCS network within 0.01 µV. Not checked in this round: layout and
extracted parasitics, mismatch, the sf and fs corners, THD, a transient of the
whole filter, chopper charge injection, PSRR and bias-line noise.

The second revision of the proposal answers these findings with a two-stage
OTA: the folded cascode above with quiet loads and the pair at L = 1 µm, a
class-A common-source output stage, Miller compensation by a MOS capacitor,
and the bias sized for each stack's own saturation voltage.

The second revision went to a second reviewer with no part in it, with the
requirements and the first round's findings. The reviewer built a V3-sized
sketch of the two-stage OTA at five corners, characterised the output stage's
noise and gate capacitance and the C–V curve of MOS capacitors in ngspice,
and put a two-stage model of each OTA into the project's phase circuits for
loop gain, coupled settling and white noise (its noise agreed with ngspice
``.noise`` of the same network to four digits). The sizing was the
revision's own: gm1 of 0.618, 0.236, 1.286, 0.208 and 0.926 mS, Cc equal to
each OTA's single-stage C_eff (15.4, 5.6, 32.2, 4.8 and 16.8 pF) and gm2 from
its 2.2·β·gm1 rule, with noise at the worst crossing and the table raised 1.2
times.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix proposed
     - Test or run, state
   * - O2.1
     - The output stage's noise is missing from the revision's noise model.
       Above the loop's crossover Cc closes the output stage on itself, and
       its drain noise reaches the output through about 1/gm2. With Cc equal
       to C_eff and a nulling resistor of 1/gm2 the OTA white share is
       55.7 µV at X = 1.25 (57.3 µV at X = 1.4) against 45 µV, where the first
       stage alone gives 39.3 µV. More gm2 does not lower it
     - serious
     - The output stage's noise is modelled as a kT/C-like term of its own. A
       quiet sink (gm12 about 0.3 of gm11) gives 44.0 µV at Cc = 1.5·C_eff
     - Closed by the third revision, which has no Cc and no output stage
       closed on itself (findings O3.1 to O3.11)
   * - O2.2
     - The Cc that meets 45 µV breaks the supply row. At Cc = C_eff the block
       takes 1.29 mA, 0.725 mA of it in the output stages. Meeting 45 µV needs
       Cc of about 3·C_eff with the first round's gate capacitance (2.23 mA),
       or 1.6 to 2·C_eff with it doubled (1.53 mA or more), against 1.5 mA
     - serious
     - A quiet sink, larger input pairs and the table raised to 1.37 times,
       with the supply redone
     - Closed by the third revision, whose five OTAs draw less than 0.6 mA on the
       supply rows of ``signoff/ota.toml`` at commit 0d4f105 (0.573 mA)
   * - O2.3
     - A MOS capacitor for Cc loses 40 to 60 % of its capacitance over the
       swing. A PMOS accumulation capacitor at ss, 85 °C, 3.0 V reads 0.59 of
       its full value at VCM and 0.40 at VCM + 0.9 V, because the first
       stage's output sits at 2.13 V. At 0.59 times, the phase margin of I2
       and I4 falls to 50° and the noise rises to 65.6 µV
     - serious
     - A biased back-to-back MOS capacitor (about four times the area), or
       MIM (three times the area of the gate, and MIM.gR headroom), or a
       design for 0.4 times
     - The second revision was built with a cap_cmim Miller capacitance,
       51,300 µm² of MIM for the five OTAs, which the MIM.gR total could not
       carry beside a raised table. The third revision has none
   * - O2.4
     - The phase-margin rule taken at the settling phase's load misses I2 and
       I4 while they hold in φ2: 34.6° and 32.6° without a nulling device,
       57.5° and 56.2° with Rz = 1/gm2, and the φ2 modes ring at 84.5 ns
       against 73.6 ns without it
     - moderate
     - Rz at or above 1/gm2 from a triode device that tracks gm2, and gm2
       taken from the worst phase, holding included
     - The phase-margin rows of ``signoff/ota.toml`` take both phases with
       the other phase's OTAs holding, at the lightest load at cap_bcs and the
       heaviest at cap_wcs: at least 72.1° and 60.7° on the schematic
   * - O2.5
     - Cc takes a large part of the area line: 24,100 to 40,900 µm² of gate at
       1.5·C_eff, 24 to 60 % of the 0.10 mm² for OTAs, switches, clock and
       wiring
     - moderate
     - Fixes O2.1 to O2.3, and Cc carried as a line of its own
     - Closed by the third revision, which has no Cc. The OTA cells' area
       waits for their layout
   * - O2.6
     - At ff and 85 °C the PMOS cascode M6 keeps only 0.04 to 0.06 V over its
       saturation voltage (0.761 V available against 0.806 V needed)
     - minor
     - The folding sources at Vgt 0.45 V, or M11 at a higher Vgt or longer L
     - The saturation rows of ``signoff/ota.toml`` print the least
       Vds − Vdsat over every device at tt, ss and ff (at least 0.043 V on
       the third revision at commit 0d4f105); ff at 85 °C was not run

What held in the second round: the two-stage output swings within 6 dB of its
peak over −0.98 to +1.05 V at ss, 85 °C, 3.0 V, and over ±1.05 V at ff, −40 °C,
3.6 V, with a peak gain of 112.8 to 132.7 dB over five corners, so finding
O1.2 is answered. Every device was saturated and the output stage's gate sat
at VDD − 0.76 to 0.96 V. The coupled settling with Rz and gm2 sized for 60°
left at most 1.1e-4 against 3.98e-3. The first stage's own white share
follows Cc as the revision said (39.3 µV at Cc = C_eff). Dropping chopping
and CDS was consistent with the first round. Not checked: flicker with the
new loads and pairs, the new pairs' gate capacitance, Rz as a triode device
over corners, the shared bias cell, PSRR, slewing in a transient of the
coupled network, the sf and fs corners.

Neither revision meets the noise and supply rows together yet. The
single-stage OTA meets noise and supply but not the swing target (O1.2). The
two-stage meets the swing but its output stage costs noise, current or area
(O2.1 to O2.3). The next revision must weigh, with numbers, a quiet output
stage with a biased or MIM Cc against a raised capacitor table, and it goes
to a third review round before the OTA is sized.

The third revision drops the Miller capacitance. A Miller OTA's sampled white
noise is set by Cc, so Cc must be about the integrator's own effective load,
51,300 to 77,000 µm² of MIM for the five OTAs, which MIM.gR cannot carry
beside the arrays. The third revision makes the output node, loaded by the
integrator's capacitors, the dominant pole. Stage 1 is an NMOS pair with NMOS
cascodes (gate line VBNP) into PMOS loads: a diode on the inverting side, and
on the output side a mirror of it (fraction k) in parallel with a diode
(1 − k), which gives stage 1 a low gain A1 and a fast output pole. Stage 2 is
a PMOS common source at the loads' density with a cascoded NMOS sink. The OTA
then acts as one transconductor gm_eff = A1·gm11 set near gm1, and its noise
comes from the arrays' own capacitors. The proposal estimated 0.41 mA for the
five OTAs and gains of 77 to 80 dB.

It went to a third reviewer with no part in it, with the requirements, the
change and the designer's own risks (slewing, gain margin, gm_eff over
corners, offset, the new VBNP line). The reviewer built all five sizes on the
kit's models (sizes from the proposal's rules, VBNP referred to VCM through a
replica follower, IBIAS and VCM ideal) and worked loop gain, the coupled phase
networks in transients, .noise of the φ2 network against the project's
single-pole model, start-up and headroom through them. Figures are from the
reviewer's sketch unless marked as hand figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix proposed
     - Test or run, state
   * - O3.1
     - Phase margin fails at every corner, worst on V1′ in φ1 while it holds
       (30.6° at ss, 24.2° at ff), 35.7° to 42.3° for I2 and I4 in φ1. With
       M11 at the loads' length and density, stage 1's output pole lies at
       about 0.41 of the loads' fT (27 to 34 MHz at L = 4 µm, hand), and the
       loop's crossover reaches 13 MHz at ff
     - serious
     - Loads and M11 at L = 2 µm and the tail at 8 µm (every case at or above
       61.2° except V1′ light, 52.7° to 57.5°), with V1′'s loads at 1.5 µm
       (60.9° at ff), or also twice the side current (at least 65.8°)
     - Loads at 0.3 µA/sq with each OTA's own length (1.0 to 1.7 µm), M11 at
       1 µm and the pair's cascodes at 0.5 µm and 0.3 µA/sq. The phase-margin
       rows of ``signoff/ota.toml`` (both phases) read at least 61.3° at tt,
       ss and ff at commit 0d4f105. ``scripts/ota_cold_ss.sh`` at commit
       8b12da4 (the same decks at ss and −40 °C) reads at least 62.9° at
       3.0 V and 3.6 V
   * - O3.2
     - The coupled φ2 network rings. 10 mV steps leave 5.6e-2 to 8.0e-2 at
       407 ns at ss and up to 2.8e-1 at ff against 3.98e-3; the single-pole
       targets cannot show it
     - serious
     - The fixes of O3.1 (at most 8.7e-4 at ss with 10 mV, 2.3e-3 with
       0.15 V steps)
     - ``make coupled-settling`` at commit 426770b (doc/coupled_settling.rst)
       fails in φ2: worst V5′ 0.666 at ss and 45 % duty, and every φ2 case at
       45 % duty misses, because φ2's switches kick the holding I2 up by
       about 420 mV and it recovers only through its sink (O3.3). Open,
       ``review:8_coupled_settling``
   * - O3.3
     - I2 and I4 slew in φ1. With no capacitance at OUT the output rides the
       virtual ground's jump, and pull-down is only I_2/C_L,eff, about
       2 V/µs. A 96 mV step settles in 359 to 391 ns of 407 ns with the fixes
       of O3.1, and a 150 mV step takes 510 to 576 ns
     - serious
     - I_2 of I2 and I4 at about 13 µA or more without raising gm_eff (hand
       figure, not run)
     - The study finds I2 and I4 settled within 2.4e-5 in φ1 on every step
       (their φ1 steps pull them down, where the PMOS recovers), but the
       sink-limited recovery appears in φ2 while they hold. Three times the
       sink current with k = 0.25 gives X = 1.87 and 66 dB on the benches,
       and three times the sink and side currents gives 41 to 48° of phase
       margin, so the fix is an output stage that can sink the branch charge
       (for example class AB), which goes to a design review. Open,
       ``review_ota3:3_slewing`` and ``review:8_coupled_settling``
   * - O3.4
     - The network carries more white noise than the single-pole model: 4.5
       to 10.4 times the sampled variance with VBNP not decoupled, 2.1 to 3.5
       with 20 pF on it, 1.46 to 1.7 with the fixes of O3.1. Most of it lies
       between 10 and 100 MHz. With k below 1 stage 1 passes common-mode
       signals, and VBNP's noise gave 65 % of the band from 10 to 50 MHz.
       Scaled by the ratios, the white share is about 66 µV as proposed and
       about 40 µV with the fixes (hand), against 45 µV
     - serious
     - Decouple VBNP (tens of pF, a MOS capacitor on a bias line), and carry
       the transistor-level OTA through the network in the noise analysis
     - The second method of ``misolt.filter.noise_total`` (doc/ota_noise.rst)
       compares .noise of the φ2 network built from the OTA cells with the
       model above fs/2, within 0.75 to 1.33 in power. It read 2.04 to 2.91
       with each OTA as a constant gm_eff, most of it from 10 to 50 MHz
       around the loop's second pole. The bias cell gives 1.3 % of V3's
       power there, so VBP is not decoupled. With each OTA's measured complex
       transconductance in the model it reads 1.20 to 1.25 at commit 0d4f105,
       and the white share is 34.16 µV at the worst crossing with the raised
       table
       (doc/ota_noise.rst)
   * - O3.5
     - At k ≈ 0.42 the white-noise factor 2(1 + k²)/(1 + k)² is 1.17, not
       within 6 % of 1 as proposed, and the tail reaches the output through
       stage 1's common-mode path (19 % of V3's and 32 % of I2's flicker at
       1 kHz). X reads 1.07 to 1.38, V3 1.375 at ss, against the 0.9 estimated
     - moderate
     - The tail at L = 8 µm (its flicker share falls to 1 to 1.3 %)
     - Tail and sink at L = 8 µm. X reads 1.16 to 1.38 on the X rows at
       commit 0d4f105, and the tail gives well under 1 % of the output
       power at 1 kHz in .noise at ss (doc/ota_folded.rst, Input pair kind)
   * - O3.6
     - The output range fails at the top at ss in every variant tried. The
       gain stays within 6 dB of its peak only up to +0.57 to +0.60 V, because
       gds of M11 rises 3.5 times at Vsd = 0.6 V while it keeps 0.29 V over
       its saturation voltage, which the saturation row cannot catch
     - serious
     - None found in the review. M11 and the output-side diode at 0.7 µA/sq
       reach +0.68 V with X at 1.87
     - M11 at L = 1 µm and 0.3 µA/sq, and VBNC only as high as the sink
       needs. The swing rows read 5.92 to 5.95 dB at ss at commit 0d4f105,
       met with a thin margin (doc/ota_folded.rst)
   * - O3.7
     - The flicker share exceeds 20 µV through the z-model with the sketch's
       spectra (24.7 µV as proposed, 27.0 and 30.3 µV with the fixes). Load
       area works against O3.1, because area times fT is fixed at a given
       current
     - serious
     - Size the loads' area with the pair's, not with the side current, then
       redo the pair allocation (not run to 20 µV)
     - Each OTA's side current 1.35 to 2.2 times what gm_eff needs, which
       widens the loads, and the loads at the longest length that keeps 60°
       (1.2 to 2.0 µm). ``make noise-total`` at commit 0d4f105 gives
       21.54 µV at the worst crossing with the raised table (39.58 µV in the
       draft). Open,
       ``review_ota:4_flicker``
   * - O3.8
     - A VBNP of about 1.9 V leaves the pair 3 mV from saturation at ss, and a
       line referred to ground that falls to 1.63 V at ff and 3.6 V puts the
       pair into triode
     - moderate
     - VBNP at or above VCM + 0.8 V, referred to VCM (2.28 to 2.40 V in the
       sketch, pair margin at least 0.32 V)
     - VBP stays referred to VDD, which rises with the supply at ff and
       3.6 V. The saturation rows read at least 0.043 V (the sink) at tt, ss
       and ff at commit 0d4f105
   * - O3.9
     - Twice the side current makes gm_eff about half of gm1, so X by gm1
       exceeds 1.4 on V3 and V5′ (1.72 and 1.68 at ss) although the white
       share falls
     - moderate
     - Keep X ≤ 1.4 as written, with the L = 2 µm loads and V1′ at 1.5 µm,
       or a smaller current factor
     - The side current is raised only until X nears 1.4: X at most 1.38
       on the X rows at commit 0d4f105
   * - O3.10
     - With 20 pF on VBNP the line settles 7.8 to 9.5 µs after IBIAS, about
       the length of the 8 reset periods
     - minor
     - A smaller capacitor or a start-up current on VBNP
     - open, ``unbuilt:review:4_reset``: an IBIAS-late transient against the
       reset length
   * - O3.11
     - gm_eff moves over corners (ff over ss 1.51 to 1.58, ss at −40 °C over
       ss 1.41 to 1.49), and V3 and V5′ sit 2 to 5 % under their targets at
       ss
     - moderate
     - Set k from the measured gm_eff at ss, not from the hand A1
     - open, ``make noise-total`` prints gm_eff per corner; a gm_eff row per
       OTA is to be added to ``signoff/ota.toml``

What held in the third round: the DC gain at VCM was at least 78.5 dB at every
corner as proposed (75.0 dB with twice the side current), every device stayed
saturated at ss, ff and ff at 85 °C and 3.0 V at VCM and at VCM ± 0.9 V, the
five OTAs took 0.40 mA (0.43 mA with the fixes of O3.1) and the bias cell
51 µA, the systematic input offset was 2.6 mV on V3, the bias started with
IBIAS 20 µs late, and IBIAS swept up and down gave the same bias within
0.6 mV down to 0.1 µA. Not checked in this round: layout and extraction,
mismatch, PSRR, the sf and fs corners and two capacitor crossings, THD, a
transient of the whole filter, a real MOS capacitor on VBNP, the I_2 fix of
O3.3, and the flicker allocation down to 20 µV.

The designer's own draft of this revision, written during the review round,
had its loads and M11 at L = 1 µm and 0.5 µA/sq and the tail and sink at
2 µm. The revision now on main takes the fixes above: tail and sink at 8 µm
(O3.5), loads at 0.3 µA/sq with each OTA's own length for flicker (O3.7),
short weak cascodes for the pole at the pair's drains (O3.1), VBNC set for
the sink's margin, and side currents above what gm_eff needs for the white
and flicker shares. It meets every row of ``signoff/ota.toml`` on the schematic
at tt, ss and ff (doc/ota_folded.rst), and its noise total is within 72 µV
at every corner with the raised table (64.21 µV at the worst crossing). Its flicker share and the slewing of
I2 and I4 (O3.3, which the coupled-settling study runs) are still open.

Review of a boost sink for I2 and I4
------------------------------------

The coupled-settling study fails in φ2 because the holding I2 and I4 are
kicked up by about 420 mV and recover only through the class-A sink. The
proposal added, on ota_i2 and ota_i4 only, a short NMOS boost device MB from
the output to VSS, a cap_cmim CB from stage 1's output OUT1 to MB's gate GB,
and an NMOS switch that refreshes GB to a bias line VBAB in φ1. VBAB would
hold MB just off at rest, so that the class-A figures stand, and in φ2 an
upward kick would drive OUT1 up and carry MB on through CB. A fourth
reviewer with no part in it got the requirements and the change, built the
change on the kit's models in a copy of the study (MB 4 µm / 0.5 µm, CB about
46 fF, a 1 µm / 0.45 µm refresh switch, VBAB from a 66 µm / 0.5 µm NMOS
diode at 1 µA, ideal in each cell) and ran the study at ss and 45 % duty,
stretched and normal in-band runs, and the OTA benches. Figures are from the
reviewer's runs unless marked as hand figures.

At ss and 45 % duty the boost took the study's φ2 residuals from 0.339,
0.205 and 0.251 (V1′, V3, V5′ in period 307) to 4.44e-3, 4.63e-3 and
1.88e-3 with MB's drain at OUT, and 4.55e-3, 4.77e-3 and 1.84e-3 with it at
the sink's cascode node S2, against 3.98e-3. V5′ in period 267 then failed at
1.66e-2 (1.56e-2 at S2). The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 9 33 24

   * - \#
     - Finding
     - Severity
     - Fix proposed
     - Test or run, state
   * - O4.1
     - I2 and I4 take φ1 steps of both signs at almost the same size
       (I2 −82.07 mV in period 281 against +82.36 mV in period 307, I4
       −87.00 mV in period 275 against +88.48 mV in period 301), and the
       study ran only the larger, which its PMOS recovers. A falling step
       kicks the unloaded output up by about six times the step, and with
       the boost held off in φ1 the output slews at the sink's 0.93 V/µs.
       Period 281 stretched: I2 −85.2 mV step, +496 mV kick, residual 1.35;
       I4 −74.5 mV, +408 mV, 0.293. In a normal in-band run I2 is still
       moving by over 1 mV at the end of φ1 in 63 of 319 periods and I4 in 48
     - serious
     - A boost that works in both phases (a second branch refreshed in φ2,
       or a continuous class-AB output stage with no sampled reference), and
       the study to run the largest step of each sign
     - The study now runs each case's largest rising and largest falling
       step (``choose_both_signs``, ``tests/test_coupled_settling.py``);
       at ss and 45 % duty on the OTA as drawn it reads I2 0.502 and I4
       0.128 in φ1 of period 281 (Coupled settling of bitas_lowpass,
       section Rising and falling steps in each phase, with the code of
       commit e2b0f6e). Open, ``review:8_coupled_settling``
   * - O4.2
     - The refresh samples OUT1 whatever state φ1 leaves it in. After an
       unsettled φ1, with OUT1 at about 2.99 V against 2.25 V at rest, GB
       sits 0.17 to 0.31 V below VBAB in the next φ2, so the boost is dead
       there, and the held outputs of I2 and I4 are off by up to 41.1 and
       42.3 mV at the end of φ2 (47 and 29 periods above 1 mV)
     - serious
     - Refresh CB between a replica of OUT1's rest level and VBAB, then
       connect it to OUT1 (a switched-capacitor level shift)
     - Open with O4.1: the in-band scan with GB saved, GB at rest within
       ±60 mV of VBAB in every period
   * - O4.3
     - In the study's φ2 periods I2 and I4 are also kicked down by 390 to
       535 mV. The M5 diode stops OUT1 at about 1.985 V, so the pull-up is
       30 to 35 µA (hand), 150 to 200 ns for 500 mV with an overshoot of
       +3.5 to +6 mV at 200 ns
     - serious
     - A faster pull-up as well (OUT1 free to swing lower, or a symmetric
       boost), once O4.1 and O4.2 are fixed
     - Open with O4.1: the full study at tt, ss and ff and both duties with
       the steps of both signs
   * - O4.4
     - MB at L = 0.5 µm with its drain at OUT costs the gain through DIBL
       (rest current 73 to 149 nA at ss over 0.6 to 2.4 V): DC gain 71.12,
       71.01 and 70.46 dB on ota_i2 at tt, ss and ff (76.8, 75.4, 78.5 dB as
       drawn), 70.42, 70.43, 69.59 dB on ota_i4
     - serious
     - MB's drain at S2 under the sink's cascode (75.26 and 75.18 dB at
       ss), or L = 1 µm at a fifth of the rest current
     - Not built; the DC gain rows of ``signoff/ota.toml`` on any boosted
       cell
   * - O4.5
     - In φ1 the held GB puts the whole of CB on OUT1, and the lightest-load
       phase margin at ff falls from 61.34° to 60.44° (I2) and from 62.64°
       to 61.59° (I4)
     - moderate
     - A smaller CB with a smaller MB, keeping the coupling at 0.8 or more
     - Not built; the phase-margin rows of the extracted cells
   * - O4.6
     - The refresh switch's charge steps GB by −43.4 to −56.8 mV at φ1's
       fall over five corners, and the held outputs by +0.21 to +0.23 mV in
       every period
     - minor
     - A half-size dummy switch or a transmission gate
     - Not built
   * - O4.7
     - MB at rest is not quite free: X 1.336 to 1.342 on I2 at ss, and 0.7 %
       more flicker power. At ten times the rest current I4's X reads 1.406
       against 1.4 and the flicker power rises 21 to 24 %. VBAB sits only 64
       to 140 mV below the model's threshold
     - moderate
     - MB and its diode at L = 1 µm, rest current 20 nA or less (X 1.337,
       no measurable flicker)
     - Not built; ``make noise-total`` and the X rows on any boosted cell
   * - O4.8
     - With φ1 low at the operating point GB settles at 0.19 V through
       leakage, but while the switch is open GB follows any ramp of OUT1
       (coupling 0.88)
     - minor
     - Keep the clock running while RST is asserted
     - Open, ``unbuilt:review:4_reset``

What held: the boost recovers φ2's upward kicks once the φ1 before it has
settled (I2's +610 mV kick in period 290 ends with a hold error of
+0.208 mV, I4's +789 mV in period 287 with +0.058 mV), the coupling CB/(CB +
C_GB) is 0.88, OUT1 rests 0.64 to 0.87 V below VDD over five corners and
moves by less than 2 mV over the output range, MB's off current at ff, 85 °C
and 3.6 V is 1.3 to 2.7 % of I_2, leakage moved GB by under 0.1 mV over a
10 µs φ2, and the change costs about 1.1 µA, 30 µm² of MIM and 35 µm² of gate
per OTA. Not checked in this round: tt, ff and 55 % duty in the study, the
phase margin with GB floating in φ2, a second boost branch or the replica
reference in the study, ``make noise-total``, mismatch, and real switches.
