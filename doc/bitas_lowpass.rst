bitas_lowpass, the elliptic low-pass SC ladder
==============================================

This block is not built yet. There is no schematic, layout, bench or sign-off
configuration for it in the repository. This page holds the rules that its
ports and benches must follow once they exist, and the parts of the design
that need no transistor: the scaling, the noise analysis and the capacitor
table (sections Scaling, Noise analysis and Capacitor table). The sizing from
the prototype to the ratios is in ``doc/bitas_sizing.rst``, and the rest of
the design in the architecture, sections The filter block and Verification.

bitas_lowpass is the fifth-order elliptic low-pass SC ladder of the BITAS
paper, built from the prototype CC 052548 (Table III) for a 1.024 MHz clock and
a 20 kHz cutoff. Five stray-insensitive integrators realise the sign-inverted
network of eqs. 8 to 10. Three of them are node integrators (V1′, V3 and V5′,
which drives VOUT), coupled through unswitched capacitors, and two are the
inductor integrators I2 and I4. Each has a folded-cascode OTA, and a
non-overlapping clock generator makes the phases φ1 and φ2 and their early
versions from CLK.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 10 10 80

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.3 V nominal, 3.0 V to 3.6 V
   * - VSS
     - ground
     - substrate and ground return
   * - VIN
     - input
     - signal around VCM, 1.5 Vpp full scale, sampled at the end of φ2, just
       after the falling CLK edge. It must be steady from the setup time
       before that edge until the hold time after it.
   * - VOUT
     - output
     - valid at the end of φ2, around the falling CLK edge (window below),
       loaded by 2 pF (the next stage's sampling capacitor)
   * - VCM
     - input
     - analog ground at VDD/2 from the chip's reference buffer (benches use a
       source behind 50 Ω)
   * - IBIAS
     - input
     - 10 µA reference current sunk by the block, counted in the supply
       current
   * - CLK
     - input
     - 1.024 MHz 3.3 V CMOS clock, duty cycle 45 % to 55 %. φ2 follows CLK
       high and φ1 follows CLK low.
   * - RST
     - input
     - active high. While it is asserted, every integrating capacitor is
       shorted and every virtual ground is tied to VCM.

Clock phases
------------

The ladder takes its input and gives its output in the same phase. The
BITAS paper's circuit has an even input and an even output (section IV,
Step 3, the transfer function H^ee), and we read VOUT at the end of φ2, so φ2
is the even phase and VIN is sampled at its end as well. We tie φ2 to CLK high
so that the falling edge is the block's one sampling edge. A source that
updates on the rising edge, such as a DAC clocked by CLK, then has the whole
CLK-high time to settle (at least 439 ns at 45 % duty) less the VIN setup
time. A following stage of the same kind samples VOUT at the same falling
edge.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Timing
     - Value
   * - φ2 (node integrators settle, VIN sampled and VOUT valid at its end)
     - follows CLK high, delayed by the clock generator, less the
       non-overlap gap
   * - φ1 (inductor integrators settle)
     - follows CLK low, delayed by the clock generator, less the
       non-overlap gap
   * - VIN setup time before the falling CLK edge
     - to be measured
   * - VIN hold time after the falling CLK edge
     - to be measured
   * - VOUT valid, before the falling CLK edge
     - to be measured
   * - VOUT held, after the falling CLK edge
     - to be measured

Settling
--------

Every OTA has a settling target in each phase in which its integrator takes
charge, at the shortest window that the duty range leaves for that phase.
That window is about 407 ns (estimate), 45 % of the period less the
non-overlap gap, the early phase and the edges. The node OTAs settle as one
coupled network in φ2, which is shortest at 45 % duty. The inductor OTAs
settle in φ1, which is shortest at 55 % duty, and get a target of their own
there. Both targets together stay within the settling share of the passband
budget (the architecture, section OTA).

Noise
-----

The bench's trrandom sources are white and sized to each OTA's wideband
floor, and a 1024-period record has no bin below 1 kHz, so the noise bench
cannot see the OTAs' flicker noise. The noise figure therefore adds the OTAs'
flicker share in power to the bench's figure. For each OTA, its
input-referred .noise spectrum at the corner, less the wideband floor that the
bench already carries, is taken to VOUT through the z-model's transfer from
that OTA's input, integrated from 1 Hz to 20 kHz and referred to the input
through the passband gain. The OTA share of the noise budget includes this
flicker share.

The flicker share is compared at one point with a time-domain run of the
z-model's recursion driven by 1/f sequences at least 1 s long (2^20 clock
periods), whose lowest bin is 1 Hz. The trnoise study of the gated figure
compares the white part only.

Benches
-------

The benches follow the architecture, section Benches, with these rules added.

- Every bench reads the output sample at the end of φ2, at the falling CLK
  edge.
- The benches take the CLK duty as a parameter. The response and distortion
  benches run at 45 % and at 55 % duty at every corner, as rows of the block's
  own configuration with the limits of the locked passband, stopband and thd
  rows. Each row must hold at both duty limits, so the worse figure is the one
  gated.
- The response bench drives VIN from a held multitone that steps on each
  rising CLK edge, as a DAC clocked by CLK would. The ideal model takes the
  held values, so that a block which samples near the rising edge shows it
  in the passband row.
- A study deck measures the VIN setup and hold times and VOUT's valid window.
  It moves a VIN step toward the falling edge from each side until the
  output samples differ from those of a step well clear of the edge by more
  than 0.1 % of the step.
- The noise bench's post script adds the flicker share before it prints
  input_noise_uvrms, so the locked noise row judges the total.
- Each crossing in the architecture's list (section Specification) runs the
  response, distortion, noise and supply benches at that crossing's own VDD,
  outside CI. A crossing counts as closed only when every row that these
  benches print holds. A miss is mended and kept as a row, or listed in the
  pending list.

Scaling
-------

We scale the network of eqs. 8 to 10 at the design point (t = 0.061436) so
that every integrator output peaks at 1.0 V per volt of input over 0 to fs/2.
At 1.5 Vpp full scale that is ±0.75 V, inside the OTA's ±0.9 V at 3.0 V. The
unscaled peaks are 0.8768 (V1′), 2.7962 (I2), 0.8800 (V3), 2.8352 (I4) and
0.5000 (V5′, which is VOUT), so the factors are 1.14054, 0.35763, 1.13633,
0.35271 and 2.00000. Each branch from node j into integrator i scales by
k_i/k_j, the input counting as k = 1. V5′'s factor of 2 is the gain of the
block's ideal model over the prototype's, so the block's passband gain is
0 dB, and the model keeps VOUT = V5′.

The scaled network gives VOUT at exactly twice the unscaled response (within
1e-9 dB over 0 to fs/2), and every node peak is 1.0 within 1e-6
(``tests/test_filter_captable.py``).

Noise analysis
--------------

Every switched branch leaves a charge of variance 2kT·C per period at its
virtual ground. ``misolt.filter.noise`` carries each such source to VOUT
through its own transfer from the integrator's charge balance, integrates the
power from 0 to 20 kHz and refers it to the input through the passband gain of
1. Unswitched and integrating capacitors carry no kT/C.

Scaling all capacitors of integrator k by a level g_k scales its own kT/C power
by 1/g_k, and the white noise of its OTA by as much, because the OTA's sampled
white power goes as kT·β/C_eff (the architecture, section Noise budget). With
n_k the integrator's kT/C power, w_k its OTA's white power and a_k its
capacitance, all at unit level, the least total capacitance for a given sum of
both is reached at g_k ∝ √((n_k + w_k)/a_k) (``noise.level_rule``). We scale
these levels so that the kT/C share is the architecture's 50 µV at the worst
crossing (85 °C, cap_bcs, where every capacitor is 10 % low), which is the
share that binds, and then raise a level by the least amount, at most 5 %, that
leaves every capacitor of its integrator a remainder of zero or of at least
0.1 unit. With the unit of 24 µm × 12 µm, V5′ rose by 1.59 %, I4 by 0.36 % and
I2 by 0.10 %, and the others needed no raise.

The OTA white figures are those of an earlier state of the OTA's third
revision (``make noise-total`` at commit 3e93f7f), at the worst crossing with
mos_ss. That run took its loads from the first table, which was levelled for
55 µV of kT/C alone, so w_k is each figure squared times the first table's
level (``captable.OTA_WHITE_UV`` and ``OTA_WHITE_LEVELS``). The revision as
drawn reads 17.13, 22.29, 14.28, 20.27 and 9.45 µV on the first table
(commit 8be088e), with which the same rule would give 189.05 pF, 0.9 % less
than the drawn table. The table is to be set again from those figures
(signoff/pending, ``captable:ota_white``).

.. list-table:: Levels (units per scaled coefficient), first table and raised table
   :header-rows: 1

   * - Integrator
     - OTA white, first table (µV)
     - First table
     - Raised table, settled
     - Raise
   * - V1′
     - 17.19
     - 2.1647
     - 2.6136
     - 1.207
   * - I2
     - 24.61
     - 66.1015
     - 92.1012
     - 1.393
   * - V3
     - 11.83
     - 1.6051
     - 1.7177
     - 1.070
   * - I4
     - 22.56
     - 54.4080
     - 76.2490
     - 1.401
   * - V5′
     - 7.56
     - 0.9790
     - 1.0523
     - 1.075

The inductor integrators, whose OTAs carry the most white noise against their
kT/C, get the largest raise. The total capacitance grows 1.225 times, from
155.66 pF to 190.73 pF.

.. list-table:: Noise shares of the drawn table (µV rms, input-referred, 0 to 20 kHz)
   :header-rows: 1

   * - Corner
     - V1′
     - I2
     - V3
     - I4
     - V5′
     - Total (share)
   * - kT/C, 85 °C, cap_bcs
     - 22.93
     - 21.39
     - 27.06
     - 19.45
     - 19.95
     - 49.92 (50)
   * - OTA white, 85 °C, cap_bcs, mos_ss
     - 15.64
     - 20.85
     - 11.44
     - 19.06
     - 7.29
     - 35.02 (45)
   * - kT/C, tt, 27 °C
     - 19.91
     - 18.58
     - 23.50
     - 16.89
     - 17.33
     - 43.35
   * - kT/C, ss, 85 °C, cap_wcs
     - 20.74
     - 19.35
     - 24.47
     - 17.59
     - 18.05
     - 45.15
   * - kT/C, ff, −40 °C, cap_bcs
     - 18.50
     - 17.26
     - 21.83
     - 15.69
     - 16.10
     - 40.28

The figures are from ``python -m misolt.filter.captable`` at commit 8277b1f.
The OTA white row is the commit 3e93f7f run's figures scaled to the new levels
by √(g_first/g_k), the report's own estimate. The OTA's own spectra on the
raised table, with the OTA sized for it, give the figures that count
(``make noise-total`` at commit 0d4f105, doc/ota_noise.rst): OTA white 34.16 µV,
flicker 21.54 µV and 64.21 µV in all at the worst crossing, and totals of 55.61,
58.95 and 50.87 µV at tt, ss and ff, against 72 µV. The flicker share misses
its 20 µV at ss and at the worst crossing. Each integrator carries a
similar kT/C share, so no integrator can be left out of the budget.

With the OTAs drawn and extracted
(``python -m misolt.filter.noise_total --netlists build/extracted``, the
netlists of ``signoff extract signoff/ota.toml``, on the code and layouts of
commit fa41861; ``make noise-total-extracted``), the totals are as follows,
beside the same run on the schematics (``make noise-total`` on the code of
commit ab713ad, whose schematics carry the drawn sizes). The extracted
OTAs' input capacitance is 29 to 34 % higher, and their input-referred
white density about 2 % lower.

.. list-table:: Noise total in µV rms, 0 to 20 kHz, extracted OTAs (schematic OTAs)
   :header-rows: 1

   * - Corner
     - kT/C
     - OTA white
     - OTA flicker
     - Total
   * - tt, 27 °C, cap_typ
     - 43.35
     - 29.13 (29.52)
     - 18.32 (18.33)
     - 55.35 (55.56)
   * - ss, 85 °C, cap_wcs
     - 45.15
     - 30.66 (31.10)
     - 21.63 (21.65)
     - 58.71 (58.95)
   * - ff, −40 °C, cap_bcs
     - 40.28
     - 26.85 (27.15)
     - 14.66 (14.67)
     - 50.58 (50.74)
   * - 85 °C, cap_bcs, mos_ss (worst crossing)
     - 49.92
     - 33.59 (34.06)
     - 21.64 (21.65)
     - 63.94 (64.20)
   * - 85 °C, cap_bcs, mos_ff
     - 49.92
     - 33.55 (34.02)
     - 20.06 (20.07)
     - 63.40 (63.66)

Every total is within 72 µV, kT/C within 50 µV and OTA white within 45 µV.
The flicker share still misses its 20 µV at ss (21.63 µV) and at the worst
crossing (21.64 µV), as on the schematic (review_ota:4_flicker).
The second method, ``.noise`` of the φ2 network built from the five
extracted OTAs at the worst crossing, gives power ratios over the model of
1.236 (V1′), 1.178 (V3) and 1.163 (V5′), within its 0.75 to 1.333, against
1.252, 1.214 and 1.200 with the schematic OTAs. It needed a longer crash
guard than the 300 s of ``misolt.measure.ngspice``: the first extracted run
stopped there, and the noise total now gives its second method an hour.

A hand check in ``tests/test_filter_noise.py`` holds the analysis to a
single lossy integrator, C (1 − q) y = −c y + b u with C = 20 and c = 2 units.
Its damping switch leaves an output variance of 2kT/(Cu (2C + c)) below fs/2,
which the analysis reproduces within 1e-4 when its band reaches fs/2, and its
input switch of 3 units leaves 1.5 times that. A factor of 2 in the charge
variance or in the one-sided density would show as a factor of 2 there.

OTA targets
-----------

The OTAs are specified from the same z-model with the table's loads
(``doc/ota_targets.rst``, ``python -m misolt.filter.ota``). The figures that
the OTA design takes over are these, printed at commit 8277b1f with the
raised table at cap_wcs, the capacitance at ss.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Target
     - Value
   * - DC gain, every OTA, for the 0.05 dB gain share
     - at least 70.7 dB (70 dB costs 0.054 dB)
   * - Settling residual at the end of the 407 ns window, every integrator,
       for the 0.08 dB settling share
     - at most 3.98e-3, a slowest coupled mode of at most 73.6 ns
   * - gm at ss, I2 and I4 holding in φ2 (V1′, I2, V3, I4, V5′)
     - 0.551, 0.187, 1.159, 0.156 and 0.813 mS
   * - Supply of the OTAs at gm/Id = 14.4 /V and 4 Id each
     - 0.796 mA, 0.896 mA with bias, clock drivers and reference

The gain and residual depend on capacitor ratios only, so the raised table
leaves them as they were. Each gm grows with the capacitance that its OTA
drives in φ2, by 1.20 (V1′), 1.13 (I2), 1.14 (V3), 1.06 (I4) and 1.08 (V5′)
over the first table. V3's OTA needs 322 µA and V5′'s 226 µA against 170 µA each in the
architecture's supply estimate, and the total of 0.896 mA is over the
estimate of 0.8 mA and inside the 1.5 mA row. These currents take the design
review's gm/Id of 14.4 /V, which the OTA's own pairs replace (pending row
``ota_targets:gm_per_id``).

Capacitor table
---------------

The table is the generated view ``views/bitas_lowpass_caps.csv`` (written by
``make views-update``, or by ``make captable``, which also prints the table and
the budgets; signoff's [[rebuilt]] compares it with the build). Its rows are
the capacitors of the five integrators: the integrating capacitor, the
damping branches, the switched branches and the unswitched couplings, each
with the SBLP1 labels whose value its branch matches (finding 1 of the sizing
note), its ratio in units, whole units and trimmed or enlarged unit as the
array generator plans them, the drawn ratio, its top and bottom net in its
integrator's array and the peak of the node that drives it.

We take a unit of 24 µm × 12 µm (434.88 fF by the cap_cmim formula), chosen
with the denser array generator by the area of the five arrays
(``doc/caparray.rst``, section Denser arrays). Its mismatch is about 0.06 %
per unit (1 %/√288), and every capacitor keeps at least one whole unit (the
smallest, V5′'s damping branch, holds 2.10 units).

Top plates are on the integrator's virtual ground (VG) for the integrating
capacitor and the unswitched couplings, and on one of two switched top nets
for the switched branches, TD for the non-delayed and TQ for the delayed
ones, each the node of one shared switch pair on the virtual-ground side. Only
V1′ needs all three, because of its delayed input branch.

.. list-table:: Totals of the table and the arrays as built (``python -m misolt.filter.captable`` and ``signoff run signoff/primitives.toml -j 3``, commit 8277b1f)
   :header-rows: 1

   * - Integrator
     - Capacitors
     - Capacitance (pF)
     - Array, places
     - Area, MIM with dummies
   * - V1′
     - 6
     - 39.29
     - caps_v1, 5 × 19
     - 72,167 µm², 29,444 µm²
   * - I2
     - 3
     - 45.60
     - caps_i2, 9 × 12
     - 80,932 µm², 33,430 µm²
   * - V3
     - 5
     - 44.01
     - caps_v3, 8 × 13
     - 78,346 µm², 31,989 µm²
   * - I4
     - 3
     - 38.08
     - caps_i4, 6 × 15
     - 67,540 µm², 27,873 µm²
   * - V5′
     - 4
     - 23.76
     - caps_v5, 6 × 10
     - 48,367 µm², 18,771 µm²
   * - All
     - 21
     - 190.73
     -
     - 0.347 mm² (budget 0.36 mm², target 0.35 mm²), 141,506 µm² (MIM.gR 174,800 µm², target 140,000 µm²)

The five arrays are cells of the primitive sweep, each DRC and LVS clean. The
layout check holds the units that it counts in each built array against
``views/caparray_table.csv`` and, for these five, against this table as well
(``python -m misolt.check --filter-table views/bitas_lowpass_caps.csv``, the
default), so that a generator that drops a unit cannot pass by rewriting its
own view. The capacitor array generator's footprint, which
the tests hold to the built arrays, gives the same areas. The built cells
already take more than the block's limit of 0.5 mm²: the five arrays' 0.347 mm²,
the five filter OTAs' 0.180 mm² and the bias cell's 0.010 mm² (ota_folded
layout: the OTA and bias cells, section Cells) come to 0.537 mm² before a
switch, the clock generator or a wire is placed, so the area row is missed
with these cells. The generator now draws caps_v1 and caps_i4 tall and narrow (19
and 15 rows), and the arrays' aspect ratio is still to be made a parameter
for the floorplan (pending row ``unbuilt:review3:9_array_aspect``).

Sign-off's DRC judges rule MIM.gR on everything that one configuration lists,
so the five arrays share the kit's 174,800 µm² with the primitive sweep's own
arrays. ``make check`` measures the MIM of every cell of
``signoff/primitives.toml`` on the built GDS (``python -m misolt.check.mim``).
On the GDS built from commit 8277b1f the sweep's own arrays hold 15,828 µm²
and the filter's 141,506 µm², 157,334 µm² in all, so the filter's arrays can
grow 1.123 times before the configuration reaches MIM.gR, and that run's
MIM.gR passes. The report fails when the sweep's own arrays take more than
20,000 µm². The filter's MIM is 1,506 µm² (1.1 %) over the design target of
140,000 µm², which is 80 % of MIM.gR, and takes 81 % of MIM.gR by itself. MIM.gR
is a per-chip figure, which the chip's floorplan must allow for.

The drawn ratios differ from the exact ones by the grid of the trimmed units.
The z-model with the drawn ratios deviates from the exact one by 0.0003 dB in
the passband, against the 0.03 dB share of the passband budget.

The array with the largest spread of its integrating capacitor over its
smallest branch is V1′'s (C0 over C6, 61.39 units over 2.98, a ratio of
20.59, against 18.60 for I4, 14.47 for I2, 13.52 for V3 and 12.88 for V5′).
A level scales every capacitor of its integrator alike, so these spreads are
those of the first table. Its ratio bench (``benches/caps_v1.sp``) holds every
ratio of the extracted array within 0.5 % of the drawn one (row
cap_ratio_error_v1), and its largest capacitor is held against the cap_cmim
formula within ±2 % (row cap_hand_check_v1).

.. list-table:: caps_v1 on the extracted netlist (``signoff run signoff/primitives.toml -j 3``, commit 8277b1f)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest ratio error (row cap_ratio_error_v1, at most 0.5 %)
     - 0.0492 %
     - 0.0448 %
     - 0.0546 %
   * - C0 extracted
     - 26,796.4 fF
     - 29,454.6 fF
     - 24,139.0 fF
   * - C0 by the cap_cmim formula
     - 26,695.7 fF
     - 29,353.9 fF
     - 24,038.3 fF
   * - Deviation (row cap_hand_check_v1, within ±2 %)
     - +0.38 %
     - +0.34 %
     - +0.42 %

SBLP1's C9 is V3's integrating capacitor (C2 of caps_v3, 73 whole units and
a trimmed unit). The planted fault c9_short drops one whole unit of it from
the layout (1.36 % of C2), and LVS catches it on caps_v3 (the layout's
cap_cmim area falls from 21,250 to 20,962 against the schematic's). The
layout check catches it as well (72 whole units against the table's 73). The
fault's entry in ``signoff/primitives.toml`` checks LVS.

Switched network
----------------

``misolt.filter.network`` describes the sign-inverted network of eqs. 8 to 10
(the BITAS paper, Fig. 4) once, from the capacitor table, and names every net
and device as the transistor-level schematic will. Each integrator has its
OTA (``V1_OTA`` and so on), its integrating capacitor between the virtual
ground (``V1_VG``) and the output (``V1``, and ``VOUT`` for V5′), and two
reset switches, one across the integrating capacitor and one from the
virtual ground to VCM, both closed while RST is high. Array nets carry the
integrator's tag (``V1_TD``, ``V1_S_VIN_D``), capacitors keep the table's
names C0 to C20, and a switch is named by its tag, its own net and the net it
closes to (``V1_TD_VG``).

Every top plate is on the virtual-ground side. A non-delayed branch moves its
charge in φ2 through its integrator's TD pair (to VG on φ2e, to VCM on φ1e),
and a delayed branch in φ1 through the TQ pair (to VG on φ1e, to VCM on φ2e).
Branches of one integrator with the same phasing share that pair, so V1′ has
both pairs and every other integrator one. On the signal side, the late
phases switch the bottom plate. An inverting branch (sign −1) has its bottom
plate on the source in the phase in which its charge moves, and a
non-inverting branch (sign +1) in the other phase. The tests read each
branch's op and sign back from these phases and hold them to the z-model.

.. list-table:: Branches of the switched network (misolt.filter.network.describe on the capacitor table of commit 8277b1f)
   :header-rows: 1
   :widths: 10 10 14 8 16 10 16 16

   * - Into
     - From
     - Branch
     - Capacitor (units)
     - Arrangement
     - Charge moves in
     - Virtual-ground side (to VG, to VCM)
     - Signal side (to source, to VCM)
   * - V1′
     - V1′
     - integrating
     - C0 (61.386)
     - across the OTA
     - —
     - VG to VCM on RST
     - C shorted on RST
   * - V1′
     - V1′
     - 2α1
     - C5 (5.227)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1
   * - V1′
     - VIN
     - α1
     - C6 (2.981)
     - non-inverting
     - φ2
     - φ2e, φ1e
     - φ1, φ2
   * - V1′
     - VIN
     - α1 z⁻²
     - C7 (2.981)
     - non-inverting
     - φ1
     - φ1e, φ2e
     - φ2, φ1
   * - V1′
     - V3
     - α2
     - C8 (9.441)
     - unswitched
     - both
     - unswitched
     - unswitched
   * - V1′
     - I2
     - unit
     - C9 (8.335)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1
   * - I2
     - I2
     - integrating
     - C1 (92.101)
     - across the OTA
     - —
     - VG to VCM on RST
     - C shorted on RST
   * - I2
     - V1′
     - α5
     - C10 (6.366)
     - non-inverting
     - φ1
     - φ1e, φ2e
     - φ2, φ1
   * - I2
     - V3
     - α5
     - C11 (6.390)
     - non-inverting
     - φ1
     - φ1e, φ2e
     - φ2, φ1
   * - V3
     - V3
     - integrating
     - C2 (73.786)
     - across the OTA
     - —
     - VG to VCM on RST
     - C shorted on RST
   * - V3
     - V1′
     - α2
     - C12 (6.159)
     - unswitched
     - both
     - unswitched
     - unswitched
   * - V3
     - I2
     - unit
     - C13 (5.458)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1
   * - V3
     - V5′
     - α4
     - C14 (10.252)
     - unswitched
     - both
     - unswitched
     - unswitched
   * - V3
     - I4
     - unit
     - C15 (5.534)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1
   * - I4
     - I4
     - integrating
     - C3 (76.249)
     - across the OTA
     - —
     - VG to VCM on RST
     - C shorted on RST
   * - I4
     - V3
     - α7
     - C16 (7.216)
     - non-inverting
     - φ1
     - φ1e, φ2e
     - φ2, φ1
   * - I4
     - V5′
     - α7
     - C17 (4.100)
     - non-inverting
     - φ1
     - φ1e, φ2e
     - φ2, φ1
   * - V5′
     - V5′
     - integrating
     - C4 (27.100)
     - across the OTA
     - —
     - VG to VCM on RST
     - C shorted on RST
   * - V5′
     - V5′
     - 2α9
     - C18 (2.105)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1
   * - V5′
     - V3
     - α4
     - C19 (19.455)
     - unswitched
     - both
     - unswitched
     - unswitched
   * - V5′
     - I4
     - unit
     - C20 (5.967)
     - inverting
     - φ2
     - φ2e, φ1e
     - φ2, φ1

Note that V1′'s input branches read VIN in both phases, C7 at the end of φ2
and C6 at the end of φ1, half a period earlier. The z-model takes one input
value per period for both, so VIN must hold one value from one falling CLK
edge to the next (next section).

Behavioural deck
----------------

``python -m misolt.filter.behavioural --write-deck
benches/study/bitas_behavioural.sp`` writes a study deck from the
description, which is never signed off. Its switches are ngspice ``sw``
elements (10 Ω on, 1e12 Ω off), its OTAs VCVS of gain 1e6, and its clock runs
at 1.024 MHz with φ2 rising 12 ns after CLK rises and φ2e and φ2 falling 2 ns
and 4 ns after CLK falls (φ1 likewise about the other edge). RST is high for
the first 8 periods. ``make behavioural`` runs it outside CI, at most four
ngspice runs at a time with one thread each, and prints the comparison.

VIN is a sine of 0.75 V that steps 20 ns after each falling CLK edge and holds
for a period, as a DAC clocked on the falling edge would drive it. VOUT is
read once a period at the falling CLK edge. After the reset and 64 periods of
settling, a fit over a whole number of signal periods (757 to 1797 clock
periods) gives the amplitude and phase, with a DC term and the model's five
decaying modes in the fit. The z-model is that of the same drawn table. The
figures below are from the four runs of ``make behavioural`` (the held and
plain-sine studies and the two deviation runs) at commit 346db0c, each run
through ``misolt.filter.behavioural.study`` with at most three ngspice runs at
a time.

.. list-table:: Behavioural deck against the z-model, held VIN
   :header-rows: 1

   * - Frequency (Hz)
     - Model (dB)
     - Deck (dB)
     - Difference (dB)
   * - 1000
     - −0.01235
     - −0.01242
     - −0.00007
   * - 5000
     - −0.21249
     - −0.21256
     - −0.00006
   * - 10000
     - −0.18126
     - −0.18132
     - −0.00006
   * - 13268.293 (V5′'s passband maximum)
     - −0.00021
     - −0.00029
     - −0.00008
   * - 15000
     - −0.09053
     - −0.09061
     - −0.00009
   * - 20000 (passband edge)
     - −0.28027
     - −0.28046
     - −0.00020
   * - 20046.985
     - −0.33174
     - −0.33194
     - −0.00020
   * - 20290.621
     - −0.69618
     - −0.69640
     - −0.00022
   * - 20791.878
     - −2.04424
     - −2.04450
     - −0.00026
   * - 21653.868
     - −6.03692
     - −6.03719
     - −0.00027
   * - 25000
     - −25.72998
     - −25.73017
     - −0.00019
   * - 30000
     - −41.95399
     - −41.95404
     - −0.00005
   * - 31225.112 (stopband minimum)
     - −41.22560
     - −41.22566
     - −0.00006
   * - 35000
     - −44.74984
     - −44.74993
     - −0.00008
   * - 40000
     - −67.77771
     - −67.77820
     - −0.00049

The worst difference is −0.00049 dB against the 0.01 dB limit, and the phase
agrees within 0.002°. The stopband minimum is 35.2050 dB in the model and
35.2051 dB in the deck (limit ±0.1 dB), read at 31225.11 Hz, the coherent
frequency nearest the model's 31225.26 Hz. VOUT's passband maxima equal its
DC gain but for the drawn ratios' grid, and in this table its greatest
response falls at DC by 7e-7, so the study takes its greatest maximum above
1 kHz (13268.07 Hz, read at the coherent 13268.29 Hz) for its peak. Each
frequency takes 2.7 to 6.4 s of ngspice, and the four runs took about 3 min.

Three results do not meet what the plan asks, and each stays open in the
pending list.

- With a plain sine at VIN, C6 and C7 see values half a period apart, so the
  deck's response differs from the model's by +0.012 dB at the passband edge
  and +0.049 dB at 40 kHz (the stopband minimum by −0.030 dB, inside its
  0.1 dB). ``make behavioural`` runs this as ``--sine``, and
  ``tests/test_filter_behavioural.py`` keeps it as a strict xfail.
- The response bench rule of the Benches section and the Clock phases
  section have VIN step on the rising CLK edge. That edge falls at the end
  of φ1, where C6 samples VIN. The planted patch
  ``tests/faults/sampling_edge_rising.patch`` moves the deck's step to 20 ns
  after the rising edge, and the comparison then fails (+0.042 dB and −5.6°
  at 32 kHz in the short pytest run), as it must. The rule and the VIN
  timing rows are to be redone, with a design review, before the response
  bench is written.
- The sampled node peaks at full scale are within 1.0 V/V (V1′ 0.99995,
  I2 0.99995, V3 0.99995, I4 0.99994 and V5′ 0.99997), but between the
  samples V1′ swings to 1.050 V/V and VOUT to 1.055 V/V (about 0.79 V at
  full scale), because C7 charges V1′ in φ1 and the unswitched capacitors
  carry that on to VOUT. This is inside the OTA's ±0.9 V swing but above
  the scaled peak, and it is kept as a strict xfail as well.

The phase-swap study runs a patched copy of the deck
(``benches/study/bitas_behavioural_phase_swap.patch``) in which C6's VIN-side
switch closes on φ2 instead of φ1, as a transmission gate whose gates were
on the φ2 pair would. Its VIN and VCM switches then close together, and the
DC gain falls to half. Against the model it moves the passband deviation to
6.02 dB (limit 0.3 dB) and the stopband deviation to +5.17 dB (limit
±3 dB), where the unpatched deck reads 0.0002 dB and +0.020 dB on the same
1 kHz grid. For this switch the switch_phase_swap fault is therefore caught
by the binding rows as well as by LVS. No other switch was tried, and a swap
in a damping branch would make its integrator lossless.
