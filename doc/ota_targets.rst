OTA targets of bitas_lowpass
============================

The ladder's five OTAs are specified from the z-model of eqs. 8 to 10, scaled
so that every integrator output peaks at 1.0 V/V, and not from rules of thumb.
The DC gain and the settling residual are the largest errors that keep their
shares of the passband row (0.05 dB and 0.08 dB of the 0.3 dB, the
architecture, section OTA). The gm and the current of each OTA then follow
from the capacitors that it drives in its phase. ``misolt.filter.ota`` holds
the code, and every figure on this page was printed by
``python -m misolt.filter.ota``, the gain and residual figures on commit 7a9beff
(commit 8277b1f prints the same) and the per-OTA figures on commit 8277b1f,
with the capacitor table levelled for the OTAs' white noise
(``doc/bitas_lowpass.rst``, section Noise analysis).

The passband deviation is the largest difference in dB between \|H\| of the
model with the error and \|H\| of the ideal model, from 0 to 20 kHz, on 2001
points with the largest polished between its neighbours.

DC gain
-------

Each OTA's finite gain A leaves −y/A on its virtual ground, which the z-model
carries through every capacitor there (``ZModel(network, fs, gain=...)``). The
search finds the gain at which the deviation is exactly 0.05 dB.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - DC gain or deviation
   * - Every OTA at one gain, for 0.05 dB
     - 70.67 dB
   * - V1′ alone, the others ideal
     - 51.65 dB
   * - I2 alone
     - 56.61 dB
   * - V3 alone
     - 60.19 dB
   * - I4 alone
     - 59.49 dB
   * - V5′ alone
     - 52.02 dB
   * - Deviation with every OTA at 70 dB
     - 0.0540 dB
   * - Deviation with every OTA at 60 dB
     - 0.1713 dB

The target is therefore a DC gain of at least 70.7 dB at every corner. The
architecture's row of 70 dB costs 0.054 dB, which is 0.004 dB over the share,
so either the row or the share must move. The per-integrator figures show
that V3 and the inductor integrators are the most sensitive, because they
need the most gain when alone. The gain figures depend on capacitor ratios
only, so the capacitor table's levels do not change them.

Settling residual
-----------------

We model incomplete settling as a gain error on each integrator's update. If
an update reaches only (1 − ε) of its target, y(n) = y(n−1) + (1 − ε)(y* −
y(n−1)), where y* is the value that the charge balance asks for with the other
nodes as they stand. In the z-model this is the integrating coefficient
(C + εD)/(1 − ε), with D the integrator's damping branch
(``ota.settled_network``). The model takes the whole residual as lost in every
period, although in the circuit part of it is still transferred in the hold
phase through the capacitors that stay connected. No circuit run has yet
measured how much.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Case
     - Residual or deviation
   * - ε on every integrator, for 0.08 dB
     - 3.98e-3
   * - ε on V1′, V3 and V5′ only, for 0.08 dB
     - 1.03e-2
   * - ε on I2 and I4 only, for 0.08 dB
     - 6.45e-3
   * - 1 % on V1′, V3 and V5′
     - 0.0772 dB
   * - 2 % on V1′, V3 and V5′
     - 0.1685 dB
   * - Slowest time constant for ε = 3.98e-3 in 407 ns
     - 73.6 ns

The target is the first row, ε = 3.98e-3 on every integrator, because both
phases share the 0.08 dB. The design review's lag model had 0.06 dB at 1 %
and 0.13 dB at 2 % on the node integrators, which is close to ours.

Lag model
---------

Each OTA is a single-pole transconductor. Its output current is gm times the
voltage of its virtual ground, and it drives the capacitors connected in its
phase. The node integrators (V1′, V3, V5′) take charge in φ2 and are coupled
through α2 and α4, so their three OTAs settle together. The capacitance
matrix over their virtual grounds and outputs, and the conductance matrix of
the gm's, give three settling modes, and the slowest must reach
ε = 3.98e-3 within the 407 ns window. I2 and I4 take charge in φ1, where they
share no capacitor. In φ2 they hold their outputs while those drive the unit
branches into the virtual grounds of V1′ and V3, so we keep their OTAs in the
φ2 network as well.

In each phase, a branch into a settling integrator sits between its virtual
ground and the output that drives it, or ground where that node is held or is
the input. A delayed branch samples its source in the other phase of its
integrator, so the sampling branches of I2 and I4 load V1′, V3 and V5′ in φ2.
VOUT carries the next stage's 2 pF in φ2. Each OTA's gm is set in proportion
to its own C_eff/β, so that alone every OTA would have the same time
constant, and one common factor then brings the slowest coupled mode to
73.6 ns. An OTA that settles in two phases keeps the larger gm.

The loads are the drawn capacitance of the capacitor table
(``views/bitas_lowpass_caps.csv``) at ss, whose capacitors are cap_wcs, 10 %
above typical (``ota.ss_totals``). They set each integrator's level per unit
coefficient.

.. list-table:: Levels of the capacitor table at ss (cap_wcs)
   :header-rows: 1
   :widths: 30 35 35

   * - Integrator
     - Drawn capacitance
     - Level per unit coefficient
   * - V1′
     - 43.2 pF
     - 1.2503 pF
   * - I2
     - 50.2 pF
     - 44.058 pF
   * - V3
     - 48.4 pF
     - 0.8217 pF
   * - I4
     - 41.9 pF
     - 36.475 pF
   * - V5′
     - 26.1 pF
     - 0.5034 pF

The currents are at gm/Id = 14.4 /V, the design review's figure at ss for the
hv input devices, with 4 Id per OTA (a tail of 2 Id and two folded branches
of Id). Every OTA has ε = 3.98e-3.

.. list-table:: Per-OTA targets with the table's loads at ss, I2 and I4 holding in φ2
   :header-rows: 1
   :widths: 10 10 9 11 12 12 10 10 12 12

   * - OTA
     - gm set in
     - β
     - C_eff
     - τ alone
     - Slowest mode
     - gm
     - Id
     - Supply
     - Estimate
   * - V1′
     - φ2
     - 0.737
     - 14.36 pF
     - 35.4 ns
     - 73.6 ns
     - 0.551 mS
     - 38.2 µA
     - 153 µA
     - 170 µA
   * - I2
     - φ2
     - 1.000
     - 6.60 pF
     - 35.4 ns
     - 73.6 ns
     - 0.187 mS
     - 13.0 µA
     - 52 µA
     - 90 µA
   * - V3
     - φ2
     - 0.729
     - 29.89 pF
     - 35.4 ns
     - 73.6 ns
     - 1.159 mS
     - 80.5 µA
     - 322 µA
     - 170 µA
   * - I4
     - φ2
     - 1.000
     - 5.50 pF
     - 35.4 ns
     - 73.6 ns
     - 0.156 mS
     - 10.8 µA
     - 43 µA
     - 90 µA
   * - V5′
     - φ2
     - 0.535
     - 15.37 pF
     - 35.4 ns
     - 73.6 ns
     - 0.813 mS
     - 56.4 µA
     - 226 µA
     - 170 µA

The φ2 network has modes of 73.6, 48.6, 40.8, 22.8 and 5.4 ns. Coupling
makes the slowest mode 2.1 times the time constant that each OTA would have
alone, as the design review found (175 ns against 77 ns with its table). With
these gm's, I2 and I4 settle in φ1 with 34.8 and 32.7 ns. The worst output
residual from a charge at any virtual ground, with the modes' own weights, is
1.8e-3 in φ2, so the slowest-mode rule is the stricter one here.

The OTAs draw 0.796 mA in all, and 0.896 mA with the bias (40 µA), the clock
drivers (50 µA) and the reference (10 µA). That is over the architecture's
first estimate of 0.8 mA and within the 1.5 mA limit. V3 needs 322 µA and V5′
226 µA against 170 µA each in the supply estimate, while V1′, I2 and I4 need
less than theirs. With I2 and I4 held as ideal sources in φ2 (the three-OTA
model), the node OTAs need the same gm within 0.001 mS, I2 and I4 need only
0.083 and 0.074 mS for φ1, and the total is 0.744 mA.

.. list-table:: gm at ss, first table (main at 5d95d68) and raised table (commit 8277b1f)
   :header-rows: 1

   * - OTA
     - First table, I2 and I4 holding
     - Raised table, I2 and I4 holding
     - First table, holding OTAs ideal
     - Raised table, holding OTAs ideal
   * - V1′
     - 0.461 mS
     - 0.551 mS
     - 0.461 mS
     - 0.550 mS
   * - I2
     - 0.165 mS
     - 0.187 mS
     - 0.059 mS
     - 0.083 mS
   * - V3
     - 1.021 mS
     - 1.159 mS
     - 1.020 mS
     - 1.158 mS
   * - I4
     - 0.147 mS
     - 0.156 mS
     - 0.052 mS
     - 0.074 mS
   * - V5′
     - 0.752 mS
     - 0.813 mS
     - 0.751 mS
     - 0.812 mS
   * - OTAs in all
     - 0.707 mA
     - 0.796 mA
     - 0.651 mA
     - 0.744 mA

The raise of each integrator's capacitance shows in the gm of the OTAs that
drive it. The inductor integrators' own capacitance rose most (1.39 and 1.40
times), so their φ1 gm rose most (0.059 to 0.083 mS and 0.052 to 0.074 mS).
Their targets are set in φ2, though, where they drive the unit branches into
V1′ and V3, whose capacitance rose 1.21 and 1.07 times.

These figures leave out the input pair's gate capacitance at each virtual
ground, which ``doc/ota_noise.rst`` carries, and they take the design
review's gm/Id of 14.4 /V, where the OTA's own pairs read more (pending row
``ota_targets:gm_per_id``).

Noise
-----

The OTAs get the share of the noise budget that the capacitor table's kT/C
leaves, under the first noise budget that ``misolt.filter.ota`` still holds
(a total of 60 µV at the worst crossing and 56 µV at the corners, and 25 µV
for the OTAs). At the worst crossing (85 °C, cap_bcs) the kT/C share is
49.92 µV, so a total of at most 60 µV would leave the OTAs 33.3 µV and their
own 25 µV binds. At the signed-off corners their own budget binds as well.
The architecture's budget is now 45 µV for the OTAs' white noise, 20 µV for
their flicker and 72 µV in all, and the capacitor table already carries the
OTA's white noise from its third revision in its levels
(``doc/bitas_lowpass.rst``, section Noise analysis), so the densities below
are the first budget's equal split and not the OTA's targets. They are to be
redone from the architecture's shares with the OTA's landing.

An OTA's input-referred noise e stands at its virtual ground, where the
z-model carries it through every capacitor there (``Network.vg_weights``,
``noise.ota_gains``). Its white part is sampled over the loop's noise
bandwidth 1/(4τ) and folds into 0 to fs/2, which multiplies its density in
the sampled sequence by 2 f_nbw/fs. With τ the time constant that each OTA has
alone (35.4 ns above), the fold is 13.8. Its flicker part, K/f from 1 Hz to
20 kHz, lies far below fs/2 and does not fold. We give each of the five OTAs
an equal fifth of the power of 25 µV (11.18 µV each) and half of that to
flicker.

.. list-table:: Input-referred noise allowed per OTA (first budget, equal split)
   :header-rows: 1

   * - OTA
     - White density
     - Flicker K
     - Flicker density at 1 kHz
     - Flicker corner
   * - V1′
     - 4.48 nV/√Hz
     - 5.86e-13 V²
     - 24.2 nV/√Hz
     - 29.2 kHz
   * - I2
     - 5.17 nV/√Hz
     - 1.65e-12 V²
     - 40.6 nV/√Hz
     - 61.8 kHz
   * - V3
     - 4.32 nV/√Hz
     - 7.57e-13 V²
     - 27.5 nV/√Hz
     - 40.6 kHz
   * - I4
     - 6.12 nV/√Hz
     - 2.52e-12 V²
     - 50.2 nV/√Hz
     - 67.3 kHz
   * - V5′
     - 7.56 nV/√Hz
     - 1.74e-12 V²
     - 41.7 nV/√Hz
     - 30.5 kHz

These are from ``python -m misolt.filter.ota`` at commit 8277b1f. The white
densities are tight because of the fold. A slower loop folds less, so an OTA
whose gm exceeds its settling target must meet a tighter white density by the
same factor. The equal split and the half for flicker are our choice. The
noise of the coupled network without the one-time-constant fold is in
``doc/ota_noise.rst``.

The model leaves out the bottom-plate parasitics of the capacitors, the
switches' on-resistance, the OTAs' own input and output capacitance, their
second pole and slewing. Each of these adds load or delay that the model
does not see. The coupled-settling run of the five integrators with the
table's loads (design review, finding 8) is to hold the OTAs against the
same ε.
