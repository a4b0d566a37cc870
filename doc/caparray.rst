Capacitor array (caparray)
==========================

``misolt.layout.caparray`` draws a ratioed array of cap_cmim units in common
centroid. We give it a list of capacitors, each a name, a ratio in units, a
top net and a bottom net, and the size of one unit. It returns a GDS cell, a
SPICE subcircuit written from the capacitor list (never from the geometry) and
an intent file that says which unit belongs to which capacitor.

Each capacitor is built from whole units and at most one trimmed unit. The
units stand on a grid close to square, point-symmetric about the array centre,
with single units and trimmed units in the places nearest the centre. One ring
of dummy units of the unit's size surrounds them, with both plates on VSS, and
a p+ guard ring on VSS runs under a Metal5 VSS ring around the dummies. Every
top-plate route outside the units runs over Metal5 VSS and between TopMetal1
VSS lines to its port at the right edge of the cell.

.. image:: caparray_ref.png
   :alt: layout of caparray_ref

The picture shows ``caparray_ref`` (CU, C1 and C9 of the sweep below), drawn by
``klayout -zz -r scripts/render_layout.py`` from ``build/gds/caparray_ref.gds``
with the kit's layer colours. The narrow unit left of the centre is C1's
trimmed unit, the slightly narrow one right of it C9's.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Layer
     - Description
   * - top nets (one or two)
     - TopMetal1
     - Bus above the array (first top net) or below it (second top net),
       joined to every top plate of the net by a route in the channels. The
       bus ends at the right edge of the cell, which is the port, between its
       two shield lines.
   * - bottom nets
     - Metal3
     - Collector left of the guard ring, joined to each row's Metal4 track
   * - VSS
     - Metal5
     - The Metal5 ring, which holds the dummies' plates and the channel
       strips and is tied to the guard ring at its four corners

The subcircuit's ports are the top nets, then the bottom nets in the order of
the capacitor list, then VSS. Every cap_cmim instance has its top plate
(PLUS) first. Dummies are not in the schematic: LVS drops them as shorted
devices.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Parameter
     - Rule
   * - ratio
     - A positive number. A ratio within 1e-9 of a whole number is built as
       that number of units.
   * - unit width and length
     - At least MIM.a (1.14 µm) each, an area of at least MIM.f (1.3 µm²)
       and at most MIM.g (5625 µm²), on the 5 nm grid. The unit must also
       be long enough for the bottom-plate tracks of each row to pass clear
       of the stubs (see Routing). The generator refuses a shorter unit with
       an error that names the row, the tracks it needs and the unit length
       that would hold them. For two capacitors on one bottom net the
       smallest square unit that holds its track is 1.715 µm.
   * - top nets
     - At most three per array (see Denser arrays). A top net may not be VSS
       or another capacitor's bottom net.
   * - nets
     - Two capacitors may not share both their top and their bottom net,
       because their units could not be told apart in the layout.

Bad input raises ``CapArrayError`` naming the capacitor or parameter, and no
file is written. A kit other than ihp-sg13g2 is refused by ``misolt.kit``.

Trimmed units
-------------

A remainder r of a ratio is built as one unit of full length whose width is
trimmed so that its cap_cmim capacitance (1.5 fF/µm² times area plus
0.04 fF/µm times perimeter) is r units. The width is snapped to the grid point
whose capacitance is nearer. At a 12 µm unit the smallest width that MIM.a
allows holds about 0.0985 unit, so a remainder of 0.100 is one trimmed unit
(1.15 µm × 12 µm), and a remainder of 0.098 is one whole unit fewer plus a
unit of 1.098 units, trimmed in width and length with the unit's aspect
(12.575 µm × 12.58 µm). Width and length are snapped apart, to the grid pair
nearest the asked capacitance. The drawn ratio of every capacitor of the sweep
is in ``views/caparray_table.csv``.

Routing
-------

Top plates are joined on TopMetal1. Every unit reaches a vertical route in the
channel beside its column through a stub 1.64 µm wide, which runs along the
top of the unit's TopMetal1 plate. With one top net the
left half of the columns uses the channel on its left, the right half the
channel on its right; with two top nets the first net always goes left and the
second right, so the two routes in a channel never cross. The first net's
routes run up to its bus, the second's down to its bus.

Each channel is laid out in lanes of 1.64 µm (TopMetal1's minimum width and
space, TM1.a and TM1.b). From the unit's edge it holds a space, a lane kept
for a VSS shield line, a space, the route, a space and another shield lane,
and for two nets the same again. A channel for one route is therefore
7 × 1.64 = 11.48 µm wide, and one for two routes 11 × 1.64 = 18.04 µm. The
shield lanes carry the TopMetal1 VSS lines of the next section. A Metal5 VSS
strip runs under every channel, 0.65 µm from the units' bottom plates, and
joins the Metal5 ring at both ends. Without it the top-plate routes and stubs
couple to the Metal4 tracks of the bottom nets below them. An extraction of
``caparray_ref`` without the strips (``signoff extract``, during development)
gave 2.67 fF of wiring capacitance between CU's top and bottom nets and
12.9 fF between C9's, from which C9's ratio error at tt works out by hand to
0.55 %, above the 0.5 % limit. With the strips the same extraction gave
1.44 fF and 9.28 fF.

Bottom plates drop through Via4 onto Metal4 tracks, one per bottom net under
each row, which run left to one Metal3 collector per net. Dummies of the ring
have their bottom plates merged into the Metal5 ring and their top plates tied
to it through TopVia1. A dummy inside the grid (a grid place left over) ties
its top plate through TopVia1 onto a Metal5 tab in the shield lane of its
channel, and its bottom plate to a VSS track.

Shielding
---------

Every top-plate route is shielded below by Metal5 on VSS and on both sides by
TopMetal1 lines on VSS, so that its only coupling is to its own capacitors'
plates and to ground. We use these dimensions.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Dimension
     - Value
     - Reason
   * - Shield line width and space to the route
     - 1.64 µm
     - TM1.a and TM1.b, the closest that TopMetal1 allows. The lanes of the
       channel already have this pitch, so the lines cost no area there.
   * - Metal5 strip beyond each route edge
     - at least 3.28 µm
     - One space and one line (TM1.b plus TM1.a), so that the strip runs on
       under both shield lines and holds their TopVia1. The field of the
       route's sides then ends on the lines and that of its bottom on the
       strip, and no edge of the route sees Metal4. In a channel the strip
       reaches further, to 0.65 µm from the plates (Mn.f plus 50 nm).
   * - Metal5 beyond a bus's outer line
     - 0.5 µm
     - Past the line's TopVia1 with room for TV1.c.

The shield lines in a channel run from the ring's flank line at the top to
the one at the bottom (with one top net, into the bottom band of the ring).
Where a stub crosses a line, the line is broken one space above and below the
stub, and each piece left is tied to the strip by a row of TopVia1. Each bus
runs between a flank line over the Metal5 ring, broken where the routes come
in, and an outer line, with an end cap at its left end, all over a Metal5 VSS
plate joined to the ring. Its port is the bus's end at the right edge of the
cell, where both lines end too. A unit narrower than its cell (a trimmed
unit) would leave its stub over the empty part of the cell, so the strip
reaches in under the stub to 0.65 µm from that unit's bottom plate.

The layout check (``python -m misolt.check``) holds this rule on every array
in ``views/caparray_table.csv``, from the geometry and the nets it traces.

* Covered. Every part of a top-plate net on TopMetal1 outside the units'
  plates (the MIM grown by 0.6 µm) lies over Metal5 on VSS, except where a stub
  crosses the gap between its unit's bottom plate and the strip (within
  MIM.c plus Mn.f plus 50 nm, 1.25 µm, of the MIM).
* Flanked. Every vertical edge of such a net beside the units' rows, and every
  horizontal edge above or below them (the buses), has a TopMetal1 VSS line
  beside it within 1.64 µm, measured across the edge, so a line that ends
  early leaves its stretch of edge open even where its end is close. Three
  stretches are exempt. The first is the 1.64 µm of an edge next to a
  junction of two of the net's own pieces (a stub or route meeting a route or
  bus), which is exactly the gap the shield line must leave there for the
  other piece to pass. The second is a stretch between two such gaps that is
  shorter than a line (1.64 µm), where no line fits, as between the stubs of
  ``caparray_small``. The third is the last 0.5 µm of a route before its port
  at the edge of the cell, where the lines end over the Metal5 that reaches
  past their TopVia1. Stubs, which cross the lines, are held by the first
  test only.
* Above the plates. The check follows the top nets on up through TopVia2 to
  TopMetal2, as the kit's LVS deck connects them. A top net may have TopVia2
  or TopMetal2 only over its own TopMetal1 (its plates, stubs, routes and
  buses). A shape on those layers on any other net (VSS, a bottom net, or no
  net at all, like a floating strap) keeps off the capacitors' plates and off
  every top net's TopMetal1. The generator draws neither layer. A strap of a
  top net over other capacitors' units would couple it to their top plates,
  which the shields are there to prevent, and LVS can't see it because the
  nets stay the same. The message names the net, the layer, the capacitors
  and routes that the strap crosses, and the corner and area of the part
  that breaks the rule.

A shield piece that no TopVia1 ties to VSS is on no net and so counts as
missing. Three planted patches are [[fault]] entries of
``signoff/primitives.toml``. ``shield_removed`` drops the Metal5 strip of one
channel of caparray_ref, ``shield_lines_removed`` draws no TopMetal1 VSS
line in caparray_ref, and ``tq_strap`` ties caps_v1's two whole units of C7
(top net TQ) through TopVia2 to a TopMetal2 strap that runs down the middle
of the next column's units (C0, C5 and C8), with TQ's TopMetal1 route kept.
The check must fail on each. ``tests/test_check.py`` also holds the rule on a
drawn route with its lines at 1.64 µm and at 1.65 µm, with one line missing,
and with the strip 1.25 µm and 1.27 µm from the plate.

``tests/test_check_top_nets.py`` plants faults in copies of the built
caps_v1 and caps_i2. In caps_v1 these are the strap of ``tq_strap`` beside
TQ's route, the same strap with the route cut beside the row below the upper
plate so that the strap alone carries TQ there, the strap left floating, a
TopMetal2 pad on TQ's own plate that ends at the plate's edge and one that
reaches 5 nm past it, and a floating pad at a C0 plate's margin and 5 nm over
it. Without the strap the cut leaves two units of C7 on no net, and with it
the check must name the strap. Copies with the strap, with and without the
cut, passed the kit's DRC and LVS (``signoff run`` with ``--only drc,lvs``).
In caps_i2 the first VSS line piece above a stub's gap is cut short by 2 µm,
10 nm and 5 nm, with the TopVia1 that would lose their TV1.d enclosure
taken out. The generator leaves exactly TM1.b open there, so no cut on the
5 nm grid stays inside the allowed gap. The 5 nm cut passes only through the
check's tolerance of one grid step, and the others fail. The 5 nm and 2 µm
cuts passed the same DRC. The same file holds the exempt stretch between two
stubs on drawn routes, 5 nm below and at two gaps plus a line apart, and
lines that end 0.5 µm and 0.51 µm short of a port.

Between its plate and the strip every stub crosses a gap of 0.65 µm (Mn.f
plus 50 nm) with no Metal5 under it. A bottom-plate track under that gap
would couple to the top net there, once for every stub of the row, however
few of the row's units belong to the track's capacitor. That wiring does not
scale with a capacitor's units, and at small units it was the largest part of
the ratio error (see Small units). Each row's Metal4 tracks therefore keep
0.3 µm clear of the band of every stub in the row, below it or above it, and
the tracks get the room that is left. Where that room holds fewer tracks than
the row needs, the generator refuses the array.

Rows are 1.85 µm apart (two Metal5 enclosures of 0.6 µm and 0.65 µm between
the plates, above the 0.6 µm of rule Mn.f for wide metal). Column pitch is the
cell width plus the channel.

Placement
---------

The layout check holds every array to these placement rules, from the
geometry against the committed table ``views/caparray_table.csv``.

* Common centroid. Each capacitor's centroid lies within half the central
  pitch of the array centre in x and in y.
* Point symmetry. Every whole unit of a capacitor has a whole unit of the
  same capacitor at its mirror place about the array centre. Only one unit
  may lack its partner, and only where the table gives the capacitor an odd
  number of whole units.
* Singles at the centre. That unit, every trimmed or enlarged unit and a unit
  that stands at the centre itself are singles. Every single stands among the
  places nearest the centre, as many places as there are singles, with the
  distance counted in grid places.
* Mn.f. Metal5 wider than 10 µm keeps 0.6 µm from other Metal5 over a
  parallel run of more than 10 µm. The kit's DRC deck, as ``signoff run`` runs
  it, reported nothing for two Metal5 plates 13.2 µm wide 0.3 µm apart over a
  13.2 µm run (``tests/cases/mn_f_wide_plates.py``), so the check holds this
  rule itself, and the miss is a row of ``signoff/pending`` whose reason
  starts with 'tool:'. Our arrays keep 0.65 µm between plates.

The point-symmetry test replaced nothing. It catches what the centroid test
lets through because its allowance of half a pitch is wide. Two units of
different capacitors swapped in caparray_large moved a centroid by only
(2.06, 1.19) µm, and a unit of C9 in caparray_ref moved to a free place by
1.56 µm, both inside the allowance. Three planted patches are [[fault]]
entries of ``signoff/primitives.toml``. ``units_swapped`` swaps a unit of A
and one of B in caparray_large, ``unit_moved`` moves the unit of C9 at
place (0, 1) of caparray_ref to the free place (0, 2), and ``trimmed_moved``
moves C1's trimmed unit from beside the centre to the free place (4, 0). The
check fails on each. ``tests/test_check.py`` also holds the rules on drawn
grids (pairs in both orders, a single at the centre and at a corner, a
trimmed unit next to the centre and one place out), and the Mn.f test at
0.3, 0.595 and 0.6 µm, at parallel runs of 9.7 and 10.2 µm and at plates of
9.9 µm. A patch that drops the Metal5 strips in every array
(``strips_removed``) must fail the shield test on every array of the sweep.

The generator holds the same rules before it writes anything, so it never
writes an array that the check fails. Singles weigh by their area, so a
capacitor with few pairs can sit off the centre even when every single is
near it. With three top nets the smallest net's capacitors may stand only in
the centre column, and an array of C1 = 25 on T2, C2 = 11.729 on T0 and
C3 = 1.934 on T1 at 13.79 µm once put C3's whole unit one row below its
trimmed unit, 8.088 µm off the centre against an allowance of 7.820 µm.
After the singles are placed, the generator now exchanges singles where an
exchange brings the worst centroid closer. An array that no exchange brings
within half a pitch, or that leaves a single outside the places nearest the
centre, is refused with a ``CapArrayError`` that names the capacitor and the
columns its top net holds it to. After drawing, the centroids are measured in
µm as the check measures them, because one top net on an even count of
columns has a narrower centre channel, and a stray capacitor is refused there
too. ``tests/cases/centroid_arrays.toml`` holds the reported array and
twelve others (three top nets, two on odd and even columns, one on even
columns, and one capacitor built as a single enlarged unit), each built and
run through the layout check by ``tests/test_caparray_centroid.py``. Eleven
pass the check and two are refused, which the file records. Before the fix,
five of the first twelve were built and then failed the check, and the
single enlarged unit wrote its unused unit-size device as a second top cell,
which the check could not read. The exchange tries one swap at a time, so it
may refuse an array that a wider search could place.

Sweep
-----

Every cell below is built by ``make gds`` and is a cell of
``signoff/primitives.toml``. DRC (the kit's KLayout deck) and LVS (Magic and
Netgen) passed on each in ``signoff run signoff/primitives.toml`` at commit
c67cc91, whose verdict was SIGNOFF PASS. Areas are signoff's
``CELL.area_um2`` of that run; units and dummies are from the intent files of
the same build.

.. list-table::
   :header-rows: 1
   :widths: 17 33 10 10 10 12 8

   * - Cell
     - Capacitors (ratio, unit)
     - Grid
     - Units
     - Dummies
     - Area (µm²)
     - DRC, LVS
   * - caparray_min
     - A 1, B 1 (two top nets), 1.715 µm × 1.715 µm
     - 2 × 1
     - 2
     - 10
     - 1,895
     - pass
   * - caparray_ref
     - CU 1, C1 2.1299, C9 8.869, 12 µm × 12 µm
     - 5 × 3
     - 13
     - 22
     - 13,971
     - pass
   * - caparray_pair
     - A 1, B 1.0037, 12 µm × 12 µm
     - 2 × 1
     - 2
     - 10
     - 4,785
     - pass
   * - caparray_rem
     - CU 1, R98 2.098, R100 2.1, 12 µm × 12 µm
     - 3 × 2
     - 6
     - 14
     - 9,090
     - pass
   * - caparray_large
     - A 99, B 101.5 (two top nets), 6 µm × 6 µm
     - 12 × 17
     - 201
     - 65
     - 54,270
     - pass
   * - caparray_small
     - U 1, K 12, F 6.3966, 3 µm × 3 µm
     - 4 × 5
     - 20
     - 22
     - 4,092
     - pass
   * - caparray_rect
     - A 1, B 3.5, C 5.25, 8 µm × 14 µm
     - 4 × 3
     - 11
     - 19
     - 10,348
     - pass

C1 and C9 are SBLP1's C1 and C9 of the BITAS paper (Table III) against a
unit. The grid counts the active places only; a place that no unit fills
holds a dummy, which is counted with the ring's.

Extracted ratios
----------------

Every array of the sweep has a bench of its own. Its deck
(``benches/caparray.sp`` for caparray_ref, ``benches/ARRAY.sp`` for the
others, written by ``python -m misolt.measure.caparray --write-decks benches``
from the sweep) drives one capacitor's bottom net with 1 V of AC at 1 MHz while
every other port sits at an AC ground, in one copy of the extracted array per
capacitor, and reads the current into that capacitor's top net. The post
script (``misolt.measure.caparray ARRAY``) holds each capacitance against that
of the capacitor of the smallest ratio (the first of equals) in the same run.
The reference array's figure is the locked row ``cap_ratio_error``, every
other array's a row of the project's own with the same limit of 0.5 %.

.. list-table:: Largest ratio error of each array (limit 0.5 %)
   :header-rows: 1
   :widths: 30 20 20 20

   * - Array
     - tt
     - ss (cap_wcs, 85 °C)
     - ff (cap_bcs, −40 °C)
   * - caparray_ref
     - 0.095 %
     - 0.087 %
     - 0.104 %
   * - caparray_min
     - 0.173 %
     - 0.159 %
     - 0.190 %
   * - caparray_pair
     - 0.001 %
     - 0.002 %
     - 0.001 %
   * - caparray_rem
     - 0.108 %
     - 0.081 %
     - 0.142 %
   * - caparray_large
     - 0.027 %
     - 0.024 %
     - 0.030 %
   * - caparray_small
     - 0.263 %
     - 0.241 %
     - 0.291 %
   * - caparray_rect
     - 0.034 %
     - 0.023 %
     - 0.048 %

These figures, and the reference array's capacitances below, are from the
signoff run at commit c67cc91 (``build/signoff/primitives/spec/values.csv``
and each corner's ``run.log``), except caparray_large and caparray_small,
which are from ``make`` at commit 0146a10, after their grids were transposed
(section Denser arrays, on the grid choice).

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 14 16 16 16

   * - Corner
     - CU (fF)
     - C1 (fF)
     - C9 (fF)
     - C1 ratio error
     - C9 ratio error
     - ratio_error_pct (limit 0.5 %)
   * - tt
     - 219.11
     - 467.02
     - 1941.43
     - 0.08 %
     - 0.095 %
     - 0.095 %
   * - ss (cap_wcs, 85 °C)
     - 240.76
     - 513.06
     - 2133.44
     - 0.06 %
     - 0.087 %
     - 0.087 %
   * - ff (cap_bcs, −40 °C)
     - 197.46
     - 421.00
     - 1749.47
     - 0.11 %
     - 0.104 %
     - 0.104 %

Before the shield lines and the strips under the trimmed units' stubs were
drawn (commit 8966b8a), C9 read 0.179 % low at tt, C1 0.043 %. The strips
under the stubs remove most of C9's difference, while C1's trimmed unit now
reads slightly high. In the earlier layout C9 read low against CU because
extraction added about 1.4 fF between CU's nets and only about 1.0 fF per
unit between C9's. We take the difference to
come from the neighbours: CU stands at the centre among top plates of its own
net, while most of C9's units stand next to dummies, whose top plates are on
VSS.

The same run holds C9 against the cap_cmim formula at the run's corner (CJ of
cornerCAP.lib times area plus CJSW times perimeter, with the model's
temperature coefficients), as the row ``cap_hand_check`` (within ±2 %). At tt
the formula gives 8 × 217.92 fF + 189.35 fF = 1932.71 fF, and the extraction
1941.43 fF, 0.45 % above it (0.41 % at ss, 0.50 % at ff, commit c67cc91).

Small units
-----------

An array of U 1, K 12 and F 6.3966 on one top net at a 2.37 µm unit read K
0.54 % below U at tt, 0.49 % at ss and 0.60 % at ff in the signoff run of the
array with its stubs across the middle of the plates (the shielded routing of
commit 3813bb4 with this array added to the sweep). K's units share a track
with two others in each row, while U's track serves U alone, and each track
took the same wiring from the stubs' gaps above it. The same array at other
units (``signoff sim`` at tt on a study configuration in build/) showed that
the error did not simply shrink with the unit.

.. list-table:: K's ratio error against U at tt, before and after the tracks keep clear of the stubs
   :header-rows: 1
   :widths: 20 40 40

   * - Unit
     - Tracks under the stubs' gaps
     - Tracks clear of the stubs
   * - 2.37 µm
     - −0.54 %
     - refused (row 2 needs 3 tracks and has room for 2; at least 2.96 µm)
   * - 3 µm
     - −0.33 %
     - −0.22 %
   * - 4 µm
     - −0.37 %
     - −0.11 %
   * - 5 µm
     - −0.37 %
     - −0.33 %
   * - 6 µm
     - −0.23 %
     - −0.06 %

We read what is left as coming mostly from the neighbours. A study with a
bottom net per unit (19 units of 2.37 µm on one top net) read each unit
0.02 fF higher for each vertical neighbour whose top plate is on the top net
rather than on VSS, about 0.2 % of the unit. The 5 µm unit, whose PCell draws
its top plate 0.02 µm past its MIM, kept most of its error, and we have not
found why. The sweep now holds the array at 3 µm (caparray_small), the smallest
unit at which its rows have room for their tracks, and every array's bench
stays within 0.3 % at every corner (caparray_small 0.2909 % at ff, ``make``
at commit 0146a10). A factor of 2 in
either direction would read +100 % or −50 %.

Speed
-----

``make benchmark`` (``scripts/benchmark_caparray.py``) times the generation of
GDS, netlist and intent after the device run, best of three, in one process
pinned to one core (``taskset -c 5``), on an Intel Xeon at 2.60 GHz with 8
cores at commit 8966b8a.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Array
     - Units (with dummies)
     - Wall time
     - Target
   * - caparray_ref
     - 13 (35)
     - 0.01 s
     - within 10 s
   * - 1,000 units at 12 µm
     - 1,000 (1,134)
     - 0.56 s
     - within 60 s

CI
--

``bash .ci/run`` on a clean clone of main at commit df19c97, with an empty HOME,
on the 8-core machine above, took these wall times (printed by the script
itself). The first ``make test`` also draws the device variants and builds
the sweep.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Step
     - Wall time
     - What it runs
   * - install-apt
     - 2 s
     - apt-get update and install of make and patch
   * - tools
     - 0 s
     - presence of KLayout, Magic, Netgen, ngspice, signoff and the kit
   * - venv
     - 16 s
     - virtual environment with the pinned packages
   * - test
     - 12 s
     - pytest (89 tests) and the layout check on the built arrays
   * - make
     - 10 s
     - ``signoff run signoff/primitives.toml``, ending SIGNOFF PASS

Crossings
---------

The corners of the specification pair ss with cap_wcs and ff with cap_bcs.
The caparray bench was also run once outside CI at the crossings that the
ranges allow, with ``signoff sim signoff/study/caparray_crossings.toml
caparray``, last at commit 437e5b2 with the shielded routing. The ratio error depends on the capacitor corner
only (the MOS corner does not enter a cap_cmim array), and every crossing
stayed within the limit.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Crossing
     - ratio_error_pct
     - hand_dev_pct
   * - ss, cap_wcs, 3.0 V, −40 °C
     - 0.092 %
     - 0.416 %
   * - ff, cap_bcs, 3.0 V, 85 °C
     - 0.110 %
     - 0.507 %
   * - ss, cap_bcs, 3.0 V, 85 °C
     - 0.110 %
     - 0.507 %
   * - ff, cap_wcs, 3.6 V, −40 °C
     - 0.092 %
     - 0.416 %
   * - sf and fs, cap_typ, 3.3 V, 27 °C
     - 0.100 %
     - 0.457 %

Shield study
------------

This study is outside the signed-off benches. We place a clock line CLK beside
the top edge of ``caparray_ref``, parallel to its top bus, and extract the
coupling from CLK to the array's nets with and without the shield. The line is
1 µm wide on Metal3, the clock layer of the filter. As the worse case we also
draw it on TopMetal1, where TM1.a asks for a width of 1.64 µm. It spans
the bus with its shield lines and stands 1.64 µm (TM1.b) outside the outermost
TopMetal1 shape, which in the shielded array is the outer VSS line above the
bus.

The unshielded array is drawn by a copy of the package with a study patch that
leaves out the TopMetal1 VSS lines, the Metal5 VSS under the bus and the Metal5
channel strips. Units, rings, routes and the bus stay where they were, but the
outermost TopMetal1 shape is then the bus itself, 3.28 µm lower. We therefore
place the clock line twice in the unshielded array. At the same position as in
the shielded array it stands 4.92 µm from the bus, so only the shield differs.
At the same space of 1.64 µm from the outermost shape it stands closer (the
cells ending in ``_near``).

Each study cell's schematic is the array's subcircuit with CLK added as a port
that no device touches. Signoff accepts such a port, and at the same commit
``signoff run signoff/study/shield.toml --only drc`` and ``--only lvs`` passed
on all six cells.

The figures are from ``make shield-study`` at commit 32d35f4. It runs
``signoff extract signoff/study/shield.toml`` and sums the capacitors between
CLK and each port of the extracted netlists, and it runs ``signoff sim
signoff/study/shield.toml shield --corner tt``, where ``benches/study/shield.sp``
drives CLK with 1 V of AC at 1 MHz and reads the current into every other
port. The two methods agree to the printed digits. Shares are taken of the
unit and of C9 by the cap_cmim formula at tt (see Extracted ratios).

.. list-table::
   :header-rows: 1
   :widths: 22 10 16 12 10 10 10 10

   * - Cell
     - Clock line
     - Shield
     - Space to the outermost TopMetal1 (µm)
     - CLK to TOP (fF)
     - Share of a unit
     - Share of C9
     - CLK to VSS (fF)
   * - shield_on_m3
     - Metal3
     - on
     - 1.64
     - 0
     - 0
     - 0
     - 14.80
   * - shield_off_m3
     - Metal3
     - off, same position
     - 4.92
     - 0.641
     - 0.29 %
     - 0.033 %
     - 11.03
   * - shield_off_m3_near
     - Metal3
     - off, same space
     - 1.64
     - 1.413
     - 0.65 %
     - 0.073 %
     - 11.52
   * - shield_on_tm1
     - TopMetal1
     - on
     - 1.64
     - 0
     - 0
     - 0
     - 21.91
   * - shield_off_tm1
     - TopMetal1
     - off, same position
     - 4.92
     - 4.426
     - 2.03 %
     - 0.229 %
     - 8.83
   * - shield_off_tm1_near
     - TopMetal1
     - off, same space
     - 1.64
     - 11.758
     - 5.40 %
     - 0.608 %
     - 7.97

CLK couples to none of the bottom nets BU, B1 and B9 in any cell, because the
line is far from their tracks and collectors.

Note that the zero with the shield is what Magic computes, not a measured
absence of coupling. Both shielded netlists hold no capacitor between CLK and
TOP at all, although signoff's extraction script keeps every coupling
(``ext2spice cthresh 0``). Magic thus treats the VSS metal between the two as
a complete shield, and the residual field over the shield line is not
modelled. It also takes no coupling beyond the kit's side halo of 8 µm. A
field solver would be needed for the residual. The shield adds capacitance
from CLK to VSS instead, which the clock driver must carry (21.91 fF against
8.83 fF on TopMetal1).

Dummy depth
-----------

The ring dummies are 4 µm deep across the ring (RING_DEPTH, see Denser arrays)
rather than a whole unit. To see whether an edge unit still matches an inner
one, we build study arrays of 24 capacitors of ratio 1, each on its own bottom
net and all on one top net, so that the array's bench deck (written by
``misolt.measure.caparray.deck``) reads every unit alone. There are four
cells, at a 12 µm unit (a grid of 6 × 4) and at 24 µm × 12 µm (4 × 6), each
once with full dummies and once with dummies 4 µm deep. For the full dummies
the study raises RING_DEPTH to 1e6 µm in its own process, so that every ring
dummy is a whole unit. Every unit is classed by its place in the active grid
as a corner (4 units), an edge unit next to the ring on one side (12) or an
inner unit (8).

The figures are from ``make dummy-study`` (``scripts/dummy_study.py``) at
commit ee3ade2. It runs ``signoff extract signoff/study/dummy.toml`` and
``signoff sim signoff/study/dummy.toml CELL --corner tt`` (and ``--corner
ff``) for each cell, and writes every unit's capacitance to
``build/study/dummy/units.csv``. It also sums, in each extracted netlist, the
capacitors between the top net and every other port (``wiring.csv``) and
prints the largest difference between the full and the reduced cell of a unit
size. The largest difference is that of the edge or corner unit farthest from
the inner mean, and the spread is the range of the inner units over their
mean. At the same commit ``signoff run signoff/study/dummy.toml --only
drc,lvs`` passed on all four cells.

.. list-table:: Edge and corner units against the inner mean (limit of the ratio error 0.5 %)
   :header-rows: 1
   :widths: 22 10 8 12 12 12 14 10

   * - Cell (unit, ring dummies)
     - Area (µm²)
     - Corner
     - Corner mean (fF)
     - Edge mean (fF)
     - Inner mean (fF)
     - Largest difference
     - Inner spread
   * - dummy_full_u12 (12 µm, whole unit)
     - 20,805
     - tt
     - 219.01
     - 219.03
     - 219.08
     - −0.058 % (edge)
     - 0.032 %
   * - dummy_full_u12
     -
     - ff
     - 197.37
     - 197.38
     - 197.43
     - −0.065 % (edge)
     - 0.035 %
   * - dummy_reduced_u12 (12 µm, 4 µm)
     - 16,055
     - tt
     - 219.01
     - 219.03
     - 219.08
     - −0.058 % (edge)
     - 0.032 %
   * - dummy_reduced_u12
     -
     - ff
     - 197.37
     - 197.38
     - 197.43
     - −0.065 % (edge)
     - 0.035 %
   * - dummy_full_u24x12 (24 µm × 12 µm, whole unit)
     - 29,910
     - tt
     - 436.46
     - 436.58
     - 436.69
     - −0.058 % (corner)
     - 0.002 %
   * - dummy_full_u24x12
     -
     - ff
     - 393.17
     - 393.29
     - 393.40
     - −0.064 % (corner)
     - 0.002 %
   * - dummy_reduced_u24x12 (24 µm × 12 µm, 4 µm)
     - 21,735
     - tt
     - 436.46
     - 436.58
     - 436.69
     - −0.058 % (corner)
     - 0.002 %
   * - dummy_reduced_u24x12
     -
     - ff
     - 393.17
     - 393.29
     - 393.40
     - −0.064 % (corner)
     - 0.002 %

Areas are signoff's ``CELL.area_um2`` of the DRC and LVS run, and the deck
prints each capacitance to 0.001 fF. Every edge and corner unit stays within
0.065 % of the inner mean, well under the ratio limit. The largest differences
are at ff, where the capacitance is lowest and the wiring weighs most. Each
unit of the top or bottom row reads 0.07 fF to 0.14 fF (12 µm) or 0.14 fF to
0.18 fF (24 µm × 12 µm) below the unit of its column in the next row at tt. We
take this to come from the neighbours, as in Small units. A unit of the top or
bottom row has a dummy on VSS above or below it where an inner unit has a
neighbour whose top plate is on the top net.

The full and the reduced dummies give the same figures to the printed digits.
The two extracted netlists of each unit size hold the same capacitance between
every bottom net and the top net (the study prints a largest difference of
0.000000 fF). The depth changes only the capacitance to VSS (the top net to
VSS is 225.52 fF with full and 208.41 fF with reduced dummies at 12 µm,
231.11 fF and 215.30 fF at 24 µm × 12 µm), which the bench does not read.
Note that this is what Magic computes. The cap_cmim model gives every unit the
same capacitance, so only the extracted wiring can set one unit apart, and
Magic takes no coupling past the kit's side halo of 8 µm (see Shield study).
A field solver would be needed for any effect of the depth beyond that.

Denser arrays
-------------

The filter's five arrays, planned with the generator as it stood at commit
c67cc91 (12 µm units, a ring of whole-unit dummies, at most two top nets),
took about 0.483 mm² and 141,978 µm² of MIM with dummies, against the array
target of 0.30 mm² and 140,000 µm² (80 % of MIM.gR). The scheme below was
written into this section before it was built and given to a reviewer with
the requirements. The findings of that review, their fixes and the tests that
cover them are in ``doc/design_review.rst`` (section Review of the denser
arrays).

Ring dummies of reduced depth. A ring dummy keeps the unit's extent along the
ring and is RING_DEPTH (4 µm, or the unit's own extent where that is smaller)
deep across it, and a corner dummy is 4 µm by 4 µm. It stands at the same gap
from the edge units as an inner neighbour, so an edge unit sees a dummy plate
edge where an inner unit sees a neighbour's. The committed table
(``views/caparray_table.csv``) carries the depth, and the layout check's
dummy-ring test holds every ring place to a dummy of that size. The section
Dummy depth above shows by extraction that edge and corner units stay within
0.065 % of the inner units with either dummy.

Three top nets. Every column has one top net on its left side and one on its
right, and its units stub to the channel on that side. With one or two nets
the columns keep their present sides. With three, the second net (by units)
takes the left side of every column, the largest the right side of every
column but the centre one, and the smallest the centre column's right side.
The count of columns is made odd, and a grid that the placement cannot fill
under the columns' nets grows by a row. A capacitor's units stand only in
columns that offer its net, its whole units in point-symmetric pairs and its
singles in the innermost places that offer its net, the single held to the
fewest columns first. A channel carries the right net of the column on its
left and the left net of the column on its right, one route each. The largest
net's routes run down to its bus at the bottom. The second net's run up to a
bus at the top that is split at the centre into a left and a right half, each
with its port at its own end of the cell, and the smallest net's single route
rises between the halves to its port at the top edge. The two halves are one
net that the level above joins (signoff's ``joined``, given for caps_v1 in
``signoff/primitives.toml``), which keeps the virtual ground, the largest net,
in one piece inside the array.

The unit. With reduced dummies the MIM of a larger unit no longer grows with
its dummies, and an oblong unit, wider along the rows, needs fewer columns and
so fewer channels. The footprint of the five arrays of the first table, which
was levelled for 55 µV of kT/C (``caparray.footprint``,
``python -m misolt.filter.captable`` with each unit at commit 5d8598a plus the
three-net grid), gave these figures.

.. list-table:: The filter's five arrays by unit, with 4 µm ring dummies
   :header-rows: 1

   * - Unit
     - Arrays
     - MIM with dummies
     - Smallest capacitor
   * - 12 µm × 12 µm
     - 0.405 mm²
     - 115,418 µm²
     - 3.9 units
   * - 17 µm × 17 µm
     - 0.329 mm²
     - 116,392 µm²
     - 2.0 units
   * - 24 µm × 12 µm
     - 0.291 mm²
     - 115,786 µm²
     - 1.96 units
   * - 24 µm × 24 µm
     - 0.285 mm²
     - 117,742 µm²
     - 0.98 unit
   * - 36 µm × 12 µm
     - 0.268 mm²
     - 122,231 µm²
     - 1.3 units

We take 24 µm × 12 µm (434.88 fF). With the first table it met the then
target of 0.30 mm² with about 3 % to spare, and every capacitor keeps a whole
unit at least (the smallest, V5′'s damping branch, was one whole and one
trimmed unit, and is two whole units and a trimmed one in the raised table).
A larger unit saves 2 to 8 % more
area but leaves the smallest capacitors a single trimmed unit or a whole and a
sliver. The mismatch of the unit is about 0.06 % (1 %/√288).

Not in this scheme: one channel shared by two mirrored columns, and top-plate
routes over the array on a higher metal. The first needs columns of one top
net each, which the filter's arrays of two and three nets cannot have without
partly empty columns. The second puts TopMetal2 over the arrays, which the
layer plan of the architecture keeps for supply straps away from them. The
chosen levers met the targets without them.

The table was then raised for noise, with the OTAs' white noise in its levels
(``doc/bitas_lowpass.rst``, section Noise analysis), to 1.225 times its
capacitance. The same generator and unit build it as follows.

.. list-table:: The filter's five arrays as built (cells of ``signoff/primitives.toml``, ``signoff run signoff/primitives.toml -j 3`` at commit 8277b1f)
   :header-rows: 1

   * - Array
     - Top nets
     - Grid
     - Size (µm)
     - Area (µm²)
     - MIM with dummies (µm²)
     - Plate efficiency
   * - caps_v1
     - 3
     - 5 × 19
     - 244.60 × 295.04
     - 72,167
     - 29,444
     - 36.1 %
   * - caps_i2
     - 2
     - 9 × 12
     - 408.56 × 198.09
     - 80,932
     - 33,430
     - 37.3 %
   * - caps_v3
     - 2
     - 8 × 13
     - 369.66 × 211.94
     - 78,346
     - 31,989
     - 37.2 %
   * - caps_i4
     - 2
     - 6 × 15
     - 281.84 × 239.64
     - 67,540
     - 27,873
     - 37.3 %
   * - caps_v5
     - 2
     - 6 × 10
     - 283.86 × 170.39
     - 48,367
     - 18,771
     - 32.5 %
   * - All five
     -
     -
     -
     - 347,351 (budget 360,000, target 350,000)
     - 141,506 (target 140,000)
     - 36.4 %

Plate efficiency is the MIM of the capacitors' own units over the array's
area. The first table came to 290,839 µm² and 115,786 µm² of MIM with this
generator, and with the generator of commit c67cc91 at 12 µm units to about
0.483 mm² (estimate), 141,978 µm² of MIM and about 21 %. The raised table's
MIM is 1.1 % over its design target of 140,000 µm², with the sweep's own
arrays 157,334 µm² against MIM.gR's 174,800 µm². All five arrays pass DRC
with MIM.gR, LVS and the layout check (``signoff run signoff/primitives.toml
-j 3`` at commit 8277b1f, SIGNOFF PASS). caps_v1, the array of the largest
ratio spread (its integrating capacitor against a branch of 2.98 units, about
20.6 : 1), has a ratio bench of its own (row ``cap_ratio_error_v1``), which
read 0.049 % at tt, 0.045 % at ss and 0.055 % at ff in that run. Its
integrating capacitor C0 read 26,796.4 fF at tt against 26,695.7 fF by the
cap_cmim formula, 0.38 % above it.

In the primitive sweep the reduced dummies shrank every array of a unit above
4 µm (caparray_ref from 13,971 to 10,190 µm², caparray_pair from 4,785 to
2,758, caparray_rem from 9,090 to 5,974, caparray_large from 54,270 to 52,327,
caparray_rect from 10,348 to 7,523), and left caparray_min and caparray_small,
whose units are below 4 µm, as they were. Every ratio error of the sweep read
the same to four digits as at commit c67cc91 (section Extracted ratios),
because the extraction gives no coupling between the dummies and any net but
VSS (section Dummy depth).

The grid choice compares each candidate grid's skew (the log of its aspect)
at nine decimals, and a tie goes to the grid of fewer rows. It used to
compare the raw floating-point skews, so that a grid and its transpose of a
square unit, or caps_i4's 8 × 8 grid at the aspect limit of 2, were decided by
the last bits of the unit's sides. The test that rebuilds the views from
inputs moved by a few units in the last place (``tests/test_views_rebuild.py``)
turned caparray_ref, caparray_large, caparray_small and caps_i4 that way.
The old ties had gone to fewer rows for caparray_ref and to more rows for
caparray_large and caparray_small, so no one rule keeps all three. We keep
the reference array and transpose the other two. caparray_large becomes
17 × 12 (55,061 µm², was 52,327) and caparray_small 5 × 4 (4,730 µm², was
4,092), because the extra columns bring extra channels. Their ratio errors
read 0.0271, 0.0242 and 0.0303 % (caparray_large) and 0.2633, 0.2409 and
0.2909 % (caparray_small) at tt, ss and ff, against 0.5 %. Every other cell
kept its polygons, labels and netlist. These figures are from ``make`` at
commit 0146a10, whose ``signoff run signoff/primitives.toml`` ended SIGNOFF
PASS with 12 of 12 faults caught.

.. list-table:: Wiring of caps_v1 between its top nets and its bottom nets (extracted by ``signoff run signoff/primitives.toml -j 3``, commit 8277b1f)
   :header-rows: 1

   * - Nets
     - Capacitance
     - Against
   * - OUT to VG (C0's own)
     - 100.7 fF
     - 0.38 % of C0
   * - X_V3 to VG (C8's own)
     - 16.3 fF
     - 0.40 % of C8
   * - S_I2_D to TD (C9's own)
     - 13.6 fF
     - 0.37 % of C9
   * - S_V1_D to TD (C5's own)
     - 8.8 fF
     - 0.39 % of C5
   * - S_VIN_D to TD, S_VIN_Q to TQ (C6's, C7's own)
     - 4.6 and 3.9 fF
     - 0.35 % and 0.30 %
   * - a bottom net to another capacitor's top net
     - 0.05 to 0.94 fF (largest S_I2_D to VG, S_V1_D to VG 0.88 fF)
     - at most 0.06 % of the capacitor on that bottom net (S_VIN_Q to TD, 0.74 fF against C7)
   * - TD to VG, TD to TQ (top to top)
     - 4.1 and 6.4 fF
     - switched top nets that sit at ground or at the virtual ground

Each capacitor's own wiring is between 0.30 % and 0.40 % of it, so the ratios
hold to 0.1 %, and the ratio bench reads at most 0.055 %. The old generator
could not build this array (three top nets), so there is no old figure for
it. For the ring dummies the study of the section Dummy depth found no
difference at all between the full and the reduced dummies in any
top-to-bottom coupling.

Limits of this version
----------------------

* At most three top nets per array.
* The shield study ran at commit 32d35f4, before the stubs moved to the top
  of their plates, the tracks out from under them and the ring dummies to
  4 µm.
* The second top net of a three-net array is split at the top and must be
  joined by the level above, which has to cross the third net's route or the
  first net's port to do so (``doc/design_review.rst``, review of the denser
  arrays, finding 1).
* Channels take a whole lane set for every column. At a 12 µm unit, one top
  net and the 1.85 µm row gap, a unit costs about 23.5 µm × 13.85 µm
  (325 µm²) before the rings. The raised table's five arrays hold 683 units
  with dummies at 24 µm × 12 µm in 0.347 mm² with rings and channels, about
  509 µm² a unit, against the architecture's 0.36 mm² for the arrays.
* The shield lines and the bus shields add about 3.8 µm of height for each
  bus and 3.3 µm of width for the ports. The speed and CI tables above were
  measured before the shields were drawn.
