ota_folded: the filter's two-stage OTA
=======================================

The OTA of ``bitas_lowpass`` is a two-stage amplifier on sg13_hv devices with
no Miller capacitance. Stage 1 is an NMOS pair with NMOS cascodes into PMOS
loads: a diode on the inverting side, and on the output side a mirror of it
(fraction k) in parallel with a diode (1 − k). That gives stage 1 a low gain A1
of about two and a fast output node OUT1. Stage 2 is a class-A PMOS common
source with a cascoded NMOS sink. The integrator's own capacitors at OUT make
the dominant pole, so the OTA acts as one transconductor gm_eff = A1·gm11, set
by stage 2's current, and the loop's sampled noise is set by the integrator's
capacitors rather than by a compensation capacitor. A1 does not depend on the
side current, so each OTA runs its pair at more current than gm_eff needs,
which lowers stage 1's share of the sampled white noise and the loads'
flicker.

``misolt.blocks.ota_folded`` writes the five sizes of the filter, two further
sizes and the shared bias cell as SPICE subcircuits, and ``misolt.build`` puts
them into ``build/spice``. Their layouts are described in "ota_folded layout:
the OTA and bias cells", and the sizes are now the drawn ones, whole fingers
on the grid, which moved the figures below slightly (its section Drawn sizes
lists by how much). Every size is in one
table (``OTAS``) and every current density in another (``ROLES``), both at the
top of the module. This is the third revision of the design, after the third
design review round (doc/design_review.rst, findings O3.1 to O3.11).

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
     - gate line of the tail and the sink, which is ``ota_bias``'s IBIAS node
   * - VBP
     - bias
     - gate line of the pair's NMOS cascodes, about 0.75 V below VDD
   * - VBNC
     - bias
     - gate line of the sink's NMOS cascode

``ota_bias`` has the ports VDD, VSS, IBIAS, VBP and VBNC in that order. IBIAS
takes the block's 10 µA reference into an NMOS diode (MB0), whose gate line is
every OTA's VBN. MB1 mirrors it into a PMOS diode (MB2, L = 4 µm at
0.2 µA/sq), which gives VBP, and MB3 mirrors that into an NMOS diode (MB4,
L = 2 µm at 10 µA/sq), which gives VBNC. The bias cell draws 30.3 µA at ss.

Schematic
---------

Every device is sized from its current at a fixed density per role, so the
devices that share a bias line run at the bias diode's own density. The pair's
width and the loads' length come from the size table.

.. list-table:: Devices of one OTA (I_s is the side current, I_2 the stage-2 current, k the mirror fraction)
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
     - 8 µm
     - 2 µA/sq
     - 2 I_s (tail)
   * - M1, M2
     - sg13_hv_nmos
     - D1/D2, INN/INP, TAIL
     - 1 µm
     - table
     - I_s (input pair)
   * - M1C, M2C
     - sg13_hv_nmos
     - A/OUT1, VBP, D1/D2
     - 0.5 µm
     - 0.3 µA/sq
     - I_s (pair cascodes)
   * - M3
     - sg13_hv_pmos
     - A, A, VDD
     - table
     - 0.3 µA/sq
     - I_s (diode load)
   * - M4
     - sg13_hv_pmos
     - OUT1, A, VDD
     - table
     - 0.3 µA/sq
     - k I_s (mirror into OUT1)
   * - M5
     - sg13_hv_pmos
     - OUT1, OUT1, VDD
     - table
     - 0.3 µA/sq
     - (1 − k) I_s (diode at OUT1)
   * - M11
     - sg13_hv_pmos
     - OUT, OUT1, VDD
     - 1 µm
     - 0.3 µA/sq
     - I_2 (stage 2)
   * - M13
     - sg13_hv_nmos
     - OUT, VBNC, S2
     - 1 µm
     - 1 µA/sq
     - I_2 (sink cascode)
   * - M12
     - sg13_hv_nmos
     - S2, VBN, VSS
     - 8 µm
     - 2 µA/sq
     - I_2 (sink)

Stage 1's gain is A1 = gm1·(1 + k)/(2·gm5) with gm5 the diode's part of the
load at OUT1, and gm11 mirrors the load's density, so gm_eff = A1·gm11 follows
gm1 over corners. The loads carry most of the OTA's flicker, which falls as
the square of their length, while the pole at OUT1 falls with it. Each OTA
therefore has its own load length, the longest that keeps 60° of phase margin
at its lightest load at ff. M11 stays at 1 µm and 0.3 µA/sq, because its output
resistance near Vsd = 0.6 V sets the top of the output range. The tail and the
sink are 8 µm long, which takes the tail's flicker, that reaches the output
through stage 1's common-mode path when k is below 1, down to a few percent.
The pair's cascodes are short and weak (0.5 µm at 0.3 µA/sq), which puts the
pole at the large pair's drains well above the loop's unity-gain frequency.

VBP is referred to VDD. At ss and 3.0 V it leaves the pair 0.42 V over its
saturation voltage with the input at VCM, and at 3.6 V it rises with VDD. VBNC
is set so that the sink keeps 0.04 to 0.06 V over its saturation voltage. A
higher VBNC raises the gain at VCM more than at the range's ends and fails the
output range at ss, so the sink's margin is the least of every device and is
thin (below).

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

We keep the NMOS pair. At the same current it has 22 % more gm, so the OTAs
need less side current for their gm targets, and its PMOS loads sit at the top,
which sets OUT1 at VDD − \|Vgs\| of the PMOS second stage. The PMOS device
gives 22 % less flicker over 1 Hz to 20 kHz at equal area, but in this
revision the pair is only part of the flicker. ``.noise`` of ota_v1, ota_i2
and ota_i4 at ss and 85 °C at commit 8be088e, integrated over 900 Hz to
1.1 kHz and split by device, gives the pair 43 %, 51 % and 52 % of the output
power, the loads 36 %, 21 % and 22 %, M11 18 %, 25 % and 23 %, and the tail,
the cascodes and the sink 2 to 3 % together. These shares are of the sizes at
that commit, before they were scaled to the raised capacitor table. A PMOS
pair would need NMOS loads, which at equal area are no quieter.

Sizes
-----

The sizes follow the raised capacitor table. Each OTA's currents and pair width
were scaled by its integrator's capacitance from the first table to the raised
one (1.21, 1.39, 1.07, 1.40 and 1.08 times for V1′, I2, V3, I4 and V5′), so
that gm_eff keeps its ratio to the load and the internal poles stay where they
were. The gm targets are the second revision's (0.62, 0.24, 1.29, 0.21 and
0.93 mS at ss and 85 °C with cap_wcs loads and the pair's gate capacitance)
scaled the same way: 0.75, 0.33, 1.38, 0.29 and 1.00 mS. gm_eff, measured by
``make noise-total`` with OUT shorted at 100 kHz, comes out above them at ss
(0.792, 0.381, 1.435, 0.327 and 1.027 mS at commit 0d4f105). The side current
is set above the current at which A1·gm11 equals gm1, by about 1.5, 2.2, 1.35,
2.2 and 1.5 times, until X nears 1.4 (it is taken against gm1, which grows
with the side current while stage 2's noise does not fall). The coupled
settling study, not these targets, is the real test of the loop's speed.

.. list-table::
   :header-rows: 1

   * - Cell
     - Integrator
     - I_s
     - Pair W (L = 1 µm)
     - I_2
     - k
     - Load L
     - gm_eff at ss
     - Target
   * - ota_v1
     - V1′
     - 50.6 µA
     - 1930 µm
     - 15.09 µA
     - 0.62
     - 1.2 µm
     - 0.792 mS
     - 0.75 mS
   * - ota_i2
     - I2
     - 32.2 µA
     - 1250 µm
     - 5.99 µA
     - 0.66
     - 1.75 µm
     - 0.381 mS
     - 0.33 mS
   * - ota_v3
     - V3
     - 78.0 µA
     - 1390 µm
     - 24.62 µA
     - 0.66
     - 1.65 µm
     - 1.435 mS
     - 1.38 mS
   * - ota_i4
     - I4
     - 27.8 µA
     - 1010 µm
     - 5.19 µA
     - 0.66
     - 1.7 µm
     - 0.327 mS
     - 0.29 mS
   * - ota_v5
     - V5′
     - 64.5 µA
     - 970 µm
     - 17.63 µA
     - 0.66
     - 2.0 µm
     - 1.027 mS
     - 1.00 mS
   * - ota_min
     - none
     - 5 µA
     - 100 µm
     - 2 µA
     - 0.66
     - 1.0 µm
     - not run
     -
   * - ota_large
     - none
     - 100 µA
     - 2400 µm
     - 41 µA
     - 0.66
     - 1.0 µm
     - not run
     -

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
     - 24.03, 3.70, 2.41 pF (φ1, holding)
     - 31.87, 11.36, 5.99 pF (φ2)
   * - I2
     - 36.05, 4.99, 0 pF (φ1)
     - 44.06, 0, 6.60 pF (φ2, holding)
   * - V3
     - 28.88, 6.42, 11.31 pF (φ1, holding)
     - 35.30, 13.11, 20.33 pF (φ2)
   * - I4
     - 29.84, 4.43, 0 pF (φ1)
     - 36.48, 0, 5.50 pF (φ2, holding)
   * - V5′
     - 10.61, 7.61, 5.81 pF (φ1, holding)
     - 13.97, 12.16, 9.07 pF (φ2)

The lightest load of I2 and I4 in this table is φ1, but it is not their
lightest state. In the non-overlap gap every switch is open, and their
virtual grounds hold only C_int and the OTA's own input: in that state the
extracted ota_i2 and ota_i4, in their own extracted arrays, miss 60° at tt,
ss and ff, by more than the φ1 rows do, and stay stable. No row of
``signoff/ota.toml`` takes the gap.

The post script ``misolt.measure.ota`` takes the gain as dOUT/d(INP − INN) along
the DC sweep, the phase margin as 180° plus the loop's phase where its gain
crosses 0 dB, and the white density from the input-referred spectrum at 100 and
400 kHz, with the flicker part taken as K/f through both points. X is that
density times gm1 of M2 at the operating point over 8kT. The deck prints
ngspice's ``show`` of every device after the operating point, and
``misolt.measure.operating`` gives each device of the simulated netlist to the
schematic device with the same model, gate and drain and source nets, so that
an extracted netlist's fingers are summed (gm, gds, Ids, capacitances) or
taken at their worst (the saturation margin). Every device must find its
schematic device and every schematic device's fingers must add up to its width
within 1 %. ``show`` prints six digits, so the figures moved in the sixth digit
against the earlier probes by name (signoff run signoff/ota.toml at commit
8b12da4 with and without the change).

Results on the schematic
------------------------

All figures are from ``signoff run signoff/ota.toml -j 4`` at commit 0d4f105
(``build/signoff/ota/spec``), and every row is held on the schematic
(signoff/pending, ``ota:spec:*``). The output range is judged at ss only,
because it is specified at 3.0 V, so the tt and ff figures of that row are in
parentheses. The limits are DC gain ≥ 71 dB, gain drop ≤ 6 dB, phase margin
≥ 60°, X ≤ 1.4 and every device saturated.

.. list-table:: Schematic figures per OTA (tt / ss / ff)
   :header-rows: 1

   * - Figure
     - ota_v1
     - ota_i2
     - ota_v3
     - ota_i4
     - ota_v5
   * - DC gain (dB)
     - 74.9 / 73.7 / 76.4
     - 76.8 / 75.4 / 78.4
     - 75.9 / 74.6 / 77.3
     - 76.7 / 75.3 / 78.4
     - 75.9 / 74.6 / 77.4
   * - gain drop over VCM ± 0.9 V (dB)
     - (4.90) / 5.92 / (4.91)
     - (4.93) / 5.95 / (4.94)
     - (4.91) / 5.94 / (4.93)
     - (4.91) / 5.92 / (4.92)
     - (4.92) / 5.95 / (4.94)
   * - PM, lightest load (°)
     - 64.9 / 66.7 / 61.9
     - 64.7 / 66.8 / 61.3
     - 65.1 / 67.1 / 62.2
     - 65.8 / 67.8 / 62.6
     - 64.3 / 66.4 / 61.3
   * - PM, heaviest load (°)
     - 78.9 / 79.8 / 77.4
     - 69.6 / 71.3 / 66.7
     - 76.2 / 77.4 / 74.3
     - 69.7 / 71.5 / 67.0
     - 72.8 / 74.3 / 70.5
   * - unity gain, lightest load (MHz)
     - 15.10 / 12.53 / 19.07
     - 10.25 / 8.41 / 13.16
     - 11.23 / 9.30 / 14.17
     - 10.21 / 8.37 / 13.11
     - 9.28 / 7.67 / 11.70
   * - X
     - 1.32 / 1.37 / 1.25
     - 1.27 / 1.34 / 1.19
     - 1.33 / 1.38 / 1.28
     - 1.26 / 1.33 / 1.18
     - 1.32 / 1.38 / 1.27
   * - white density (nV/√Hz)
     - 5.52 / 6.75 / 4.21
     - 6.82 / 8.38 / 5.17
     - 4.68 / 5.68 / 3.64
     - 7.35 / 9.03 / 5.58
     - 5.22 / 6.34 / 4.07
   * - density at 1 kHz (nV/√Hz)
     - 31.2 / 37.0 / 24.8
     - 35.0 / 41.5 / 27.8
     - 28.4 / 33.3 / 23.0
     - 38.6 / 45.8 / 30.7
     - 32.7 / 38.2 / 26.6
   * - gm1 (mS)
     - 1.433 / 1.193 / 1.823
     - 0.902 / 0.753 / 1.142
     - 2.007 / 1.691 / 2.488
     - 0.774 / 0.646 / 0.979
     - 1.608 / 1.359 / 1.978
   * - gm/Id of the pair (/V)
     - 28.9 / 24.0 / 36.9
     - 29.0 / 24.0 / 37.1
     - 26.6 / 22.2 / 33.2
     - 28.8 / 23.9 / 36.8
     - 25.9 / 21.7 / 32.2
   * - input capacitance (pF)
     - 2.98 / 2.91 / 3.14
     - 1.92 / 1.88 / 2.02
     - 2.29 / 2.23 / 2.43
     - 1.56 / 1.53 / 1.64
     - 1.63 / 1.58 / 1.72
   * - least Vds − Vdsat (V)
     - 0.047 / 0.052 / 0.043
     - 0.048 / 0.053 / 0.044
     - 0.046 / 0.052 / 0.043
     - 0.049 / 0.054 / 0.046
     - 0.046 / 0.052 / 0.043
   * - supply (µA)
     - 116.1 / 116.0 / 116.3
     - 70.3 / 70.2 / 70.5
     - 180.4 / 180.1 / 180.7
     - 60.7 / 60.6 / 60.8
     - 146.4 / 146.2 / 146.6

The five OTAs draw 0.573 mA at every corner and the bias cell 30.3 µA at ss, so
0.603 mA in all, against the 1.5 mA row of the block. Every row of ``signoff/ota.toml``
is met at tt, ss and ff. Three margins are thin. The gain drop at ss is 5.92 to
5.95 dB against 6 dB, and it is set by M11's output resistance at the top of
the range (OUT = 2.4 V). The lightest-load phase margin at ff is 61.3 to 62.6°, and X on V3 and V5′ is 1.38.
The sink M12 keeps only 0.043 to 0.055 V over its saturation voltage, and it is
the least device in every OTA at every corner. Extraction will take some of
each, and the layout issue must look at them first.

The flicker and supply rows are stretch rows against the equal split of
``python -m misolt.filter.ota`` (23.4, 39.4, 26.6, 48.6 and 40.4 nV/√Hz at
1 kHz) and the architecture's per-OTA estimate (170 and 90 µA). Every OTA is
above its flicker figure at ss. The flicker share that matters is the one
through the z-model below.

Noise through the filter
------------------------

``make noise-total`` at commit 0d4f105 carries each OTA's own spectrum through
the phase networks, each OTA driving them with its own measured
transconductance, and the z-model (doc/ota_noise.rst), with the raised
capacitor table.

.. list-table:: Input-referred noise, µV rms over 0 to 20 kHz
   :header-rows: 1

   * - Corner
     - kT/C
     - OTA white
     - OTA flicker
     - Total
   * - tt
     - 43.35
     - 29.69
     - 18.22
     - 55.61
   * - ss
     - 45.15
     - 31.18
     - 21.53
     - 58.95
   * - ff
     - 40.28
     - 27.46
     - 14.56
     - 50.87
   * - 85 °C, cap_bcs, mos_ss
     - 49.92
     - 34.16
     - 21.54
     - 64.21
   * - 85 °C, cap_bcs, mos_ff
     - 49.92
     - 34.19
     - 19.95
     - 63.71
   * - share
     - 50
     - 45
     - 20
     - 72

The total, the kT/C share and the white share are met at every corner. The
flicker share misses at ss and at the worst crossing (21.5 µV against 20 µV).
The second method, ``.noise`` of the φ2 network built from these OTAs, reads
1.25, 1.21 and 1.20 times the model's power above fs/2 at V1′, V3 and V5′
(limits 0.75 to 1.33). The rest lies mostly above 100 MHz, where the tail, M11
and the inverting-side cascode reach the virtual ground through the pair's own
capacitance, which the model does not carry, so the white figure may be up to
about 10 % low in amplitude. Wider pairs lower the flicker further (19.92 µV
with pairs 1.35 to 1.5 times wider), but they lift that feedthrough until the
second method fails (1.355), so they were not kept.

Coupled settling
----------------

The coupled-settling study (doc/coupled_settling.rst) fails in φ2 at 45 %
duty. When φ2's switches connect the direct branches to the outputs of I2 and
I4, which hold in φ2, the charge that the branches take kicks those outputs by
up to about 420 mV, and stage 2 can pull them back down only with its sink's
class-A current, so V1′, V3 and V5′ read a ramp through their branches. Two
changes within this topology were tried on the benches and failed other rows.
Three times the sink current with k = 0.25, to keep gm_eff, gives X = 1.87 and
66 dB of gain on I2 and I4. Three times the sink and side currents with
k = 0.66 gives 41 to 48° of phase margin. The holding OTAs need an output stage
that can sink the branch charge in a fraction of the window, for example a
class-AB output, and that change goes to a design review before it is drawn.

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
     - A1·gm11/(gds11 + gds13·gds12/gm13), A1 = gm1·(1 + gm4/gm3)/(2·(gm5 + gds4 + gds5))
     - 74.70 / 73.44 / 76.20 dB, bench less hand +0.23 / +0.21 / +0.24 dB
     - ±5 dB
   * - Phase margin, heaviest load
     - 90° − atan(f_u/f_out1), f_u = β·A1·gm11/(2π·C_L,eff), f_out1 = (gm5 + gds4 + gds5)/(2π·C_OUT1)
     - 85.0 / 85.4 / 84.4°, bench over hand 0.93 / 0.93 / 0.92
     - 0.7 to 1.4
   * - X
     - 4/3·(1 + k²)(1 + gm3/gm1)/(1 + k)² + 2/3·(gm11 + gm12)·gm1/(2·gm_eff²), k = gm4/gm3
     - 1.145 / 1.164 / 1.113, bench over hand 1.15 / 1.18 / 1.13
     - 0.7 to 1.4
   * - Supply current
     - 2·I_s + I_2 = 116.3 µA
     - bench over hand 0.998 / 0.997 / 1.000
     - 0.8 to 1.25

The phase-margin hand figure leaves out the mirror pole at A and the pole at
the pair's drains, which is why the bench reads 7 to 9 % below it.

At ss and −40 °C
----------------

The ss models at −40 °C are not a signoff corner, and the third review's
sketch had its phase margin worst there after ff. ``scripts/ota_cold_ss.sh``
at commit 8b12da4 reruns signoff's ss decks with only the temperature and the
supply changed. Every figure stays inside its row, and the swing drop is
judged only at 3.0 V.

.. list-table::
   :header-rows: 1

   * - OTA
     - VDD (V)
     - DC gain (dB)
     - Swing drop (dB)
     - PM light (°)
     - PM heavy (°)
     - X
     - Saturation margin (V)
   * - V1′
     - 3.0
     - 75.54
     - 4.99
     - 63.5
     - 78.2
     - 1.312
     - 0.042
   * - I2
     - 3.0
     - 77.40
     - 5.02
     - 63.5
     - 68.6
     - 1.254
     - 0.043
   * - V3
     - 3.0
     - 76.20
     - 5.01
     - 64.6
     - 75.8
     - 1.354
     - 0.041
   * - I4
     - 3.0
     - 77.30
     - 5.00
     - 64.8
     - 68.8
     - 1.250
     - 0.044
   * - V5′
     - 3.0
     - 76.21
     - 5.01
     - 64.0
     - 72.6
     - 1.348
     - 0.041
   * - V1′
     - 3.6
     - 76.30
     - 4.95
     - 62.9
     - 77.9
     - 1.283
     - 0.045
   * - I2
     - 3.6
     - 78.16
     - 4.99
     - 62.9
     - 68.1
     - 1.227
     - 0.046
   * - V3
     - 3.6
     - 76.97
     - 4.97
     - 64.0
     - 75.5
     - 1.324
     - 0.045
   * - I4
     - 3.6
     - 78.06
     - 4.97
     - 64.2
     - 68.3
     - 1.223
     - 0.048
   * - V5′
     - 3.6
     - 76.98
     - 4.98
     - 63.4
     - 72.1
     - 1.319
     - 0.045

After extraction
----------------

``misolt.layout.ota`` draws every size (ota_folded layout: the OTA and bias
cells gives the floorplan, the port table and the cells' sizes), and
``signoff/ota.toml`` now runs its benches on the netlists that signoff
extracts from those layouts with wire resistance and capacitance
(``parasitics = "rc"``). The five OTAs and the bias cell pass DRC and LVS in
``signoff run``, and the wide-line check (rules M1.e, M1.f, Mn.e and Mn.f,
of which the kit's deck as ``signoff run`` runs it reported neither Mn.e nor
Mn.f between two wide lines) passes on each (ota_folded layout: the OTA and
bias cells, section Cells). The extracted figures below are from ``signoff run signoff/ota.toml``
at commit 298f59f (the CI run on a clean clone), and the schematic's from
``signoff sim signoff/ota.toml ota_NAME --schematic`` at commit ab713ad,
whose schematics carry the drawn sizes and are those of commit 298f59f. A
second run of the same code (``make signoff`` beside the CI run) read every
extracted figure of the table within 0.07 % of the CI run (the largest, the
input capacitance of ota_v3) and the settling residuals below within 0.3 %.
The netlists that signoff extracts name the wiring's nodes differently from
run to run, so a last digit shown can differ between two runs.

.. image:: ota_layout.png
   :alt: layout of ota_i4

The ports, as the layout page gives them (included from it):

.. include:: ota_layout.rst
   :start-after: the cell, as the Layout section of the architecture asks.
   :end-before: Every bar runs the cell's whole width

.. list-table:: Extracted figures per OTA, tt / ss / ff, with the schematic's in parentheses
   :header-rows: 1

   * - Figure
     - ota_v1
     - ota_i2
     - ota_v3
     - ota_i4
     - ota_v5
   * - DC gain (dB)
     - 74.9 / 73.6 / 76.4 (74.8 / 73.6 / 76.3)
     - 76.5 / 75.1 / 78.0 (76.5 / 75.1 / 78.0)
     - 75.8 / 74.5 / 77.2 (75.7 / 74.4 / 77.1)
     - 76.3 / 75.0 / 77.8 (76.3 / 75.0 / 77.8)
     - 75.8 / 74.5 / 77.2 (75.8 / 74.5 / 77.2)
   * - gain drop over VCM ± 0.9 V (dB)
     - 4.89 / 5.93 / 4.91 (4.90 / 5.92 / 4.91)
     - 4.93 / 5.95 / 4.94 (4.93 / 5.95 / 4.94)
     - 4.91 / 5.95 / 4.92 (4.91 / 5.94 / 4.93)
     - 4.91 / 5.93 / 4.92 (4.91 / 5.92 / 4.92)
     - 4.92 / 5.96 / 4.93 (4.92 / 5.95 / 4.94)
   * - PM, lightest load (°)
     - 58.9 / 60.6 / 56.1 (65.3 / 67.0 / 62.6)
     - 59.4 / 61.2 / 56.5 (65.7 / 67.5 / 62.9)
     - 61.2 / 63.1 / 58.4 (65.6 / 67.4 / 62.8)
     - 60.5 / 62.0 / 57.9 (67.0 / 68.6 / 64.5)
     - 61.0 / 62.9 / 58.1 (64.7 / 66.7 / 61.9)
   * - PM, heaviest load (°)
     - 75.2 / 76.2 / 73.6 (79.1 / 79.9 / 77.7)
     - 64.9 / 66.5 / 62.4 (70.4 / 71.9 / 68.0)
     - 73.6 / 74.8 / 71.8 (76.4 / 77.6 / 74.6)
     - 65.0 / 66.4 / 62.7 (70.7 / 72.1 / 68.5)
     - 70.2 / 71.7 / 68.0 (73.1 / 74.6 / 71.0)
   * - unity gain, lightest load (MHz)
     - 13.17 / 10.97 / 16.56 (14.90 / 12.41 / 18.76)
     - 8.86 / 7.33 / 11.26 (9.91 / 8.19 / 12.61)
     - 10.34 / 8.58 / 12.99 (11.07 / 9.18 / 13.94)
     - 8.84 / 7.33 / 11.19 (9.81 / 8.12 / 12.44)
     - 8.61 / 7.13 / 10.82 (9.15 / 7.57 / 11.52)
   * - X
     - 1.280 / 1.335 / 1.219 (1.339 / 1.396 / 1.278)
     - 1.266 / 1.331 / 1.192 (1.312 / 1.379 / 1.238)
     - 1.272 / 1.320 / 1.227 (1.347 / 1.398 / 1.303)
     - 1.271 / 1.335 / 1.198 (1.315 / 1.381 / 1.243)
     - 1.279 / 1.333 / 1.228 (1.341 / 1.397 / 1.291)
   * - density at 1 kHz (nV/√Hz)
     - 31.3 / 37.0 / 24.9 (31.4 / 37.1 / 25.0)
     - 35.4 / 41.8 / 28.2 (35.4 / 41.9 / 28.2)
     - 28.5 / 33.3 / 23.1 (28.5 / 33.4 / 23.1)
     - 39.1 / 46.2 / 31.2 (39.1 / 46.2 / 31.2)
     - 32.7 / 38.3 / 26.6 (32.8 / 38.3 / 26.6)
   * - input capacitance (pF)
     - 3.97 / 3.89 / 4.15 (2.98 / 2.91 / 3.14)
     - 2.55 / 2.51 / 2.66 (1.92 / 1.88 / 2.02)
     - 3.00 / 2.93 / 3.15 (2.29 / 2.23 / 2.43)
     - 2.05 / 2.01 / 2.14 (1.56 / 1.53 / 1.64)
     - 2.11 / 2.06 / 2.21 (1.62 / 1.58 / 1.72)
   * - least Vds − Vdsat (V)
     - 0.046 / 0.051 / 0.042 (0.047 / 0.052 / 0.043)
     - 0.047 / 0.052 / 0.044 (0.048 / 0.053 / 0.044)
     - 0.045 / 0.051 / 0.042 (0.046 / 0.052 / 0.043)
     - 0.048 / 0.053 / 0.045 (0.049 / 0.054 / 0.046)
     - 0.045 / 0.051 / 0.042 (0.046 / 0.052 / 0.043)
   * - supply (µA)
     - 115.7 / 115.6 / 115.8 (116.1 / 116.0 / 116.3)
     - 70.4 / 70.3 / 70.5 (70.3 / 70.2 / 70.5)
     - 178.9 / 178.9 / 179.0 (180.4 / 180.1 / 180.7)
     - 60.8 / 60.7 / 60.9 (60.7 / 60.6 / 60.8)
     - 145.8 / 145.7 / 146.0 (146.4 / 146.2 / 146.7)

Every row of ``signoff/ota.toml`` holds on the extracted cells except the
phase margin at the lightest load, which misses 60° at ff on all five OTAs
(56.1 to 58.4°) and at tt on ota_v1 and ota_i2 (58.9 and 59.4°); these are
the rows ``ota:spec:pm_light_*`` of signoff/pending. The heaviest-load margin
keeps at least 62.4°. The layout lowered the lightest-load margin by 3.8 to
6.6°, and the unity-gain frequency by 6 to 12 %. Stage 1's output OUT1 and
the load diode's node A carry most of it: on ota_i2 at ff, leaving out every
wiring capacitor on OUT1 gives the margin back to 61.8°, and A's to 58.7°
(ota_folded layout: the OTA and bias cells, section Tracks and coupling,
with the three layouts tried). The lever that is left is the sizing rule's:
each OTA's load length was chosen as the longest that keeps 60° on the
schematic, and it is now to be chosen on the extracted cell. A shorter load
raises the pole at OUT1 and the loads' flicker, which already misses its
share (review_ota:4_flicker), so the two are to be set together; that is not
done here.

The input capacitance rose by 29 to 34 %, from the wiring capacitance on the
input nets (on ota_i2, 232 fF between D1 and INN alone).
It enters β, the settling modes and the noise of each integrator, and the
noise total on the extracted cells takes it (bitas_lowpass, the elliptic
low-pass SC ladder, section Noise analysis: 63.94 µV at the worst crossing
against 64.20 µV with the schematics). The coupled-settling study was started
on the extracted cells at ss and 45 % duty (``python -m
misolt.filter.coupled_settling --spice build/extracted``), and each of its
first stretched runs ran past the study's 1800 s crash guard, against five
to six minutes on the schematics; it was stopped, and has no figures.

X fell by 0.04 to 0.08 on every OTA at every corner. The input-referred white
density fell by about 2 % (6.80 to 6.67 nV/√Hz on ota_v1 at ss) while gm1
fell by 0.7 %. The cause was not traced; the hand check of X (bench over hand
1.09 to 1.14 at ss on the extracted cells) is within its bounds. DC gain,
output range, saturation margin, supply and flicker moved by under 1 %.

Settling in its own integrator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A second bench of ``signoff/ota.toml`` (``misolt.measure.ota_settle``,
``benches/ota_*_settle.sp``) closes each extracted OTA around its own
integrator's capacitors, the lightest at cap_bcs and the heaviest at cap_wcs
as in the loop-gain bench, with a DC path through an inductor that is open
over the run. An offset step in series with the inverting gate moves the
output by about 90 mV up and, 1 µs later, back down. The row is the part of
the step left after 407.45 ns, the study's shorter window, against 3.98e-3.
Figures from ``signoff run signoff/ota.toml`` at commit 298f59f (the CI run
on a clean clone):

.. list-table:: Extracted OTAs in their integrators after an offset step at the gate, tt / ss / ff
   :header-rows: 1

   * - Figure
     - ota_v1
     - ota_i2
     - ota_v3
     - ota_i4
     - ota_v5
   * - worst residual (1e-6)
     - 4.88 / 4.35 / 4.59
     - 1.69 / 1.63 / 1.42
     - 4.09 / 2.70 / 4.88
     - 1.25 / 1.29 / 1.01
     - 2.99 / 2.59 / 3.28
   * - closed-loop f3, heavy (MHz)
     - 7.99 / 6.49 / 10.49
     - 9.93 / 8.09 / 12.85
     - 7.99 / 6.42 / 10.53
     - 10.27 / 8.42 / 13.22
     - 8.55 / 6.85 / 11.26
   * - to e^-3, rising / falling, heavy (ns)
     - 65 / 119, 78 / 115, 52 / 120
     - 48 / 152, 56 / 156, 39 / 147
     - 69 / 161, 84 / 161, 56 / 158
     - 46 / 148, 54 / 152, 38 / 143
     - 63 / 148, 77 / 154, 50 / 142

For an offset step at its gate, with the integrator's capacitors static and
from rest, every OTA leaves at most 4.9e-6, about 800 times below the limit.
Nothing in this bench is switched, so it makes no charge kick. One integrator
with its own switched branches and its output's sampling branches (ota_v3 in
caps_v3 with tgate_ref switches, extracted) misses the limit on the falling
step at tt and ff as well as at ss; no bench of the project holds that case
yet. The falling edge takes 1.5 to 3.8 times as long as the rising one to
come within e^-3 of its step, because stage 2 pulls the output down through
its class-A sink: the same weakness that makes the coupled network miss, where
the switches kick the outputs by 400 mV and more (Coupled settling of
bitas_lowpass; ``review:8_coupled_settling``). The hand row ``hand_settle``
holds the rising edge's time to e^-3 on ota_v1 to 3 / (2π f3): 1.09, 1.06 and
1.13 at tt, ss and ff, within 0.5 to 2. These residuals lie near ngspice's own
accuracy; the bench shows that each OTA settles after an offset step, not by
how much.

The same configuration ran each OTA before the tracks were spaced, at commit
9e3c9ca with ``layout`` and ``parasitics`` set: the lightest-load margin at ff
read 54.0 (ota_v1), 52.7 (ota_i2), 56.5 (ota_v3), 53.6 (ota_i4) and 56.2°
(ota_v5), and the heaviest-load margin of ota_i2 and ota_i4 missed as well
(58.9 and 58.7°).

What was not run
----------------

- the coupled-settling study on the extracted cells (stopped at its crash guard)
- the sf and fs corners
- the coupled-settling study with these sizes at tt and ff and at 55 % duty
  (doc/coupled_settling.rst ran the sizes before the table's raise)
- start-up with IBIAS late, PSRR, offset and mismatch
- a decoupling capacitor on VBP (finding O3.4), left out because the bias cell
  gave 1.3 % of the network's noise above fs/2 (at commit fb0f76f)
- ota_min and ota_large, which are cells of the generator without a bench

Figures
-------

``python scripts/plot_ota.py`` draws both figures from the run folder of
ota_v1 at ss, from the same run as the table above.

.. image:: ota_bode.png

.. image:: ota_noise.png
