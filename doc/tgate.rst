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
       it. The width of one finger (total over fingers) must be at least the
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
(Magic and Netgen) passed on each in ``signoff run signoff/primitives.toml -j
3`` at commit 721d716 on 2026-12-23, whose verdict was SIGNOFF PASS. Sizes are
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

``tgate_ref`` is the gate of the switch bench. We took the suggested size of
4 µm NMOS and 10 µm PMOS at 0.45 µm in two fingers, with the PMOS wider to
make up for its lower mobility near mid-rail. An earlier review estimated
about 1.5 kΩ of worst on-resistance for a gate of this kind at ss. At that
figure the limit of 12 ns on R_on times C allows a switched capacitor of up to
8 pF. This is a hand estimate, not a run of this cell; the switch bench will
give the figure.

Switch bench
------------

The on-resistance and charge-injection figures of this section will come from
the tgate bench.

Limits of this version
----------------------

* Both devices have the same length and number of fingers.
* The gate ports PH and PHB leave on Metal2 at the outer sides, and A and B on
  Metal2 buses above and below, so a switch row joins them on Metal2 or above.
