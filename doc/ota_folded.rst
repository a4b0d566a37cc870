ota_folded: the filter's two-stage OTA
=======================================

The OTA of ``bitas_lowpass`` is a two-stage amplifier on sg13_hv devices. Stage 1
is an NMOS-input folded cascode. It drives only the gate of stage 2, so its
output moves by millivolts and its current sources can run at large Vdsat, which
keeps their noise small. Stage 2 is a class-A PMOS common source with an NMOS
sink, and it alone swings over VCM ± 0.9 V. A cap_cmim Miller capacitance,
behind a PMOS in triode as the nulling resistor, sets the loop's unity-gain
frequency at β·gm1/(2π·Cc). ``misolt.blocks.ota_folded`` writes the five sizes of
the filter, two further sizes and the shared bias cell as SPICE subcircuits, and
``misolt.build`` puts them into ``build/spice``. None of them has a layout yet.

This page describes the design as it stands for the second review round of the
proposal. Every size is in one table (``OTAS``) and every current density in
another (``ROLES``), both at the top of the module.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 3.0 V to 3.6 V
   * - VSS
     - ground
     - substrate and every NMOS bulk
   * - INP
     - input
     - non-inverting input (M2)
   * - INN
     - input
     - inverting input (M1), the integrator's virtual ground
   * - OUT
     - output
     - stage 2's drain node, the integrator's output
   * - VBN
     - bias
     - NMOS current-source gate line, which is ``ota_bias``'s IBIAS node
   * - VBP
     - bias
     - gate line of the PMOS folding sources
   * - VBPC
     - bias
     - gate line of the PMOS cascodes
   * - VBNC
     - bias
     - gate line of the NMOS cascodes

``ota_bias`` has the ports VDD, VSS, IBIAS, VBP, VBPC and VBNC in that order.
IBIAS takes the block's 10 µA reference into an NMOS diode, whose gate line is
every OTA's VBN.

Schematic
---------

Every device is sized from its current at a fixed density per role, so the
devices that share a bias line run at the bias diode's own density. The pair's
width comes from the size table.

.. list-table:: Devices of one OTA (I_s is the side current, I_c = I_s/2, I_2 the stage-2 current)
   :header-rows: 1
   :widths: 10 14 22 12 12 30

   * - Device
     - Model
     - Drain, gate, source
     - L
     - Density
     - Current
   * - M0
     - sg13_hv_nmos
     - TAIL, VBN, VSS
     - 2 µm
     - 2 µA/sq
     - 2 I_s (tail)
   * - M1, M2
     - sg13_hv_nmos
     - X1/X2, INN/INP, TAIL
     - 1 µm
     - table
     - I_s (input pair)
   * - M3, M4
     - sg13_hv_pmos
     - X1/X2, VBP, VDD
     - 4 µm
     - 2.5 µA/sq
     - I_s + I_c (folding sources)
   * - M5, M6
     - sg13_hv_pmos
     - Y1/OUT1, VBPC, X1/X2
     - 0.5 µm
     - 0.2 µA/sq
     - I_c (PMOS cascodes)
   * - M7, M8
     - sg13_hv_nmos
     - Y1/OUT1, VBNC, Z1/Z2
     - 1 µm
     - 2 µA/sq
     - I_c (NMOS cascodes)
   * - M9, M10
     - sg13_hv_nmos
     - Z1/Z2, Y1, VSS
     - 4 µm
     - 8 µA/sq
     - I_c (mirror load)
   * - M11
     - sg13_hv_pmos
     - OUT, OUT1, VDD
     - 0.5 µm
     - 0.3 µA/sq
     - I_2 (stage 2)
   * - M12
     - sg13_hv_nmos
     - OUT, VBN, VSS
     - 2 µm
     - 2 µA/sq
     - I_2 (sink)
   * - MZ
     - sg13_hv_pmos
     - CCN, VSS, OUT1
     - 1 µm
     - 0.12 sq per µA of I_2
     - none (nulling resistor in triode)
   * - CC1 ...
     - cap_cmim
     - CCN (top plate), OUT
     - 30 µm × 30 µm
     - 1.355 pF each
     - Miller capacitance

The load of stage 1 is a self-biased cascode mirror (M9 and M10 take their gates
from Y1). INN sits on the mirror's diode side, so that INN rising lowers OUT.
The PMOS folding sources and the NMOS mirror run at Vgt of about 0.45 V, so their
gm is small against the pair's and X stays near 1. The cascodes run at half the
side current.

The bias cell mirrors IBIAS into three 10 µA branches. VBP is a PMOS diode at
the folding sources' density. VBPC and VBNC are single diodes at a higher
density than their cascodes (PMOS, L = 2 µm, 5 µA/sq, and NMOS, L = 2 µm,
36 µA/sq), so that each cascode gate stands one Vdsat and about 0.1 V beyond
the cascode's own Vgs with its body effect. The densities were set by
simulation of the least \|Vds\| − \|Vdsat\| over the devices, which the benches
print at every corner. The cell draws 41.1 µA at ss with IBIAS.

The Miller capacitance is cap_cmim, not a MOS capacitor as the proposal
preferred. Its plates sit between OUT and a node at stage 1's output level
(about VDD − 0.9 V), and over VCM ± 0.9 V a MOS capacitor there leaves
inversion. An sg13_hv_pmos of 100 µm² with its well at 2.1 V reads 0.43 pF with
its gate below 1.2 V and 0.17 pF at 1.8 V (ss, 85 °C), and the loop's unity-gain
frequency would follow it by a factor of 2.5 over the output range. The cost is
MIM area, given below.

The nulling PMOS sits above 1/gm2 at ss, so there its zero is in the left
half-plane and lifts the phase margin and the unity-gain frequency a little. At
ff, where the triode device is strongest, it comes close to 1/gm2.

Input pair kind
---------------

``python -m misolt.measure.ota --pair-kind build/study/ota_pair_kind`` runs
``.noise`` of one NMOS and one PMOS input device of equal gate area
(1600 µm × 1 µm, 30 µA, each biased as a diode at DC) at ss and 85 °C.

.. list-table::
   :header-rows: 1

   * - Device
     - gm
     - White
     - At 1 kHz
     - At 10 Hz
     - Flicker part, 1 Hz to 20 kHz
   * - sg13_hv_nmos
     - 0.6779 mS
     - 4.747 nV/√Hz
     - 18.98 nV/√Hz
     - 183.9 nV/√Hz
     - 1.831 µV rms
   * - sg13_hv_pmos
     - 0.5548 mS
     - 5.652 nV/√Hz
     - 13.07 nV/√Hz
     - 167.3 nV/√Hz
     - 1.427 µV rms

We keep the NMOS pair of the proposal. At the same current it has 22 % more gm,
so the OTAs need less side current for their gm targets, and it folds into PMOS
sources at the top, which leaves stage 1's output at VDD − \|Vgs\| of the PMOS
second stage. Note that the PMOS device gives 22 % less flicker over
1 Hz to 20 kHz at equal area, so a PMOS pair would need only about 0.6 times
the area for the same flicker share. That trade is open for the second review
round.

Sizes
-----

The gm targets are the proposal's, at ss and 85 °C with cap_wcs loads and the
input pair's gate capacitance: 0.62, 0.24, 1.29, 0.21 and 0.93 mS for V1′, I2,
V3, I4 and V5′. They lie above the figures of ``python -m misolt.filter.ota``
(0.419, 0.149, 0.927, 0.133 and 0.693 mS with I2 and I4 holding), which take
typical capacitance and no gate capacitance. The pair areas are about 1.3 times
the first proposal's, as a first step towards the flicker allocation. Cc is
β·gm1·34.9 ns in whole units, with the heaviest phase's β, and stage 2's current
gives gm2 a phase margin of at least 60° at the heaviest load at ff.

.. list-table::
   :header-rows: 1

   * - Cell
     - Integrator
     - I_s
     - Pair W (L = 1 µm)
     - I_2
     - Cc
     - gm1 at ss
     - Target
   * - ota_v1
     - V1′
     - 30 µA
     - 1600 µm
     - 112 µA
     - 11 units, 14.90 pF
     - 0.7393 mS
     - 0.62 mS
   * - ota_i2
     - I2
     - 11 µA
     - 900 µm
     - 61 µA
     - 6 units, 8.13 pF
     - 0.2755 mS
     - 0.24 mS
   * - ota_v3
     - V3
     - 61 µA
     - 1300 µm
     - 231 µA
     - 23 units, 31.16 pF
     - 1.3956 mS
     - 1.29 mS
   * - ota_i4
     - I4
     - 10 µA
     - 720 µm
     - 53 µA
     - 5 units, 6.77 pF
     - 0.2499 mS
     - 0.21 mS
   * - ota_v5
     - V5′
     - 44 µA
     - 900 µm
     - 124 µA
     - 12 units, 16.26 pF
     - 1.0022 mS
     - 0.93 mS
   * - ota_min
     - none
     - 5 µA
     - 100 µm
     - 20 µA
     - 1 unit, 1.35 pF
     - not run
     -
   * - ota_large
     - none
     - 100 µA
     - 2400 µm
     - 400 µA
     - 30 units, 40.64 pF
     - not run
     -

The five filter OTAs hold 57 Cc units, 77.2 pF and 51,300 µm² of MIM plate.
That is MIM which the raised capacitor table can no longer use under MIM.gR,
and it must be counted against the total before the table is raised.

Benches
-------

Each filter size has a bench (``benches/ota_v1.sp`` and the others, written by
``python -m misolt.measure.ota --write-decks benches``), with ``ota_bias`` on its
own supply and IBIAS from a testbench source. The loop is broken at INN. A servo
of testbench elements (a VCVS behind a 1 GH inductor) holds OUT at VCM plus a
swept offset at DC and opens at AC. The integrator's capacitors are testbench
capacitors from the phase circuits of ``misolt.filter.ota``: both phases are
taken with the other phase's OTAs holding, and the case of the smallest
effective load is scaled by 0.9 (cap_bcs) and that of the largest by 1.1
(cap_wcs). The input capacitance at INN, measured by an AC run at 100 kHz, is
added to the virtual ground's capacitor.

.. list-table:: Loads of the phase-margin rows (C_int, C at the virtual ground without the gate, C at OUT)
   :header-rows: 1

   * - Integrator
     - Lightest, × 0.9
     - Heaviest, × 1.1
   * - V1′
     - 22.11, 3.40, 2.50 pF (φ1, holding)
     - 23.99, 8.55, 4.49 pF (φ2)
   * - I2
     - 28.75, 3.98, 0 pF (φ1)
     - 28.75, 0, 5.22 pF (φ2, holding)
   * - V3
     - 29.98, 6.67, 11.27 pF (φ1, holding)
     - 29.98, 11.14, 15.51 pF (φ2)
   * - I4
     - 23.66, 3.51, 0 pF (φ1)
     - 23.66, 0, 4.66 pF (φ2, holding)
   * - V5′
     - 10.96, 7.87, 6.17 pF (φ1, holding)
     - 11.82, 10.29, 7.44 pF (φ2)

The post script ``misolt.measure.ota`` takes the gain as dOUT/d(INP − INN) along
the DC sweep, the phase margin as 180° plus the loop's phase where its gain
crosses 0 dB, and the white density from the input-referred spectrum at 100 and
400 kHz, with the flicker part taken as K/f through both points. X is that
density times gm1 of M2 at the operating point over 8kT. The gain along the
sweep reads the same to 0.1 dB with reltol = 1e-6 and vntol = 1e-12.

Note that the input-referred density rises again above about 1 MHz, where
stage 2's noise is divided by a falling stage-1 gain (7.5 nV/√Hz on the plateau
and 13 nV/√Hz at 10 MHz for ota_v1 at ss, in the figure below). X is read on the
plateau, so the noise that the loop samples up to its unity-gain frequency is
somewhat above X·kT·β/Cc. The operating-point figures are read from the
devices by name (``@n.x1.xm2...``), which holds on the schematic only, so the
benches must read them another way once the rows are held on extracted
netlists.

Results on the schematic
------------------------

All figures are from ``signoff run signoff/ota.toml`` at commit 613b34d of this
branch (``build/signoff/ota/spec``), and every row is held on the schematic
(signoff/pending, ``ota:spec:*``). The output range is judged at ss only,
because it is specified at 3.0 V. The sweep ends at ±1.0 V, and every OTA stays
within 6 dB of its peak gain to the sweep's ends at every corner.

.. list-table:: Schematic figures (tt 3.3 V 27 °C / ss 3.0 V 85 °C / ff 3.6 V −40 °C)
   :header-rows: 1

   * - Figure
     - ota_v1
     - ota_i2
     - ota_v3
     - ota_i4
     - ota_v5
   * - DC gain (dB), ≥ 71
     - 124.0 / 121.5 / 121.3
     - 124.0 / 121.5 / 121.4
     - 123.5 / 121.1 / 120.6
     - 124.0 / 121.5 / 121.4
     - 123.5 / 121.1 / 120.5
   * - Gain drop over ±0.9 V (dB), ≤ 6 at ss
     - 2.14 / 3.07 / 1.67
     - 2.22 / 3.06 / 1.70
     - 2.17 / 3.06 / 1.67
     - 2.16 / 3.06 / 1.70
     - 2.15 / 3.01 / 1.67
   * - PM, lightest load (°), ≥ 60
     - 86.6 / 101.5 / 72.7
     - 84.1 / 96.1 / 72.6
     - 88.7 / 102.5 / 76.6
     - 83.8 / 96.2 / 72.1
     - 86.3 / 99.4 / 74.7
   * - PM, heaviest load (°), ≥ 60
     - 77.2 / 90.8 / 64.0
     - 75.4 / 88.8 / 62.2
     - 81.6 / 94.4 / 70.0
     - 74.2 / 87.8 / 60.7
     - 80.9 / 93.5 / 69.6
   * - Unity-gain frequency, heaviest load (MHz)
     - 6.22 / 5.18 / 8.40
     - 5.95 / 4.89 / 8.12
     - 5.65 / 4.69 / 7.55
     - 6.42 / 5.32 / 8.70
     - 5.62 / 4.64 / 7.51
   * - X, ≤ 1.4
     - 1.003 / 1.044 / 0.959
     - 0.961 / 1.005 / 0.910
     - 1.098 / 1.142 / 1.064
     - 0.959 / 1.001 / 0.909
     - 1.059 / 1.096 / 1.026
   * - Flicker at 1 kHz (nV/√Hz)
     - 31.3 / 37.3 / 24.3
     - 46.6 / 55.9 / 35.7
     - 29.3 / 34.6 / 23.2
     - 50.2 / 60.1 / 38.7
     - 35.0 / 41.4 / 27.8
   * - gm/Id of the pair (/V)
     - 29.9 / 24.7 / 38.6
     - 30.5 / 25.1 / 39.6
     - 27.5 / 23.0 / 34.7
     - 30.3 / 25.0 / 39.4
     - 27.4 / 22.9 / 34.5
   * - Input capacitance at INN (pF)
     - 2.59 / 2.54 / 2.71
     - 1.43 / 1.41 / 1.49
     - 2.22 / 2.17 / 2.34
     - 1.15 / 1.14 / 1.20
     - 1.55 / 1.51 / 1.63
   * - Least \|Vds\| − \|Vdsat\| (V), ≥ 0
     - 0.088 / 0.086 / 0.031
     - 0.088 / 0.086 / 0.038
     - 0.088 / 0.085 / 0.031
     - 0.088 / 0.086 / 0.039
     - 0.088 / 0.085 / 0.032
   * - Supply current of the OTA (µA)
     - 210.0 / 207.4 / 213.4
     - 97.6 / 96.4 / 99.2
     - 430.3 / 425.0 / 437.2
     - 86.2 / 85.2 / 87.6
     - 266.3 / 262.9 / 270.7

The five OTAs draw 1.077 mA at ss and the bias cell 41.1 µA with IBIAS, so
1.118 mA in all, or about 1.17 mA with 50 µA of clock drivers, against the
1.5 mA row. That is above the proposal's estimate of 0.9 to 1.0 mA, because
stage 2 carries 581 µA for the phase margin at ff.

The flicker and supply rows are stretch rows against the equal split of
``python -m misolt.filter.ota`` (23.4, 39.4, 26.6, 48.6 and 40.4 nV/√Hz at 1 kHz)
and the architecture's per-OTA estimate (170 and 90 µA), until the noise
allocation is done. At ss every OTA is above its flicker figure (V5′ only by
2 %), and V1′, I2, V3 and V5′ are above their supply estimate.

Hand checks
-----------

One hand figure of each kind is compared with the bench on ota_v1, as rows at
every corner, from the bench's own operating point.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand calculation
     - tt / ss / ff
     - Row
   * - DC gain
     - gm1·Rout1·gm11/(gds11 + gds12), Rout1 the two cascoded branches in parallel
     - 122.3 / 118.5 / 124.9 dB, bench less hand +1.6 / +3.0 / −3.6 dB
     - ±5 dB
   * - Phase margin, heaviest load
     - 90° − atan(f_u/f_p2) + atan(f_u/f_z), f_u = β·gm1/(2π·Cc), f_p2 = gm11/(2π·C_L), the zero from 1/gds of MZ
     - 87.8 / 99.0 / 77.6°, bench over hand 0.88 / 0.92 / 0.82
     - 0.7 to 1.4
   * - X
     - 2/3·(1 + (gm3 + gm10)/gm1)
     - 0.877 / 0.887 / 0.860, bench over hand 1.14 / 1.18 / 1.12
     - 0.7 to 1.4
   * - Supply current
     - 3·I_s + I_2 = 202 µA
     - bench over hand 1.040 / 1.027 / 1.057
     - 0.8 to 1.25

What was not run
----------------

- layout, extraction and the wiring capacitance at the virtual grounds
- the coupled settling and the coupled OTA noise of the five integrators with
  these OTAs, their measured input capacitance (8 to 12 % above the review's)
  and their unity-gain frequencies, which the nulling zero lifts above
  β·gm1/(2π·Cc) at ss
- slewing, start-up, PSRR, bias-line noise, offset and mismatch
- the crossings (ss at −40 °C, ff at 85 °C and 3.0 V, sf and fs)
- ota_min and ota_large, which are cells of the generator without a bench

Figures
-------

``python scripts/plot_ota.py`` draws both figures from the run folder of
ota_v1 at ss.

.. image:: ota_bode.png

.. image:: ota_noise.png
