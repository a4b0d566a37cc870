Differential pair (diffpair)
============================

``misolt.layout.diffpair`` draws the input pair of the folded-cascode OTA, two
sides of sg13_hv_nmos or sg13_hv_pmos that share a source. Side A carries G1
and D1, side B carries G2 and D2. Every finger is one unit of the kit's
``nmosHV`` or ``pmosHV`` PCell, drawn by the device runner, and the units stand
at one pitch in rows drawn by ``misolt.layout.mosrow``. The schematic is
written from the same parameters, never from the geometry.

Two patterns are offered. In the ``abba`` pattern the units of both sides
stand in one row in an ABBA order, repeated from the ends inwards (ABBAABBA...
for eight a side is mirrored about the centre). In the ``cross`` pattern row
one holds the A units then the B units and row two the B units then the A
units, so that each side's centroid sits on the pair's centre in both
directions. The ``rows`` pattern, for the OTA's large pairs, stacks any number
of ABBA rows with A and B swapped in every other row, and a p-tap or n-tap
strip of the ring's kind between two rows keeps every finger within a row's
height of a tie, as the kit's latch-up rules LU.a and LU.b ask. Every row has a dummy unit at each end, whose gate and
source/drain strips are tied to the bulk net, so that every active finger has
the same neighbours.

Each unit's strips and gate pad rise or fall on Metal2 stubs to horizontal
Metal3 tracks, one for each net. D1, G1 and G2 run above the row, D2 and S
below it, and the tracks above and below stand at equal distances from the
strips' centre line. D1 and D2 therefore have the same Metal length and the
same number of vias (85.94 µm and 104 vias each in ``diffpair_ref``, from
``Row.wiring`` in the tests). In the cross pattern, Metal2 straps beyond the
row ends join the two rows' tracks, D1's on the left and D2's on the right,
at equal lengths. A guard ring from the guard ring primitive
(``doc/guardring.rst``) surrounds the pair: a p-tap ring on B for NMOS, and an
n-tap ring in the n-well on B for PMOS.

.. image:: diffpair_layout.png
   :alt: layout of diffpair_ref

The picture shows ``diffpair_ref`` (eight 5 µm fingers a side at 1 µm), drawn
by ``make diffpair-png`` with ``scripts/render_layout.py`` and the kit's layer
colours.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - D1
     - Metal3
     - Drain of side A, the first track above the row
   * - D2
     - Metal3
     - Drain of side B, the first track below the row
   * - G1
     - Metal3
     - Gate of side A, a track above D1
   * - G2
     - Metal3
     - Gate of side B, the outer track above the row
   * - S
     - Metal3
     - Common source, the outer track below the row
   * - B
     - Metal1
     - Bulk, the guard ring and the dummies

The subcircuit's ports are D1, D2, G1, G2, S and B in this order. The
schematic holds one kit device a side (``w`` is the fingers times the finger
width and ``ng`` the fingers) and one more for the dummies, all of whose
terminals are on B.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Rule
   * - device
     - ``"nmos"`` (nmosHV, a p-tap ring) or ``"pmos"`` (pmosHV, an n-tap ring)
   * - finger_width
     - Width of one finger in µm, at least the PCell's minimum (0.3 µm), on
       the 5 nm grid
   * - length
     - Gate length in µm, at least the PCell's minimum (0.45 µm for nmosHV,
       0.4 µm for pmosHV), on the 5 nm grid
   * - fingers
     - Fingers a side, an even whole number. In one row two equal odd counts
       have no common-centroid order, and the cross pattern splits each side
       in half between its rows.
   * - pattern
     - ``"abba"``, ``"cross"`` or ``"rows"``
   * - rows
     - Rows of the ``rows`` pattern, a whole number of 2 or more, such that
       each row holds an even count a side; left out for the other patterns
   * - nets
     - Plain SPICE names, one net per port, no two ports on one net

Bad input raises ``DiffPairError`` naming the parameter, and no file is
written.

Sweep
-----

Every cell below is built by ``python -m misolt.build --out build`` and is a
cell of ``signoff/primitives.toml``. DRC and LVS passed on each in the
sign-off run named under Sign-off. Sizes are from the build,
areas are signoff's ``CELL.area_um2``.

.. list-table::
   :header-rows: 1
   :widths: 20 10 16 12 10 18 10

   * - Cell
     - Device
     - Finger W / L (µm)
     - Fingers a side
     - Pattern
     - Size (µm)
     - Area (µm²)
   * - diffpair_n_min
     - nmos
     - 0.3 / 0.45
     - 2
     - abba
     - 12.8 × 5.44
     - 69.63
   * - diffpair_p_min
     - pmos
     - 0.3 / 0.45
     - 2
     - cross
     - 10.925 × 10.75
     - 117.44
   * - diffpair_n_cross
     - nmos
     - 2.0 / 1.0
     - 4
     - cross
     - 16.1 × 12.81
     - 206.24
   * - diffpair_p_abba
     - pmos
     - 3.0 / 0.5
     - 4
     - abba
     - 22.495 × 9.48
     - 213.25
   * - diffpair_ref
     - nmos
     - 5.0 / 1.0
     - 8
     - abba
     - 44.84 × 10.14
     - 454.68

Layout check
------------

``python -m misolt.check.diffpair --table views/diffpair_table.csv --gds
build/gds`` (part of ``make check``) reads each built GDS, finds the gate
fingers (GatPoly over Activ), tells each finger's side from the net that its
gate reaches, and fails a pair whose side centroid lies more than one grid
step off the centre of all fingers, whose rows lack a dummy at either end,
or whose guard ring is missing, open or on another net. It also compares the
fingers with ``views/diffpair_table.csv``, which ``python -m misolt.views``
writes and a ``[[rebuilt]]`` entry holds against the build. Two planted
faults of ``signoff/primitives.toml`` must fail it: ``finger_moved`` swaps
the first two units of ``diffpair_ref``, and ``pair_guard_removed`` drops the
pair's ring.

Bench
-----

The diffpair bench (``benches/diffpair.sp``) runs on ``diffpair_ref``
extracted with resistance and capacitance, since the wiring's imbalance
shows at DC only through its resistance. Both drains are held at VDD − 0.5 V
by sources of the testbench, which stand in for the folded cascode's
low-impedance folding nodes, and a 60 µA tail sinks S. The gates sit at
VDD/2 ± vdif/2, and vdif is swept over ±20 mV. The input offset is the vdif at
which the drain currents are equal, and the slope of their difference there
is the gm of one side. ``misolt.measure.diffpair`` prints the offset, its
magnitude, gm and gm/Id.

.. list-table:: Reference pair, extracted with R and C
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt, 3.3 V, 27 °C
     - ss, 3.0 V, 85 °C
     - ff, 3.6 V, −40 °C
   * - Systematic offset (row pair_offset, at most 0.1 mV)
     - −3.37 µV
     - −3.44 µV
     - −3.31 µV
   * - gm of one side at 30 µA
     - 0.405 mS
     - 0.352 mS
     - 0.469 mS
   * - gm/Id
     - 13.5 /V
     - 11.7 /V
     - 15.6 /V

These figures are from ``signoff sim signoff/primitives.toml diffpair
--corner C --samples 0`` on commit 657a69e, and the sign-off run named
under Sign-off gave the same offset magnitudes and gm.

The stretch row pair_gm holds gm against the V1′ OTA's target of 0.418 mS
(OTA targets, per-OTA table), and it is missed at tt and ss. The targets were
worked out at gm/Id = 14.4 /V at ss, and the reference pair reads 11.7 /V
there. At ss the V1′ OTA would need about 35.6 µA a side with this pair, or
a wider pair. This stays open for the OTA (pending row
``ota_targets:gm_per_id``).

Mismatch
--------

The kit's hv models draw each device's threshold shift with a sigma of
delvto_mm / √(W L) and its mobility factor with factuo_mm / √(W L), W and L
in µm, and its width and length with absolute sigmas dw_mm and dl_mm (3 nm
each). For sg13_hv_nmos, delvto_mm is 7 mV and factuo_mm 0.5 %. A side of
``diffpair_ref`` has W L = 8 × 5 µm × 1 µm = 40 µm², so

- the threshold term is 7 mV / √40 = 1.107 mV a side,
- the current terms are 0.5 % / √40 = 0.079 %, and 3 nm / 1 µm / √8 = 0.106 %
  and 3 nm / 5 µm / √8 = 0.021 % for the length and width of eight fingers,
  0.134 % together, which at Id/gm = 1/13.5 V adds 0.099 mV,
- one side's sigma is √(1.107² + 0.099²) = 1.111 mV, and the pair's input
  offset sigma is √2 times that, 1.571 mV.

``python -m misolt.measure.pelgrom`` prints these terms from the kit's
mismatch library, and ``tests/test_measure_pelgrom.py`` repeats them by hand.
The row pair_offset_sigma holds the Monte Carlo sigma of 30 samples at tt
within a factor of √2 of the hand figure (1.111 mV to 2.222 mV), so that a
sigma off by a factor of 2 either way fails. The sign-off run gave 1.380 mV, 0.88 of the
hand figure, which is within the sampling sigma of a 30-sample estimate
(about 13 %).

Sign-off
--------

``signoff run signoff/primitives.toml``, run by ``bash .ci/run`` on a clean
clone of commit b7b6906 on 2026-12-23 with an empty HOME, ended SIGNOFF PASS: DRC and LVS passed on 34 of 34 cells (the five
diffpair cells among them), the spec check on 15 of 15 rows and the planted
faults on 10 of 10. The rows pair_offset, pair_offset_sigma and pair_gm in the tables above
hold the same figures as that run's ``spec/values.csv``. The lock check was
not applicable there, since no shared folder stood beside the clone.
