Transmission gate (tgate)
=========================

``misolt.layout.tgate`` draws the switch of the filter, an sg13_hv_nmos and an
sg13_hv_pmos in parallel between A and B. Both devices come from the kit's
SG13_dev PCells ``nmosHV`` and ``pmosHV``, drawn by the device runner in the
same KLayout run as every other variant of the sweep. The schematic is written
from the same parameters with ``misolt.circuit``, never from the geometry.

The NMOS stands on the left in a p-tap ring on VSS, and the PMOS on the right
in an n-tap ring on VDD, whose NWell also fills the ring and holds the PMOS.
Both rings are drawn by the guard ring primitive (``doc/guardring.rst``). The
PCells draw the fingers with their source/drain contacts but no gate contact,
so we extend every gate finger above the Activ into a GatPoly bar with one row
of contacts and a Metal1 bar over it. A ThickGateOx box covers the bar as well
as the device. The source/drain strips alternate between A and B from the
left. Each strip carries a column of Via1, and its Metal2 line rises to the A
bus above the rings (strips 0, 2, 4, ...) or falls to the B bus below them
(strips 1, 3, ...). The NMOS gate bar leaves its ring on Metal2 to the left
(PH), the PMOS gate bar to the right (PHB).

.. image:: tgate_ref.png
   :alt: layout of tgate_ref

The picture shows ``tgate_ref``, drawn by ``klayout -zz -r
scripts/render_layout.py`` from ``build/gds/tgate_ref.gds`` with the kit's
layer colours (``-rd width=800 -rd height=740``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - A
     - Metal2
     - Bus above the rings, joined to the even source/drain strips of both devices
   * - B
     - Metal2
     - Bus below the rings, joined to the odd source/drain strips of both devices
   * - PH
     - Metal2
     - NMOS gate, a line from the gate bar out of the p ring to the left
   * - PHB
     - Metal2
     - PMOS gate, a line from the gate bar out of the n ring to the right
   * - VDD
     - Metal1
     - The n-tap ring, which ties the PMOS's NWell
   * - VSS
     - Metal1
     - The p-tap ring around the NMOS, which ties the substrate

The subcircuit's ports are A, B, PH, PHB, VDD and VSS in this order. Each port
may be given a net name of its own (``nets={"A": "IN", ...}``). The schematic
holds ``XMN A PH B VSS sg13_hv_nmos`` and ``XMP A PHB B VDD sg13_hv_pmos``,
each with the kit's own ``w``, ``l`` and ``ng``.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Rule
   * - nmos_width, pmos_width
     - Total width over all fingers in µm, as the PCells and the models take
       it. The width of one finger (the total divided by the fingers) must be at least the
       kit's nmosHV_minW and pmosHV_minW (0.3 µm each, from the kit's PCell
       table) and lie on the 5 nm grid.
   * - length
     - Gate length in µm, the same for both devices, at least the larger of
       the kit's nmosHV_minL (0.45 µm) and pmosHV_minL (0.40 µm), so
       0.45 µm, on the 5 nm grid.
   * - fingers
     - A whole number of at least 1 (a Python int), the same for both devices.
   * - nets
     - Plain SPICE names, one net per port, no two ports on one net.
   * - name
     - A plain cell name.

Bad input raises ``TGateError`` naming the parameter, and no file is written.
A kit other than ihp-sg13g2 is refused by ``misolt.kit``.

Sweep
-----

Every cell below is built by ``python -m misolt.build --out build`` and is a
cell of ``signoff/primitives.toml``. DRC (the kit's KLayout deck) and LVS
(Magic and Netgen) passed on each in ``signoff run signoff/primitives.toml``
at commit 3813bb4 on 2026-12-23, whose verdict was SIGNOFF PASS. Sizes are
from ``views/tgate_table.csv``, areas are signoff's ``CELL.area_um2`` of that
run.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 10 9 19 10 8

   * - Cell
     - NMOS W (µm)
     - PMOS W (µm)
     - L (µm)
     - Fingers
     - Size (µm)
     - Area (µm²)
     - DRC, LVS
   * - tgate_min
     - 0.3
     - 0.3
     - 0.45
     - 1
     - 11.275 × 7.18
     - 81.0
     - pass
   * - tgate_min_l1
     - 0.3
     - 0.3
     - 1.0
     - 1
     - 12.375 × 7.18
     - 88.9
     - pass
   * - tgate_w2_f2
     - 2
     - 5
     - 0.45
     - 2
     - 12.935 × 9.38
     - 121.3
     - pass
   * - tgate_w6_f3
     - 6
     - 6
     - 1.0
     - 3
     - 17.895 × 8.88
     - 158.9
     - pass
   * - tgate_w20_f1
     - 20
     - 20
     - 0.45
     - 1
     - 11.275 × 26.88
     - 303.1
     - pass
   * - tgate_w20_f4
     - 20
     - 20
     - 1.0
     - 4
     - 20.655 × 11.88
     - 245.4
     - pass
   * - tgate_ref
     - 4
     - 10
     - 0.45
     - 2
     - 12.935 × 11.88
     - 153.7
     - pass

``tgate_ref`` is the gate of the switch bench, 4 µm NMOS and 10 µm PMOS at
0.45 µm in two fingers, with the PMOS wider to make up for its lower mobility
near mid-rail. The design review's switch study found about 1.5 kΩ of worst
on-resistance for a gate of this kind at ss, which is the project's row
``tgate_ron`` below.

Switch bench
------------

The tgate bench (``benches/tgate.sp``) closes the gate (PH at VDD, PHB at 0)
and holds A and B 1 mV apart around an input voltage with two sources of
0.5 mV in series, so the current through them gives R_on. It sweeps the input
over VCM ± 0.75 V with VCM = VDD/2 and prints R_on at the low end, in the
middle and at the high end, and the peak of the sweep. The post script
(``misolt.measure.tgate``) holds the worst of the four against the row
``tgate_ron`` (at most 1500 Ω, a row of the project's own in
``signoff/primitives.toml``) and prints the ratio of the largest to the
smallest. The sweep's peak counts because at ss it lies between the middle and
the high end, where both devices are weak, about 21 % above the worst of the
three points.

.. list-table:: R_on of the extracted tgate_ref (Ω)
   :header-rows: 1

   * - Corner
     - Low end
     - Middle
     - High end
     - Peak of the sweep
     - tgate_ron (limit 1500 Ω)
   * - tt, 3.3 V, 27 °C
     - 485.0
     - 646.1
     - 845.5
     - 882.7 at 2.30 V
     - 882.7
   * - ss, 3.0 V, 85 °C
     - 690.6
     - 1133.1
     - 1138.5
     - 1382.7 at 1.97 V
     - 1382.7
   * - ff, 3.6 V, −40 °C
     - 325.7
     - 372.7
     - 542.4
     - 542.4 at 2.55 V
     - 542.4

The row's figures are from ``signoff run signoff/primitives.toml`` on the
extracted netlist at commit 3813bb4 (``build/signoff/primitives/spec/values.csv``),
whose verdict was SIGNOFF PASS. The three points and the peak, and the plot
below, are from ``python scripts/tgate_ron_sweep.py --netlist
build/extracted/tgate_ref.spice`` after ``signoff extract
signoff/primitives.toml tgate_ref`` at the same commit. The extraction holds
capacitance only, so the extracted and schematic figures agree.

.. image:: tgate_ron.png
   :alt: R_on against the input voltage at tt, ss and ff

At the ss peak of 1383 Ω, the limit of 12 ns on R_on times C allows a
switched capacitor of up to 8.7 pF for this instance.

Hand checks
-----------

``tests/test_tgate_hand.py`` runs two decks on the kit's devices at the
reference sizes (``misolt.measure.tgate_hand``), at tt, 3.3 V and 27 °C with
the input at 1.65 V.

.. list-table:: On-resistance at VCM
   :header-rows: 1

   * - Method
     - R_on (Ω)
     - Against dV/dI
     - Bound
   * - dV/dI of the same deck
     - 646.1
     -
     -
   * - 1/(gds_n + gds_p) from the model's operating point
     - 646.7
     - 0.999
     - ± 2 %
   * - square law
     - 639.9
     - 1.010
     - ± 25 %

The square law uses the model's threshold voltages at the bias (0.912 V for
the NMOS, 1.195 V for the PMOS, both with the body effect) and a kp for each
device taken from the model in the linear region at \|VGS\| = 1.65 V,
\|VDS\| = 50 mV and zero bulk bias (1.689e-4 A/V² and 4.50e-5 A/V²). The
model card's zero-field value (uo times εox/tox, 2.17e-4 A/V² for the NMOS)
ignores the mobility degradation and misses the PMOS by about 2.3 times, so it
could not catch a factor of 2.

.. list-table:: Charge left on a 1 pF hold capacitor as the gate opens (2 ns edges)
   :header-rows: 1

   * - Quantity
     - Charge (fC)
   * - NMOS alone, PMOS held off, simulated
     - −6.123
   * - gate overlap after the channel has gone, Cov (Vin + Vt) with Cov = 1.398 fF
     - −3.582
   * - half the NMOS channel, W L Cox (VDD − Vin − Vt)/2 with tox = 7.4256 nm
     - −3.089
   * - whole gate, simulated
     - +2.579

With the overlap share taken off, the NMOS leaves 0.82 times half its channel
charge on the hold capacitor, and the test's bound is a factor of 1.5 either
way. The half split holds for an edge that is fast against the channel. A 2 ns
edge onto 1 pF is not quite that fast, so somewhat less than half reaches the
hold side. Against the half-channel formula alone the simulated charge is 1.98
times, which is why the overlap term is part of the hand calculation. In the
whole gate the PMOS's holes outweigh the NMOS's electrons at VCM.

Limits of this version
----------------------

* Both devices have the same length and number of fingers.
* The gate ports PH and PHB leave on Metal2 at the outer sides, and A and B on
  Metal2 buses above and below, so a switch row joins them on Metal2 or above.
