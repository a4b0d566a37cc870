ota_folded layout: the OTA and bias cells
=========================================

``misolt.layout.ota`` draws every size of ``misolt.blocks.ota_folded`` and its
bias cell ``ota_bias`` from the library's own primitives. It reads the devices,
their drawn sizes and their nets from ota_folded (``drawn_devices``, ``NETS``,
``drawn_bias_devices``, ``BIAS_NETS``), so a MOS device added to the schematic
is drawn in rows of its own without a change to the generator. A device that is
not a MOS, such as a cap_cmim, is refused with an error that names it. The
schematic that LVS compares is the one that ota_folded writes, and the benches
of ``signoff/ota.toml`` use the same file (``build/spice/{cell}.spice``).

Floorplan
---------

The devices stand in regions stacked from top to bottom, each region in a
guard ring of its own, and all regions are centred on one vertical axis.

1. The input pair M1/M2 from ``misolt.layout.diffpair`` in its rows pattern, a
   p-tap ring on VSS around it. Each row is an ABBA row, every other row has
   A and B swapped, and a p-tap strip stands between two rows.
2. The pair's cascodes M1C/M2C as one matched row, in a p-tap ring.
3. The PMOS loads M3, M4 and M5 as one matched group, then stage 2's driver
   M11, in an n-tap ring whose n-well holds them all.
4. The NMOS sink cascode M13, the sink M12 and the tail M0, in a p-tap ring.

The bias cell has two regions, the PMOS diodes MB2/MB3 as a matched group in
an n-tap ring, and below them MB0/MB1 as a matched group and MB4 in a p-tap
ring.

Every device is drawn in ``misolt.layout.mosrow`` rows of single-finger units
with a dummy at both ends of each row. Rows are wrapped to the width of one of
the pair's rows, so the tail M0 (23 to 80 fingers at L = 8 µm) takes several
rows. A matched group with every count even is drawn in common centroid. One
row is a palindrome, and more rows come in pairs where the lower row is the
upper one reversed, so that each device's centroid falls exactly on the
group's centre. Within each ring a tap strip separates two rows. It keeps every
device within a row's height of a tie, which LU.a (PMOS) and LU.b (NMOS) of the
kit's deck need for rows wider than 40 µm, and it keeps the ThickGateOx of two
rows apart.

We did not use ``misolt.layout.mirror``, because none of the OTA's mirrors is a
cascode mirror with its own reference. The loads are a plain PMOS mirror with
a diode in parallel, the tail and the sink mirror the bias cell's MB0, and the
pair's cascodes are NMOS devices biased from VBP.

Every row's Metal3 tracks run past the end of its ring to one Metal2 strap
per net in a channel on either side of the regions. The left channel takes
D1, A, INN, TAIL, VBP, VBN and VSS, the right one D2, OUT1, INP, OUT, S2, VBNC
and VDD, so that the two halves of the pair and of stage 1 are wired as mirror
images. Each ring is tied to its supply strap by a Metal1 bar. A net that
ota_folded adds later takes the channel with fewer straps.

Ports
-----

The slices of ``bitas_lowpass`` stand side by side, each with its capacitor
array on top and the OTA and switch row below it, and the clock lines run on
Metal3 in a channel below the switch rows. The OTA's signal ports therefore
face up, toward the array and the switch row beside it, and its bias lines and
supplies run along the bottom edge, so that the five OTAs and the bias cell at
the block's end can be joined by one bus. Metal1 and Metal2 are kept inside
the cell, as the Layout section of the architecture asks.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Port
     - Layer
     - Place
   * - INN
     - Metal3
     - pad at the top edge, on the left channel's INN strap
   * - INP
     - Metal3
     - pad at the top edge, on the right channel's INP strap
   * - OUT
     - Metal3
     - pad at the top edge, on the right channel's OUT strap
   * - VDD
     - Metal3
     - bar along the bottom edge, 2 µm high, nearest the devices
   * - VBP
     - Metal3
     - bar along the bottom edge, 1 µm high, below VDD
   * - VBNC
     - Metal3
     - bar along the bottom edge, 1 µm high, below VBP
   * - VBN
     - Metal3
     - bar along the bottom edge, 1 µm high, below VBNC
   * - VSS
     - Metal3
     - bar along the bottom edge, 2 µm high, outermost

Every bar runs the cell's whole width, and the bars of all cells stand at the
same height above the cell's bottom edge. Each bar is wider than 0.39 µm, so
two bars keep 0.24 µm between them (rule Mn.e). ``ota_bias`` has the bars VDD, VBP,
VBNC, IBIAS and VSS, with IBIAS in the place of the OTAs' VBN bar (IBIAS is
every OTA's VBN line). VSS is outermost so that it lies between the bias lines
and whatever runs below the cells. The TopMetal2 supply straps of the block
will drop onto the VDD and VSS bars.

Drawn sizes
-----------

The layout draws every device as equal fingers on the 5 nm grid, and
ota_folded now writes exactly those sizes into the schematic. Three rules of
``misolt.blocks.ota_folded`` set them.

- The pair has ``pair_rows`` rows (about √(0.38 · fingers)), and its fingers
  a side are the multiple of twice the rows nearest to W/10 µm. ota_v1 has
  9 rows of 22 fingers a side at 9.745 µm, 1929.51 µm instead of 1930 µm.
- The loads are units of one width, 2p for M3, 2q for M4 and 2(p − q) for M5,
  so M4 + M5 equals M3 and all counts are even. k is drawn as q/p within
  0.5 % of the table's value at fingers of 2 µm to 10 µm. That gives 0.619
  for ota_v1 (k = 0.62), 0.6571 for the other filter sizes and ota_large
  (k = 0.66), and 2/3 for ota_min, whose loads are too small for a closer
  ratio.
- The cascodes and the bias cell's two mirrors have an even count a side.
  Every other device keeps its count and takes the finger width on the grid
  nearest to W/fingers.

Widths moved by at most 0.05 %, except M4 (−0.13 % to −0.47 %) and M5
(+0.27 % to +0.90 %), and the loads' fingers are narrower (2.25 µm to 6.15 µm
instead of about 9.5 µm). ``make spice && signoff run signoff/ota.toml -j 3``
on the sizes of commit bdbdaf9, compared with the same run at commit b8daece,
keeps every row of ``signoff/ota.toml`` in the state it had (35 of 69 items
passing in both, the rest open on the pending list). The figures below are
the worst corner of each row, as report.json gives them.

.. list-table:: Worst-corner figures on the schematic, before (b8daece) and after (bdbdaf9)
   :header-rows: 1

   * - OTA
     - DC gain (dB)
     - PM light (°)
     - PM heavy (°)
     - X
     - Flicker at 1 kHz (nV/√Hz)
   * - ota_v1
     - 73.65 → 73.56
     - 61.94 → 62.61
     - 77.37 → 77.69
     - 1.374 → 1.396
     - 37.01 → 37.13
   * - ota_i2
     - 75.37 → 75.13
     - 61.34 → 62.87
     - 66.73 → 68.01
     - 1.336 → 1.379
     - 41.49 → 41.87
   * - ota_v3
     - 74.56 → 74.43
     - 62.18 → 62.76
     - 74.30 → 74.64
     - 1.378 → 1.398
     - 33.29 → 33.37
   * - ota_i4
     - 75.30 → 75.02
     - 62.64 → 64.47
     - 66.95 → 68.53
     - 1.332 → 1.381
     - 45.75 → 46.23
   * - ota_v5
     - 74.58 → 74.47
     - 61.32 → 61.89
     - 70.54 → 70.95
     - 1.380 → 1.397
     - 38.25 → 38.32

The output range, the saturation margin and the supply current moved by less
than 0.1 %. The hand check of the DC gain (bench less hand) went from
+0.235 dB to +0.214 dB. X rose on every OTA, mostly through the narrower load
fingers, and it now lies within 0.003 of its 1.4 limit on V3 and V5′. A
tolerance of 0.25 % on k was tried in the same way and failed X on ota_v3
(1.403), because it narrows that OTA's load fingers from 6.13 µm to 5.23 µm.

Cells
-----

Every cell below is built by ``python -m misolt.build --out build`` and is a
cell of ``signoff/primitives.toml``. Each passed DRC and LVS in ``signoff run
signoff/primitives.toml`` at commit 298f59f (the CI run on a clean clone),
which ended in SIGNOFF PASS. The kit's DRC deck, as ``signoff run`` runs it,
reported no Mn.e between two Metal3 lines both wider than 0.39 µm and 0.21 µm
apart (``signoff/pending``, row kitdrc:mn_e), so the wide-line check
(``python -m misolt.check.widespace``, run by ``make check``) holds M1.e,
M1.f, Mn.e and Mn.f on every built cell, and it passed on each cell below in
the same CI run. Sizes are the cells' bounding boxes from the build of that
commit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Pair rows × fingers a side
     - Fingers drawn (dummies included)
     - Width × height (µm)
   * - ota_bias
     - none
     - 61
     - 101.69 × 95.01
   * - ota_min
     - 2 × 12
     - 65
     - 50.09 × 129.69
   * - ota_v1
     - 9 × 198
     - 594
     - 134.645 × 285.5
   * - ota_i2
     - 7 × 126
     - 476
     - 115.855 × 271.24
   * - ota_v3
     - 7 × 140
     - 581
     - 125.25 × 354.22
   * - ota_i4
     - 6 × 96
     - 411
     - 106.46 × 252.64
   * - ota_v5
     - 6 × 96
     - 474
     - 106.46 × 363.96
   * - ota_large
     - 10 × 240
     - 824
     - 144.04 × 385.28

The five filter OTAs take 0.180 mm² and the bias cell 0.010 mm², against the
architecture's 0.10 mm² for the OTAs, switches, clock generator, bias and
wiring together. With the five capacitor arrays' 0.347 mm² the built cells
come to 0.537 mm², above the block's limit of 0.5 mm² before any switch or
wire. The tail M0 at L = 8 µm is the largest device of each OTA
(3,200 µm² to 5,000 µm² of gate for the filter sizes), and a single-finger
unit costs about 1.4 µm of pitch and 2.5 µm of height beside its gate.

.. image:: ota_layout.png
   :alt: layout of ota_i4

The picture shows ``ota_i4``, drawn by ``make ota-png`` (``scripts/render_layout.py``
with the kit's layer colours) at commit 298f59f, with the tracks 1.5 µm apart. From the top, the pair's six
rows, the cascode row, the load group and M11 in the n-well, and M13, M12 and
the three rows of M0, with the bias and supply bars at the bottom.

Tracks and coupling
-------------------

The first extraction of the OTA cells (``signoff run signoff/ota.toml`` with
``layout`` set and ``parasitics = "rc"``, on the layout of commit 9e3c9ca)
read a phase margin at the lightest load of 52.71° at ff on ota_i2 against
62.87° on the schematic, and every filter OTA missed 60° at ff. To find where
the margin went, the extracted netlist of ota_i2 at ff was run again in its
own bench with the wiring capacitors of one net, or of one pair of nets,
left out, one net or pair at a time:

.. list-table:: Lightest-load phase margin of the extracted ota_i2 at ff, tracks at Mn.b
   :header-rows: 1

   * - Left out
     - Wiring capacitance (fF)
     - Phase margin (°)
   * - nothing
     - 
     - 52.71
   * - every capacitor on OUT1
     - 265.7
     - 61.75
   * - every capacitor on A
     - 351.1
     - 58.11
   * - A to OUT1 only
     - 124.5
     - 57.53
   * - OUT1 to VDD only
     - 90.0
     - 54.65
   * - every capacitor on D1 and D2
     - 1091
     - 54.48

A is the load diode's node and OUT1 stage 1's output. Their Metal3 tracks ran
side by side along every row of the load group at the kit's least space
(Mn.b). ``misolt.layout.mosrow`` now takes a track space, and the OTA's rows
use 1.5 µm (``TRACK_SPACE_UM`` of ``misolt.layout.ota``). Three layouts were
tried on ota_i2, each with ``signoff run`` on a configuration of ota_i2 and
ota_bias alone:

- tracks at 1.5 µm: A to OUT1 fell to 38.8 fF and OUT1 in all to 176 fF, and
  the margin at ff rose to 56.51° (kept);
- tracks at 1.5 µm and the channels' Metal2 straps at 1.5 µm as well:
  56.70°, for a cell 15 µm wider (not kept);
- tracks at 3.0 µm: 56.45° (not kept).

With the tracks at 1.5 µm the extracted ota_i2 at ff still reads 61.78° with
every capacitor on OUT1 left out, and 58.70° with A's left out. Most of what
is left on OUT1 is 96 fF to VDD, within the load and driver rows. The phase
margin of the extracted cells and the lever that remains are in the datasheet
of the OTA (ota_folded: the filter's two-stage OTA, section After
extraction).

Layout check
------------

``python -m misolt.check.ota --table views/ota_table.csv --gds build/gds``
(part of ``make check``) reads each built GDS and traces every gate finger to
its gate net and to the nets of the diffusion on either side. The port labels
name some nets. The others follow from ota_folded's NETS: a device whose gate
and one side are known names the other side, and two devices that share an
unknown net give it the net that their fingers have in common (M1 and M2 give
TAIL). Each finger then belongs to the device whose three nets it has, or is a
dummy with all three on its rail. The check fails a cell where

- a finger fits no device,
- a device has another finger count than ``views/ota_table.csv``,
- a device of a matched group (M1+M2, M1C+M2C, M3+M4+M5, MB0+MB1, MB2+MB3) has
  its centroid more than one grid step (0.005 µm) off the group's centre in x
  or in y,
- a row lacks a dummy at either end, or
- a finger lies in no closed tap ring of its kind, or in one on another net.

LVS cannot see any of these. It merges parallel fingers and accepts sizes
within 1 %, so one finger of the pair's 198 a side, or a load unit moved
inside its row, passes LVS. The table is written by ``python -m misolt.views``
from ota_folded's drawn sizes and held against the build by a ``[[rebuilt]]``
entry. Its tests are in ``tests/test_ota_layout.py``.

What was not run
----------------

- the coupled-settling study on the extracted cells, stopped at its crash
  guard (the benches of ``signoff/ota.toml``, settling in each OTA's own
  integrator included, run on the extracted cells; their figures are in the
  OTA's datasheet, section After extraction)
- a study of the wiring capacitance at INN and OUT, and of the OUT strap that
  runs beside the pair to the top edge
- a placement of the small rows (M13, M11) beside each other, which would save
  height
