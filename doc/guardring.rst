Guard ring (guardring)
======================

``misolt.layout.guardring`` draws a closed tap ring around a given box, on a
given net. A p ring is Activ under pSD with one row of contacts and Metal1
over it, normally on VSS. An n ring is Activ without pSD (n+ in SG13G2), with
contacts and Metal1, in an NWell that covers the ring and fills the box, so
that a PMOS placed in the box shares the well. The port is labelled on the
Metal1 text layer in the cell that the ring is drawn into. The capacitor array
and the transmission gate both draw their rings with it.

The box is the content with its implants and ThickGateOx. Every layer of the
ring keeps the kit's space to it: the ring's Activ and Metal1 start at
``clearance`` from the box, the larger of Act.b, TGO.b and M1.b, and for a p
ring also pSD.c plus pSD.d, so its pSD keeps pSD.d from an N+Activ in the box
(0.36 µm for a p ring, 0.27 µm for an n ring with this kit). The pSD of a p
ring extends pSD.c beyond its Activ on both sides, the NWell of an n ring NW.e
beyond its outer edge.

.. image:: guardring_n_small.png
   :alt: layout of guardring_n_small

The picture shows ``guardring_n_small``, drawn by ``klayout -zz -r
scripts/render_layout.py`` from ``build/gds/guardring_n_small.gds`` with the
kit's layer colours (``-rd width=600 -rd height=600``).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Layer
     - Description
   * - the ring's net (VSS or VDD by default)
     - Metal1
     - The ring, labelled at the middle of its left side
   * - PROBE (sweep cells only)
     - Metal1
     - The probe device's gate bar

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Rule
   * - inner box
     - ``((x0, y0), (x1, y1))`` in µm on the 5 nm grid, with a positive width
       and height.
   * - kind
     - ``"p"`` or ``"n"``.
   * - net
     - A plain SPICE name.
   * - width
     - Width of the ring's Activ in µm on the grid. At least a contact with
       its Activ enclosure (Cnt.a plus twice Cnt.c, 0.30 µm) for a p ring, and
       at least NBL.a (1.0 µm) for an n ring, as signoff's notes on the IHP
       PCells ask of an n tap. The default is that minimum.

Bad input raises ``GuardRingError`` naming the parameter, and no file is
written. A kit other than ihp-sg13g2 is refused by ``misolt.kit``.

Sweep cells and LVS
-------------------

Sign-off's LVS refuses a schematic without a device ("the schematic holds no
device"), and its extraction fails a cell with no wiring capacitance, which is
what a bare p ring gives, because its only net is the substrate's. Each sweep
cell therefore holds a probe in the lower left corner of its box: the smallest
MOS of the ring's kind (an nmosHV in a p ring, a pmosHV in an n ring, 0.3 µm
by 0.45 µm), with its source, drain and bulk on the ring through a Metal1
plate and its gate bar on the port PROBE. LVS then holds the ring as one net
on its port, and for an n ring that the tap ties the PMOS's well. The
primitive itself, as the capacitor array and the transmission gate use it,
draws no probe.

Sweep
-----

Every cell below is built by ``python -m misolt.build --out build`` and is a
cell of ``signoff/primitives.toml``. DRC and LVS passed on each in ``signoff
run signoff/primitives.toml`` at commit 3813bb4 on 2026-12-23, whose
verdict was SIGNOFF PASS. Sizes are from ``views/guardring_table.csv``, areas
are signoff's ``CELL.area_um2`` of that run.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 16 12 16 10 8

   * - Cell
     - Kind
     - Net
     - Box (µm)
     - Ring width (µm)
     - Size (µm)
     - Area (µm²)
     - DRC, LVS
   * - guardring_p_small
     - p
     - VSS
     - 2 × 2
     - 0.3
     - 3.68 × 3.68
     - 13.5
     - pass
   * - guardring_p_large
     - p
     - VSS
     - 40 × 40
     - 1.0
     - 43.08 × 43.08
     - 1,855.9
     - pass
   * - guardring_n_small
     - n
     - VDD
     - 3 × 3
     - 1.0
     - 6.02 × 6.02
     - 36.2
     - pass
   * - guardring_n_large
     - n
     - VDD
     - 40 × 40
     - 2.0
     - 45.02 × 45.02
     - 2,026.8
     - pass
   * - guardring_p_oblong
     - p
     - VSS
     - 60 × 3
     - 0.5
     - 62.08 × 5.08
     - 315.4
     - pass

The n ring's small box is 3 µm rather than 2 µm, because the probe PMOS with
its NWell and ThickGateOx does not fit into 2 µm.
