Cascode current mirror (mirror)
===============================

``misolt.layout.mirror`` draws the wide-swing cascode mirror that the
folded-cascode OTA uses as its load, in an NMOS and a PMOS version with a
ratio n:m between the reference and the output branch. In the reference
branch IREF enters the reference cascode's drain, the cascode's source (X1)
feeds the reference mirror devices, and the mirror devices' gates are tied to
IREF. The output branch repeats this with IOUT and X2, and both cascodes take
their gate from VCASC, which the OTA's wide-swing bias drives. Bulks are on
the rail. The schematic is written from the same parameters, never from the
geometry, with one kit device for each drawn unit and no ``m=``.

The n reference units and the m output units of the mirror devices stand in
one row drawn by ``misolt.layout.mosrow``, in a common-centroid order, and
the cascodes stand in a second row above it in their own common-centroid
order. Each row has a dummy unit at both ends, and the two rows are centred
on each other. When n and m are both odd (1:1, for example) no symmetric
order of whole units exists, so every unit is drawn as two halves with half
its width and fingers, and the halves are placed in an ABBA order. Metal2
straps beyond the units join the X1, X2 and IREF tracks of the two rows, and
the rail track drops to the guard ring at both ends. A guard ring from the
guard ring primitive (``doc/guardring.rst``) surrounds both rows: a p-tap
ring on the rail for NMOS, and an n-tap ring in the n-well for PMOS.

.. image:: mirror_layout.png
   :alt: layout of mirror_ref

The picture shows ``mirror_ref`` (1:1, 10 µm units of two fingers at 1 µm,
each split into two halves), drawn by ``make mirror-png`` with
``scripts/render_layout.py`` and the kit's layer colours. The mirror row is
at the bottom and the cascode row at the top.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - IREF
     - Metal3
     - Reference current in, the reference cascode's drain and the mirror
       devices' gates
   * - IOUT
     - Metal3
     - Output, the output cascode's drain
   * - VCASC
     - Metal3
     - Gate of both cascodes
   * - RAIL
     - Metal1
     - VSS for NMOS, VDD for PMOS, with the sources, the bulks and the ring

The subcircuit's ports are IREF, IOUT, VCASC and RAIL in this order. The
dummies are drawn but are not in the schematic, because the LVS of signoff
drops devices whose drain, gate and source share one net.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Rule
   * - device
     - ``"nmos"`` or ``"pmos"``
   * - width, length, fingers
     - Mirror device of one unit: total width over its fingers in µm, gate
       length in µm (at least 0.45 µm), fingers. Widths and lengths lie on
       the 5 nm grid, and each finger is at least the PCell's minimum width.
       A split unit needs an even finger count.
   * - cascode_width, cascode_length, cascode_fingers
     - Cascode device of one unit, under the same rules
   * - ratio
     - (n, m), two positive whole numbers: n units in the reference, m in
       the output
   * - nets
     - Plain SPICE names, one net per port, no two ports on one net

Bad input raises ``MirrorError`` naming the parameter, and no file is
written.

Sweep
-----

Every cell below is built by ``python -m misolt.build --out build`` and is a
cell of ``signoff/primitives.toml``. DRC and LVS passed on each in the
sign-off run named under Sign-off. Areas are signoff's
``CELL.area_um2``.

.. list-table::
   :header-rows: 1
   :widths: 18 8 10 18 18 16 12

   * - Cell
     - Device
     - n:m
     - Mirror W / L / fingers
     - Cascode W / L / fingers
     - Size (µm)
     - Area (µm²)
   * - mirror_n_1to1
     - nmos
     - 1:1, split
     - 4 / 1 / 2
     - 4 / 1 / 2
     - 16.1 × 12.31
     - 198.19
   * - mirror_n_1to4
     - nmos
     - 1:4
     - 2 / 0.5 / 1
     - 2 / 0.5 / 1
     - 14.995 × 12.31
     - 184.59
   * - mirror_p_4to1
     - pmos
     - 4:1
     - 4 / 1 / 2
     - 4 / 0.5 / 2
     - 29.97 × 13.65
     - 409.09
   * - mirror_p_2to3_l2
     - pmos
     - 2:3
     - 3 / 2 / 1
     - 3 / 2 / 1
     - 27.31 × 15.65
     - 427.4
   * - mirror_ref
     - nmos
     - 1:1, split
     - 10 / 1 / 2
     - 10 / 1 / 2
     - 16.1 × 18.31
     - 294.79

Layout check
------------

``python -m misolt.check.mirror`` (part of ``make check``) finds the gate
fingers of each built GDS, tells reference, output and dummy fingers apart by
the nets that their drains and sources reach, and fails a mirror whose two
centroids in a row lie more than one grid step apart, whose rows lack a dummy
at either end, or whose guard ring is missing, open or on another net. It
also compares the fingers with ``views/mirror_table.csv``, which ``python -m
misolt.views`` writes and a ``[[rebuilt]]`` entry holds against the build.
Its failing cases (a moved unit, a dropped dummy or ring) are planted on
copies of the GDS in ``tests/test_mirror.py``; the mirror has no
``[[fault]]`` entry of its own.

Bench
-----

The mirror bench (``benches/mirror.sp``, written from the sweep by
``python -m misolt.measure.mirror --write-deck benches``) runs on
``mirror_ref`` extracted with resistance and capacitance. A 30 µA source of
the testbench feeds IREF, and VCASC stands 0.6 V above the IREF node, which
leaves the mirror devices about 0.45 V of drain-source voltage at ss. The
output is swept from 1.0 V to 2.0 V, inside the cascode's headroom at ss and
3.0 V. Beside it the same mirror devices without cascodes, as kit devices of
the testbench, carry their own 30 µA and share the output voltage. The ratio
error is the worse magnitude of IOUT / IREF / ratio − 1 at the two points, and each
output resistance is 1 V over the current step between them.

.. list-table:: Reference mirror, extracted with R and C
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt, 3.3 V, 27 °C
     - ss, 3.0 V, 85 °C
     - ff, 3.6 V, −40 °C
   * - Ratio error at 1.0 V
     - 0.025 %
     - 0.022 %
     - 0.030 %
   * - Ratio error at 2.0 V
     - 0.157 %
     - 0.163 %
     - 0.165 %
   * - Row mirror_ratio_error (at most 0.5 %)
     - 0.157 %
     - 0.163 %
     - 0.165 %
   * - Output resistance, cascoded
     - 25.1 MΩ
     - 23.7 MΩ
     - 24.6 MΩ
   * - Output resistance, without cascodes
     - 0.477 MΩ
     - 0.545 MΩ
     - 0.410 MΩ
   * - Row mirror_rout_gain (at least 20)
     - 52.7
     - 43.5
     - 59.9

These figures are from ``signoff sim signoff/primitives.toml mirror --corner
C`` on commit 657a69e, and the sign-off run named under Sign-off gave the
same rows.

Hand check
----------

The ratio error at the upper point comes from the output's drain voltage,
which stands above that of the reference branch (the IREF node). With the
small-signal parameters of the output branch, the cascode's output
resistance is r_o,c + r_o,m + (g_m,c + g_mb,c) r_o,c r_o,m, and the ratio
error is the voltage step from the IREF node to 2.0 V over that resistance
and the output current. ``python -m misolt.measure.mirror_hand`` reads g_m,
g_mb and g_ds of the output cascode and g_ds of the output mirror device from
an operating point of the reference mirror's devices at tt, halfway between
the IREF node and 2.0 V, and runs the bench's own deck on the same devices
as a schematic beside it. The figures below are from that command on commit
b7b6906:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at tt
     - Hand
     - Same devices swept
     - Extracted
   * - Output resistance, cascoded
     - 25.9 MΩ
     - 25.1 MΩ
     - 25.1 MΩ
   * - Output resistance, without cascodes (1 / g_ds)
     - 0.477 MΩ
     - 0.477 MΩ
     - 0.477 MΩ
   * - Ratio error at 2.0 V
     - 0.147 %
     - 0.168 %
     - 0.157 %

``tests/test_mirror_hand.py`` holds the hand figures within 20 % of the swept
ones at 1:1, 1:4 and 4:1, which a factor of 2 or an error of the wrong sense
would leave.

Sign-off
--------

``signoff run signoff/primitives.toml``, run by ``bash .ci/run`` on a clean
clone of commit b7b6906 on 2026-12-23 with an empty HOME, ended SIGNOFF PASS: DRC and LVS passed on 34 of 34 cells (the five
mirror cells among them), the spec check on 15 of 15 rows and the planted
faults on 10 of 10. The rows mirror_ratio_error and mirror_rout_gain in the tables above
hold the same figures as that run's ``spec/values.csv``. The lock check was
not applicable there, since no shared folder stood beside the clone.
